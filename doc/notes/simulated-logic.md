# Kit-cell controller took wrong states in ngspice

In the CI run of commit 9d37e28 the controller as kit cells ended its erase after reset at about 5.15 us instead of 3.15 us, ignored the start pulse and never began the ramp, so row ramp_current had no value. The kit cells' own Verilog models in Icarus run the same netlist through the right sequence.

## Cause

We ran the controller's kit-cell netlist alone in ngspice with the current bench's reset, clock and start, at tt, and saved the state and count flops. The first run reproduced the fault. At the edge that ends ERASE (state 0100, next state CLAMP 1000) state bit 3 took its new value and bit 2 kept its old one. The state became 1100, which is RESET, so the erase ran a second time. The gated clock from the dlclkp_1 cell rose in about 1.7 ns, and the count flops had already switched on the same edge, so this looked like a hold race.

It was not. ngspice checks each stored charge's truncation error against reltol times the larger of the charge and chgtol. At the default chgtol of 10 fC, far above the charge on a kit cell's inner nodes (a few fC), that check is several times looser there than on the rest of the circuit. Whether a flop took its new value then depended on the solver's steps and not on the circuit. We ran the first 6 us of the sequence with several settings. The right sequence has busy falling at 3.15 us on the old netlist and at 3.25 us with the reset synchroniser below.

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

A faster clock edge did not help. At the default tolerances two of the five settings gave the right sequence, and one of those two (Gear, 10 ns, bypass) failed in another bench: the sleep bench never left its erase with it. Every setting that tightens the step control (a smaller step, reltol or chgtol) gave the right sequence, and a chgtol of 0.1 fC lies below the charge on every such node, so each is checked against its own charge.

## Fix

- The decks that run the controller as kit cells set chgtol below the charge on the cells' inner nodes: the sleep bench 0.1 fC (it also holds the bit cells), the current bench's logic run 1 fC. A bit cell of the adaptive bench later flipped the same way at the default tolerance; 0.1 fC in every deck doubled the cost of the macro benches and was taken back for them (note: A bit cell flipped between two time points). The clock buffer that we tried first is not in the design.
- The release of rst_n is synchronised by two flops on the gated clock, as the plan asks, so every flop leaves RESET at the same edge (246 cells). The erase after reset now ends at 3.25 us.
- The host in the current bench waits for busy to fall before it pulses start, as a user of the macro would.

With the default tolerance and a 2 ns limit the sleep bench ended its erase after reset at 3.05 us instead of 3.25 us and read 0.311 uA at ff_hot. With 0.1 fC it ends the erase at 3.2513 us and reads 0.4215 uA (0.1028 uA from vdda, 0.3188 uA from vccd), in 16.7 min with six other runs beside it (development run at ff_hot, schematic). An earlier development run at 0.1 fC, with more runs beside it, was stopped after 28 min.

## The reset release and the logic run's clock

The macro runs release rst_n from 125 to 126 ns, through 1 kOhm, and their co-simulated clock rises 25 ns into each period, so at 125 ns. The co-simulated controller samples the release on its edge at 175 ns. The current bench's logic run, with its clock moved to rise 24.5 ns into each period, had the kit-cell flops see the release before their edge at 125 ns (the clock reaches them through the clock gate and buffer): that controller ran one clock ahead, busy fell at 3.226 us against 3.288 us, and the ramp began 61 ns early, which failed the bench's check (CI run of commit 63f3af2). The stimulus, not the logic: a release that lands within a nanosecond of an edge may be taken on either edge.

Fix: the logic run's clock rises 20 ns into each period, so its edge at 120 ns falls 5 ns before the release begins and both controllers leave reset on the following edge. A development run of the logic deck to 3.6 us had busy fall at 3.2715 us, 16 ns before the co-simulated controller's (3.2875 us in the CI run of 63f3af2), inside the check's half clock.

