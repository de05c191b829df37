# No planted fault yet for the model

The model's planted circuit fault must fail a model row, and adaptive_hot is the cheapest one that can fail, since adaptive_cold is not met. A slip aimed at it must make the 10 us ramp at 85 C land further from enrollment than the 50 us ramp at one corner or more, and no cheaper row may catch it. We looked for such a slip in the bit cell, whose sizes and loads the coefficients follow most directly. We found none, so `model_fault` stays pending.

## Why the hot ramp is hard to break

At fs_hot, where the row's margin is smallest, the clean design reads hot_excess -0.0168 (model bench, schematic cells, full run of commit d6dbeba, 10.1 CPU-min). Two things favour the 10 us ramp there:
- The pull-up weight at 85 C sits at 0.68 with the 10 us ramp and 0.61 with the 50 us ramp, against 1.90 at enrollment, so the faster ramp lies nearer.
- The noise estimate is lower with the faster ramp (4.26 mV against 4.60 mV).

We fed the model the clean fs_hot coefficients with the two enrollment pull-up weights scaled down. The row turns only when they fall to about a third of their value (0.6), because the noise term alone keeps the 10 us ramp ahead until the weights at enrollment and at 85 C are nearly equal.

## Slips tried

Every run below is a development run at fs_hot on a copy of commit d6dbeba with the slip applied to `xschem/sacra_bitcell.sch` and the netlists rebuilt. To save time these runs characterised only 25 C and 85 C (the -40 C pair takes about half of a model run), so they give hot_excess but not cold_excess. All but the last two slips keep the cell symmetric.

| Slip | a_up at 25 C, 50 us | 85 C, 10 us | 85 C, 50 us | hot_excess | CPU-min |
|---|---|---|---|---|---|
| none (full run) | 1.90, -1.37 | 0.68, -0.61 | 0.61, -0.57 | -0.0168 | 10.1 |
| pull-ups at W 0.84 (the pull-down's) | 5.26, -4.38 | 0.73, -0.66 | 0.66, -0.61 | -0.0142 | 4.1 |
| pull-ups at L 1.5 (for 0.15) | - | - | - | bench stopped | - |
| pull-ups at L 0.5 | 14.34 | 8.77 | 6.61, -6.73 | -0.0223 | 5.2 |
| pull-ups at L 0.3 | 24.31 | 13.56 | 10.53 | -0.0098 | 4.7 |
| pull-downs at W 0.42 (the access device's) | 1.22, -0.91 | 0.61, -0.57 | 0.57, -0.53 | -0.0052 | 3.8 |
| pull-downs at L 1.5 (for 0.15) | 9.78, -8.77 | - | - | bench stopped | - |
| pull-downs at L 0.3 | 2.36, -1.70 | 0.73, -0.63 | 0.61, -0.57 | -0.0277 | 3.7 |
| access devices at W 0.84 | 2.54, -1.83 | 0.73, -0.63 | 0.61, -0.57 | -0.0210 | 3.8 |
| both storage wire estimates at 2f | 8.44, -7.30 | 0.85, -0.71 | 0.63, -0.59 | -0.0341 | 4.5 |
| both storage wire estimates to vpuf | 1.58, -1.18 | 0.68, -0.61 | 0.61, -0.57 | -0.0115 | 4.2 |
| both storage wire estimates to vpuf, at 2f | 1.41, -1.02 | 0.63, -0.57 | 0.59, -0.57 | -0.0055 | 4.2 |
| storage wire estimates between q and qb | 1.64, -1.18 | 0.68, -0.61 | 0.61, -0.57 | -0.0115 | 4.3 |
| pull-up diffusions 2.9 um long (for 0.29) | 1.70, -1.22 | 0.66, -0.59 | 0.61, -0.57 | -0.0065 | 4.2 |
| qb wire estimate at 2f (for 0.2f) | 1.82, -4.70 | 0.67, -0.70 | 0.59, -0.57 | +0.0491 | 4.5 |
| q's wire estimate on qb (q 0, qb 0.4 fF) | 1.63, -1.68 | 0.69, -0.64 | 0.60, -0.58 | -0.0192 | 4.4 |

Where a weight has two values they are the two pull-ups'. The two stopped runs left cells unresolved: with the long pull-ups the reference row had no flip by the 0.8 V stop at 25 C, and with the long pull-downs the noise deck at 85 C found a flat gain. A crash is no catch.

The pull-downs at the access device's width came closest. The same slip at ss_cold and sf_cold reads -0.0668 and -0.0212 (4.5 and 4.2 CPU-min), so no other corner catches it either.

## The asymmetric slip belongs to uniqueness

The qb wire estimate at 2f is the one slip that adaptive_hot catches. The full run on the patched copy reads +0.0494 at fs_hot (9.2 CPU-min) and -0.0495 at ss_cold (9.8 CPU-min). The catch comes through sigma_n, not through b or the weights:
- b moves to +103 mV at enrollment, +7.8 mV with the 10 us ramp and +1.2 mV with the 50 us ramp at 85 C.
- The bench estimates the noise where the cells next to their balance split by a tenth of the domain. With unequal node loads the nodes split capacitively long before the cell regenerates, so the estimate sits at 0.05 V at enrollment and 0.14 V with the 10 us ramp at 85 C, where the cell has little gain. sigma_n reads 37 mV and 61 mV there, against 4.9 mV with the 50 us ramp.
- Fed back into the model with the clean sigma_n, the patched coefficients give hot_excess -0.052, so the 10 us ramp would still win.

The uniqueness bench catches the same slip at tt for much less: 0.066 in both samples, against 0.504 and 0.547 on the clean copy (schematic cells, two samples of about 2 to 3 min each in parallel). Even a 0.4 fF difference between the storage nodes drops uniqueness to 0.348 and 0.391, while adaptive_hot reads -0.019 at fs_hot. Every asymmetric slip in the cell therefore goes to uniqueness first, and a bit cell drawn later must hold its two storage node loads equal to well under 0.4 fF.

The slip is planted as fault qb_wire_estimate, aimed at row uniqueness, as a circuit fault in a block that stays schematic. It is not the model's fault, since no model row is its cheapest catch.

The noise estimate's rule is also what this slip exposes in the bench: for a cell with unequal node loads the domain voltage of the noise estimate does not mark the decision. A rule that waits for the split to grow, rather than for its size, would avoid that. It has not been changed, and a symmetric cell does not reach the case.

## Pull-downs at the access device's width, against model_agreement

The same pull-down slip (0.42 um for 0.84 um, cell ratio 1) was tried against model_agreement. The narrower pull-downs carry 2.3 times the mismatch (the array's pull-down sigma is 55.5 mV against 24.4 mV), and the model misses more of the array's bits. Agreement bench, schematic cells, commit d6dbeba:

| Run | fhd_error | CPU-min |
|---|---|---|
| clean, sf_cold samples 1 and 2 | 0.0039 and 0.0195 | 5.7 and 6.1 |
| patched, sf_cold samples 1 and 2 | 0.0313 and 0.0156 | 6.0 and 6.3 |
| patched, tt samples 1 and 2 | 0 and 0 | 6.6 and 6.9 |
| patched, ss_cold sample 2 | 0 | 7.7 |

The catch at sf_cold sample 1 is by one bit (the limit of 0.03 is 7.7 bits of 256). At ss_cold sample 1 the patched run stopped with one array cell unresolved at the -40 C stop, which the sign-off would count as no catch. The sign-off reruns all ten agreement runs for such a fault, about 60 CPU-min, in a CI run that is already over its time. We did not plant it.

## Next attempts

- Row model_agreement, the next model row by cost (ten runs of 4.5 to 6.5 CPU-min). Its worst case is 0.0234 against 0.03, so a slip that bends the cell away from the linear model at -40 C may reach it.
- A slip in the ramp generator would act on the 10 us ramp directly, but the ramp10 rows sit close to their limits at ff_hot and fs_hot and would catch it for less.
