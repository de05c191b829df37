# Figures that moved between builds of one commit

The model bench read cold_excess -0.0006 and +0.0014 at tt in two builds of commit d6dbeba, and the fixed 50 us ramp's FHD at -40 C read 0.0071 to 0.0098 over four tt runs of the same deck. The decks differed only in the kit cells' netlists that the build extracts from the kit's layouts: Magic listed each cell's capacitors in another order in each build (`sky130_fd_sc_hd__buf_2` had four orders in four worktrees). ngspice builds its matrix in the order of the cards, so the rounding of each solve changed, and cells within a fraction of a millivolt of their balance resolved to the other side.

## Fix

`scripts/kit_cells.py` writes each cell's capacitors sorted by their nodes and value and numbers them in that order. Two extractions of the 62 cells now give identical files. The figures that depend on cells near balance (the model's FHDs, uniqueness, the agreement) still move with any change of the step sequence, so a single run of them is one draw of that scatter, which the adaptive-cold note measures.
