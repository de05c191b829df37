# Phase margin lost in extraction

The first drawing of the regulator core read loop_phase_margin 44.70 deg at sf_cold, 0.75 V, 100 uA with the pre-load off, under the 45 deg of the specification (pm, extracted core, sign-off run of the analog configuration with CC at 26 x 26 um). The schematic read 51.54 deg at the same point.

## Cause

Development reruns of that point on the extracted netlist, each with one group of its capacitors taken out:

| Capacitors taken out | Phase margin, pre-load off |
|---|---|
| none | 44.70 deg |
| every parasitic capacitor of the core | 51.46 deg |
| those on stage1 and comp_mid | 49.04 deg |
| those on tail and mirror | 46.13 deg |
| those on amp_out | 44.21 deg |

Most of the loss comes from the first stage's output. With the zero resistor in series with the Miller capacitor, the capacitance on stage1 sets a pole near 1/(2 pi RZ C1), which sat a few times above the 6 MHz crossover, and the drawn wiring added about 58 fF there. The gate net's own wiring costs little, and the 59 fF between the capacitor's plates adds to the Miller capacitance.

## Fix

The compensation was mended, not the limit. A larger Miller capacitor moves the zero (RZ CC) further below crossover, where its phase lead is larger, and lowers the crossover less. CC is now 30 x 30 um (1.8 pF): at the failing point the extracted core read 56.35 deg in a development rerun, with the crossover at 5.56 MHz instead of 6.38. The stage1 line was also moved to the top of the bus stack, with a gap below it.

A larger CC slows the amplifier's slewing (1 uA tail into 1.8 pF), so the ramp rows of the whole macro (ramp_start, the lag figures of ramp10) must be run again with it.

With the core extracted on commit 74c99cd, ramp_start reads 1.07 to 1.40 us over the five corners, the longest at fs_hot (design note: Drawn regulator core: domain above 40 mV in BIAS at fs_hot).
