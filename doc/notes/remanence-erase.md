# Remanence: the readout repeats the written pattern (open)

The remanence bench writes the checkerboard, powers the domain down and up, writes the inverse, and powers down and up again, all in one run at ss_cold. In the CI run of commit 46b1dd8 every readout after a power-down equals the data written before it: pattern_fhd 0 after both patterns and pair_bits 256, in the run without mismatch and in both mismatch samples (remanence, schematic). The erase of design review DR-5 does not clear the cells in the whole macro.

## What was found

- A development deck of the regulator, ramp and array alone at ss_cold, with the ERASE, CLAMP, OFF, BIAS and RAMP controls as sources and the cells started in the checkerboard, erases as planned: in ERASE both nodes of every cell are pulled to within 9 uV of each other, and after CLAMP to within 0.12 uV, at -48 mV. Without mismatch that residual still decides every cell in the written direction at the next ramp, which first seemed to explain the run without mismatch.
- The mismatch samples rule that out: a residual of that size could not outweigh the cells' device mismatch, yet both samples repeat the written data in all 256 bits. So the whole macro leaves a far larger residual than the development deck, or does not erase at all, and the difference between the two has not been found. The controller, the column periphery, the supply buffers and the port sequence of the host are in the macro run and not in the development deck.

## Fix

Not made yet. The next step is a probed run of the macro through its first power-down (wordline, bitline, cell nodes and vpuf), against the development deck. Rows `remanence_fhd` and `remanence_pair` stay in `signoff/pending` with their figures.
