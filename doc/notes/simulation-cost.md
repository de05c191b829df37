# Simulation cost of the whole macro

The whole-macro benches were the longest part of CI from the start.

- Setting up one whole-macro run takes about 3 CPU-min and 2.6 GB before the first time point, and the array alone takes 52 s and 1.7 GB. With two macros or the controller as kit cells a run holds about 4 GB.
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
