# Final domain voltage read 1.66 V

The vfinal run over 50 mismatch samples read 1.4853 to 1.6579 V, two samples above the specification's 1.56 V, with a peak-to-peak ripple of 35 to 162 mV in the samples that read high (vfinal, schematic, samples 2, 3 and 10 of five corners).

## Cause

The bench, not the regulator. Its operating point held the high node of every cell at a fixed 1.5 V. Where the amplifier's offset put the domain 25 mV higher, each held node drew about 1 uA through its pull-up, so the operating point had the pass gate at 0.46 V. Released at the first time point, the domain stepped to 1.70 V and took 3 us to slew back, which is the whole averaging window. The settled value of the worst sample, fs_hot sample 3, is 1.5253 V.

## Fix

The initial condition holds only the low node of each cell, and the high node follows the domain. The same sample then starts settled at 1.5253 V with 16 nV of ripple.

Over the 50 samples the final voltage is then 1.4853 to 1.5259 V (vfinal, schematic, CI run of commit 46b1dd8).
