# Remanence: the readout repeats the written pattern (partly fixed)

The remanence bench writes the checkerboard, powers the domain down and up, writes the inverse, and powers down and up again, all in one run at ss_cold. In the CI run of commit 46b1dd8 every readout after a power-down equalled the data written before it: pattern_fhd 0 and pair_bits 256, with and without mismatch (remanence, schematic). The erase of design review DR-5 did not clear the cells in the whole macro, while a deck of the regulator, ramp and array alone, driven by sources, did.

## Cause

A probed run of the remanence deck at tt (development run) showed the order of events at the power-down. The controller turned the amplifier off on the edge that entered ERASE, and the pass device with it; the divider and the cells then took vpuf from 1.50 V to 0.67 V within 30 ns. The wordlines rose half a clock later, but their drivers run from vpuf, so they reached only 0.1 V and the pass gates never opened. The cell that held 0 on q was left with q at -0.14 V and qb at +0.02 V when the next ramp began, a residual ten times its mismatch, and it powered up in the written state. The deck with sources had raised the wordlines before the domain fell.

## Fix

The controller turns the amplifier off one clock into ERASE instead of on the edge that enters it, so the wordlines rise from the regulated domain and vpuf falls under them (`rtl/sacra_ctrl.sv`). The controller is 241 cells, 4 fewer. Rerun at ss_cold on both mismatch samples (remanence, schematic, development run): pattern_fhd 0.473 to 0.504, so row remanence_fhd is met, and pair_bits 11 and 22.

## Attempts on remanence_pair

Row remanence_pair (at most 2 bits) is not met. The cells whose mismatch is weakest still power up the way the erase left them. Each attempt below is a development run of remanence at ss_cold on both mismatch samples (schematic).

| Attempt | remanence_fhd | remanence_pair |
|---|---|---|
| 1. Amplifier off one clock into ERASE, so the wordlines rise from the regulated domain (above) | 0.473 to 0.504 | 11 and 22 |
| 2. Pre-load on until ERASE, and the second power-down a reset in HOLD in the POWER_DOWN order (commit c663f21) | 0.465 to 0.527 | 16 and 19 |
| 3. Amplifier and pre-load held eight clocks into ERASE, so the raised rows draw the cells to the grounded bitlines from a held domain for 0.4 us (branch erase-hold, commit e95bd20, not in the design) | 0.484 to 0.508 | 10 and 10 |

Holding the domain longer under raised rows brought the worse sample from 19 to 10 bits, and the better one did not move. So the residual is set mostly after the hold, while vpuf falls. The wordlines are driven from vpuf, so the access devices lose their gate drive as the domain falls through their threshold, and each cell keeps the split that its pull-ups last left on the two nodes. The next attempt is to keep the access devices on through the whole fall, for example wordlines driven from vdda during ERASE with the driver's PMOS isolated from vpuf. Attempt 3 also moves the time at which every macro run's erase after reset ends, so it waits for the next set of whole-macro runs. The row stays in `signoff/pending` with its best figure, 10 bits.
