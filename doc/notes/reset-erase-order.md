# Reset while the domain is up

A reset cleared nothing when it came while the domain was up. The controller's asynchronous reset set the clamp at once and turned the amplifier off, so the clamp took vpuf to 0 V within about 10 ns. The wordline drivers run from vpuf, so the ERASE that followed raised the wordlines to 0 V and drew no cell node to the grounded bitlines. A host that wrote the array in HOLD and then reset the macro would read its own data back at the next power-up. The erase after a power-down did not have this fault, since POWER_DOWN raises the wordlines from the regulated domain before the amplifier turns off (note: Remanence: the readout repeats the written pattern).

## Fix

The reset now erases in the POWER_DOWN order (`rtl/sacra_ctrl.sv`).

- At its first instant the reset raises all 16 wordlines (row predecode and wordline enable have reset values that select every row) and holds the bitlines at 0 V, while bias, amplifier and pre-load stay on. The amplifier and pre-load turn off one clock into ERASE, as in POWER_DOWN, so the cells are drawn to the grounded bitlines from a held domain and vpuf then falls under raised wordlines.
- The clamp is released by the reset and set again only in CLAMP, after the 40 clocks of ERASE.
- RESET counts as an erase state for the wordline enable, so the wordlines stay up from the reset through ERASE.
- Every output has a constant reset value, so none is unknown from the reset's first instant. The release of rst_n stays synchronised to the clock.

A reset in OFF, the power-on reset among them, turns the regulator on with the clamp released. From OFF the domain stays near 0 V only while the ramp's done latch is clear. The latch can power up set and a reset does not clear it, so during a power-on reset the domain can be regulated near its final voltage under raised wordlines.

## First attempt

The first version turned the amplifier and pre-load off at the reset's first instant, together with the rise of the wordlines. With all rows raised and the bitlines at 0 V the array empties the few picofarads of vpuf within nanoseconds, so most cells kept their data through that erase. In a development run of remanence at ss_cold (commit 2ee1187, schematic) two of the four readouts lay under 0.4 from their written pattern (the lowest 0.27, the highest of the four 0.50) and the two readouts of each run differed in 64 and 65 bits, against 10 and 19 bits when both power-downs released hold (CI run of 63f3af2).

The remanence bench's second power-down is now a reset in HOLD from its host, which pulls rst_n low through an open drain for four clocks and then waits for busy to fall before it starts again. Rows remanence_fhd and remanence_pair read that readout, so they cover the reset with no extra run.
