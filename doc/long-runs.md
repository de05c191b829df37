# Long runs

Benches too long for CI, run one corner at a time with `make long BENCH=... CORNER=...` (configuration `benches/long.toml`). Each entry names the commit of the design it ran on.

## strobe: memory port with the controller as kit cells

The controller's gate netlist (Yosys to sky130_fd_sc_hd, kit cells at transistor level) drives the array and column through the memory port in HOLD: a checkerboard written and read back in two passes. The bench prints the read errors, the smallest bitline split at the sense strobe, the smallest lead of the sense amplifiers' decision over the start of precharge, and the smallest delay from the sense strobe to the next column select.

| corner | commit | errors | split_mv | precharge_after_decision_ns | select_after_sense_ns | CPU time |
|---|---|---|---|---|---|---|
| tt | 8175c39 (schematic) | 0 | 1124 | 0.44 | 25.5 | about 70 min |

ss_cold and ff_hot have not been run, and neither has tt on the later design with 0.18 um PMOS in the column. The case with routed wire delays needs the controller's layout, which is not built.

## Crossings of the specification's conditions

The specification also names slow and cold at nominal passives, fast and hot at low supply, and passives against transistors. `benches/long.toml` holds them as four more corners (ss_cold_nominal: ss, 1.71 V, -40 C; ff_hot_low: ff, 1.71 V, 85 C; ss_passives_low: ss, 1.71 V, -40 C, res and cap low; ff_passives_high: ff, 1.89 V, 85 C, res and cap high), and each block's shortest bench runs once at each, without mismatch (`make long BENCH=ramp10 CORNER=ss_cold_nominal`). Runs on commit 4a4d1ff (development runs, schematic; the analog blocks have not changed since):

| Corner | ramp10: ramp_10us, bias_pedestal | amp_cm: gain (least) | vfinal: vpuf | pm: worst phase margin | powerup: mismatches, domain_peak |
|---|---|---|---|---|---|
| ss_cold_nominal | 9.933 us, 24.5 mV | 73.13 dB (72.83) | 1.5012 V | 50.84 deg (iload 100 uA, 0.75 V) | 0, 1.5061 V |
| ff_hot_low | 9.875 us, 28.3 mV | 72.32 dB (59.03) | 1.5008 V | 59.62 deg (iload 100 uA, 0.75 V) | not run (stopped for CI) |
| ss_passives_low | 8.807 us, 21.1 mV | 73.13 dB (72.83) | 1.5012 V | 45.72 deg (iload 100 uA, 0.75 V) | not run |
| ff_passives_high | 11.060 us, 29.8 mV | 72.63 dB (62.25) | 1.5009 V | 62.72 deg (iload 100 uA, 0.75 V) | not run |

Every figure that was run meets its row's limit, but the passives corners take most of the margin. At ss_passives_low the MIM capacitors are at their low corner and the Miller capacitor with them, and the phase margin at 0.75 V and 100 uA is 45.72 deg, 0.7 deg above the limit, against 51.09 at the worst of the five corners of the limits. The ramp time sits at 8.807 us there and at 11.060 us at ff_passives_high, 0.31 and 0.44 us inside the limits. The drawn core's larger Miller capacitor (1.8 pF, development branch layout) may raise that margin, which only a run at ss_passives_low on the extracted core can show. Powerup at ff_hot_low and at the passives corners was not run.
