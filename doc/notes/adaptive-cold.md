# The 90 us ramp does not help at -40 C

Row adaptive_cold asks that the FHD to enrollment at -40 C with the adaptive schedule be no worse than with the fixed 50 us ramp. With the 90 us ramp at -40 C it sits at the limit on the model. It is missed at ff_hot by 0.0018 and at fs_hot by 0.0010, and at tt it read -0.0006 and +0.0014 in two builds of the same commit (model bench on commit d6dbeba, the table below). Three attempts to meet it are recorded here. The third, which takes the cold ramp from the enrollment rule, meets it at all five corners but is not in the design.

## What the coefficients show

In this cell the pull-ups decide the power-up state. Their weight against the reference pull-down is 0.6 to 65 over the corners and grid points, and above 1 at every enrollment, because the PMOS |Vth| of about 1 V leaves the storage nodes to be charged by the pull-ups' subthreshold current long before either pull-down conducts. A threshold shift in subthreshold weighs as 1/(n kT/q), so the weight also rises toward cold. The FHD of a condition follows how far its weights lie from those at enrollment, and at -40 C the slower ramp moves the pull-up weight further from its enrollment value, not closer.

The figures below are for the 90 us ramp on commit d6dbeba. The tt run is of d6dbeba itself. The other corners come from the runs of attempt 3, whose decks are those of d6dbeba and which print the 90 us figure as cold_excess_90us.

| Corner | a_up at 25 C, 50 us | -40 C, 50 us | -40 C, 90 us | FHD 50 us | FHD 90 us | 90 us minus 50 us | CPU-min |
|---|---|---|---|---|---|---|---|
| tt | 15.14 | 20.30, 21.05 | 23.49 | 0.00935 | 0.00874 | -0.00060 | 11.1 |
| ff_hot | 7.57, 7.30 | 13.56 | 15.14 | 0.02076 | 0.02259 | +0.00183 | 10.3 |
| ss_cold | 22.65 | 28.14, 30.27 | 31.94, 33.20 | 0.01340 | 0.00978 | -0.00363 | 13.4 |
| sf_cold | 3.15, 3.27 | 4.88 | 5.04 | 0.05280 | 0.05273 | -0.00007 | 11.4 |
| fs_hot | 1.90, 1.37 | 56.41 | 65.06 | 0.18309 | 0.18413 | +0.00103 | 10.9 |

Two weights in a cell are those of the side-A and side-B pull-ups where they differ. We also ran the model alone on the tt coefficients with only the -40 C, 90 us pull-up weight changed (both sides equal, 16 chips, 21 power-ups): 15.14 gives 0.0019, which is the noise alone, 18 gives 0.0037, 20.3 gives 0.0062 and 23.49 gives 0.0088, against 0.0094 for the 50 us coefficients. The two ramps come out even at tt only because the 50 us domain's two pull-up weights differ.

The fixed ramp's FHD at -40 C is not reproduced to better than about 0.003 at tt. Its domain was the same in the four tt runs of this note, and it read 0.0071 to 0.0098. Two causes were seen. The domain beside it in the same transient sets the time steps (attempt 2 changed only that domain). And the kit cells extracted in each build list their capacitors in a different order (`build/lean/sky130_fd_sc_hd__buf_2.spice` of two builds of d6dbeba), so ngspice orders its matrix differently: the tt run of attempt 3, whose decks are those of d6dbeba up to that order, read +0.0014 for the 90 us ramp where d6dbeba read -0.0006, with the 50 us pull-up weights at 21.05 on both sides instead of 20.30 and 21.05. Either moves cells within a fraction of a millivolt of their balance. At ss_cold the fixed ramp read 0.0080 and 0.0134 in two runs. That spread is more than the excess at tt, ss_cold and sf_cold, so there the sign of the 90 us figure is partly the bench's. At ff_hot and fs_hot every run so far has read a miss.

## Attempts

Each attempt is a model bench run (`signoff sim signoff/sacra.toml model --corner CORNER`) from a copy of commit d6dbeba with the change, on a machine shared with other runs. The coefficients come from the schematic bit cell on the extracted regulator core, and every figure is a model figure.

| Attempt | Corner | a_up at 25 C, 50 us | -40 C, 90 us | -40 C, 50 us | FHD 90 us | FHD 50 us | cold_excess | hot_excess | CPU-min |
|---|---|---|---|---|---|---|---|---|---|
| 1, low-threshold pull-ups | tt | 1.18, 1.05 | 97.24 | 104.6 | 0.2335 | 0.2337 | -0.00022 | -0.0081 | 9.2 |
| 2a, two-slope cold ramp, knee near 0.95 V | tt | 15.17 | 17.30, 17.32 | 21.05 | 0.00521 | 0.00713 | -0.00192 | -0.1662 | 12.3 |
| 2b, two-slope cold ramp, knee near 1.12 V | tt | 15.14 | 17.50, 16.87 | 21.01, 20.25 | 0.00729 | 0.00978 | -0.00249 | -0.1646 | 12.1 |
| 2b | ff_hot | 7.57, 7.30 | 12.42, 11.95 | 13.56 | 0.01525 | 0.02043 | -0.00517 | -0.0862 | 11.5 |
| 2b | fs_hot | 1.90, 1.37 | 44.88 | 56.27 | 0.1813 | 0.1831 | -0.00178 | -0.0144 | 11.6 |
| 2b | ss_cold | 22.65 | 24.06, 39.20 | 29.10, 30.18 | 0.0715 | 0.00805 | +0.0634 | -0.0206 | 13.5 |

### 1. Low-threshold pull-ups

Mup_q and Mup_qb became pfet_01v8_lvt of 0.55/0.35 um, the smallest size with a model bin at the lvt device's shortest length, and the model drew their shifts with the kit's lvt coefficient (10.89 mV um, so 24.8 mV against 23.3 mV). A pull-up with a lower threshold conducts at a lower domain voltage, near the pull-downs', so we expected its weight to move less with temperature and ramp.

At 25 C the cell became balanced (pull-up weights 1.18 and 1.05), but at -40 C the pull-ups decide it even more than before (97 to 105). The FHD at -40 C is 0.23 with either ramp, 25 times that of the present cell, and at 25 C the noise alone gives 0.023 against 0.0022. cold_excess of -0.0002 is a tie, well inside the tie margin of 0.0016. The attempt was dropped. No other corner and no transistor bench was run with it.

### 2. Two-slope cold ramp

At -40 C the 10 us ramp gives the lowest FHD (`make enroll` at tt, sample 2: 0.0023 against 0.0049 with 50 us and 0.0068 with 90 us), and the cells decide near 0.8 V at tt. So we let the cold domain pass that window at the 10 us slope and kept its 10-90% time. In the characterisation deck the 90 us domain charged with code 45 for 7.7 us after the ramp began (2a, knee near 0.95 V, then code 2) or 9.2 us (2b, knee near 1.12 V, then code 1), with the code bits switched by sources through the same buffers as the other controls. Its 10-90% time is about 86 us (2a) and 92 us (2b) at tt. The deck ran to 80 us, as the linear 90 us deck does, so the 50 us domain beside it ended where it did before.

The pull-up weight at -40 C fell from 23.49 to about 17.4, and 2b met the row at tt, ff_hot and fs_hot. At ss_cold it missed by 0.063. There the knee falls at 1.01 V (a deck of the ramp generators and regulators alone at ss_cold, -40 C), just where the cells decide (1.02 V), and the two pull-up weights split to 24.1 and 39.2. The ramp itself does not hold either. The ramp90 bench with the same code switch (schematic ramp generator, extracted core, development runs of about 1 CPU-min) read 34.6 us at ff_hot, where the faster mirror puts the knee at 1.27 V, close to the 90% point, and at tt the ramp did not end within the bench's 145 us, since the slow part ends near 160 us. A switch by time cannot hold the knee and the 10-90% time over the corners. A knee set by a second comparator on vramp in the ramp generator could, but it is not designed, and such a ramp keeps the 90 us figure only while the cells see the 10 us slope. We did not carry it further, and sf_cold was not run.

### 3. Cold ramp from the enrollment rule

The thresholds are pins set at enrollment. `make enroll` puts t_cold above a cold temperature only where the 90 us ramp beats 50 us there by more than the tie margin (the standard error of an FHD over the chips and power-ups), and at tt it gave t_cold = -40 for sample 2, so that chip runs 50 us at -40 C. In the runs below the model bench took the adaptive schedule's ramp by the same rule from its own curve: at -40 C the 90 us ramp where it beats 50 us by more than the tie margin, otherwise 50 us, and at 85 C the same for 10 us. It printed the ramp that the rule picks (cold_ramp_us, hot_ramp_us), both tie margins, and the 90 us figure as cold_excess_90us. At 85 C the rule picked 10 us at every corner, so hot_excess is the 10 us figure throughout. The candidate keeps the rule at -40 C only, so that adaptive_hot still fails if the hot ramp stops helping, and it shares the rule with `make enroll` (`sacra/model.py`). It is not in the design.

| Corner | cold_ramp_us | 90 us minus 50 us | tie margin | cold_excess | hot_ramp_us | hot_excess | CPU-min |
|---|---|---|---|---|---|---|---|
| tt | 50 | +0.00140 | 0.00029 | 0 | 10 | -0.1662 | 10.6 |
| ff_hot | 50 | +0.00183 | 0.00049 | 0 | 10 | -0.0862 | 10.3 |
| ss_cold | 90 | -0.00363 | 0.00039 | -0.00363 | 10 | -0.0206 | 13.4 |
| sf_cold | 50 | -0.00007 | 0.00078 | 0 | 10 | -0.0411 | 11.4 |
| fs_hot | 50 | +0.00103 | 0.00146 | 0 | 10 | -0.0139 | 10.9 |

The row is met at every corner, and adaptive_hot stays met. With this rule cold_excess can read only 0 or a gain, so the row no longer shows whether the 90 us ramp helps, and no planted fault can fail it. cold_excess_90us shows the 90 us figure beside it, and cold_ratio reads 1 wherever the rule falls back to 50 us. No transistor bench changes: the adaptive bench sets its own thresholds and still runs the 90 us ramp at its cold code.

## Outcome

With this cell the 90 us ramp does not bring the state at -40 C closer to enrollment than 50 us does, and neither a change of the pull-ups nor a two-slope cold ramp made it do so at every corner. In the design the row stays in `signoff/pending` with its best figure, +0.0018 at ff_hot. Attempt 3 meets it by letting enrollment keep 50 us where the slow ramp gives no gain, which the specification allows because the thresholds are set at enrollment. We did not take it: the row would then read 0 or a gain whatever the cell does, so it could no longer show whether the cold ramp helps, and no fault could fail it. The stretch row adaptive_cold_gain is then 1 at those corners.

## Earlier runs

- Development run at tt (commit 0a04d09, 0.8 V stop at -40 C, default charge tolerance): -0.00048. Cells next to their balance were not all resolved at that stop.
- Run at tt (commit 8010f44, 0.95 V stop): +0.0017.
- Runs of commits e0d7818, 48159a7 and a916c3f (schematic regulator, 0.1 fC charge tolerance): -0.00051 at tt, +0.00227 at ff_hot, +0.00010 at sf_cold, +0.00096 at ss_cold and +0.00119 at fs_hot.
- Development run of commit a5f0ec5 on the lean, extracted and junction-area netlists: +0.0022 at tt.
