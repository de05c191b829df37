# Checkerboard: whole words not written at ff_hot and fs_hot (open)

The checkerboard bench read 8 wrong bits at ff_hot and 4 at fs_hot, 0 at tt and sf_cold (checker, schematic, CI run of commit 46b1dd8). At ss_cold the run ended before its last word; that is the bench's fault and is mended below.

## What was found

- Every error is a whole word of four bits: address 12 after the checkerboard and address 56 after the inverse at ff_hot, address 21 after the inverse at fs_hot. In each case the expected word is all ones and the word read is all zeros, the data that the cells held before that write (the power-up state of a run without mismatch, or the checkerboard before the inverse). That fits a write that failed to flip its four cells; a read that returned zeros would look the same, and the run saved nothing to tell the two apart.
- The same bench on the design before the 0.18 um PMOS change (commit 8175c39, development run) read 17 wrong bits at ff_hot, so that change did not cause the failure.
- A probed rerun at ff_hot, to look at the wordline, write enable and cell nodes of the failing word, saved the wrong vectors and gave nothing to read; it did reproduce the same 8 errors, so the failure is repeatable.

## Fix

Not made yet for the writes: the cause is open, and `checkerboard` stays in `signoff/pending` with its figures. The ss_cold run now lasts to 51 us, and the powerup bench to 38 us, which had also ended 3 words short in one ss_cold sample: the slow corner's ramp starts the readout later. Rerun at ss_cold with the longer decks (development runs, schematic), checker read 0 errors, and powerup 64 words with 0 mismatches in its nominal run and both samples.

## Later runs

In the CI run of commit 9d37e28, with `bypass=1` in every deck, checker read 4 wrong bits at ff_hot and 8 at fs_hot, 0 at tt, ss_cold and sf_cold (checker, schematic). A development run of checker at tt with a 50 ns step limit in place of 11 ns read 1 error where 11 ns reads 0. The count moves with the solver's settings, so the write or read that fails is marginal rather than broken outright; the cause is still open and the row stays in `signoff/pending`.

## With the 0.1 fC charge tolerance

A bit cell of the adaptive bench flipped within one 0.16 ns time step with nothing driving it (note: A bit cell flipped between two time points), and every deck was run with chgtol at 0.1 fC for a while. Development runs with that setting (schematic): checker at fs_hot read 0 errors (4 in the CI run of dfe2ca2, 8 in that of 9d37e28) in 30 min with six other runs beside it, so the misses at fs_hot followed the solver and not the circuit. At ff_hot it read 8 errors (0 in the CI run of dfe2ca2, 4 in that of 9d37e28): addresses 16 and 18 after the checkerboard, each a whole word of zeros read as ones, 34 min with six other runs beside it. That corner still misses, and its cause is open. powerup at fs_hot read 0 in both samples. powerup at ff_hot still read 2 bits in sample 1 (0 in sample 2): cells r10c11 and r14c11, on the same bitlines, both went from 0 to 1 between the 100 ns points at 31.5 and 31.6 us, 0.9 and 1.7 us before their own reads, while row 6 was read. A probed rerun showed both flip within one 0.14 ns step with nothing driving them, and neither flips with bypass off or with the Sparse solver (note: A bit cell flipped between two time points). The CI run of commit a042238 with that setting read the same at checker's five corners, but each checker run took 36 to 55 min, so the macro benches went back to the default tolerance and the rows stay in `signoff/pending`.

## With bypass off

The macro decks now run with bypass off and the default charge tolerance. A development run of checker at ff_hot with that setting read 8 errors again (schematic), 27 min with four other runs beside it. ff_hot has now read 8 errors under two solver settings and 0 or 4 under others, and the addresses of the 0.1 fC run, 16 and 18, are row 4, the row whose read also preceded the flipped cells of powerup at ff_hot. A powerup rerun with Gear integration read one whole word inverted with its cells intact (note: A bit cell flipped between two time points). The cause is open; the next step is the probed checker run at ff_hot that the next issue asks for (wordline, write enable, column select, sense enable, precharge, bitlines and cell nodes of the failing words).

## Cause

The probed runs on commit b69135a found the cause in a powerup run at ff_hot: the column-select latch of the addressed column dropped its state as it closed, no select rose, and the word was lost. The latch holds in the circuit and drops in the solver (note: Column-select latch lost its state in the solver). A write with no select leaves the four cells with their old data. In the CI run of be8ac66, addresses 4 and 8 after the inverse at ff_hot read 1111 and 0000, the checkerboard written there before. A read with no select cannot give those two, because the amplifiers would have repeated the word before, which was the expected one, so both were lost before the read, as a write with no select leaves them. At fs_hot, addresses 43 and 57 after the checkerboard read 0000 for 1111, and the cells' earlier content was not recorded. On b69135a, checker at ff_hot read 0 errors in a probed rerun, with a select in each of its 320 accesses and wide margins in every write and read (figures in that note).

