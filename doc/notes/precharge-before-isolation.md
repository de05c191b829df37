# Precharge resumed before the sense amplifiers were isolated

Precharge was gated by sae alone and began about 90 ps after sae, while the column mux was still closing and about 0.3 ns before the decision. A weak cell (0.2 uA read current) was read wrong at fs_hot.

## Fix

Precharge also waits for every mux to be off: a sky130_fd_sc_hd__and4_2 of the four `sel_n` lines feeds a nand3b_4 with pre_n and sae. Precharge now starts 0.42 to 0.74 ns after sae, and the weak cell reads correctly at fs_hot. At ff_hot the weak-cell current is below the write driver's leakage, so that corner was judged with the normal cells of the block deck only.
