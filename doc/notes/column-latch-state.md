# Column-select latch lost its state in the solver

Each column select passes a sky130_fd_sc_hd__dlxtp_1 latch that closes when sae falls at the start of an access (note: Column select raced the sense enable). In the macro decks this latch sometimes loses its state as it closes. No select then rises for that access, the mux stays off and the whole word is lost:

- In a read, the sense amplifiers compare the inputs left over from the previous access and repeat the previous word.
- In a write, the drivers pull only their own data lines, so the four cells keep their old data.

Both match the whole-word misses that rows checkerboard and powerup_readout have read at the fast hot corners (note: Checkerboard: whole words not written at ff_hot and fs_hot).

## What was found

On commit b69135a, powerup at ff_hot sample 1 read 4 bits that differ from the probed cells (development run, schematic). All four belong to one word, address 42 (row 10, column 2). It read 0101, the word of address 41, while the cells held 1010 from the ramp to the end of the run. We reran the same deck with the column's controls and nodes, the latch's inner nodes, the bitlines, the wordlines and the sense amplifiers saved at every time point. It gave the same 4 bits.

- The access of address 42 is the only one of the 64 in which no select rose. Wordline 10 was up from 32.2629 to 32.2876 us, and sel2 peaked at 0.92 V for one time point and fell back to 0 V.
- The latch's D input (col2) stayed at 1.89 V from the edge before. Its output was at 1.89 V until sae fell at 32.2625 us, then fell to 0.73 V at 32.26314 us and to 0 V at 32.26337 us.
- Inside the latch, the state node (a_560_47#) went from 1.88 V to 0.70 V in one step of 0.28 ns, the step in which both gate inverters switched completely. In the next step the node between the two feedback PMOS (a_644_413#) went to -1.32 V and stayed there. No device in the cell can take a node there.
- The data lines held the split of the read of address 41 (0.36 V and 1.28 V in group 0), which the amplifiers read again at the strobe.

The same latch did not drop in a bench of the column alone. That bench holds the column with its precharge and bitline loads, and drives sae, pre_n and the column lines through buf_2 cells with 1 ns edges at ff_hot. Over 12 accesses every select held, both with a 10 ps step limit and with the macro decks' 11 ns limit and a truncation tolerance of 7. So the circuit holds its select, and the solver loses it. It is the same fault as that of the kit-cell controller: the latch's inner nodes hold a few fC, and at a truncation tolerance of 7 the solver took the whole closing edge in one step and landed in the latch's other state (note: Kit-cell controller took wrong states in ngspice).

The writes and reads themselves have wide margins at ff_hot. In a probed rerun of checker at ff_hot (commit b69135a, schematic, 0 errors), every written cell flipped at least 24.1 ns before its wordline fell, and every access left at least 784 mV between the data lines, in the direction of the cell's bit, when the select fell.

## Runs on the design of commit b69135a

Development runs, schematic, minutes of wall time with six to ten other runs on the machine. The probed reruns use the decks that signoff wrote, with saves added, so their time steps are those of the plain runs. The last four checker runs used the bench that prints strobe_split_mv.

| Bench, corner | Result | Minutes |
|---|---|---|
| powerup, ff_hot sample 1 | 4 mismatches (one word, the latch above) | 5.5 |
| powerup, ff_hot sample 2 | 0 | 7.5 |
| powerup, ss_cold sample 1 | 0 | 6.9 |
| checker, ff_hot | 0 errors, every one of the 320 accesses with exactly one select | 21.5 |
| powerup, ff_hot sample 1, truncation tolerance 1 | 0 mismatches, every access with one select | 8.1 |
| checker, tt | 0 errors, strobe_split_mv 1096.7 | about 23 |
| checker, fs_hot | 0 errors, strobe_split_mv 1059.1 | 22.9 |
| checker, ff_hot | 0 errors, strobe_split_mv 1167.7 | about 22 |
| checker, ff_hot, truncation tolerance 1 | 0 errors, strobe_split_mv 1197.4 | 37.1 |

The truncation tolerance of 1 is XSPICE's own default for decks with event-driven parts. It took 12976 time points against 7111 in the same powerup deck at 7, and checker at ff_hot took 39281 against 17579 (2224 s of analysis against 1290 s in the probed rerun). The CI run of be8ac66 read 2 bits wrong at ss_cold sample 1, in address 0, the first word read, with the cells intact. That run saved nothing to show a dropped select there, and powerup at ss_cold sample 1 on b69135a reads 0.

## Cause

The kit's cell netlists give their transistors no ad, as, pd or ps, so every diffusion of a kit cell simulated at transistor level had no junction capacitance. In the select latch the node between the two feedback PMOS (a_644_413#) then holds only overlap charge, and the state node not much more. At the macro decks' truncation tolerance of 7 the solver took the whole closing edge in one step and landed in the latch's other state, as it did in the kit-cell controller (note: Kit-cell controller took wrong states in ngspice).

## Fix

- Every kit cell simulated at transistor level (the column's latches and gates, the control buffers and every cell of the kit-cell controller) now comes from the kit's own layout, extracted by Magic with capacitance only (`make kit`). The netlists keep the kit's subcircuit names and port order and are handed to every deck by the configuration's cell keys. The build stops if a cell's transistors differ from the kit's netlist, if one has no junction areas, or if the configuration gives no netlist for a cell in use. In dlxtp_1, a_644_413# now has 0.072 um2 of drain on each of its two PMOS.
- Every whole-macro deck prints two health figures, which are own rows at 0 at the corners and samples of the bench's own rows: select_faults (accesses without exactly one column select) and cell_flips (cells whose state changed while their wordline was low in the regulated domain, from its rise to 1.44 V until it falls below half of that). A dropped select now shows as a figure of its own.
- A truncation tolerance of 7 is kept only where it gives the same figures as XSPICE's tolerance of 1. With the extracted cells, 7 flipped bit cells in checker and powerup at ff_hot, so both decks run at 1 (simulation-cost note).

The checker bench also prints strobe_split_mv, the smallest split of the sense-amplifier inputs towards the written bit at the strobe, over every read of the two patterns. A dropped select shows there as a negative split whenever the previous word differs.

## Runs with the extracted kit cells

Development runs through `signoff sim` on commit 8b37f95, schematic. The runs at 1 used the same decks with `xtrtol=1`, which is how both decks now stand. The time points and times of each run are in the simulation-cost note.

| Bench, corner | Truncation tolerance | Errors or mismatches | select_faults | cell_flips |
|---|---|---|---|---|
| checker, tt | 7 | 0 | 0 | 0 |
| checker, tt | 1 | 0 | 0 | 0 |
| checker, ff_hot | 7 | 32 (8 words) | 0 | 134 |
| checker, ff_hot | 1 | 0 | 0 | 0 |
| checker, fs_hot | 7 | 7 | 0 | 13 |
| checker, sf_cold | 7 | 0 | 0 | 0 |
| powerup, fs_hot samples 1 and 2 | 7 | 0 and 0 | 0 and 0 | 0 and 0 |
| powerup, fs_hot samples 1 and 2 | 1 | 0 and 0 | 0 and 0 | 0 and 0 |
| powerup, ff_hot samples 1 and 2 | 7 | 8 and 0 | 0 and 0 | 9 and 8 |
| powerup, ff_hot samples 1 and 2 | 1 | 0 and 0 | 0 and 0 | 0 and 0 |
| powerup, tt samples 1 and 2 | 7 | 0 and 0 | 0 and 0 | 0 and 0 |

The latch held its select in every access of every run. The bits that checker and powerup lost at 7 at ff_hot and fs_hot went with bit cells that flipped with their wordline low, in steps of a fraction of a nanosecond. At 1, checker at ff_hot lost no bit and flipped no cell (fs_hot has not been run at 1 yet). That is the solver's tolerance and not the latch, so checker and powerup now run at XSPICE's tolerance of 1.
