# Remanence: the readout repeats the written pattern (partly fixed)

The remanence bench writes the checkerboard, powers the domain down and up, writes the inverse, and powers down and up again, all in one run at ss_cold. In the CI run of commit 46b1dd8 every readout after a power-down equalled the data written before it: pattern_fhd 0 and pair_bits 256, with and without mismatch (remanence, schematic). The erase of design review DR-5 did not clear the cells in the whole macro, while a deck of the regulator, ramp and array alone, driven by sources, did.

## Cause

A probed run of the remanence deck at tt (development run) showed the order of events at the power-down. The controller turned the amplifier off on the edge that entered ERASE, and the pass device with it; the divider and the cells then took vpuf from 1.50 V to 0.67 V within 30 ns. The wordlines rose half a clock later, but their drivers run from vpuf, so they reached only 0.1 V and the pass gates never opened. The cell that held 0 on q was left with q at -0.14 V and qb at +0.02 V when the next ramp began, a residual ten times its mismatch, and it powered up in the written state. The deck with sources had raised the wordlines before the domain fell.

## Fix

The controller turns the amplifier off one clock into ERASE instead of on the edge that enters it, so the wordlines rise from the regulated domain and vpuf falls under them (`rtl/sacra_ctrl.sv`). The controller is 241 cells, 4 fewer. Rerun at ss_cold on both mismatch samples (remanence, schematic, development run): pattern_fhd 0.473 to 0.504, so row remanence_fhd is met, and pair_bits 11 and 22.

## Still open

Row remanence_pair (at most 2 bits) is not met: 11 and 22 cells still power up the same way after the pattern and after its inverse, so the erase leaves a residual that outweighs the weakest cells' mismatch. Raising the wordlines from vdda rather than vpuf through the erase, or a longer ERASE with the domain held up, are the next things to try. The row stays in `signoff/pending` with these figures.
