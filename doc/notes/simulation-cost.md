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
