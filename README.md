# SACRA

SACRA is a 256-bit SRAM PUF hard macro on SKY130 for an image-sensor chip that must authenticate itself. Its 16x16 array of 6T cells sits in its own power domain (vpuf), which a small linear regulator brings from 0 V to 1.50 V along a linear ramp. A controller picks the 10-90% ramp time from the chip's temperature code: 90 us below the cold threshold, 10 us above the hot threshold, and 50 us in between, which is also the enrollment ramp. A slow ramp at cold and a fast ramp at hot keep the power-up state close to the one enrolled at 25 C, following "Noise Reduction on Memory-based PUFs" (Cortez, Hamdioui, van der Leest, Maes, Schrijen). After the ramp the controller reads the 256 power-up bits in 64 cycles of four bits, erases the cells and powers the domain down. rst_n is meant as a pulse. While it is held low the macro keeps bias, amplifier and pre-load on with every wordline raised, and it draws milliamperes, the array's erase current, from a domain that can sit near its final voltage. The powered-down state is OFF, which the controller reaches by itself after the reset.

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

Every whole-macro bench simulates the drawn regulator core as the sign-off extracts it from its layout, with the fingers and mirror units that share their nodes merged into one instance each, the kit cells as extracted from the kit's own layouts with their junction areas, and every transistor through lean copies of the kit's device subcircuits. checker, powerup and adaptive run at XSPICE's truncation tolerance of 1, the reference: at 7 bit cells flipped with their wordline low (design note: Column-select latch lost its state in the solver). checker and remanence start from the regulated domain in HOLD, where a power-up leaves the macro (simulation-cost note). The figures below come from the clean-clone CI run of commit 2efadd3 (`.ci/run` with CI=true, an empty HOME and the shared folder beside it, 8 cores, 112.4 min, exit 0, SIGNOFF OPEN for the macro and the remanence rows, SIGNOFF PASS for the regulator core), except where a row names a development run. Mismatch samples drew anew in that run, since the merged devices take fewer draws (simulation-cost note). The corners are those of the specification: tt (1.80 V, 25 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C), sf_cold (1.71 V, -40 C) and fs_hot (1.71 V, 85 C); "sample" marks a mismatch draw. What is not met or not built stands in `signoff/pending`.

| Row | Limit | Bench | Worst, where | Status, source |
|---|---|---|---|---|
| ramp_10us | 8.5 to 11.5 us | ramp10 | 8.628 at ff_hot (8.628 to 11.163) | met, extracted core |
| ramp_50us | 42.5 to 57.5 us | ramp50 | 44.12 at ff_hot (44.12 to 55.65) | met, extracted core |
| ramp_90us | 76.5 to 103.5 us | ramp90 | 79.44 at ff_hot (79.44 to 100.15) | met, extracted core |
| vpuf_final | 1.44 to 1.56 V | vfinal | 1.4781 at fs_hot sample 8 (1.4781 to 1.5347, 50 runs) | met, extracted core |
| loop_phase_margin | at least 45 deg | pm | 56.60 at sf_cold, 0.75 V, 100 uA (56.60 to 88.73); the core's own configuration 56.64 on Magic's netlist as it is | met at all 20 points, extracted core, in both configurations; the regulator core's read SIGNOFF PASS (zero DRC errors, LVS match, both faults caught) |
| checkerboard | 0 errors | checker | 0 at every corner (strobe_split_mv 1095.0 to 1185.0) | met, extracted core |
| powerup_readout | 0 mismatches | powerup | 0 in all ten runs (64 cycles each) | met, extracted core |
| uniqueness | 0.40 to 0.60 | uniqueness | 0.4961 in both samples | met, extracted core; the planted fault qb_wire_estimate fails it |
| adaptive_ramp, adaptive_readout | 76.5 to 103.5 us, 0 | adaptive | 87.42 and 91.70 us, 0 mismatches, both tt samples | met, extracted core |
| ramp_current | at most 250 uA | current | 159.00 at tt (analog 123.90, logic 35.59) | met, extracted core |
| sleep_current | at most 2 uA | sleep | 0.6485 at ff_hot (macro 0.1109, kit-cell controller 0.4775) | met, extracted core |
| adaptive_cold | at most 0 | model | +0.0025 at ff_hot (-0.0001 to +0.0025, four corners over) | missed, pending, model; three recorded attempts in the design note |
| adaptive_hot | at most 0 | model | -0.0144 at fs_hot (-0.1621 to -0.0144) | met, model |
| model_agreement | at most 0.03 | agreement | 0.0234 at sf_cold sample 2 (0 to 0.0234) | met in all ten runs, model with its noise off against the transistor array on the extracted core's domain |
| adaptive_cold_gain, adaptive_hot_gain | stretch, at least 1.5 | model | 0.761 and 1.102 at their worst corners | stretch rows gate nothing |
| ctrl_bench, ctrl_reset, flow_* | | | - | not built yet |
| bias_pedestal, bias_peak | at most 40 mV | ramp10 | 27.67 and 27.70 at fs_hot | met, extracted core |
| ramp_start | at most 1.5 us | ramp10 | 1.400 at fs_hot | met, extracted core |
| amp_gain | at least 40 dB | amp_cm | 72.43 at sf_cold | met, extracted core |
| readout_cycles, domain_peak | 64, at most 1.56 V | powerup | 64 in every run; 1.5001 V at ff_hot sample 2 (1.4951 to 1.5001) | met, extracted core |
| checker_select_faults, checker_cell_flips | 0 | checker | 0 at every corner | met |
| powerup_select_faults, powerup_cell_flips | 0 | powerup | 0 in all ten runs | met |
| adaptive_select_faults, adaptive_cell_flips | 0 | adaptive | 0 in both runs | met |
| current_select_faults, current_cell_flips | 0 | current | 0 | met |
| remanence_fhd, remanence_pair | at least 0.4, at most 2 | remanence | fhd 0.4414 to 0.5430; pair 10 and 14 bits at ss_cold | remanence_fhd met, remanence_pair missed and pending (own configuration `signoff/sacra_remanence.toml`, SIGNOFF OPEN); its health rows 0 |

![Domain ramp for the three codes at tt](doc/ramps.png)

The plot is written by `scripts/plot_ramps.py` from the vpuf records of the ramp10, ramp50 and ramp90 runs at tt of the CI run of commit 7fc5d8b (schematic). The pre-load now stays on until ERASE, so the 10 us code shows only the overshoot at the end of the ramp, which falls inside SETTLE: end_peak_v 1.548 V at tt and 1.531 to 1.548 V over the five corners.

## Model and enrollment

`rtl/sacra_model.sv` gives each cell's power-up outcome from the threshold shifts (delvto) of its six devices. Cell i powers up to 1 when

    s_i = sum_k a_k(T, t_r) d_ik + b(T, t_r) + sigma_n(T, t_r) z_i > 0

with z_i a seeded normal draw for each power-up. s is in volts at the gate of the side-A pull-down, whose weight is 1. The model draws d_ik from the kit's whole mismatch expression, which multiplies the NMOS draw by a size factor (2.57 for the pull-down and 4.15 for the access device), and a unit test holds each device type's sigma within 15% of the delvto read from one transistor run of the array (`tests/cases/array_delvto.txt`).

The coefficients come from the model bench at each corner's process and supply, at the grid points that the rows use:
- The cells sit side by side on regulated domains, each domain with its own ramp generator and regulator as in the macro. Every cell is nominal except for one known delvto step, and one transient shows which cells resolve to 1. A coarse and a fine pass make two transients for each grid point, each with its own domain.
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

`make enroll` on the clean clone of commit 68871a5 (its CI run's build, 12 min of wall time, 11.7 and 11.8 CPU-min for the two draws) gave t_cold = -40 and t_hot = 39 for both draws, so only the hot ramp is used: at 85 C the model's FHD is 0.033 and 0.030 with 10 us against 0.196 with 50 us. At -40 C the 90 us ramp gives 0.0072 and 0.0065 against 0.0049 with 50 us, in line with the design note on the cold ramp. `make powerup TEMP=-40` then powered both draws up once on transistors at tt, -40 C, with the 50 us ramp that those thresholds pick, in 1.1 CPU-min each: 2 bits and 0 bits of 256 differ from the enrolled responses (FHD 0.0078 and 0).

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with d_cosim and Icarus support, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the sign-off command `signoff`, which judges every row of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failing item is on the open list in `signoff/pending`, which CI prints.

Set-up, then enrollment (about 12 CPU-min a draw) and one power-up:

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

The clean-clone CI run of commit 2efadd3 (CI=true, empty HOME, the shared folder beside the clone, nothing else on the machine) took 112.4 min of wall time on 8 cores, from 08:38:31 to 10:30:56, on a day when the same machine had taken 144.8 min for commit da85698 and when the landed runs of earlier weeks took 76 to 79 min. Its sign-off spec checks took 110.1 min (macro, eight runs at a time), 53.4 min (regulator core, beside it) and 47.6 min (remanence, two runs beside it); the macro's planted fault took 1.9 min after its spec (uniqueness again, two runs). Every ngspice run holds one thread. Minutes a run below are wall minutes of each run in that CI run, with eleven runs on the eight cores for the first 50 min and eight after:

| Bench | Runs | Minutes a run | Sum |
|---|---|---|---|
| checker | 5 | 53.9 (fs_hot) to 73.2 (sf_cold) | 297.4 |
| powerup | 10 | 13.2 to 23.5 | 177.0 |
| regulator core's configuration: pm | 20 | 2.2 to 8.0 | 105.6 |
| remanence configuration | 2 | 46.5 and 47.6 | 94.1 |
| agreement | 10 | 8.3 to 11.1 | 92.9 |
| current (macro run and logic run) | 1 | 89.9 | 89.9 |
| model | 5 | 7.9 to 10.2 | 44.6 |
| adaptive | 2 | 21.0 and 21.7 | 42.7 |
| pm | 20 | 1.3 to 1.7 | 31.9 |
| sleep (analog run and logic run) | 1 | 24.5 | 24.5 |
| vfinal | 50 | 0.2 to 1.0 | 23.6 |
| ramp10, ramp50, ramp90 | 15 | 1.0 to 1.4 | 18.2 |
| uniqueness | 2 | 1.8 and 1.9 | 3.6 |
| amp_cm | 2 | 0.6 | 1.3 |
| Sum | 145 | longest 89.9 | about 1047 |

The budget of 70 min is not met on this machine, and checker at every corner, the remanence samples and the current bench run longer than 30 min. The cuts since the run of da85698 are one ngspice thread a run (ngspice evaluates the kit's devices on two threads unless told, and ten runs asked for twenty), the regulator core's parallel devices merged for the whole-macro benches (411 transistors become 31), and the remanence samples side by side; the model bench's three temperatures side by side came after this run and has not been through a whole CI run: its five runs then took 7.8 min of wall time together alone on the machine (development run of commit c7e3a0f), where they had closed that CI run from 99.9 to 110.1 min. The cuts, earlier ones among them (lean device copies with parallel devices as one instance, checker and remanence from the regulated domain, the model's decks on lean copies with a transient for each ramp, the sleep bench's split, the configurations side by side), and the runs behind them are in the simulation-cost note, those of the model benches in the model characterisation note. `signoff/pending` lists the budget as `ci_budget`.
