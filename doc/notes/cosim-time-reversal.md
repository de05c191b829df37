# Co-simulation time reversal

The first whole-macro runs with the controller in Icarus printed "Error: time reversal ... in Icarus Shim VPI!" ten to forty times during READ, and the sign-off voids a run on any error line.

## Cause

The d_cosim model queues its inputs and advances Icarus only once an analog step is accepted. When Icarus then produces an output further back than the model's output delay, the model truncates the step that was already accepted. When the analog solver cuts the shortened step again, it returns to a time that Icarus has already passed, and Icarus cannot step back. With a 300 ps delay and analog steps of up to 55 ns between clock edges, this happened on most accesses.

## Fix

The output delay (12 ns) is longer than the largest analog step, which the decks limit to 11 ns, so every output of the logic is scheduled directly and no accepted step is ever cut. The 12 ns shift applies to every controller output alike, so the analog sees the same order of strobes. The limit costs time points in the long ramp phases, which is in the cost table of the README.
