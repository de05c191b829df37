# Domain overshoot when the pre-load is released

When the 50 uA pre-load turned off at the end of SETTLE, vpuf jumped within about 20 ns and stayed above 1.55 V for 0.2 to 0.5 us: peaks of 1.746 V at tt, 1.671 V at ss_cold, 1.816 V at ff_hot, 1.671 V at sf_cold and 1.653 V at fs_hot (ramp10, schematic, CI run of commit 46b1dd8, read from its vpuf records). The controller starts READ on the next clock edge, so the first accesses saw the overshoot.

## Cause

The pre-load sink was switched off at its gate in one step: the gate is shorted to ground and the diode of its mirror drains what is left within about 0.1 us. The pass device keeps its 50 uA for as long as the loop takes to answer, and that charge goes into the few picofarads on vpuf.

A slow release does not fit this output stage. The sink shares its gate node with its mirror diode and runs in weak inversion, so a pull-down on that node slows nothing, and a series resistor would have to hold the node through several megohms.

## Fix

The pre-load stays on until ERASE and turns off on the edge that turns the amplifier off, one clock into ERASE, after the wordlines are up (`rtl/sacra_ctrl.sv`). The domain is then never unloaded while the array is read or written. The ramp10 bench keeps the pre-load on to its end, as the controller now does.

Own row `domain_peak` on the powerup bench holds the highest vpuf from the first access to the end of the run (the domain stays in HOLD, before any ERASE) to at most 1.56 V. The overshoot at the end of the ramp falls inside SETTLE and ramp10 prints it on its own as `end_peak_v`.

| Run (schematic) | Figure |
|---|---|
| powerup at tt, samples 1 and 2 (development run of commit 9291ec3) | domain_peak 1.4921 and 1.5166 V |
| ramp10 at tt (development run of commit 2ee1187) | end_peak_v 1.5477 V |
