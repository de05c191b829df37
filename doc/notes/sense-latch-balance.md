# Sense-amplifier output latches held at balance in the sleep bench

The sleep bench was split into a run of the macro with the controller co-simulated and a run of the controller as kit cells alone (simulation-cost note). The first analog run at ff_hot read 136.5 uA from vdda in OFF, against 0.10 uA in the whole-macro deck before the split.

## Cause

The current flowed through the output latch of each sense amplifier, 17 uA down each side, with both outputs at 0.84 V. In OFF the sense enable is high and the data lines sit near 0.1 V, so set and reset of the cross-coupled NOR latch are both low from the first instant. The operating point put each latch at its balance point, and the transient's 11 ns steps are far longer than the latch's regeneration time, so the implicit integration held the balance instead of letting it grow. In the old deck the kit-cell controller's own start-up moved the latches off balance. On a chip, noise tips each latch within nanoseconds.

## Fix

The analog run starts every output latch low with an initial condition on the `sa_out` nets, which carries no current once the latch holds. The run then read 0.168 uA from vdda and 0.021 uA from vccd in OFF at ff_hot (development run, schematic, lean device copies).
