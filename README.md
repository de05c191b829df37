# SACRA

SACRA is a 256-bit SRAM PUF hard macro on SKY130 for an image-sensor chip that must authenticate itself. Its 16x16 array of 6T cells sits in its own power domain (vpuf), which a small linear regulator brings from 0 V to 1.50 V along a linear ramp. A controller picks the 10-90% ramp time from the chip's temperature code: 90 us below the cold threshold, 10 us above the hot threshold, and 50 us in between, which is also the enrollment ramp. A slow ramp at cold and a fast ramp at hot keep the power-up state close to the one enrolled at 25 C, following "Noise Reduction on Memory-based PUFs" (Cortez, Hamdioui, van der Leest, Maes, Schrijen). After the ramp the controller reads the 256 power-up bits in 64 cycles of four bits, erases the cells and powers the domain down.

```
 ibias ─►┌────────────┐ vramp ┌───────────┐ gate ┌──────────────┐ vpuf ┌───────────┐  bl/blb  ┌────────────┐
 vref ──►│ ramp gen   ├──────►│(-)        │      │ pass device  ├─────►│ 16x16 6T  │◄────────►│ 4:1 mux,   │──► sa_out[3:0]
 code[5:0]► 19.5 pF   │       │ error amp ├─────►│ divider 2.5  │      │ array,    │          │ 4 SA, 4 WD │◄── wdata
         └─────┬──────┘   ┌──►│(+)        │      │ clamp, load  │      │ WL drivers│          └────────────┘
          ramp_done       │   └───────────┘      └──────┬───────┘      └───────────┘
                          └──────────── vfb ────────────┘
                  ▲ enables, code, wl_n[15:0], col[3:0], pre_n, bl_hold, sae, we ... ▼
           ┌─────────────────────────────────────────────────────────────────────┐
 clk rst_n │ sacra_ctrl (SystemVerilog, sky130_fd_sc_hd)                          │ dout[3:0] dout_valid busy
 temp_code ►  compare with t_cold/t_hot, pick ramp, sequence, erase, memory port │
           └─────────────────────────────────────────────────────────────────────┘
```

## Results

Schematic figures from the CI run of commit 46b1dd8 on a clean clone (`.ci/run` with an empty HOME, 8 cores, 6 runs at a time), whose verdict was SIGNOFF FAIL: besides the rows listed as not built, the checkerboard and powerup runs at ss_cold ended before their last words, and the remanence rows and the checkerboard at ff_hot and fs_hot missed. The two benches now run longer: rerun at ss_cold with the decks of commit 539ded2 (development runs, schematic), checker read 0 errors and powerup 64 words with 0 mismatches in its nominal run and both samples. The whole of CI has not been run again since. Every figure is from the transistor-level schematic netlists: no block is drawn yet, so none is extracted, and the real-number model is not built yet. The corners are those of the specification: tt (1.80 V, 25 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C), sf_cold (1.71 V, -40 C) and fs_hot (1.71 V, 85 C); "sample" marks a mismatch draw. Rows named by the specification come first, then the project's own rows from the design reviews. What is not met or not built stands in `signoff/pending`.

| Row | Limit | Bench | At tt | Worst, where | Status |
|---|---|---|---|---|---|
| ramp_10us | at least 8.5, at most 11.5 us | ramp10 | 9.965 | 8.735 at ff_hot | met (5 runs), schematic |
| ramp_50us | at least 42.5, at most 57.5 us | ramp50 | 49.65 | 44.06 at ff_hot | met (5 runs), schematic |
| ramp_90us | at least 76.5, at most 103.5 us | ramp90 | 89.37 | 79.34 at ff_hot | met (5 runs), schematic |
| vpuf_final | at least 1.44, at most 1.56 V | vfinal | 1.486 to 1.525 | 1.526 at sf_cold sample 3 | met (50 runs), schematic |
| loop_phase_margin | at least 45 deg | pm | 55.21 to 70.01 | 51.09 at sf_cold iload=0.0001 vpuf=0.75 | met (20 runs), schematic |
| checkerboard | at most 0 | checker | 0 | 8 at ff_hot; 4 at fs_hot; 0 at sf_cold; ss_cold gave no value | missed at ff_hot and fs_hot; the ss_cold run ended one word early, schematic |
| powerup_readout | at most 0 | powerup | 0 (2 samples) | 0 in 14 of 15 runs; ss_cold sample 1 gave no value | the ss_cold sample 1 run ended 3 words early, schematic |
| uniqueness | at least 0.4, at most 0.6  | uniqueness | 0.4922 to 0.5156 | 0.5156 at tt sample 1 | met (2 runs), schematic |
| adaptive_ramp | at least 76.5, at most 103.5 us | adaptive | 85.19 to 94.44 | 85.19 at tt sample 2 | met (2 runs), schematic |
| adaptive_readout | at most 0  | adaptive | 0 to 0 | 0 at tt sample 1 | met (2 runs), schematic |
| ramp_current | at most 250 uA | current | 139.5 | 139.5 at tt | met (1 run), schematic |
| sleep_current | at most 2 uA | sleep | - | 0.3109 at ff_hot | met (1 run), schematic |
| adaptive_cold | at most 0  | model | - | - | not built yet |
| adaptive_hot | at most 0  | model | - | - | not built yet |
| adaptive_cold_gain | at least 1.5  | model | - | - | not built yet |
| adaptive_hot_gain | at least 1.5  | model | - | - | not built yet |
| model_agreement | at most 0.03  | agreement | - | - | not built yet |
| ctrl_bench | at most 0  | ctrl_bench | - | - | not built yet |
| ctrl_reset | at most 0  | ctrl_reset | - | - | not built yet |
| flow_route | at most 0  | flow | - | - | not built yet |
| flow_setup_slow | at least 0 ns | flow | - | - | not built yet |
| flow_setup_fast | at least 0 ns | flow | - | - | not built yet |
| flow_hold_slow | at least 0 ns | flow | - | - | not built yet |
| flow_hold_fast | at least 0 ns | flow | - | - | not built yet |
| bias_pedestal | at least -40, at most 40 mV | ramp10 | 25.33 | 33.59 at fs_hot | met (5 runs), schematic |
| bias_peak | at most 40 mV | ramp10 | 25.33 | 33.61 at fs_hot | met (5 runs), schematic |
| ramp_start | at most 1.5 us | ramp10 | 1.052 | 1.183 at fs_hot | met (5 runs), schematic |
| ramp_done_edges | at most 0  | ramp10 | 0 | 0 at tt | met (5 runs), schematic |
| settled_done_edges | at most 0  | vfinal | 0 | 0 at tt | met (5 runs), schematic |
| loop_sign | at least 1  | pm | 1 | 1 at tt | met (5 runs), schematic |
| amp_gain | at least 40 dB | amp_cm | - | 72.99 at sf_cold | met (2 runs), schematic |
| readout_cycles | at least 64, at most 64  | powerup | 64 | 64 at tt | met (5 runs), schematic |
| remanence_fhd | at least 0.4  | remanence | - | 0 at ss_cold | missed in 1 of 1, schematic |
| remanence_pair | at most 2 | remanence | - | 256 in both ss_cold samples | missed (signoff reports an error: both samples gave the same figures), schematic |

![Domain ramp for the three codes at tt](doc/ramps.png)

The plot is written by `scripts/plot_ramps.py` from the vpuf records of the ramp10, ramp50 and ramp90 runs at tt of the same CI run (schematic). The spike near 19.5 us on the 10 us code is the pre-load release, an open design failure (design note: Domain overshoot when the pre-load is released).

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with d_cosim and Icarus support, xschem, Icarus Verilog, Yosys and the sign-off command `signoff`, which judges every row of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which CI prints.

Set-up and main run:

```
python3 -m pip install -e '.[test]'
make build && signoff run signoff/sacra.toml
```

Tests:

```
make test
```

One bench at one corner while designing: `make sim BENCH=ramp10 CORNER=ss_cold`. CI runs `.ci/run`, which installs what it uses, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bit cell, precharge, wordline driver, column mux, sense amplifier, write driver, ramp generator, error amplifier, output stage |
| `spice/` | levels above: array (typed out by `gen_array.py`), column periphery, regulator, analog top, macro top |
| `rtl/sacra_ctrl.sv` | controller |
| `benches/` | ngspice testbenches, the co-simulation wrappers (`gen_cosim.py`) and the memory-port host |
| `sacra/` | measurements: ramp time, fractional Hamming distance, readout against probed cells, supply current |
| `scripts/` | synthesis of the controller to kit cells and its SPICE netlist, the datasheet plot (`make plots`) |
| `doc/` | design review table, design notes, the record of long runs and the ramp plot |

## Simulation cost

Design review DR-7 asked for the cost of the whole-macro runs to be measured. The minutes below are the wall time of each single-threaded ngspice run in the CI run of commit 46b1dd8, from its start to its last output file, with six runs in parallel on 8 cores and one or two development runs beside them for part of the time, so they stand close to CPU time but somewhat above it. Time points were not counted. The whole CI run took 133 min 51 s of wall time and 666 CPU-min, against the plan's budget of 60 min (aim 30): not met.

| Bench | Runs | Simulated | Minutes a run at tt | Least to most, all runs | Sum of minutes |
|---|---|---|---|---|---|
| ramp10 | 5 | 35.4 us | 1.1 | 1.0 to 1.1 | 5 |
| ramp50 | 5 | 88 us | 1.1 | 0.9 to 1.1 | 5 |
| ramp90 | 5 | 145 us | 0.9 | 0.8 to 0.9 | 4 |
| vfinal | 55 | 3 us | 0.6 | 0.2 to 0.9 | 37 |
| pm | 25 | operating points and AC | 0.7 to 0.8 | 0.5 to 1.2 | 21 |
| amp_cm | 2 | DC sweeps | - | 3.0 | 6 |
| checker | 5 | 49 us | 25.2 | 23.9 to 57.4 | 160 |
| powerup | 15 | 36 us | 7.0 to 7.8 | 6.7 to 14.2 | 131 |
| uniqueness | 2 | 36 us, two macros | 18.7 to 19.8 | 18.7 to 19.8 | 38 |
| adaptive | 2 | 150 us | 13.6 to 13.9 | 13.6 to 13.9 | 28 |
| current | 1 | 27 us, controller as kit cells | 78.0 | 78.0 | 78 |
| sleep | 1 | 8 us, controller as kit cells | - | 14.3 | 14 |
| remanence | 3 | 115 us | - | 41.6 to 42.4 | 126 |

The gate-level current bench is the longest single run (78 min against its 90-min allowance), and the checkerboard at ss_cold the longest co-simulated one. The memory-port strobe bench with the controller as kit cells took about 70 CPU-min at tt and stays outside CI (see the record of long runs).
