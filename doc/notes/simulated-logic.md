# Kit-cell controller took wrong states in ngspice

In the CI run of commit 9d37e28 the controller as kit cells ended its erase after reset at about 5.15 us instead of 3.15 us, ignored the start pulse and never began the ramp, so row ramp_current had no value. The kit cells' own Verilog models in Icarus run the same netlist through the right sequence.

## Cause

We ran the controller's kit-cell netlist alone in ngspice with the current bench's reset, clock and start, at tt, and saved the state and count flops. The first run reproduced the fault. At the edge that ends ERASE (state 0100, next state CLAMP 1000) state bit 3 took its new value and bit 2 kept its old one. The state became 1100, which is RESET, so the erase ran a second time. The gated clock from the dlclkp_1 cell rose in about 1.7 ns, and the count flops had already switched on the same edge, so this looked like a hold race.

It was not. ngspice's default charge tolerance (chgtol, 10 fC) is far above the charge on a kit cell's inner nodes (a few fC), so the truncation-error check never limits the step there. Whether a flop took its new value then depended on the solver's steps and not on the circuit. We ran the first 6 us of the sequence with several settings. The right sequence has busy falling at 3.15 us on the old netlist and at 3.25 us with the reset synchroniser below.

| Netlist | Integration, step limit, other options | Sequence | CPU |
|---|---|---|---|
| dlclkp_1 (CI netlist) | trapezoidal, 2 ns, bypass | erases twice, busy 5.15 us | 121 s |
| dlclkp_1 (CI netlist) | trapezoidal, 10 ns, bypass, chgtol 0.1 fC | right, busy 3.15 us | 644 s |
| clkbuf_16 after the gate | trapezoidal, 2 ns, bypass | wrong (invalid state in BIAS) | 327 s |
| clkbuf_16 after the gate | trapezoidal, 2 ns | wrong (count 10 to 15) | 467 s |
| clkbuf_16 after the gate | Gear, 2 ns | right | 331 s |
| clkbuf_16 after the gate | Gear, 10 ns | wrong (count 7 to 1) | 353 s |
| clkbuf_16 after the gate | Gear, 10 ns, bypass | right | 222 s |
| clkbuf_16 after the gate | trapezoidal, 2 ns, reltol 1e-4 | right | 647 s |
| clkbuf_16 after the gate | trapezoidal, 0.5 ns | right | 597 s |
| clkbuf_16 after the gate | trapezoidal, 10 ns, bypass, chgtol 1 fC | right | 349 s |
| clkbuf_16 after the gate | trapezoidal, 10 ns, bypass, chgtol 0.1 fC | right | 524 s |

A faster clock edge did not help. At the default tolerances two of the five settings gave the right sequence, and one of those two (Gear, 10 ns, bypass) failed in another bench: the sleep bench never left its erase with it. Every setting that tightens the step control (a smaller step, reltol or chgtol) gave the right sequence, and a chgtol of 0.1 fC keeps the error on a 2 fF node near 50 mV.

## Fix

- Every run of the kit-cell controller that must follow the sequence sets chgtol to 0.1 fC. The logic run of the current bench does. The clock buffer that we tried first is not in the design.
- The release of rst_n is synchronised by two flops on the gated clock, as the plan asks, so every flop leaves RESET at the same edge (246 cells). The erase after reset now ends at 3.25 us.
- The host in the current bench waits for busy to fall before it pulses start, as a user of the macro would.

The sleep bench still runs at the default tolerance with a 2 ns limit, because with the tighter one the whole macro took over 28 min at ff_hot against 11. Its erase after reset ends at 3.05 us instead of 3.25 us (development run at ff_hot, schematic), so its sequence is not to be trusted, but the controller reaches OFF before 6 us, where the sleep current is taken, and the current reads 0.311 uA as before. The analog benches may see the same tolerance on their smallest nodes. We have not checked this, and it is a lead for the failures at the fast hot corners (checkerboard note).
