# The 90 us ramp does not help at -40 C

Row adaptive_cold asks that the FHD to enrollment at -40 C with the adaptive schedule (90 us) be no worse than with the fixed 50 us ramp. On the model it sits at the limit: met by 0.0005 at tt and missed by 0.0001 to 0.0023 at the other four corners (model bench, development runs of commits e0d7818, 48159a7 and a916c3f; the table below).

## What the coefficients show

In this cell the pull-ups decide the power-up state. Their weight against the reference pull-down is 0.6 to 65 over the corners and grid points, and above 1 at every enrollment, because the PMOS |Vth| of about 1 V leaves the storage nodes to be charged by the pull-ups' subthreshold current long before either pull-down conducts. The FHD of a condition follows how far its weights lie from those at enrollment. At -40 C the slower ramp moves the pull-up weight further from its enrollment value, not closer:

| Corner | a_up at 25 C, 50 us | -40 C, 50 us | -40 C, 90 us | FHD 50 us | FHD 90 us | cold_excess |
|---|---|---|---|---|---|---|
| tt | 15.17 | 20.25 | 23.49 | 0.00950 | 0.00899 | -0.00051 |
| ff_hot | 7.30 | 13.60 | 15.17 | 0.02208 | 0.02434 | +0.00227 |
| sf_cold | 3.16 | 4.88 | 5.04 | 0.05336 | 0.05347 | +0.00010 |
| ss_cold | 22.65 | 29.27 | 31.94 | 0.00430 | 0.00527 | +0.00096 |
| fs_hot | 1.89 | 56.27 | 65.06 | 0.18597 | 0.18715 | +0.00119 |

At tt the 50 us domain's two pull-up weights differ (20.25 and 21.01), which adds as much distance as the larger weight at 90 us, so the two ramps come out even. The noise term is 3.2 to 4.6 mV against a cell spread of hundreds of millivolts and plays no part. At 85 C the 10 us ramp raises the pull-up weight back toward its enrollment value (5.26 against 1.37 at 50 us at tt), so row adaptive_hot is met with a wide margin.

## Runs

- Development run at tt (commit 0a04d09, 0.8 V stop at -40 C, default charge tolerance): -0.00048, met. Cells next to their balance were not all resolved at that stop.
- Run at tt (commit 8010f44, 0.95 V stop): +0.0017, missed.
- Runs of commits e0d7818 (tt, ff_hot), 48159a7 (sf_cold, fs_hot) and a916c3f (ss_cold), with a charge tolerance of 0.1 fC: the table above.

The sign of cold_excess at tt follows settings that move a weight by a few percent, so the row is not met with any margin. The cause is in the cell and the schedule, not the model: with these devices a slower ramp at cold moves the state away from enrollment. No change of the schedule was tried here. A faster cold ramp, or a cold ramp chosen at enrollment from the model's curve, would be the next attempts.
