# Reset while the domain is up

A reset cleared nothing when it came while the domain was up. The controller's asynchronous reset set the clamp at once and turned the amplifier off, so the clamp took vpuf to 0 V within about 10 ns. The wordline drivers run from vpuf, so the ERASE that followed raised the wordlines to 0 V and drew no cell node to the grounded bitlines. A host that wrote the array in HOLD and then reset the macro would read its own data back at the next power-up. The erase after a power-down did not have this fault, since POWER_DOWN raises the wordlines from the regulated domain before the amplifier turns off (note: Remanence: the readout repeats the written pattern).

## Fix

The reset now erases in the POWER_DOWN order (`rtl/sacra_ctrl.sv`).

- At its first instant the reset raises all 16 wordlines (row predecode and wordline enable have reset values that select every row), holds the bitlines at 0 V, and turns the amplifier and the pre-load off. The wordline buffers switch within a few nanoseconds, while vpuf takes tens of nanoseconds to fall, so the wordlines rise from the domain as it was and vpuf falls under them.
- The clamp is released by the reset and set again only in CLAMP, after the 40 clocks of ERASE.
- RESET counts as an erase state for the wordline enable, so the wordlines stay up from the reset through ERASE.
- Every output has a reset value, so none is unknown from the reset's first instant. The release of rst_n stays synchronised to the clock.

A reset in OFF releases the clamp for the length of the erase, with the pass gate held at vdda, and the domain stays near 0 V.

The remanence bench's second power-down is now a reset in HOLD from its host, which pulls rst_n low through an open drain for four clocks and then waits for busy to fall before it starts again. Rows remanence_fhd and remanence_pair read that readout, so they cover the reset with no extra run.
