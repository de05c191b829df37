# Model characterisation cost

The model bench characterises the cell side by side: rows of steady cells (the kit's devices with their mismatch term removed and a threshold shift added) sit on a regulated domain, each with a known delvto step on the device being weighed, and one transient shows which cells resolve to 1. A coarse pass and a fine pass give every balance, so a grid point costs two transients. Both ramps of one temperature share those two transients, each on its own ramp generator and regulator. The agreement bench puts its transistor array on the domain of the coarse pass.

## Time step and charge tolerance

A power-up holds its cells near their metastable point for several microseconds, and the outcome of a cell near its balance followed the largest time step. We compared the coarse pass at tt against the same deck at a 20 ns limit, the step of the uniqueness bench (development runs, schematic, ngspice's default charge tolerance):

| Limit | Temperature | Time points | CPU | Cells that changed side |
|---|---|---|---|---|
| 250 ns | 25 C, 50 us | 235 | 5.3 s | 0 of 201 (against 32 s at 20 ns) |
| 250 ns | -40 C, 90 and 50 us | - | 42 s | the reference row flipped seven times between -48 and +32 mV |
| 100 ns | -40 C, 90 and 50 us | 746 | 56 s | 41 of 402, three in the 90 us domain |
| 50 ns | -40 C, 90 and 50 us | 1435 | 79 s | 5 of 402, all in the 50 us domain |
| 20 ns | -40 C, 90 and 50 us | 3480 | 125 s | reference |

A pull-up weighs 15 to 23 times the reference, so its flip lies near 1 mV, and an error of a few millivolts in the reference moves its weight by a fifth. Starting the faster ramp later, so that both domains reach the stop together, did not help at 50 ns, and a truncation tolerance of 1 with a 250 ns limit misplaced 50 cells.

At ss_cold the fine pass at -40 C then misplaced cells even at 20 ns: rows such as 111000000010000000010100 in the 50 us domain, several millivolts from the balance. The cause is the one of the bit-cell flip note: a cell node holds about 0.3 fC, and ngspice checks a stored charge against the larger of the charge and chgtol, 10 fC by default, so the cell nodes set no limit on the step. With chgtol at 0.1 fC the same deck gave clean rows in both domains at 20 ns (160 s against 144 s), and at 100 ns it still misplaced cells in the 90 us domain. The characterisation decks set chgtol to 0.1 fC and keep the 20 ns limit, so every transient is bound by the limit and its cost is its simulated time.

Cells within about 0.5 mV of their balance can still land on either side from one pass to the next (the zero step of the reference row at 25 C read 1 in the coarse pass and 0 in the fine pass), and at ss_cold, -40 C, cells up to 3 mV away did, so the coarse reference row bracketed the wrong pair of steps. The fit therefore:
- takes the split that misplaces the fewest cells in a row, and refuses a row with more than two misplaced or a tenth of its cells,
- spans the fine reference row 4 mV past the coarse bracket with sparser steps, and keeps the dense ones across the bracket, so a weight stays within 2% (unit test),
- leaves an access device's weight at 0, with a note, where its row is not monotonic. A strongly shifted access device turns on and ties its node to the bitline, and at -40 C with the 10 us ramp (enrollment at tt) its row over the coarse range was not monotonic. A pull-up or pull-down row that is not monotonic still stops the bench.

## Stop voltage

A transient stops when its slowest domain reaches a voltage that depends on temperature: 0.95 V at -40 C, 0.8 V at 25 C and 0.6 V at 85 C. The cells next to their balance split by a tenth of the domain at 0.78 to 0.85 V at -40 C, 0.53 V at 25 C and 0.32 to 0.44 V at 85 C (model bench, tt). At -40 C the 50 us domain still had cells 16 mV from their balance only 40 mV apart at 0.78 V, so the 90 us domain alone sets the stop and the 50 us domain runs on to about 1.4 V, where at 20 ns no resolved cell moved.

## Cost

CPU minutes of development runs, from each bench's own rusage of its ngspice and Icarus runs:

| Bench | Transients | CPU a run | Runs in CI | Sum |
|---|---|---|---|---|
| model | 6, two a temperature | 6.2 to 9.0 min (every corner, commits e0d7818, 48159a7 and a916c3f) | 5 | about 36 min |
| agreement | 6, the array in the three coarse ones | 4.5 to 6.5 min (tt, ss_cold and ff_hot, both samples, commits e0d7818 to b40fc64) | 10 | about 56 min |

That is about 92 CPU-min against the 60 CPU-min that the count allows the two benches and the model fault's reruns together, so the budget is not met, and a model fault aimed at a model row would add about 36. At tt the -40 C pair takes 55% of a model run, and the array's coarse transients (with the kit's whole device subcircuits, 1536 instances) take about 70% of an agreement run. The cuts not yet made are the lean device copies for the array, fewer cells in the fine pass (24 steps a weight hold the fitting error under 2%), and a split of the model bench by temperature, which the locked figure names do not allow.
