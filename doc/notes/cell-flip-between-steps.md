# A bit cell flipped between two time points

Row adaptive_readout read one bit that differed from the probed cell nodes at tt sample 1 (adaptive, schematic, CI run of commit dfe2ca2; 0 in the CI run of 9d37e28, whose controller ended its erase after reset 0.1 us sooner). A development run of the same deck reproduced it: bit 104, cell r6c8, read 0 where the cell held 1 four clocks before the readout.

## What was found

We reran the deck with the cell's nodes, its bitlines, its wordline and the column's controls saved at every time point.

- The cell had resolved long before: q at the domain voltage, qb at 0 V, from about 100 us on.
- It flipped at 136.087 us, during the readout of row 0 and 1.1 us before its own row was read. Between the time points at 136.08700 us and 136.08716 us q fell from 1.67 V to 0.09 V and qb rose from 0 V to 1.19 V. The time point before was 10.3 ns earlier.
- Nothing moved across those time points: wordline 6 at 0 V, bl8 at 0 V and blb8 at 1.84 V while row 0 was read (its cell r0c8 shares the bitlines), sense enable, precharge and write enable steady, the domain at 1.67 V and falling slowly after the pre-load release.

No circuit flips a resolved cell in 0.16 ns with its wordline off. The solver did: the cell's node capacitors hold 0.2 fF at 1.5 V, 0.3 fC, and ngspice checks a stored charge's truncation error against reltol times the larger of the charge and chgtol. At the default chgtol of 10 fC that floor is 0.01 fC, about 30 times looser than reltol times the cell's own node charge, so a large step went unchecked there and the Newton solution landed in the cell's other stable state. The controller's kit cells lost states the same way (note: Kit-cell controller took wrong states in ngspice).

## Fix

chgtol is 0.1 fC for every deck (`[spice]` options), below the smallest charge that holds state in the design. Development runs of the same deck at tt sample 1:

| Setting | Mismatches | adaptive_ramp | Minutes |
|---|---|---|---|
| default (chgtol 10 fC, bypass) | 1 | 94.564 us | 11 (CI run of dfe2ca2, 11.6) |
| chgtol 1 fC | 0 | 94.572 us | 9.2 |
| chgtol 0.1 fC | 0 | 94.520 us | 10.5 |
| default chgtol, bypass off | 0 | 94.436 us | 10.7 |

All four ran side by side with four or five other runs. The ramp figure moves by 0.05 us against a margin of 9 us. Any change of the step sequence moves where such a flip can fall, so the zero counts alone do not show the cause; the flip within one step with nothing driving it does.

The checkerboard and powerup_readout misses at the fast hot corners (checkerboard note), whose counts moved with the solver's step limit, are rerun with the new floor in the next CI run.
