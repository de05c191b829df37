# Long runs

Benches too long for CI, run one corner at a time with `make long BENCH=... CORNER=...` (configuration `benches/long.toml`). Each entry names the commit of the design it ran on.

## strobe: memory port with the controller as kit cells

The controller's gate netlist (Yosys to sky130_fd_sc_hd, kit cells at transistor level) drives the array and column through the memory port in HOLD: a checkerboard written and read back in two passes. The bench prints the read errors, the smallest bitline split at the sense strobe, the smallest lead of the sense amplifiers' decision over the start of precharge, and the smallest delay from the sense strobe to the next column select.

| corner | commit | errors | split_mv | precharge_after_decision_ns | select_after_sense_ns | CPU time |
|---|---|---|---|---|---|---|
| tt | 8175c39 (schematic) | 0 | 1124 | 0.44 | 25.5 | about 70 min |

ss_cold and ff_hot have not been run, and neither has tt on the later design with 0.18 um PMOS in the column. The case with routed wire delays needs the controller's layout, which is not built.
