# Simulation cost of the whole macro

The whole-macro benches were the longest part of CI from the start.

- Setting up one whole-macro run was first put at about 3 CPU-min and 2.6 GB before the first time point, and the array alone at 52 s and 1.7 GB. Measured later on the decks of the CI run of be8ac66, the set-up of a whole-macro run takes 9 s and 2.06 GB (section Set-up below). With two macros or the controller as kit cells a run holds about 4 GB.
- An analog 1 ns-edge clock costs about 25 time points a cycle even where nothing else moves.
- In access phases the macro needs about 38 time points and 73 ms of CPU per 50 ns cycle.

## Fix

- The co-simulated controller gets its clock as a logic signal, so the analog solver only sees the edges of the controller's outputs.
- The analog tolerance of the event-driven decks stays at ngspice's default (xtrtol=7) instead of the tighter value that XSPICE would set.
- The step limit is 11 ns, just under the co-simulation output delay (see the time-reversal note).
- CI runs as many benches in parallel as the free memory allows at 3.6 GB a run.

The measured times are in the cost table of the README. The memory-port bench with the controller as kit cells (about 5 CPU-min per simulated microsecond) stays outside CI.

## CI over its time limit (commit 46b1dd8)

The CI run of commit 46b1dd8 took 133 min 51 s and 666 CPU-min on a clean clone here, and did not finish within the CI's limit of 7200 s. With six runs at a time (the memory rule of `.ci/run`), runs start in the order of the specification's rows, so the 78-min gate-level current run started about 52 min in and ended last.

### What was measured (development runs, tt, schematic)

- Memory: each kit transistor instance holds about 770 KB (100 and 1000 nfet_01v8 instances: 96 MB and 792 MB). A whole-macro run holds 2.06 GB, the array benches 1.7 GB, the macro with the controller as kit cells 3.95 GB.
- Parallel runs share the memory system: powerup took 10.8 min with six or seven other runs beside it, against 7.0 to 7.8 min in CI with six at a time.
- `bypass=1`: powerup 9.0 min against 10.8 min side by side; the first 10 us of checker 55 s against 71 s.
- A 50 ns step limit in the co-simulated decks instead of 11 ns: powerup 7.4 min and checker 32 min, no faster, and the results moved (powerup 7 mismatches, checker 1 error, against 0 with 11 ns). The limit stays at 11 ns.
- Gate-level current bench, first 5 us: 2 ns limit 18.6 min (5060 time points, 32198 iterations); with `bypass=1` and a 5 ns limit 11.5 min (4122 points); with Gear integration 16.1 min. The whole run with `bypass=1` and 5 ns took 70 min with three to five runs beside it and read 139.0 uA (139.5 uA with 2 ns in CI), on the controller of 245 cells.
- A clock of smooth edges (tanh of a sine, no breakpoints) cut the first 5 us of the current bench to 1316 time points and 8.4 min, but with a 5 ns limit the sleep bench's controller then left its erase after 0.29 us instead of 3 us: the flops raced. The trapezoid clock stays.

### Fix

- `bypass=1` for every deck (`[spice]` options). Later taken back in the macro decks, where it let resolved bit cells flip within one step (note: A bit cell flipped between two time points); only the two decks with the controller as kit cells keep it.
- The uniqueness bench simulates the two chips as two ramp generators, regulators and arrays driven by the sources of the ramp benches, and reads each response from the cell nodes; row powerup_readout holds the readout to those nodes. About 5 min a run against 19.
- The project's own rows use the runs of the specification's rows (settled_done_edges on the vfinal samples, loop_sign at the pm points, readout_cycles on the powerup samples, remanence_fhd on the remanence samples): 17 runs fewer.

The cost of the next CI run is in the README's table.

## The current bench on the controller of 241 cells (CI run of commit 9d37e28)

Commit 9d37e28 also held the gate-level current bench to 5 ns. On the controller of 241 cells (the erase fix) the run in CI went wrong: the supply stayed active until about 4.8 us instead of 3.15 us, the start pulse at 3.175 us was ignored while the controller was busy, ramp_run never rose, the bench's measures failed and row ramp_current gave no value. The deck was put back to the 2 ns step of commit 46b1dd8, and a development run of its first 6 us at tt then showed the same: busy fell at 5.15 us and bias_en never rose. So the step is not the cause. The sleep bench, with the same netlist and the 2 ns step, left the erase at 3.15 us at ff_hot in the same CI run. Why the erase after reset lasts 2 us longer in the current bench at tt is open; row ramp_current is listed in `signoff/pending`.

The cause was found later on the kit-cell netlist alone: ngspice's default charge tolerance lets the solver take wrong states in the kit cells (note on the simulated controller). The gate-level current bench is gone. The current bench now runs the macro with the controller co-simulated (about 2 min at tt) and then the controller as kit cells alone through the same sequence with a 0.1 fC charge tolerance, and adds the two supplies. In a development run at tt the macro run took 104 s. The logic run needs 26.6 us of the sequence, and at that tolerance it had not finished after 90 min of CPU: the first 6 us of the controller alone, of which the controller was active for 3.25 us, took 517 s (8828 time points), about 160 s a microsecond while the controller runs. Row ramp_current stays in `signoff/pending` until the logic run is cut to a size that CI can hold.

## The logic run of the current bench (session of 2026-12-25, morning)

Development runs of the logic run alone at tt, controller as kit cells with the co-simulated host, 0.1 or 1 fC charge tolerance, four to eight runs side by side (CPU seconds from `rusage all`):

| Clock | Truncation tolerance (trtol) | chgtol | Simulated | Time points (rejected) | Iterations | CPU | Sequence |
|---|---|---|---|---|---|---|---|
| trapezoid, edges at 0.5 ns | 1 (XSPICE's default) | 0.1 fC | 26.6 us | 222712 (63251) | 778316 | 7699 s | right, busy falls at 3.2515 us; logic share 15.93 uA, sum 139.62 uA |
| trapezoid, edges at 0.5 ns | 1 | 1 fC | 26.6 us | 119356 (33507) | 477534 | 4317 s | right, busy falls at 3.2515 us; logic share 15.97 uA, sum 139.64 uA |
| smooth (tanh of a sine), edges at 0.5 ns | 1 | 0.1 fC | 6 us | 19423 (5787) | 79582 | 704 s | not read |
| trapezoid, edges at 25 ns | 7 | 0.1 fC | 6 us | 15587 (3848) | 67718 | 639 s | not read |
| trapezoid, edges at 25 ns | 7 | 0.1 fC | 26.6 us | 69296 (17190) | 302478 | 3250 s | wrong: the erase after reset ended one clock early (3.226 us) and the ramp began 61 ns before the macro run's |
| smooth, edges at 25 ns | 7 | 0.1 fC | 26.6 us | 25717 (7786) | 161422 | 1463 s | wrong: the erase after reset ended at 2.33 us and the ramp began 10.4 us early |

- Both whole runs at a truncation tolerance of 1 followed the sequence, and 1 fC moved the logic share by 0.04 uA against 0.1 fC, far under a tenth of the row's margin (250 uA against about 140). The logic run uses 1 fC: it holds no bit cell, and its smallest stored charges are the kit cells' inner nodes (a few fC). It still takes about 72 min, over the plan's 20 min a run; its `minutes` is 110.
- In both, the kit-cell controller started the ramp 36 ns before the co-simulated one, which failed the bench's own check (at most half a clock). That was the clock's phase, not the logic: the logic run's trapezoid clock rose 0.5 ns into each period and the macro run's logic clock 25 ns into it, and the co-simulated controller's outputs come 12 ns after its edge. The logic run's clock was then moved to rise with the macro run's, 24.5 ns into each period, but that edge at 125 ns raced the release of rst_n: in the CI run of 63f3af2 the kit-cell controller left reset one clock early, busy fell at 3.226 us against 3.288 us, and the ramp began 61 ns before the co-simulated one, so the bench failed its check. The clock now rises 20 ns into each period, 5 ns before the macro run's edges and clear of the release; a development run of the logic deck to 3.6 us (608 s) had busy fall at 3.2715 us, 16 ns before the co-simulated controller's. The check stays.
- The event-driven host sets ngspice's truncation tolerance to 1 unless the deck says otherwise (the macro decks keep 7 with `xtrtol=7`). With 7 the whole run took a fifth (smooth clock) or 42% (trapezoid clock) of the CPU of the first row, but in both the kit-cell flops took wrong states, so 7 is not used.
- Matrix load (the devices' model evaluation) is 67 to 70% of the CPU in every run; the controller is 3126 transistors of kit cells, besides the control buffers.

## A charge tolerance of 0.1 fC in every deck (CI run of commit a042238)

Commit a042238 set chgtol to 0.1 fC in the sign-off's `[spice]` options, for the flipped bit cells (note: A bit cell flipped between two time points). Its CI run on a clean clone, with six runs at a time, gave these minutes a run, against the CI run of dfe2ca2 at the default tolerance:

| Bench | a042238 (0.1 fC) | dfe2ca2 (default) |
|---|---|---|
| checker | 41 at tt; 36 to 55 | 21.3 at tt; 18.5 to 35.0 |
| powerup | 10 at tt; 10 to 12 in the first five runs | 5.7 to 6.1 at tt; 5.0 to 10.0 |
| sleep | 17 | 9.5 |

The macro benches' cost about doubled, which the sign-off cannot hold (FL-2), so the macro benches went back to the default tolerance. The sleep bench keeps 0.1 fC (its kit-cell controller follows its sequence only then, at 8 min more) and the current bench's logic run 1 fC.

## Bypass off in the macro decks (CI run of commit 63f3af2)

Commit 63f3af2 took bypass out of the sign-off's `[spice]` options (note: A bit cell flipped between two time points); the two decks with the controller as kit cells keep it. Its CI run on a clean clone, six runs at a time and nothing else running, took 104.5 min of wall time and about 513 CPU-min of simulation. Minutes a run, against the CI run of dfe2ca2 (bypass on):

| Bench | 63f3af2 (bypass off) | dfe2ca2 (bypass on) |
|---|---|---|
| checker | 28.3 at tt; 25.3 to 55.0 (sf_cold) | 21.3 at tt; 18.5 to 35.0 |
| powerup | 6.8 to 7.3 at tt; 6.5 to 12.3 (sf_cold) | 5.7 to 6.1 at tt; 5.0 to 10.0 |
| adaptive | 9.8 to 10.1 | 11.5 to 11.6 |
| remanence | 30.9 to 31.8 | 28.3 to 28.6 (CI run of 9d37e28) |
| sleep (0.1 fC, bypass on) | 19.4 | 9.5 (default tolerance) |
| current, logic run (1 fC, bypass on) | 79.7 | over 90 (0.1 fC, time-out) |

Bypass off costs the macro benches about a fifth to two fifths more. The budget (200 CPU-min, 20 min a run) is further away than before; the where-the-time-goes tables of the next issue start from these runs.

## Where the time goes (decks of the CI run of be8ac66)

We reran copies of the CI run's decks by hand at tt, schematic, with `rusage all` at phase boundaries (`stop when time > t`, then `resume`). The machine was shared with seven to eleven other ngspice runs, so CPU times carry up to a third of noise from memory contention: a readout iteration cost 7.7 ms in the checker deck and 10.5 ms in the powerup deck an hour later. Time points and iterations do not move with the load.

### Set-up

The set-up of a whole-macro run is not where the time goes. The powerup deck at tt, stopped 1 ns into the transient, took 9.1 s of wall time (7.7 s user, 1.4 s system) and 2.06 GB: 5.9 s of subcircuit and parameter expansion, 2.4 s of parsing and 2.6 s for the operating point and the start of Icarus. That is 2% of a powerup run; the 3 CPU-min of the architecture's budget table was not reproduced on this machine.

The kit's FET subcircuits carry all their size bins (48 for nfet_01v8) and their model cards inside the subcircuit, so every instance gets its own copies. ngspice's hsa mode, which the sign-off's start-up file sets, already keeps only the bin an instance uses. Decks of 400 nfet_01v8 instances at one size, operating point only:

| Form | CPU | Memory | Deck lines after expansion |
|---|---|---|---|
| kit subcircuit, hsa off | 2.04 s | 407 MB | 90089 |
| kit subcircuit, hsa on (the sign-off's setting) | 0.84 s | 321 MB | 71289 |
| copy of the subcircuit holding only the one bin used | 0.46 s | 35 MB | 14945 |

So the 770 KB an instance is not the instantiated model but what the expansion keeps of the 47 bins it drops. A lean copy of a device subcircuit, with the kit's text for the bins in use and nothing else, is picked the same way by ngspice and gives the same output to the last digit. It also steps faster, since the solver's data no longer sit among 2 GB of dropped cards:

| Deck (tt) | Kit subcircuits | Lean copies | Output |
|---|---|---|---|
| checker, to 34.5 us | 309 s, 2.06 GB | 255 s, 0.73 GB | readout file identical |
| vfinal, sample 1 | 37.7 s, 1.68 GB | 22.0 s, 0.60 GB | vpuf_v, gate_v identical |
| current logic run, first 0.3 us | 22.7 s, 2.10 GB | 15.9 s, 0.37 GB | output file identical |

The pairs ran back to back. The current bench's logic run now uses lean copies, which `benches/current.py` writes from the kit into its run folder. The macro decks take their device calls from the xschem netlists and their model files from the sign-off, so lean copies there need a renamed device library in the netlisting; that is open. Besides a sixth to two fifths of the CPU, it would let CI run eight macro runs at a time instead of six. On this machine the kernel's out-of-memory killer stopped three of our 2.1 GB logic runs in one afternoon.

The vfinal run spends 27 of its 38 s on its operating point: 287 iterations at 91 ms each, against 5.4 ms for a transient iteration of the same circuit. Why the operating-point loads are so slow is open.

### Time points by phase

| Bench (tt) | Phase | Simulated | Accepted | Rejected | Iterations | CPU |
|---|---|---|---|---|---|---|
| checker | reset, erase, power-up and ramp | 0 to 31.2 us | 2947 | 32 | 9860 | 84 s |
| checker | power-up readout, not judged | 31.2 to 34.5 us | 2830 | 991 | 27453 | 212 s |
| checker | checkerboard writes | 34.5 to 37.8 us | 2944 | 1057 | 29397 | 233 s |
| checker | reads | 37.8 to 41.0 us | 2841 | 981 | 27752 | 224 s |
| checker | inverse writes | 41.0 to 44.5 us | 2990 | 1018 | 28307 | 282 s |
| checker | reads | 44.5 to 47.8 us | 2826 | 975 | 27161 | 236 s |
| checker | idle to the end | 47.8 to 51 us | 306 | 0 | 652 | 7 s |
| checker | whole run | 51 us | 17684 | 5054 | 150582 | 1280 s |
| powerup, sample 1 | reset, erase, power-up and ramp | 0 to 31.5 us | 2995 | 34 | 9848 | 90 s |
| powerup, sample 1 | readout | 31.5 to 34.8 us | 2980 | 1035 | 32444 | 342 s |
| powerup, sample 1 | idle to the end, writing the cell record | 34.8 to 38 us | 293 | 0 | 586 | 5 s |

Both decks ran with errors 0 and the same readout as in CI. For the other long benches we counted the accepted time points that the CI run's own files hold:

- adaptive (tt, 150 us, 16.3 to 17.5 min): about 13400 of its 16435 points lie outside the readout, one every 11 ns.
- remanence (ss_cold, 115 us, 42 min): three power-up phases of 3095, 3065 and 3013 points and five access blocks (readout, pattern writes, readout, inverse writes, readout) of 2941 to 3108 points each, 24374 in all.
- sleep (ff_hot, 8 us, 17.8 min): 13319 points, about 83 a clock, with the controller as kit cells, a 2 ns step limit and a 0.1 fC charge tolerance. Its rows read only 6 to 8 us, so the 2.75 us from the end of the erase to the window and the step limit are the places to look; neither was changed here, since the sleep bench's figures are being reworked.

What this shows:

- Outside the accesses the step sits at the 11 ns limit that keeps the co-simulation from stepping back (note: Co-simulation time reversal), about 91 points a microsecond at 3.3 iterations and 28 ms a point. The 31 us power-up costs about 1.5 min.
- One access clock costs about 44 accepted and 15 rejected points, 430 iterations and 3.2 to 3.5 s, the same for a write and a read. The points gather after the two sets of controller output edges, 12 ns after each clock edge, and the access phases need 9.7 iterations for each accepted point against 3.3 in the power-up. A 64-word block costs about 4 min at tt (3.5 to 4.7), so checker's five blocks are 93% of its time, and remanence's five blocks most of its time.
- checker therefore costs 2.2 times powerup per simulated microsecond (25 s against 11.5 s), and a powerup run costs the same with or without mismatch: both are set by the count of access clocks.
- Time points land exactly on the start of the output bridges' 1 ns ramps (258 of 266 clocks) but almost never on their end (6 of 266), so the end of each ramp falls inside a step. With 10 ps ramps the readout phase had 23 % fewer rejected steps and 15 % fewer iterations (checker to 34.5 us, lean copies), but the same CPU (180 s against 179 s), so the ramps' corners are not the cause and the bridges were left as they were.

## The current bench's logic run

The logic run's time points fall on the clock, not on the sequence: about 3200 a microsecond throughout, 160 accepted in every 50 ns clock, of which about 60 within 0.6 ns after the rising clock edge and about 35 after the falling one, at steps of about 10 ps while the kit flops and the clock gate switch. So the count of clock edges times the truncation tolerance sets the cost. The runs at a truncation tolerance of 7 that went wrong (morning session table) had their clock edge at 25 ns into the period, on the release of rst_n; the trapezoid one ended its erase one clock early at 3.226 us, exactly as the run at 1 did with that clock in the CI run of 63f3af2. The sleep bench has run its kit-cell controller at 7 (no event-driven parts) through the right sequence all along.

Logic runs of the CI run's deck (controller netlist of be8ac66), tt, trapezoid clock rising 20 ns into each period, 1 fC, bypass on, schematic:

| Run | Time points (rejected) | Iterations | CPU | busy falls | Ramp starts | logic_ua | ramp_ua |
|---|---|---|---|---|---|---|---|
| CI run of be8ac66 (trtol 1, kit subcircuits) | 119302 (33548) | 477237 | 5912 s (98.7 min with six runs beside it) | 3.27151 us | 13.57152 us | 15.969 | 139.631 |
| development run, morning session (trtol 1, kit subcircuits, clock rising 0.5 ns into each period) | 119356 (33507) | 477534 | 4317 s | 3.2515 us | - | 15.97 | 139.64 |
| trtol 7, lean copies | 43029 (10424) | 211477 | 1481 s | 3.27154 us | 13.57155 us | 16.203 | 139.876 |

At 7 the sequence is the same to 0.03 ns, and the logic share moves by 0.23 uA against the tenth of the row's margin (11 uA). Gear integration at 7 was no faster: stopped unfinished after 29.6 min of CPU, when the trapezoidal run beside it had ended in 28.9 min. The run takes 25 min on the loaded machine, a quarter of the CI run's time, but is still over the 20 min a run. The deck now keeps ngspice's truncation tolerance of 7 (`xtrtol=7`, as in the macro decks) and uses the lean copies.

The whole bench through `signoff sim` on the controller netlist of b69135a (development run, tt, schematic, with other runs beside it): the macro run 99 s, the logic run 1734 s (33479 time points, 10780 rejected, 220409 iterations, 0.45 GB), erase_us 3.2715, ramp_lag_ns -15.97, analog_ua 123.93, logic_ua 15.828, ramp_ua 139.46 (139.63 in the CI run of be8ac66). Row ramp_current met.

## Bottom-up count

Runs from the lock and the project's own rows (the own rows add no runs), the fault's reruns of its row at every corner, and minutes a run from the CI run of be8ac66 (six runs at a time, wall time close to CPU time), except the current bench's logic run, which is the development run above. Set-up is inside these minutes: about 0.15 min a whole-macro run and under 0.1 min an array bench.

| Bench | Runs | Minutes a run | CPU-min |
|---|---|---|---|
| ramp10, ramp50, ramp90 | 15 | 1.0 to 1.3 | 18 |
| vfinal | 50 | 0.3 to 1.2 | 43 |
| pm | 20 | 0.7 to 1.7 | 23 |
| fault swap_amp_inputs (pm again) | 20 | 0.6 to 1.6 | 21 |
| amp_cm | 2 | 3.3 to 3.5 | 7 |
| uniqueness | 2 | 1.9 to 2.0 | 4 |
| powerup | 10 | 7.7 (tt) to 16.3 | 103 |
| checker | 5 | 24.9 (tt) to 60.5 (sf_cold) | 166 |
| adaptive | 2 | 16.3 to 17.5 | 34 |
| remanence | 2 | 41.8 to 42.3 | 84 |
| sleep | 1 | 17.8 | 18 |
| current | 1 | 1.7 macro run, 24.7 logic run (98.7 before) | 26 |
| Sum of the benches built | 130 | | 547 |
| agreement, still to come | 10 | 5 to 20 (estimate) | 50 to 200 |
| model coefficient bench, still to come | 1 to 5 | about 11 (estimate) | 11 to 55 |

The agreement estimate assumes two whole-macro power-ups a run (one for each temperature), each about 2.5 min at tt if the power-up state is read from the cell nodes as in the uniqueness bench, or about 7.5 min if it is read out through the controller, and a factor of 1.3 over the corners (powerup's mean over its ten runs against tt). The model estimate assumes nine single-bitcell ramps (three temperatures, three ramp times) of about the cost of a ramp10 to ramp90 run for each corner it needs.

The count stays far above the budget of 200 CPU-min: 547 CPU-min for the benches built, 610 to 800 with the two still to come, and checker, remanence, adaptive, the current bench and the slow corners of powerup each run longer than 20 min. Lean device copies in every deck would take about a sixth to two fifths off (by the pairs above), which leaves about 440 CPU-min for the benches built. The accesses are the bulk: one CI run holds 47 blocks of 64 accesses (five in each of the five checker runs, five in each remanence run, one in each powerup and adaptive run), each about 4 min at tt and up to twice that at the slow corners. Bringing the sign-off under 200 CPU-min needs a cheaper access (fewer rejected steps and iterations at the controller's output edges) or fewer access blocks, and neither was found in the bench-side settings tried here.

## Lean device copies in every deck

The build now writes each leaf netlist into `build/lean` with the kit's FET subcircuits appended under the cell's own prefix (for example `sacra_bitcell__nfet_01v8`), holding only the size bins that the cell uses and the kit's text for them (`scripts/lean_devices.py`). The model file is the kit's `models_fet.spice`, which the sign-off's header names at all five corners, so the copies follow every corner through its parameters. Each file carries its own copies because the sign-off looks for every subcircuit that a cell calls in that cell's file, and the bins' model name takes the prefix too: with one model name in several subcircuits, ngspice crashed (exit -11) when the pm deck's control block reset the circuit. The pm deck now alters the pre-load source instead of resetting, which gives the same figures.

Runs with and without the copies, tt, schematic, one after the other on the loaded machine (development runs of commit 2bf547a):

| Deck | Kit subcircuits | Lean copies | Output |
|---|---|---|---|
| ramp10 | not timed | 28.6 s | every figure identical |
| pm, four points | - | - | phase_margin_deg 59.371, 64.691, 55.212 and 70.012, identical |
| amp_cm | 108 s | 104 s | gain_db 73.079, identical |
| vfinal, no mismatch | - | - | vpuf_v 1.5011, identical |
| powerup, no mismatch | 316 s, 7151 time points, 2.06 GB | 277 s, 7151 time points, 0.50 GB | readout file identical |

With mismatch the copies give another draw for the same seed, since the order in which the expansion calls the random generator changes. The draw keeps the kit's statistics: over the 256 cells of vfinal sample 1 the pull-down's delvto had a standard deviation of 26.5 mV with the copies and 24.1 mV without (the kit's expression gives 24.3 mV at 0.84/0.15), the access device's 57.8 and 56.7 mV, the pull-up's 23.2 and 25.5 mV.

## Sleep bench as two runs

The sleep bench ran the whole macro with the controller as kit cells, 8 us at a 2 ns step limit and 0.1 fC, and took 30.3 min in the CI run of 7fc5d8b. It now runs as the ramp current does: the macro with the controller co-simulated and an idle host, then the controller as kit cells alone through the same reset and erase, and it adds the two supplies over the largest 1 us mean between 6 and 8 us. At ff_hot (development run of commit b582a17, schematic, lean copies): the analog run took 23 s (796 time points) and the logic run 280 s (7099 time points, 1604 rejected, 39866 iterations), 4.9 min in all. It read supply_ua 0.5203 (macro 0.1107, kit-cell controller 0.3261) and erase_us 3.1459, with the kit-cell controller 16 ns ahead of the co-simulated one, against 0.4224 uA and 3.126 us in the whole-macro deck. The analog run first read 136.5 uA, from sense-amplifier latches held at balance (design note: Sense-amplifier output latches held at balance in the sleep bench).

## The extracted regulator core

Every whole-macro bench now simulates the extracted core, about 420 devices and their wiring capacitors in place of the two leaves' 40 multi-finger devices. Development runs through `signoff sim` on commit 74c99cd and the later commits of this branch, which change no circuit, took the CPU times below (user and system time of the command, divided by its runs). The machine was shared with other sessions at a load of 9 to 14 on 8 cores, which inflates CPU time somewhat, so the figures are upper bounds. The schematic column is the minutes a run of the CI run of 7fc5d8b.

| Bench | Corner | Runs | CPU-min a run, extracted | Minutes a run, schematic |
|---|---|---|---|---|
| ramp10 | tt, ss_cold, sf_cold, fs_hot | 4 | 1.0 | 0.7 to 0.8 |
| ramp10 | ff_hot | 1 | 0.8 | 0.7 to 0.8 |
| ramp50 | tt, ff_hot | 2 | 0.9 to 1.1 | 0.6 to 0.8 |
| pm | tt, fs_hot | 8 | 0.8 to 0.9 | 0.5 to 1.1 |
| pm | sf_cold | 4 | 1.7 | 0.5 to 1.1 |
| vfinal | tt, sf_cold | 20 | 0.9 to 1.0 | 0.2 to 0.8 |
| amp_cm | tt | 1 | 3.4 | 2.3 |
| amp_cm | sf_cold, ss_cold | 2 | 6.1 to 6.6 | 2.3 |
| uniqueness | tt, 2 samples | 2 | 1.7 | 1.4 to 1.5 |
| powerup | tt, 2 samples | 2 | 7.3 | 5.3 to 5.6 |
| sleep, one run | ff_hot | 1 | 17.3 | 30.3 |

The short benches and powerup cost about a third more a run, and amp_cm up to about three times as much at the cold corners. The sleep run's schematic figure is the wall time of a CI run with six runs at a time, so the two are not comparable. The sign-off run of `signoff/sacra_regulator.toml` (20 pm points on the extracted core, DRC, LVS and two faults) took 23.6 CPU-min.

The extracted netlist calls the kit's own FET subcircuits, about 420 instances that each carry every size bin, so the core also adds memory. ramp10 at tt on commit d7e9af6, one run at a time: 2.01 GB peak and 0.91 CPU-min with the extracted core, against 1.70 GB and 0.74 CPU-min with `--schematic`.

## Truncation tolerance against the reference (kit cells with junction areas)

XSPICE sets a truncation tolerance of 1 for decks with event-driven parts, and the macro decks set 7 (`xtrtol=7`) to save time. With the kit's own cell netlists the setting moved a row: checker at tt read 4 errors at 7 and 0 at 1 (design review, third landing, FL-13). We reran the decks that had failed on the kit cells with junction areas (commit 8b37f95), at 7 and at 1, with nothing else changed.

These are development runs through `signoff sim`, schematic, with six to nine other runs on the 8 cores. The time is the analysis time that `rusage all` prints, which follows wall time here: the runs got about 85% of a core (CPU time in `ps`). The first three checker runs were ended by the kernel's out-of-memory killer when the machine ran out of memory, and the figures below are from their reruns.

| Bench, corner | Tolerance | Accepted time points (rejected) | Iterations | Analysis time | Errors or mismatches | strobe_split_mv or domain_peak_v | select_faults | cell_flips |
|---|---|---|---|---|---|---|---|---|
| checker, tt | 7 | 17833 (5218) | 142581 | 1572 s | 0 | 1109.97 mV | 0 | 0 |
| checker, tt | 1 | 41944 (14954) | 256193 | 2603 s | 0 | 1162.44 mV | 0 | 0 |
| checker, ff_hot | 7 | 17182 (4683) | 140223 | 1248 s | 32 | -1761.12 mV | 0 | 134 |
| checker, ff_hot | 1 | 38802 (12841) | 242326 | 2510 s | 0 | 1193.22 mV | 0 | 0 |
| checker, fs_hot | 7 | 17429 (5065) | 137760 | 1279 s | 7 | -1686.62 mV | 0 | 13 |
| checker, sf_cold | 7 | 21552 (6220) | 307022 | 2629 s | 0 | 1069.27 mV | 0 | 0 |
| powerup, fs_hot sample 1 | 7 | 6113 (984) | 38578 | 335 s | 0 | 1.51568 V | 0 | 0 |
| powerup, fs_hot sample 1 | 1 | 10496 (2632) | 55125 | 495 s | 0 | 1.51567 V | 0 | 0 |
| powerup, fs_hot sample 2 | 7 | 6111 (998) | 36900 | 334 s | 0 | 1.49068 V | 0 | 0 |
| powerup, fs_hot sample 2 | 1 | 10459 (2555) | 55310 | 504 s | 0 | 1.49073 V | 0 | 0 |
| powerup, ff_hot sample 1 | 7 | 6047 (936) | 40289 | 379 s | 8 | 1.52104 V | 0 | 9 |
| powerup, ff_hot sample 1 | 1 | 10315 (2408) | 57876 | 512 s | 0 | 1.51736 V | 0 | 0 |
| powerup, ff_hot sample 2 | 7 | 6133 (949) | 40044 | 362 s | 0 | 1.49572 V | 0 | 8 |
| powerup, ff_hot sample 2 | 1 | 10473 (2345) | 58449 | 522 s | 0 | 1.49249 V | 0 | 0 |
| powerup, tt sample 1 | 7 | 6231 (967) | 39674 | 393 s | 0 | 1.51662 V | 0 | 0 |
| powerup, tt sample 2 | 7 | 6247 (1090) | 41806 | 397 s | 0 | 1.49215 V | 0 | 0 |

The health figures of the two failing runs at 7 were taken from their records afterwards. Their posts had stopped at the access count, because writes pulled the domain under 1.44 V (to 1.387 V at ff_hot), where the measure then ended the regulated span. It now holds the span until the domain falls below half of 1.44 V.

What this shows:

- Every select held in every run, so the latch keeps its state with junction areas at both tolerances.
- At 7, bit cells flipped with their wordline low at ff_hot and fs_hot. At ff_hot the first flips were the four cells of the next word to be read (row 1, column 0), which went from 0 V to 1.66 V in two steps of 0.15 ns about 1 ns before their wordline rose, with the wordline still at 0 V. The run lost 8 words. At 1, ff_hot lost no bit and flipped no cell (fs_hot has not been run at 1). So 7 changes the rows' figures, and checker keeps the reference of 1. It then costs about 1.7 times the time of a run at 7 (2603 s against 1572 s at tt) and 2.4 times the accepted time points.
- powerup at fs_hot read the same 256 bits at 7 and at 1 in both samples, with no flip, and domain_peak_v moved by 0.04 mV. At ff_hot, 7 flipped 9 and 8 cells with their wordline low, and sample 1 read 8 bits wrong, each a cell that held 1 read as 0. In sample 2 eight cells of column 8 that held 0 flipped together in one step of 0.16 ns, all in rows that had already been read, so the readout missed them and only cell_flips shows them. At 1 both ff_hot samples read every bit with no flip, so powerup also keeps the reference, at about 1.4 times the time. checker at tt read the same 192 words at both tolerances.
- The checker writes pull the domain lower than the reads. Its least value after the ramp was 1.4582 V at tt and 1.4455 V at ff_hot at 1, close to the 1.44 V that the plan holds from the first access to ERASE, and no row watches that low side yet.
- checker at 1 has not been run at fs_hot, sf_cold and ss_cold yet, nor powerup at 1 at tt, ss_cold and sf_cold. checker at sf_cold took 2629 s at 7, 1.7 times its run at tt, so a run at 1 there will take about 75 min on a loaded machine, two and a half times the 30 min a run of the architecture's budget.

### A tolerance of 3, and where sf_cold spends its iterations

A setting between the two was tried on the merged design (lean copies, extracted core, kit cells with junction areas; trial merge of the branches, development runs, schematic, with `xtrtol=3` in the checker deck):

| Bench, corner | Tolerance | Errors | strobe_split_mv | select_faults | cell_flips |
|---|---|---|---|---|---|
| checker, ff_hot | 3 | 0 | 1188.0 | 0 | 21 |
| checker, fs_hot | 3 | 0 | 1080.6 | 0 | 0 |

At 3, ff_hot still flipped 21 cells with their wordline low, which the reference of 1 does not, so 3 does not stand either. The sf_cold run at 3 was stopped unread.

checker at sf_cold takes about twice the iterations of tt for about the same time points (307022 against 142581 at 7). The power-up alone does not show it: the powerup deck cut at 30 us, before the first access, took 9086 iterations for 2848 time points at tt and 9162 for 2847 at sf_cold (development runs of commit 00db82b, lean copies, extracted core, no mismatch). So the extra Newton iterations at sf_cold fall in the access phases, in the array, the column or its kit cells, and not in the regulator. Which node holds Newton there was not found.

## Count for the design with the drawn core, the model and the reference tolerance

The clean-clone CI run of commit 0c06afb (started 05:15, nothing else running, seven macro runs and the core's configuration on one more core) read, as far as it had gone at 06:15: checker 45 to 50 min a run at tt, ss_cold, ff_hot and fs_hot at the tolerance of 1, with sf_cold still running after 58 min; powerup 9 to 12 min a run; the current bench's logic run 35 min of CPU on the kit cells with junction areas (logic_ua 35.59 against 16.91 before, ramp_ua 159.00); the sleep bench 5 min; the core's configuration 46 min of simulation on its one core, SIGNOFF PASS. Counted with the development runs of the benches that had not ended, the sum is about 710 CPU-min, at least 89 min at eight runs at a time. The runs are ordered by rows, and the project's own rows come after the specification's, so remanence (two runs of about 25 min) starts last and sets the tail. The README's cost table has the count bench by bench.

The remanence rows then moved to a configuration of their own, `signoff/sacra_remanence.toml` (the five corners of the macro, the remanence bench and its four own rows, no locked limits), which `.ci/run` starts on one core beside the macro's and the regulator core's. In the run of 0c06afb their two runs of about 28 min had not started by 66 min, since every row of the macro's limits comes before the project's own, and the run was headed for about 120 min. Started at once, they end well inside the macro's configuration. That arrangement has not been through a whole CI run yet.

## The CI run of 473db3f, and the cuts after it

The project's CI ran commit 473db3f for 6001 s (100 min) and failed on two rows:

- The current bench's logic run had not finished when its 55 min ran out (43 min in the CI run of 0c06afb on this machine).
- adaptive at tt sample 1 read cell_flips 1 at a truncation tolerance of 7. The same deck read 0 in the run of 0c06afb, so at 7 it sits at the edge of losing a state.

adaptive now runs at the reference tolerance of 1. A development run at tt (commit d6dbeba, both samples, with ten to twelve other runs on the 8 cores) read adaptive_ramp 87.063 and 88.663 us (the CI figures at 7), readout 0, select_faults 0 and cell_flips 0, in 760 and 845 s (21002 and 21296 time points, 77437 and 84638 iterations). Every bench's `minutes` is now about twice its longest run in the last two CI runs, so a slow day does not end a run.

### Parallel devices as one instance

The ramp generator's mirror units are drawn as separate devices on the same nodes (48 in the diode, 32 in the largest output branch), which the schematic needs for its mismatch. The lean copies now write N identical devices on the same nodes as one instance with `mult=N m=N` (`scripts/lean_devices.py`). ngspice scales every current, charge and resistance of the instance by m, and the kit divides the mismatch draw by sqrt(mult), so the copy gives the same figures without mismatch and the same spread with it. The ramp's 353 devices become 115. ramp10 at tt (development runs of commit ed246d0, one after the other) gave every figure identical but the off-state leakage (0.79046 nA against 0.79000 nA, under the solver's current tolerance), in 38 s against 52 s.

### checker from the regulated domain

The plan has checker start from the settled domain, and the deck still powered the macro up and read its 64 power-up words before the pattern: about a quarter of its time points. It now starts in HOLD:

- The co-simulation view `ctrl_host_settled` forces the controller's registers to the state that a power-up with the forced 10 us ramp leaves and releases them after the deck's reset pulse. A unit test runs that power-up in Icarus and compares every register that acts without an access, and every output.
- d_cosim holds every output at 0 through the operating point and until its first change arrives after the co-simulation delay, so the outputs that are high in HOLD pass the bridge inverted twice and start high.
- The operating point holds each cell's low node, the ramp's done latch and the sense-amplifier latches, and releases them when the run starts, as vfinal does.

The operating point is the HOLD state: at tt vpuf 1.5009 V, the pass gate 0.7317 V (0.73175 V at the end of the ramp10 run), every wordline and select at 0 V. Development runs of commit f56828d, schematic leaves and extracted core, with eleven to thirteen other runs on the 8 cores:

| Corner | Errors | strobe_split_mv | select_faults | cell_flips | Time points (rejected) | Iterations | Analysis time |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1155.1 | 0 | 0 | 30181 (9593) | 172103 | 2259 s |
| ff_hot | 0 | 1184.6 | 0 | 0 | 28928 (8841) | 166932 | 2916 s |
| fs_hot | 0 | 1107.8 | 0 | 0 | 28572 (9141) | 161747 | 2821 s |
| ss_cold | 0 | 1116.9 | 0 | 0 | 30059 (9973) | 171272 | 3168 s |
| sf_cold | 0 | 1095.6 | 0 | 0 | 31659 (10741) | 241719 | 3697 s |

Against the whole-sequence deck at the same tolerance (the table above: tt 41944 points and 256193 iterations, ff_hot 38802 and 242326), the pattern costs about two thirds of the iterations. The strobe splits are within 8 mV of the whole-sequence runs. The analysis times are inflated by the load of the machine; at the CI run's rate of about 11 ms an iteration a run at tt takes about 31 min, and sf_cold, with 1.4 times the iterations of tt, about 44 min, still over the 30 min a run.

### remanence from the regulated domain

remanence now writes its first pattern from the same settled HOLD state (view `ctrl_host_remanence_settled`) instead of after a power-up and a readout, which leaves two power-ups, two readouts and two writes, 84 us in place of 115 us. Its host also resets two clocks after the last write: before, the reset's erase raised every row during that write, so the run held 255 accesses and the health post stopped. At ss_cold (development run of commit eeaf7bc, two samples, schematic leaves and extracted core, eleven to thirteen other runs on the machine): remanence_fhd 0.465 and 0.531, remanence_pair 10 and 11 bits, no select fault or flip, 19375 and 19590 time points, 134118 and 134579 iterations, 1245 and 1249 s.

## The CI run of 68871a5

The clean-clone CI run of commit 68871a5 (empty HOME, the shared folder beside the clone, nothing else on the machine) passed in 76.6 min: SIGNOFF OPEN for the macro and the remanence rows, SIGNOFF PASS for the regulator core. checker took 30.8 to 46.1 min a run (sf_cold the longest) against 42 to 57 min in the run of 0c06afb, and the whole run 76.6 min against 100 min for 473db3f on the project's CI. The README's cost table has every bench.

The regulator core's configuration was the surprise: its 20 pm runs took 3.0 to 8.4 min each, two at a time, about 119 min of the machine's 754, where the same deck in the macro's configuration took 0.6 to 1.7 min. The pm deck includes the leaves' xschem netlists (ramp generator, bit cell, precharge, wordline driver) for the configuration that has no lean copies of them, and those call the kit's whole device subcircuits, about 1700 instances with every size bin. In the macro's configuration the sign-off's netlist brings the lean copies first, and ngspice keeps the first definition of a subcircuit. The core's configuration now includes the lean copies through its `[spice] include`, ahead of the deck. pm at tt in that configuration (development run of commit 68871a5 plus that change): the four points in 2.4 min of wall time and 6.6 CPU-min, phase margins 62.336, 67.862, 62.544 and 74.838 deg against 62.333, 67.862, 62.544 and 74.834 in the CI run. The small differences come from the ramp generator's merged mirror units, whose off-state leakage differs by 0.06%. The whole configuration then ran alone (`signoff run signoff/sacra_regulator.toml -j 8`, commit e7b40d5): SIGNOFF PASS in 3.6 min of wall time and 24.5 CPU-min, loop_phase_margin 56.643 to 88.772 deg over the 20 points as in the CI run, zero DRC errors, LVS match, both faults caught. It has not been through a whole CI run; it takes about 90 min off the machine's time in one.

### amp_cm's search

amp_cm finds the amplifier's balance at six common-mode levels in three DC passes, each ten times finer, and its two runs were the last of the CI run of 68871a5 (6.4 and 6.8 min). Each pass now steps a tenth of its window instead of a twentieth, 21 points instead of 41, which still leaves the balance inside the next pass's window. gain_db and gain_min_db at sf_cold and ss_cold read the same to ten digits (72.430423236 and 72.507291836 dB, 72.382450798 and 72.429016525 dB) in 220 and 210 s (development runs of commit 1408c8a with that change, two runs on the machine).

### vfinal's operating point

A vfinal run at tt spent 18 of its 26 s on the operating point: Newton from the nodesets of vpuf and vramp alone failed and fell back to dynamic gmin stepping, about 300 iterations. Nodesets for the pass gate, the amplifier's output, pbias and the feedback node bring it to about 40 iterations and the run to 11 s. All 50 runs (development runs of commit 06f8839 with that change, eight at a time) gave vpuf_v and gate_v of the CI run of 68871a5 to 1 uV and done_edges 0; the 1 to 3 us ripple, which no row reads, moved between 1 nV and 9 uV, since the transient starts from a slightly different point inside the solver's tolerance. The five corners took 0.7 to 1.9 min of wall time for their ten runs each.

## One thread a run (after the CI run of da85698)

The clean-clone CI run of commit da85698 took 144.8 min of wall time, past CI's 120 min, on a day when the machine ran about twice as slow as in the run of 68871a5: checker 64 to 94 min a corner, powerup 19 to 28 min, the current bench 102 min (its logic run 98), remanence 50 and 55 min a sample one after the other.

ngspice evaluates the kit's BSIM4 devices on two threads unless its variable `num_threads` says otherwise (OMP_NUM_THREADS is not read), so each of the ten runs that CI held at a time asked for two of the eight cores. Measured on the agreement bench's deck fine_85c_10us of that CI run (tt, sample 1), on this machine:

| Runs at once | Threads a run | Wall time | CPU a run |
|---|---|---|---|
| 1 | 2 (default) | 22.1 s | 38.4 s |
| 1 | 1 | 26.5 s | 26.2 s |
| 10 | 2 (default) | 58.0 s for all ten, 55.1 s a run | |
| 10 | 1 | 43.5 s for all ten, 39.2 s a run | |

Every deck now sets `num_threads=1` first in its control section (the benches' decks and includes, and the characterisation decks that `sacra/characterise.py` writes). The second thread only shares out the device evaluation, and the stamping into the matrix stays in one thread, so the figures do not move: the deck above printed the same cell voltages, and ramp10 and uniqueness at tt (`signoff sim` on commit da85698 with the change) gave a vpuf record byte-identical to the CI run's and uniqueness 0.46484 and 0.54297 as there. With ten copies of that deck on the eight cores the machine did the same work in three quarters of the time. The whole-macro decks did not show that gain on the day: in a clean-clone CI run of commit 9c03752, stopped after 30 min, powerup at tt sample 1 took 1574 s with one thread against 1383 s with two in the run of da85698, and the sleep bench's logic run 1512 s against 1339 s. The first 1.2 us of checker at tt (with the merged core of the next section) took 10.9 ms an iteration alone on the machine and 21.5 ms beside the CI run of 2efadd3, where each run had about 0.72 of a core: 1.4 times the CPU an iteration, so the macro decks are bound by the memory that eleven runs share as much as by the cores. One thread a run stays, as the plan sets it.

The remanence rows' configuration now runs its two samples side by side (`-j 2` in `.ci/run`) instead of one after the other, which took 105 min of wall time in the run of da85698.

## The regulator core's parallel devices

A whole-macro deck holds about 2750 transistors, and 411 of them are the extracted regulator core's: the drawn fingers and mirror units (144 units of the amplifier's output bank, 96 of the pre-load reference, 48 and 48 of the tail and assist sources, 20 fingers of the pre-load device, 8 of the pass device, and so on), which Magic writes one by one, each calling the kit's whole device subcircuit. They share 31 sets of gate, bulk, diffusion pair, W and L. Lean copies alone do not shorten the transient: on the first 1.2 us of checker at tt (the deck of the CI run, controller co-simulated, one thread), the deck with lean copies of the core's devices took 123 s of transient and the kit's subcircuits 133 s on a noisy machine, with the same 10117 iterations; the operating point and the set-up were faster.

The whole-macro configuration now takes the core from `build/lean/sacra_regulator_extracted.spice`: `signoff extract` writes Magic's netlist, the same text as the regulator subcircuit of the CI run's decks, and `scripts/lean_devices.py --extracted` writes each set of parallel devices as one instance with `mult=N m=N`. Each diffusion node keeps the sum of the areas and perimeters that the extraction gave it, shared evenly over the N devices, so the junctions are those of the devices one by one; ngspice multiplies currents, charges and resistances by m, and the kit divides the mismatch draw by sqrt(mult). The same 1.2 us of checker, side by side with the unmerged lean deck: 110 s of transient against 123 s, and 40 s of operating point against 69 s (608 iterations against 919).

Figures (development runs of commit 95d3ed8, `signoff sim` at tt): pm gives the same four phase margins as the CI run of da85698 (62.333, 67.862, 62.544 and 74.834 deg) and ramp10 the same figures but the off-state leakage (0.78841 nA against 0.79 nA). The mismatch samples draw anew, since the merged banks take fewer draws and every later device's draw moves: vfinal at tt reads 1.4794 to 1.5340 V (1.4720 to 1.5213 V before, both with a sigma of about 16 mV) and uniqueness 0.4961 in both samples (0.4648 and 0.5430 before). The regulator core's own configuration still simulates and signs off Magic's netlist as it is. In the clean-clone CI run of commit 2efadd3 the two differ at sf_cold, 0.75 V, 100 uA, the worst point of loop_phase_margin, by 0.05 deg: 56.596 deg on the merged netlist in the macro's configuration, 56.643 on Magic's in the core's own. That run took 112.4 min against 144.8 min for da85698 earlier the same day: checker 53.9 to 73.2 min a corner (64.6 to 94.5), powerup 13.2 to 23.5 (19.4 to 28.4), the current bench 89.9 (101.6), the remanence samples 46.5 and 47.6 side by side (105 one after the other).

## The model bench at the end of the sign-off

The model bench's five runs are the last that the macro's sign-off starts (its rows stand late in the specification's order), and in the clean-clone CI run of commit 2efadd3 they ran from 99.9 to 110.1 min with three of the eight cores idle. Its three temperatures are independent, so each now characterises in a folder of its own (`t25`, `tm40`, `t85` in the run's folder) beside the others, one ngspice thread each. At tt on that CI run's build (development run, alone on the machine): the same printed figures to the last digit, in 5.6 min of wall time and 8.8 CPU-min, against 9.1 min in the CI run. All five corners together, alone on the machine (development run of commit c7e3a0f, `signoff sim ... model -j 8`): 7.8 min of wall time and 46 CPU-min.

Two builds of the same commit do not give the same model figures: Magic writes the kit cells' parasitic capacitors in another order in each build (note on the capacitor order), which reorders the matrix, and cells near balance in the characterisation resolve the other way. The model bench at tt on this work tree's build read cold_excess +0.00174 where the CI run's build read +0.00224, with the same decks but for that order.
