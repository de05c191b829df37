# Drawn regulator core: domain above 40 mV in BIAS at fs_hot

The regulator core (error amplifier and output stage) is drawn by `layout/sacra_regulator.tcl` on the development branch `layout`. There it passes its own configuration: zero DRC errors in KLayout and Magic, an LVS match, and an extracted loop phase margin of 56.94 deg at worst (sf_cold, 0.75 V, 100 uA) after the Miller capacitor grew from 1.35 to 1.8 pF.

For LVS the amplifier's schematic had to follow the drawing: the input pair in four 1 um fingers and the mirror load in two. With the branch merged and the whole macro on the extracted core, ramp10 read the domain at the end of BIAS as 56.3 mV at fs_hot against 25 mV before, over the 40 mV of rows bias_pedestal and bias_peak. The same deck on the branch's schematic read 41.8 mV. The other four corners read 23 to 25 mV, and the ramp rows held (ramp10, development runs of the merged branch).

## Cause (not yet shown)

The ramp capacitor sat at its usual 10.1 mV pedestal, so the regulator held vpuf at 2.5 times an input 12 mV higher than its own. The finger change is the only change on the branch that moves a DC figure. Narrower fingers fall in other bins of the kit's models, which moves the mirror load's threshold against the input pair's and with it the systematic offset at the slow-NMOS, hot corner. The extracted wiring adds the rest.

## Status

The whole macro keeps the schematic core until the offset is mended at the drawn sizes (for example wider fingers for the mirror load or a second-stage current that balances the mirror at fs_hot). The row `regulator_layout` stays in `signoff/pending`.
