# Drawn regulator core: domain above 40 mV in BIAS at fs_hot

For LVS the amplifier's schematic had to follow the drawing, with the input pair in four 1 um fingers a side and the mirror load in two. With every whole-macro bench on the extracted core, ramp10 then read the domain at the end of BIAS as 56.3 mV at fs_hot (41.8 mV on the schematic), over the 40 mV of rows bias_pedestal and bias_peak. The other four corners read 23 to 25 mV. The ramp capacitor sat at its usual 10.1 mV pedestal, so the amplifier held its feedback input 12.4 mV above the ramp.

## Cause

We stopped the ramp10 deck at the end of BIAS (10.99 us) and printed the operating points of the pair and the load. The decks are those that `signoff sim signoff/sacra.toml ramp10` wrote on commit 84ef1bd (before) and 74c99cd (after), with their control block replaced. Pair figures are for one finger on the ramp side (MINA), where the headroom is smallest.

| | tt sch. | tt extr. | fs_hot sch. | fs_hot extr. | fs_hot extr., fix | tt extr., fix |
|---|---|---|---|---|---|---|
| tail (mV) | 846.6 | 846.7 | 648.3 | 670.9 | 664.4 | 846.6 |
| mirror (mV) | 523.6 | 523.7 | 509.0 | 525.3 | 509.2 | 510.4 |
| stage1 (mV) | 483.5 | 483.5 | 486.1 | 501.0 | 500.5 | 483.5 |
| stage1 less mirror (mV) | -40.1 | -40.2 | -22.9 | -24.3 | -8.7 | -26.8 |
| pair threshold (mV) | 661.1 | 661.0 | 414.9 | 403.3 | 404.6 | 661.1 |
| pair Vds (mV) | 322.8 | 322.9 | 139.2 | 145.5 | 155.2 | 336.1 |
| pair vdsat (mV) | 182.9 | 183.0 | 230.4 | 257.0 | 251.0 | 182.9 |
| pair gm/gds | 125 | 125 | 1.6 | 1.4 | 1.7 | 148 |
| tail current (nA) | 1015 | 1015 | 822 | 1013 | 1013 | 1015 |
| vfb less vramp (mV) | -0.97 | -0.63 | +6.58 | +12.37 | +0.93 | -0.89 |
| vpuf (mV) | 22.2 | 23.1 | 41.8 | 56.3 | 27.7 | 22.4 |

The pair's well is at vdda, but at fs_hot the lvt PMOS threshold still falls to about 0.40 V against 0.66 V at tt. With 10 mV on its gates the tail then sits near 0.66 V, while the slow lvt NMOS load holds the mirror node at 0.51 to 0.53 V. The pair is left with about 150 mV across it against a vdsat of 230 to 260 mV, so it runs in triode with gm/gds near 2, and the first stage's gain collapses.

The first stage must still deliver stage1 at the second-stage driver's gate voltage (MS2, 0.5 um long), which is 24 mV below the mirror node. With a gain near 2, that imbalance reaches the input as about 12 mV, and the divider multiplies it by 2.5 at vpuf. At the other corners the pair keeps 240 mV or more across it and the imbalance costs about 1 mV or less.

The extracted core is worse than its schematic because the tail carries 1013 nA against 822 nA. The schematic's tail is one instance of 48 fingers (nf=48), and the extraction gives 48 single fingers. In a standalone operating point at fs, 85 C, one pfet_01v8 of W=24 L=4 nf=48 read a threshold 15 mV higher and 18% less current than 48 single 0.5/4 fingers at the same bias. At tt the schematic and extracted tails both carry 1015 nA. The larger tail current raises both the mirror node and the pair's vdsat.

## Fix

In strong inversion the pair's headroom is its threshold plus the input less the mirror node, whatever the pair's size, so the mirror node would have to sit near 0.35 V for a useful gain at fs_hot. Mirror loads of 8 to 32 um fingers, 0.5 or 1 um long, bring it to 0.31 to 0.37 V. In development runs on the extracted netlist with those sizes edited in, stage1 then sat 130 to 190 mV above the mirror node and the offset changed sign: the amplifier drove amp_out up into the turn-on assist, which held vpuf at 4 mV. Stage1 cannot follow the mirror node down that far. In a standalone operating point at fs_hot, doubling the width of MS2 lowers its gate voltage by only about 40 mV, while it doubles the gate capacitance on stage1, the node whose pole already sets the extracted phase margin (design note: Phase margin lost in extraction).

We therefore balance the first stage at fs_hot instead. The mirror load's fingers grow from 1 to 1.2 um (MLA and MLB W=2.4 nf=2, L=4), which lowers the mirror node by 16 mV to within 9 mV of stage1. The input error at the end of BIAS falls from 12.4 to 0.9 mV.

The width is a trade with row ramp_start. The pair's low gain also sets the lag at the start of RAMP, so a domain that starts lower crosses 150 mV later. ramp10 at fs_hot, extracted, for each finger width (1.0 and 1.2 um drawn, the others with the widths edited into the extracted netlist):

| Mirror finger (um) | vpuf_bias_mv | delay150_us |
|---|---|---|
| 1.0 | 56.28 | 1.083 |
| 1.1 | 39.42 | 1.234 |
| 1.15 | 32.95 | 1.317 |
| 1.2 | 27.67 | 1.400 |
| 1.25 | 23.38 | 1.481 |

At 1.2 um the bias rows keep 12 mV and ramp_start 0.1 us.

## Results

ramp10 on commit 74c99cd, extracted core, `signoff sim signoff/sacra.toml ramp10 --corner C`, about 1 CPU-min a run:

| Corner | vpuf_bias_mv | vpuf_bias_peak_mv | delay150_us | ramp_us |
|---|---|---|---|---|
| tt | 22.40 | 22.42 | 1.170 | 9.891 |
| ss_cold | 23.38 | 23.41 | 1.180 | 11.163 |
| ff_hot | 22.66 | 22.67 | 1.220 | 8.628 |
| sf_cold | 24.08 | 24.09 | 1.067 | 9.989 |
| fs_hot | 27.67 | 27.70 | 1.400 | 9.691 |

The pair still runs in triode through BIAS at fs_hot, so the figure there rests on the balance between stage1 and the mirror node. Near the balance the domain moves by 1 to 2 mV for each mV between the two nodes. The BIAS rows are judged without mismatch.

The other whole-macro rows that were run on the extracted core (development runs of `signoff sim signoff/sacra.toml BENCH --corner C` on commit 74c99cd and the later commits of this branch, which change no circuit):

| Row | Bench, corner | Figure | Limit |
|---|---|---|---|
| ramp_50us | ramp50, tt and ff_hot | 49.71 and 44.12 us | 42.5 to 57.5 us |
| ramp_90us | ramp90, tt and ff_hot | 89.49 and 79.44 us | 76.5 to 103.5 us |
| vpuf_final | vfinal, 10 samples each at tt and sf_cold | 1.4753 to 1.5145 V (least at tt sample 5) | 1.44 to 1.56 V |
| loop_phase_margin | pm, tt, sf_cold and fs_hot | 62.38, 56.64 and 63.75 deg | at least 45 deg |
| amp_gain | amp_cm, tt, sf_cold and ss_cold | 72.56, 72.43 and 72.51 dB | at least 40 dB |
| uniqueness | uniqueness, 2 samples at tt | 0.5039 and 0.5078 | 0.40 to 0.60 |
| sleep_current | sleep, ff_hot (the single-run deck of this branch) | 0.4306 uA (vdda 0.1065, vccd 0.3241) | at most 2 uA |
| powerup_readout | powerup, 2 samples at tt | 0 and 0 bits | 0 |
| domain_peak | powerup, 2 samples at tt | 1.5294 and 1.4597 V | at most 1.56 V |
