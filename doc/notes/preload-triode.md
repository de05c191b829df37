# Pre-load in triode at the start of the ramp

The lag of the domain behind the ramp should stay nearly constant (under 0.1 us of change on the 10 us code). At ff_hot it changes by 0.18 us. At the end of BIAS vpuf is only about 20 mV, so the 50 uA pre-load sink is in triode and carries about half its current. When the ramp starts, the pass gate must move 50 to 80 mV and the loop catches up slowly.

## Fix, partial

- The pre-load reference is built from the same units as the bias diode. With an L=1 reference against L=4 units it had carried about 70 uA at ff_hot.
- The sink is switched at its gate instead of by a series switch, and runs in weak inversion.
- The pedestal is about 13 mV.

A faster loop trades directly against phase margin (0.04 us of lag change at 41 degrees, 0.23 us at 54 degrees), and a higher pedestal would break the 40 mV BIAS limit. The ramp row itself is met at ff_hot (8.67 us). A real cure needs a non-linear boost in the first stage, which is not built.

## Later

Once the second stage no longer starved the input pair (see the second-stage note), the lag change at ff_hot fell to 0.085 us, inside the 0.1 us budget, with the pedestal back at about 10 mV (ramp10, schematic, CI run of commit 46b1dd8).
