# Regulator core layout

The error amplifier and the output stage are drawn as one cell, `sacra_regulator`, by `layout/sacra_regulator.tcl`. `make layout` (part of `make build`) runs it in Magic and writes `build/layout/sacra_regulator.mag` and `.gds`, which are not committed. The script paints every device itself: each row of fingers gets its gate bars, one contacted stripe per source or drain, a metal1 stub from each stripe up to a metal2 track of its net, and metal3 trunks placed by hand join the tracks. No router and no generator library is used.

The cell is 100.8 x 115.6 um (11,666 um2, signoff's `sacra_regulator.area_um2`), against the 100 x 80 um that the architecture plans. The long-channel PMOS mirrors take most of it: 200 fingers of 0.5/4 um and 144 of 0.5/1 um, each row with its own tracks.

## Floorplan

From the bottom up:
- NMOS band: the pre-load sink (20 fingers of 10 um) and its diode, the second-stage driver, the mirror load, the replica reference, the stage1 pull-down, the enable and pre-load inverters and switches, and the clamp, on a substrate tap row.
- Lines: metal2 buses from the NMOS band to the bands above. stage1 runs on top, with a gap below it.
- Resistor band: the divider, the zero resistor, the Miller capacitor (bottom plate on comp_mid, top plate on amp_out), and an n-well island with the pass device (8 fingers of 8 um), its pull-up and the small PMOS switches.
- PMOS band: the input pair, ten rows of 0.5/4 um fingers (pre-load reference, tail, assist, replica), two rows of second-stage load, and n-well tap rows at most 15 um apart.

Matching:
- The input pair is common-centroid, ABBA over BAAB, four 1/8 um units a side, with one dummy at each end of both rows. The bottom row's gates reach a bar below the diffusion, the middle ones a bar above it.
- The mirror load is ABBA, two 1.2/4 um units a side, with dummies at both ends.
- The divider units are interleaved as R0 R3 R1 R4 R2 (R0 to R2 above vfb, R3 and R4 below it) between two dummies.
- Dummies have every terminal on vdda or vss, so LVS drops them.

The gate net is short: the pass device's gate bar, one trunk and the pull-up's drain (7.6 fF extracted). `amp_out` and `gate` are separate pins, joined by the level above.

## Sizes

Every device keeps its schematic size. Where the drawing needed a different split, the schematic was changed to match, so that schematic and extracted runs use the same model bins:

| Device | Schematic before | Drawn and now in the schematic | Reason |
|---|---|---|---|
| MINA, MIPA | W=4 L=8 nf=1 | W=4 L=8 nf=4 | four units a side for the common centroid |
| MLA, MLB | W=2 L=4 nf=1 | W=2.4 L=4 nf=2 | two units a side, 1.2 um wide so that the mirror node meets stage1 at fs_hot (design note: Drawn regulator core: domain above 40 mV in BIAS at fs_hot) |
| RZ | W=1 L=60 | four units W=1 L=15 in series (schematic unchanged) | a 60 um body does not fit the band; LVS merges series resistors |
| CC | W=26 L=26, top plate on comp_mid | W=30 L=30, top plate on out | phase margin (design note: Phase margin lost in extraction); bottom plate off the gate net (design review FL-5) |

The finger split moved the phase margin by 0.3 deg at sf_cold, 0.75 V, 100 uA (51.25 against 51.54 deg, development runs of pm on the schematic with CC at 26 um). The zero resistor's four units carry three more contact ends than one unit would.

## Phase margin

loop_phase_margin (the lower of the pre-load on and off) on commit f590b8d, with CC at 1.8 pF and the mirror load in 1.2 um fingers: the extracted core from the sign-off run of `signoff/sacra_regulator.toml` (SIGNOFF PASS, about 1.2 CPU-min a point), and the schematic from `signoff sim signoff/sacra_regulator.toml pm --schematic --corner C`. The specification asks for 45 deg. The core loses 0.3 to 8.7 deg in extraction and keeps at least 56.64 deg.

| Corner | vpuf | iload | Schematic (deg) | Extracted (deg) |
|---|---|---|---|---|
| tt | 0.75 V | 0 | 66.97 | 62.33 |
| tt | 1.5 V | 0 | 72.42 | 67.86 |
| tt | 0.75 V | 100 uA | 66.82 | 62.54 |
| tt | 1.5 V | 100 uA | 79.36 | 74.83 |
| ss_cold | 0.75 V | 0 | 70.55 | 64.62 |
| ss_cold | 1.5 V | 0 | 78.69 | 74.56 |
| ss_cold | 0.75 V | 100 uA | 65.00 | 60.33 |
| ss_cold | 1.5 V | 100 uA | 92.09 | 87.31 |
| ff_hot | 0.75 V | 0 | 64.97 | 60.62 |
| ff_hot | 1.5 V | 0 | 68.42 | 64.28 |
| ff_hot | 0.75 V | 100 uA | 64.32 | 60.24 |
| ff_hot | 1.5 V | 100 uA | 72.13 | 68.16 |
| sf_cold | 0.75 V | 0 | 67.44 | 58.70 |
| sf_cold | 1.5 V | 0 | 75.45 | 68.59 |
| sf_cold | 0.75 V | 100 uA | 61.99 | 56.64 |
| sf_cold | 1.5 V | 100 uA | 88.29 | 80.84 |
| fs_hot | 0.75 V | 0 | 68.05 | 63.75 |
| fs_hot | 1.5 V | 0 | 80.27 | 78.73 |
| fs_hot | 0.75 V | 100 uA | 68.09 | 64.55 |
| fs_hot | 1.5 V | 100 uA | 89.07 | 88.77 |

## Links and wire loads

The cell's schematic (`spice/sacra_regulator.sp`) holds the two leaves only. `spice/sacra_regulator_wires.inc` defines `sacra_regulator_wired`, which every deck instantiates: the core, the zero-volt source `vloop` from amp_out to gate where pm breaks the loop, the 60 fF gate link and the 250 fF vpuf route to the array. The 20 fF estimate on vfb was dropped, since vfb now lies inside the drawn cell; with the divider's 6.8 kOhm its pole was above 1 GHz.

The core's instance in the wrapper is named `xregulator`. The sign-off rewrites every probe path that passes through the instance name of a drawn cell into the extracted cell's flat net names, and with the core named `xcore`, the name of the macro's instance in the host decks, powerup lost its cell probes (`xcore.xanalog.xarr...`) and its post found no cell columns.

LVS compares the drawn cell with `spice/sacra_regulator.sp` and the two xschem netlists `build/xschem/sacra_error_amp.spice` and `build/xschem/sacra_output_stage.spice`, the same list in both configurations. These must keep the kit's device names.
