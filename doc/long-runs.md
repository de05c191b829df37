# Long runs

Benches too long for CI, run one corner at a time with `make long BENCH=... CORNER=...` (configuration `benches/long.toml`). Each entry names the commit of the design it ran on.

## strobe: memory port with the controller as kit cells

The controller's gate netlist (Yosys to sky130_fd_sc_hd, kit cells at transistor level) drives the array and column through the memory port in HOLD: a checkerboard written and read back in two passes. The bench prints the read errors, the smallest bitline split at the sense strobe, the smallest lead of the sense amplifiers' decision over the start of precharge, and the smallest delay from the sense strobe to the next column select.

| corner | commit | errors | split_mv | precharge_after_decision_ns | select_after_sense_ns | CPU time |
|---|---|---|---|---|---|---|
| tt | 8175c39 (schematic) | 0 | 1124 | 0.44 | 25.5 | about 70 min |

ss_cold and ff_hot have not been run, and neither has tt on the later design with 0.18 um PMOS in the column. The case with routed wire delays needs the controller's layout, which is not built.

## Crossings of the specification's conditions

The specification also names slow and cold at nominal passives, fast and hot at low supply, and passives against transistors. `benches/long.toml` holds them as four more corners (ss_cold_nominal: ss, 1.71 V, -40 C; ff_hot_low: ff, 1.71 V, 85 C; ss_passives_low: ss, 1.71 V, -40 C, res and cap low; ff_passives_high: ff, 1.89 V, 85 C, res and cap high), and each block's shortest bench runs once at each, without mismatch (`make long BENCH=ramp10 CORNER=ss_cold_nominal`). Runs on commit 4a4d1ff, schematic:

| Corner | ramp10: ramp_10us, bias_pedestal | amp_cm: gain (least) | vfinal: vpuf | pm: worst phase margin | powerup: mismatches, domain_peak |
|---|---|---|---|---|---|
| ss_cold_nominal | 9.933 us, 24.5 mV | 73.13 dB (72.83) | 1.5012 V | 50.84 deg (iload 100 uA, 0.75 V) | 0, 1.5061 V |
| ff_hot_low | 9.875 us, 28.3 mV | 72.32 dB (59.03) | 1.5008 V | 59.62 deg (iload 100 uA, 0.75 V) | not run (stopped for CI) |
| ss_passives_low | not run | not run | not run | not run | not run |
| ff_passives_high | not run | not run | not run | not run | not run |

Every figure that was run meets its row's limit. The passives corners and powerup at ff_hot_low were not run in this session.
