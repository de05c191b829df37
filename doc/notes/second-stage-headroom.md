# Loop not regulating in BIAS at fs_hot

At fs_hot (1.71 V, 85 C) the domain sat at 3.8 mV at the end of BIAS against a pedestal target of 34 mV, the delay from RAMP to 150 mV was 2.38 us against the project's 1.5 us, and the lag at the 10% point was 1.40 us (ramp10, schematic).

## Cause

With both inputs near 0 V the PMOS pair's tail sits at about 0.67 V. The second-stage NMOS (8/0.5) needed 0.56 V at the first-stage output to carry its 13.7 uA, which left the pair 0.11 V of drain-source voltage against a saturation voltage of 0.23 V. The pair was in triode, the first stage had little gain, and the loop settled with a 12 mV error and the pass device at 3.6 uA.

## Fix

The second-stage NMOS is four times wider (32/0.5). It carries the same current at about 60 mV less gate voltage, so the pair stays saturated at 0 V input. The loop then regulates through BIAS at every corner: the delay to 150 mV is 1.05 to 1.18 us and the lag change between the 10% and 90% points is at most 0.085 us, fs_hot and ff_hot highest (ramp10, schematic, CI run of commit 46b1dd8, after the bias-overshoot fix as well). The phase margin over the pm bench's 20 cases (five corners, 0.75 V and 1.50 V, 0 and 100 uA, pre-load on and off) is 51.1 deg at worst, at sf_cold, 0.75 V, 100 uA, pre-load off (pm, schematic, same CI run).

The wider stage also moved Newton's operating point in pm at ff_hot to a solution with the pass gate at 0 V and the cells metastable; the bench now gives the pass gate a nodeset of 0.8 V.
