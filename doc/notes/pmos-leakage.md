# Powered-down current 2.11 uA

The sleep bench read 2.11 uA at ff_hot against the specification's 2 uA: vdda 1.90 uA, vccd 0.21 uA (sleep, schematic). The plan's budget for the analog part is 0.3 uA.

## Cause

An operating point of the analog top in its OFF state at ff_hot listed every device current. Off PMOS devices of 0.15 um length with vdda across them carried it: the 32 bitline precharge devices 0.70 uA, the ramp generator's logic about 0.42 uA, the sense amplifiers' output latches 0.14 uA. Off at ff and 85 C, with 1.89 V across it, the kit's 0.15 um PMOS leaks 44 nA per um of width, the 0.18 um device 2.2 nA and the 0.20 um device 0.12 nA; the on current falls by 8% from 0.15 to 0.18 um.

## Fix

Every PMOS of 0.15 um in the cells on vdda (ramp generator, error amplifier and output stage enables, precharge, column mux, sense amplifier, write driver, wordline driver) is now 0.18 um long. The bit cell keeps its 0.15 um devices, which sit on vpuf at 0 V when off. The same operating point now gives 0.10 uA from vdda.

The whole macro then reads 0.311 uA powered down at ff_hot: vdda 0.103 uA, vccd 0.208 uA (sleep, schematic, CI run of commit 46b1dd8).
