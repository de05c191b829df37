# Domain overshoot when the pre-load is released (open)

When the 50 uA pre-load turns off at the end of SETTLE, vpuf jumps within about 20 ns and stays above 1.55 V for 0.2 to 0.5 us: peaks of 1.746 V at tt, 1.671 V at ss_cold, 1.816 V at ff_hot, 1.671 V at sf_cold and 1.653 V at fs_hot (ramp10, schematic, CI run of commit 46b1dd8, read from its vpuf records). The controller starts READ on the next clock edge, so the first accesses see the overshoot. No row of the specification reads the domain at that moment; the powerup bench reads without error at tt.

## Cause

The pre-load sink is switched off at its gate in one step: the gate is shorted to ground and the diode of its mirror drains what is left within about 0.1 us. The pass device keeps its 50 uA for as long as the loop takes to answer, and that charge goes into the few picofarads on vpuf.

## Fix (not made yet)

Release the sink slowly: for example a resistor between the mirror diode and the sink's gate, so that the gate falls with a time constant of a few microseconds and the loop follows the load, or a release at the end of RAMP so that SETTLE absorbs the step. Listed in `signoff/pending` as `preload_release`.
