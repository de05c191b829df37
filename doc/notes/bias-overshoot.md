# Domain rose to 84 mV in BIAS

The second review of the plan asks that vpuf stay at the pedestal, and never above 40 mV, through BIAS. ramp10 had only printed vpuf at the end of BIAS. With the peak printed as well, the domain rose to 60 mV at tt, 69 mV at sf_cold and 80 mV at ss_cold during BIAS and then fell back to 33 to 38 mV by its end (ramp10, schematic, signoff sim at five corners).

## Cause

Nothing emptied the ramp capacitor while the bias was off. It started BIAS at whatever charge it held, 0.22 V at tt in the bench's operating point and up to the 0.60 V reference after a real power-up, and drained to the pedestal through the pedestal resistor with a time constant of about 1.6 us. The loop, now regulating, followed it: vpuf = 2.5 x vramp.

## Fix

- A switch (MVD, nfet 0.42/0.5) holds vramp at vss while bias_en is low, so BIAS always starts the capacitor from 0 V and the pedestal charges it from below.
- The pedestal resistor is back to about 10 mV (57 um), as the plan sets it. At 13 mV the domain sat at 43.6 mV at the end of BIAS at fs_hot once the loop regulated there (see the second-stage note).

After the fix the peak equals the end value at every corner: 24.5 to 33.6 mV, fs_hot highest (ramp10, schematic, CI run of commit 46b1dd8). A row of the project's own, `bias_peak`, holds the peak at 40 mV at every corner.
