# Domain did not move through BIAS

In the first integrated runs vpuf stayed at 3 uV to the end of BIAS and followed the ramp only some 17 us late, then jumped. The pass gate starts at vdda, so the loop is open at first, and only the 10 mV pedestal error drove the amplifier, which gave about 0.05 uA into a 9 pF Miller capacitor.

## Fix

- The Miller capacitor is now 26 x 26 um (about 1.35 pF).
- A replica of 1/64 of the pass device, against a 0.17 uA reference, turns on a 1 uA assist into the first stage while the pass current is below about 10 uA. It is off in regulation, where the pass current is 25 uA or more.
- The ramp generator sinks every unused mirror output while armed. The charge on those nodes otherwise stepped vramp by about 15 mV when RAMP began.
- The input pair's well is tied to vdda. At 0 V common mode the low-threshold pair had left saturation and added about 5 mV of offset.

After the fix, ramp10 gives vpuf 3.8 to 38 mV at the end of BIAS and a delay to 150 mV of 1.00 to 1.13 us at tt, ss_cold, ff_hot and sf_cold (ramp10, schematic). At fs_hot the delay was still 2.4 us; the second-stage note gives its cause and fix.
