# Amplifier gain read 23 dB

The first common-mode bench read a gain of 22.9 dB at sf_cold, with the balance at the same -18 uV at every common-mode step. It searched the differential input for the output balance in 0.2 mV steps, but with a gain in the thousands the whole output range lies inside one step, so the gain was taken with one stage out of its range.

## Fix

The bench now searches in three passes, each ten times finer, and takes the gain at the balance. It reads 73.5 dB at 0.60 V at sf_cold (amp_cm, schematic).
