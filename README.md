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

Schematic figures from the CI run of commit 7fc5d8b on a clean clone (`.ci/run` with an empty HOME, 8 cores, 6 runs at a time), except where a row names another run. That run ended SIGNOFF FAIL for one reason: the sleep bench's measures, once its deck had a control block, found no vectors and row sleep_current gave no value. Commit b260bf5 measures in the control block, and the figure below is from a development run of that deck. Every other failing row of that run is in `signoff/pending`.

Row ramp_current is the sum of two runs at tt (architecture, Benches): the analog supplies from the macro run with the controller co-simulated, and the logic supply from the controller's kit-cell netlist alone through the same sequence. The misses of checkerboard and powerup_readout are whole words lost when the kit latch that holds each column select drops its state in one solver step as it closes, at the macro decks' truncation tolerance of 7 (design note: Column-select latch lost its state in the solver). Every figure in the table is from the transistor-level schematic netlists of that run. The regulator core has since been drawn, and every whole-macro bench now simulates its extracted netlist. Development runs on the extracted core are in the design notes (Regulator core layout; Drawn regulator core: domain above 40 mV in BIAS at fs_hot). The real-number model is not built yet. The corners are those of the specification: tt (1.80 V, 25 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C), sf_cold (1.71 V, -40 C) and fs_hot (1.71 V, 85 C); "sample" marks a mismatch draw. Rows named by the specification come first, then the project's own rows from the design reviews. What is not met or not built stands in `signoff/pending`.
Row ramp_current is the sum of two runs at tt (architecture, Benches): the analog supplies from the macro run with the controller co-simulated, and the logic supply from the controller's kit-cell netlist alone through the same sequence. The misses of checkerboard and powerup_readout are whole words lost when the kit latch that holds each column select drops its state in one solver step as it closes, at the macro decks' truncation tolerance of 7 (design note: Column-select latch lost its state in the solver). Every figure is from the transistor-level schematic netlists. The regulator core is drawn on a development branch but not yet in main (design note: Drawn regulator core: domain above 40 mV in BIAS at fs_hot), so no figure is extracted. The model rows come from development runs of the model and agreement benches, whose commits and figures at each corner are in the section Model and enrollment. The corners are those of the specification: tt (1.80 V, 25 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C), sf_cold (1.71 V, -40 C) and fs_hot (1.71 V, 85 C); "sample" marks a mismatch draw. Rows named by the specification come first, then the project's own rows from the design reviews. What is not met or not built stands in `signoff/pending`.

| Row | Limit | Bench | Worst, where | Least to greatest | Status |
|---|---|---|---|---|---|
| ramp_10us | at least 8.5, at most 11.5 us | ramp10 | 8.735 at ff_hot | 8.735 to 11.117 | met (5 runs), schematic |
| ramp_50us | at least 42.5, at most 57.5 us | ramp50 | 44.06 at ff_hot | 44.06 to 55.57 | met (5 runs), schematic |
| ramp_90us | at least 76.5, at most 103.5 us | ramp90 | 79.34 at ff_hot | 79.34 to 100.03 | met (5 runs), schematic |
| vpuf_final | at least 1.44, at most 1.56 V | vfinal | 1.526 at sf_cold sample 3 | 1.485 to 1.526 | met (50 runs), schematic |
| loop_phase_margin | at least 45 deg | pm | 51.09 at sf_cold iload=0.0001 vpuf=0.75 | 51.09 to 85.64 | met (20 runs), schematic; the row is stated on the extracted netlist, where it reads 56.64 at sf_cold iload=0.0001 vpuf=0.75 (development run of commit 74c99cd) |
| checkerboard | at most 0 | checker | 5 at ff_hot | 0 to 5 (4 at fs_hot, tt and sf_cold, 0 at ss_cold) | missed, pending: column-select latch lost in the solver |
| powerup_readout | at most 0 | powerup | 3 at fs_hot sample 2 | 0 to 3 (0 in the other nine runs) | missed, pending: the same latch |
| uniqueness | at least 0.40, at most 0.60 | uniqueness | 0.523 at tt | 0.512 to 0.523 | met (2 runs), schematic |
| adaptive_ramp | at least 76.5, at most 103.5 us | adaptive | 85.19 at tt sample 2 | 85.19 to 94.43 | met (2 runs), schematic |
| adaptive_readout | at most 0 | adaptive | 0 at tt | 0 to 0 | met (2 runs), schematic |
| ramp_current | at most 250 uA | current | 140.83 at tt (analog 123.92, logic 16.91, kit-cell controller 16 ns ahead of the co-simulated one) | - | met (1 run), schematic |
| sleep_current | at most 2 uA | sleep | 0.4224 at ff_hot (vdda 0.1032, vccd 0.3192; erase after reset 3.126 us), development run of commit b260bf5 | - | met (1 run), schematic; no value in the CI run of 7fc5d8b (see above) |
| adaptive_cold | at most 0 | model | +0.0023 at ff_hot | -0.0005 (tt) to +0.0023 | missed at ff_hot, fs_hot, ss_cold and sf_cold, pending (5 runs), model |
| adaptive_hot | at most 0 | model | -0.012 at fs_hot | -0.163 (tt) to -0.012 | met (5 runs), model |
| model_agreement | at most 0.03 | agreement | 0.0039 at tt, ss_cold and ff_hot | 0 to 0.0039 | met (6 runs at tt, ss_cold and ff_hot; sf_cold and fs_hot not run), model against schematic |
| adaptive_cold_gain | stretch, at least 1.5 | model | 0.817 at ss_cold | 0.817 to 1.057 | missed (stretch rows gate nothing), model |
| adaptive_hot_gain | stretch, at least 1.5 | model | 1.084 at fs_hot | 1.084 to 4.698 | missed at fs_hot and ff_hot, met at tt, ss_cold and sf_cold, model |
| ctrl_bench, ctrl_reset, flow_* | | ctrl_bench, ctrl_reset, flow | - | - | not built yet |
| bias_pedestal | at least -40, at most 40 mV | ramp10 | 33.59 at fs_hot | 24.51 to 33.59 | met (5 runs), schematic |
| bias_peak | at most 40 mV | ramp10 | 33.61 at fs_hot | 24.51 to 33.61 | met (5 runs), schematic |
| ramp_start | at most 1.5 us | ramp10 | 1.183 at fs_hot | 1.052 to 1.183 | met (5 runs), schematic |
| ramp_done_edges | at most 0 | ramp10 | 0 | 0 | met (5 runs), schematic |
| settled_done_edges | at most 0 | vfinal | 0 | 0 | met (10 runs), schematic |
| loop_sign | at least 1 | pm | 1 | 1 | met (20 runs), schematic |
| amp_gain | at least 40 dB | amp_cm | 72.99 at sf_cold | 72.99 to 73.12 | met (2 runs), schematic |
| readout_cycles | 64 | powerup | 64 | 64 | met (10 runs; the CI run judged the two at tt, and commit b7d117e judges all ten), schematic |
| domain_peak | at most 1.56 V | powerup | 1.5174 at ff_hot sample 1 | 1.4907 to 1.5174 | met in all 10 runs (the CI run judged the two at tt, and commit b7d117e judges all ten), schematic |
| remanence_fhd | at least 0.4 | remanence | 0.4648 at ss_cold sample 1 | 0.4648 to 0.5273 | met (4 values, 2 runs), schematic |
| remanence_pair | at most 2 | remanence | 19 at ss_cold sample 1 | 16 to 19 | missed, pending (best 10 and 10 on branch erase-hold) |

![Domain ramp for the three codes at tt](doc/ramps.png)

The plot is written by `scripts/plot_ramps.py` from the vpuf records of the ramp10, ramp50 and ramp90 runs at tt of the CI run of commit 7fc5d8b (schematic). The pre-load now stays on until ERASE, so the 10 us code shows only the overshoot at the end of the ramp, which falls inside SETTLE: end_peak_v 1.548 V at tt and 1.531 to 1.548 V over the five corners.

## Model and enrollment

`rtl/sacra_model.sv` gives each cell's power-up outcome from the threshold shifts (delvto) of its six devices. Cell i powers up to 1 when

    s_i = sum_k a_k(T, t_r) d_ik + b(T, t_r) + sigma_n(T, t_r) z_i > 0

with z_i a seeded normal draw for each power-up. s is in volts at the gate of the side-A pull-down, whose weight is 1. The model draws d_ik from the kit's whole mismatch expression, which multiplies the NMOS draw by a size factor (2.57 for the pull-down and 4.15 for the access device), and a unit test holds each device type's sigma within 15% of the delvto read from one transistor run of the array (`tests/cases/array_delvto.txt`).

The coefficients come from the model bench at each corner's process and supply, at the grid points that the rows use:
- The cells sit side by side on regulated domains, each domain with its own ramp generator and regulator as in the macro. Every cell is nominal except for one known delvto step, and one transient shows which cells resolve to 1. A coarse and a fine pass make two transients for each temperature, which both of its ramps share.
- The cells use copies of the kit's device subcircuits with the mismatch term removed and a shift parameter added, written in the run from the model files of the corner. The bench prints their largest own offset (`own_offset_mv`), which must be 0.
- b is minus the balance of the reference device alone. Each a_k comes from the balance of device k with the reference held 20 mV above its balance. A pass 20 mV below checks linearity (`linearity_error`, the largest difference times the device's sigma over the cell's spread). An access device only leaks, so it flips the cell from one side only, and its weight then comes from the pass below.
- sigma_n is an estimate from `.noise`, not a transient. The steady cell sits at its saddle point with the domain held at the voltage where the cells next to their balance split by a tenth of it in the fine pass. The input noise, referred to the reference gate, is integrated from 1 kHz to a decade above the cell's own pole. The ramp therefore acts only through that operating point. The bench prints sigma_n, that voltage, the pole and the band at each grid point.

The FHD of a condition is the mean over 16 model chips and 21 power-ups of the distance to the enrolled response, which is the bitwise majority of 21 power-ups at 25 C with the 50 us ramp.

The agreement bench powers one regulated array with its own mismatch draw up on transistors at 25 C (50 us), -40 C (90 us) and 85 C (10 us), with the array on the domain of the coarse pass. The model, noise term off, reads every device's delvto from that run.

Figures of the model bench at each corner (development runs, one at a corner, coefficients from the schematic netlists). The runs at tt and ff_hot are of commit e0d7818, those at sf_cold and fs_hot of 48159a7, which changes only the rule that finds a noise pole and gives the same pole for these cells. The run at ss_cold of e0d7818 stopped at a reference row that it could not fit (cells a few millivolts from the balance on the wrong side), and the row is from a rerun of commit a916c3f, whose fine reference row reaches 4 mV past the coarse bracket.

| Corner | a_up at 25 C, 50 us | -40 C, 90 us | -40 C, 50 us | 85 C, 10 us | 85 C, 50 us | cold_excess | hot_excess | cold_ratio | hot_ratio | CPU-min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.17 | 23.49 | 20.25 | 5.26 | 1.37 | -0.00051 | -0.16347 | 1.057 | 4.698 | 7.4 |
| ff_hot | 7.30 | 15.17 | 13.60 | 1.42 | 0.82 | +0.00227 | -0.07132 | 0.907 | 1.398 | 6.3 |
| sf_cold | 3.16 | 5.04 | 4.88 | 2.53 | 2.04 | +0.00010 | -0.03903 | 0.998 | 2.102 | 6.2 |
| fs_hot | 1.89 | 65.06 | 56.27 | 0.68 | 0.61 | +0.00119 | -0.01178 | 0.994 | 1.084 | 7.2 |
| ss_cold | 22.65 | 31.94 | 29.27 | 11.32 | 6.54 | +0.00096 | -0.02226 | 0.817 | 2.376 | 9.0 |

a_up is the weight of the side-A pull-up. At tt sigma_n is 3.3 to 4.5 mV (3.9 mV at enrollment), against a cell spread of hundreds of millivolts (tens at fs_hot, 85 C). The agreement bench read fhd_error 0.0039 in both samples at tt (commit e0d7818) and at ss_cold (commit eab8b85), and 0.0039 and 0 at ff_hot (commits eab8b85 and b40fc64). The model's response lay 0 to 2 bits from the transistor array's at 25 C and -40 C, and 1 to 5 bits at 85 C (12 and 16 at ff_hot). Its printed figure at 85 C, fhd_error_hot, read 0.0039 to 0.0117.

Enrollment (`make enroll`) runs the characterisation at tt over the whole grid (-40, 25 and 85 C, 10, 50 and 90 us), interpolates the coefficients linearly in temperature and sweeps the model from -40 to 85 C in 5 C steps. Below 25 C, t_cold is one above the highest temperature of the run of points from -40 C up where the 90 us ramp beats 50 us. Above 25 C, t_hot is one below the lowest temperature of the run of points from 85 C down where the 10 us ramp beats 50 us. A ramp beats 50 us only where its FHD is lower by more than one standard error of an FHD over the chips and power-ups, so where two ramps give the same FHD the enrollment ramp stays. The bench prints both thresholds, their codes (temp_code is signed, 1 C per LSB) and the FHD curve.

`make enroll` at tt (commit 3517d95 with the harness of 989b511, development run, 21 CPU-min a sample) gave t_cold = -40 and t_hot = 44 for sample 2, so only the hot ramp is used: at 85 C the model's FHD is 0.044 with 10 us against 0.199 with 50 us. At -40 C the 90 us ramp gives 0.0068 against 0.0049 with 50 us, and the 10 us ramp the lowest, 0.0023, in line with the design note on the cold ramp. Sample 1 stopped at -40 C on a fine reference row with three cells misplaced, one of them 4 mV from the balance in a deck where the 10 us domain waits at 1.5 V for the 90 us one, so its enrollment was not written. `make powerup TEMP=-40` then powered sample 2 up once on transistors at tt, -40 C, with the 50 us ramp that those thresholds pick, in 0.9 CPU-min: one bit of 256 differs from the enrolled response (FHD 0.0039, development run of commit 055d63f).

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with d_cosim and Icarus support, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the sign-off command `signoff`, which judges every row of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which CI prints.

Set-up, then enrollment (about 21 CPU-min a draw) and one power-up:

```
python3 -m pip install -e '.[test]'
make enroll
make powerup TEMP=-40
```

`make enroll` characterises the model over the whole grid at tt for two mismatch draws, sets the thresholds and keeps each draw's enrolled response under `build/enroll/`. `make powerup` powers the same two arrays up once on transistors at tt, at the temperature TEMP with the ramp that the thresholds pick, and prints each 256-bit response and its FHD to the enrolled one. The whole sign-off is `make build && signoff run signoff/sacra.toml`.

Tests:

```
make test
```

One bench at one corner while designing: `make sim BENCH=ramp10 CORNER=ss_cold`. CI runs `.ci/run`, which installs what it uses, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the sources

| Path | Contents |
|---|---|
| `layout/` | Magic script that draws the regulator core, error amplifier and output stage (`make layout`) |
| `xschem/` | leaf cells: bit cell, precharge, wordline driver, column mux, sense amplifier, write driver, ramp generator, error amplifier, output stage |
| `spice/` | levels above: array (typed out by `gen_array.py`), column periphery, regulator, its links and wire loads, analog top, macro top |
| `rtl/sacra_ctrl.sv` | controller |
| `rtl/sacra_model.sv` | real-number power-up model, run by `benches/sacra_model_run.sv` in Icarus |
| `benches/` | ngspice testbenches, the co-simulation wrappers (`gen_cosim.py`), the memory-port host, the two-run supply benches (`current.py`, `sleep.py`), the model's command benches (`model.py`, `agreement.py`, `enroll.py`, `powerup_once.py`) and the cell views that the configurations share (`views.toml`) |
| `sacra/` | measurements: ramp time, fractional Hamming distance, readout against probed cells, supply current, the macro decks' health figures; the model's characterisation decks (`characterise.py`), fitting (`fit.py`) and runs (`model.py`) |
| `scripts/` | synthesis of the controller to kit cells and its SPICE netlist, the kit cells extracted from their layouts with junction areas (`make kit`), the lean device copies (`lean_devices.py`, `make lean`), the datasheet plot (`make plots`) |
| `doc/` | design review table, design notes, the record of long runs, the ramp plot and the regulator core's layout |

## Simulation cost

Each figure below is the wall time of one single-threaded ngspice run in the CI run of commit 7fc5d8b on a clean clone, from its deck's writing to its log's last line, with six runs in parallel on 8 cores and nothing else running, so it stands close to CPU time but somewhat above it. Set-up (parsing, expansion and the kit's models) takes about 9 s of a whole-macro run (simulation-cost note), so the minutes are stepping. That CI run took 80.2 min of wall time and its runs sum to about 384 CPU-min, against the architecture's budget of 200 CPU-min, 20 min a run and 40 min of wall time: not met. The bottom-up count, with the model and agreement still to come, is in the simulation-cost note.

| Bench | Runs | Simulated | Minutes a run at tt | Least to most, all runs | Sum of minutes |
|---|---|---|---|---|---|
| ramp10 | 5 | 35.4 us | 0.7 | 0.7 to 0.8 | 4 |
| ramp50 | 5 | 88 us | 0.6 | 0.6 to 0.8 | 4 |
| ramp90 | 5 | 145 us | 0.7 | 0.7 to 0.8 | 4 |
| vfinal | 50 | 3 us | 0.6 | 0.2 to 0.8 | 30 |
| pm | 20 | operating points and AC | 0.6 to 0.7 | 0.5 to 1.1 | 15 |
| amp_cm | 2 | DC sweeps | - | 2.3 | 5 |
| checker | 5 | 51 us | 19.3 | 18.2 to 39.0 (sf_cold) | 116 |
| powerup | 10 | 38 us | 5.3 to 5.6 | 5.2 to 10.1 (sf_cold) | 66 |
| uniqueness | 2 | 27 us, two regulated arrays | 1.4 to 1.5 | 1.4 to 1.5 | 3 |
| adaptive | 2 | 150 us | 8.9 to 9.1 | 8.9 to 9.1 | 18 |
| current | 1 | 28 us macro, controller co-simulated; 26.6 us controller as kit cells | 1.3 + 23.1 | - | 24 |
| sleep | 1 | 8 us, controller as kit cells | - | 30.3 | 30 |
| remanence | 2 | 115 us | - | 24.8 to 25.0 | 50 |
| fault swap_amp_inputs | 20 | pm again on the faulted copy | - | 0.5 to 1.2 | 16 |
| model | 5 | six transients at three temperatures, 36 to 82 us each | 7.4 | 6.2 to 9.0 (five development runs) | about 36 |
| agreement | 10 | six transients of 16 to 82 us, the array in three | 5.4 to 5.5 | 4.5 to 6.5 (six development runs) | about 56 |

The model and agreement rows are CPU minutes of development runs (the benches' own rusage of their ngspice and Icarus runs), not CI wall time. Together they are about 92 CPU-min against the 60 that the architecture's count gives them with the model fault's reruns, because every characterisation transient is bound by its 20 ns step (design note: Model characterisation cost).

The longest runs are the checkerboard at sf_cold (39 min) and the sleep bench (30 min), both over the 20 min a run. The current bench's logic run took 99 min in the CI run of be8ac66 and 23 min here: it calls lean copies of the kit's device subcircuits that hold only the size bins in use, and runs at ngspice's truncation tolerance of 7, with its logic share within 0.3 uA of the run at 1 (simulation-cost note). The access clocks set the rest: each 50 ns access of a macro run costs about 44 accepted and 15 rejected time points at the controller's output edges, and the five blocks of 64 accesses are 93% of a checker run. The memory-port strobe bench with the controller as kit cells took about 70 CPU-min at tt and stays outside CI (see the record of long runs).
