# Model characterisation cost

The model bench characterises the cell side by side: rows of steady cells (the kit's devices with their mismatch term removed and a threshold shift added) sit on a regulated domain, each with a known delvto step on the device being weighed, and one transient shows which cells resolve to 1. A coarse pass and a fine pass give every balance, so a grid point costs two transients, each with one domain (a ramp generator, a regulator and the cells on its vpuf). The agreement bench puts its transistor array on the domain of the coarse pass.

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

A transient stops when its domain reaches a voltage that depends on temperature: 0.95 V at -40 C, 0.8 V at 25 C and 0.6 V at 85 C. The cells next to their balance split by a tenth of the domain at 0.78 to 0.85 V at -40 C, 0.53 V at 25 C and 0.32 to 0.44 V at 85 C (model bench, tt). A faster ramp resolves its cells at a higher domain voltage. At -40 C the 50 us domain still had cells 16 mV from their balance only 40 mV apart at 0.78 V, and at ss_cold 14 of its 164 fine cells were unresolved at 0.95 V (development run of commit 9da6cd7, where every domain stopped at the voltage of its temperature). A ramp that has a slower grid ramp beside it at its temperature (50 us at -40 C and 10 us at 85 C in the model bench) therefore stops at 1.4 V, where at 20 ns no resolved cell moved.

## Cost

CPU minutes a run are each bench's own rusage of its ngspice and Icarus runs (`cpu_min`). The development runs below shared the machine with other sessions' runs at a load of 9 to 13 on 8 cores, which inflates CPU time, so a pair compares only roughly. Every run simulates the bit cell and the ramp generator from their schematics and the regulator core as extracted. In the clean-clone CI run of 0c06afb a model run took 7 to 10 min and an agreement run 6 to 8.

Two cuts were made, both in what the decks simulate:
- The extracted regulator core calls the kit's whole FET subcircuits, about 420 instances that each carry every size bin. The decks now call lean copies of them, which the run writes with `scripts/lean_devices.py` from the model file that the corner's header names. The coarse pass at tt, 25 C, printed the same values to the last digit with either (5671 iterations each) and took 31.6 s against 35.2 s of analysis time when the two ran side by side. The agreement bench's array already took its devices from the leaf netlists in `build/lean`, so it was on lean copies before.
- The two ramps of a temperature no longer share their transients. The faster domain used to run on until the slower one reached its stop voltage, the 50 us domain at -40 C for 80 us and the 10 us domain at 85 C for 35 us. Each ramp now has a coarse and a fine transient of its own, and the faster one stops at 1.4 V (section Stop voltage), after about 69 us and 23 us.

| Bench | Corner, sample | Before, commit ed246d0 | After |
|---|---|---|---|
| model | tt | 9.47 | 6.53 (65afe05) |
| model | ss_cold | 11.78 | 6.75 (65afe05) |
| model | fs_hot | | 4.92 (65afe05) |
| model | sf_cold | | 4.89 (65afe05) |
| agreement | tt, 1 | 6.58 | 5.81 (9da6cd7) |
| agreement | tt, 2 | 6.40 | 5.63 (9da6cd7) |
| agreement | ss_cold, 1 | 6.91 | 5.56 (9da6cd7) |
| agreement | ss_cold, 2 | 6.42 | 5.66 (9da6cd7) |

The agreement bench has one ramp a temperature, so the lean copies are its only change, and commit 65afe05, which changes only the stop of a faster ramp beside a slower one, leaves it as 9da6cd7 has it. Its runs printed the same coefficients, bits and distances before and after, to the last digit: fhd_error 0.0078 and fhd_error_hot 0.0078 at tt sample 1, 0.0078 and 0.0273 at sample 2, and 0 and 0 at ss_cold sample 1, 0.0039 and 0 at sample 2.

The model runs did not. Cells within about half a millivolt of their balance land on either side from one numerical path to the next (section Time step and charge tolerance), and a deck with one domain takes other time steps than a deck with two. At tt the zero step of the reference row at 85 C, 10 us, and the cell with the reference and down_qb both 20 mV up at -40 C, 90 us, changed side, and the fine rows that follow moved. A fine row brackets a flip between steps about 3.6% apart, so a weight is known to within 1.8%, and two runs can differ by one step:
- tt: every pull-up weight within 0.25%, a_down_qb_m40c_90us from -0.9812 to -1.017 (one step), the access weights by up to 3.8%, and b by one dense step of the reference row (+0.023 to -0.023 mV).
- ss_cold: a_up_qb_m40c_90us from -32.06 to -33.20 (one step). At -40 C, 50 us, the pull-up weights by 2.4% and 2.2%, a_down_qb by 5.6%, the access weights by up to 7.7% and b from 0.136 to 0.023 mV. At 85 C one step at most.

The cold distances follow the pull-up weights at -40 C closely, because enrollment's two pull-up weights are equal and the cold ones are not. Model runs with one run's coefficients and one weight changed show how closely:
- At tt, a_down_qb_m40c_90us alone moves cold_excess from +0.00015 to -0.00019, and scaling both pull-up weights at -40 C, 90 us by 0.98 and 1.02 gives -0.00009 and +0.00047.
- At ss_cold, a_up_qb_m40c_90us alone moves fhd_m40c_90us from 0.0051 to 0.0098, and scaling it by 0.98 and 1.02 gives 0.0054 and 0.0074.

The cold figures are therefore known only to within about 0.0003 at tt and 0.003 at ss_cold. cold_excess read +0.00015 before and -0.00020 after at tt, so its sign there is not a result of the bench, and -0.0034 before and +0.0013 after at ss_cold. cold_ratio moved from 0.984 to 1.022 at tt and from 1.661 to 0.867 at ss_cold. hot_excess moved by 0.00004 at tt and 0.0009 at ss_cold, and hot_ratio from 5.070 to 5.064 and from 2.160 to 2.209. The runs at fs_hot and sf_cold, which have no run before the cuts beside them, read cold_excess +0.00074 and +0.00003 and hot_excess -0.0146 and -0.0403, and every cell of their faster domains had resolved at 1.4 V.

The same spread shows without any cut. The characterisation of commit ed246d0 at ss_cold, -40 C, run again with the two domains in the other order in the deck (the same circuit, development run), gave pull-up weights of 31.94 and -31.94 at 90 us and 28.06 and -28.06 at 50 us, against 31.94 and -32.06, and 28.57 and -29.69 in the bench's run before the cuts. With that run's other grid points the model then reads cold_excess +0.0016 and cold_ratio 0.678, against -0.0034 and 1.661 before and +0.0013 and 0.867 after the cuts.

The budget is still not met. Counted with the runs after the cuts, five model runs at about 5.8 CPU-min and ten agreement runs at about 5.7 make about 86 CPU-min, against the 60 CPU-min that the count allows the two benches and the model fault's reruns together, and a model fault aimed at a model row would add about 29. The three coarse transients with the array take about 70% of an agreement run (242 of 332 s of analysis time at tt, sample 1), and the four -40 C transients about 69% of a model run. What is left is the number of cells a pass. A weight row of 20 steps is at the edge of the unit tests' 2% and 18 steps fail them, and at 24 steps the cold figures already move by more than the margin of adaptive_cold from one run to the next.
