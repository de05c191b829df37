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

Schematic figures from the CI run of commit 63f3af2 on a clean clone (`.ci/run` with an empty HOME, 8 cores, 6 runs at a time), the first with bypass off in the macro decks, except where a row names another run. Row ramp_current is the sum of two runs at tt (architecture, Benches): the analog supplies from the macro run with the controller co-simulated, and the logic supply from the controller's kit-cell netlist alone through the same sequence, at a 1 fC charge tolerance and with its clock rising 5 ns before the macro run's, clear of the reset release (design note: Kit-cell controller took wrong states in ngspice). The misses of checkerboard and powerup_readout are at least partly the solver's: probed reruns showed resolved bit cells flip within one time step of about 0.2 ns with their wordlines off, each in the first step after the controller's outputs began to switch (design note: A bit cell flipped between two time points). A charge tolerance of 0.1 fC in every deck doubled the cost of every macro bench (CI run of commit a042238) and was taken back; the macro decks now run with bypass off, ngspice's default, which ended the flip that adaptive_readout read at tt but not those at ff_hot, and the two rows stay in `signoff/pending`. Every figure is from the transistor-level schematic netlists: no block is drawn yet, so none is extracted, and the real-number model is not built yet. The corners are those of the specification: tt (1.80 V, 25 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C), sf_cold (1.71 V, -40 C) and fs_hot (1.71 V, 85 C); "sample" marks a mismatch draw. Rows named by the specification come first, then the project's own rows from the design reviews. What is not met or not built stands in `signoff/pending`.

| Row | Limit | Bench | Worst, where | Least to greatest | Status |
|---|---|---|---|---|---|
| ramp_10us | at least 8.5, at most 11.5 us | ramp10 | 8.735 at ff_hot | 8.735 to 11.117 | met (5 runs), schematic |
| ramp_50us | at least 42.5, at most 57.5 us | ramp50 | 44.06 at ff_hot | 44.06 to 55.57 | met (5 runs), schematic |
| ramp_90us | at least 76.5, at most 103.5 us | ramp90 | 79.34 at ff_hot | 79.34 to 100.03 | met (5 runs), schematic |
| vpuf_final | at least 1.44, at most 1.56 V | vfinal | 1.526 at sf_cold sample 3 | 1.485 to 1.526 | met (50 runs), schematic |
| loop_phase_margin | at least 45 deg | pm | 51.09 at sf_cold iload=0.0001 vpuf=0.75 | 51.09 to 85.64 | met (20 runs), schematic; the row is stated on the extracted netlist, not drawn yet |
| checkerboard | at most 0 | checker | 8 at ff_hot | 0 to 8 (8 at fs_hot, 0 at tt, ss_cold, sf_cold) | missed, pending: whole words read wrong at the fast hot corners, cause open |
| powerup_readout | at most 0 | powerup | 7 at ff_hot sample 1 | 0 to 7 (2 at ss_cold sample 1, 0 in 8 runs) | missed, pending: cells flipped within one solver step at ff_hot, a read miss at ss_cold |
| uniqueness | at least 0.40, at most 0.60 | uniqueness | 0.523 at tt | 0.512 to 0.523 | met (2 runs), schematic |
| adaptive_ramp | at least 76.5, at most 103.5 us | adaptive | 85.19 at tt sample 2 | 85.19 to 94.44 | met (2 runs), schematic |
| adaptive_readout | at most 0 | adaptive | 0 at tt | 0 to 0 | met (2 runs), schematic |
| ramp_current | at most 250 uA | current | 139.63 at tt (CI run of be8ac66: analog 123.93, logic 15.97, kit-cell controller 16 ns ahead of the co-simulated one) | - | met (1 run), schematic |
| sleep_current | at most 2 uA | sleep | 0.4215 at ff_hot | - | met (1 run), schematic |
| adaptive_cold, adaptive_hot, model_agreement | | model, agreement | - | - | not built yet |
| adaptive_cold_gain, adaptive_hot_gain | stretch | model | - | - | not built yet (stretch rows gate nothing) |
| ctrl_bench, ctrl_reset, flow_* | | ctrl_bench, ctrl_reset, flow | - | - | not built yet |
| bias_pedestal | at least -40, at most 40 mV | ramp10 | 33.59 at fs_hot | 24.51 to 33.59 | met (5 runs), schematic |
| bias_peak | at most 40 mV | ramp10 | 33.61 at fs_hot | 24.51 to 33.61 | met (5 runs), schematic |
| ramp_start | at most 1.5 us | ramp10 | 1.183 at fs_hot | 1.052 to 1.183 | met (5 runs), schematic |
| ramp_done_edges | at most 0 | ramp10 | 0 | 0 | met (5 runs), schematic |
| settled_done_edges | at most 0 | vfinal | 0 | 0 | met (10 runs), schematic |
| loop_sign | at least 1 | pm | 1 | 1 | met (20 runs), schematic |
| amp_gain | at least 40 dB | amp_cm | 72.99 at sf_cold | 72.99 to 73.12 | met (2 runs), schematic |
| readout_cycles | 64 | powerup | 64 | 64 | met (10 runs), schematic |
| remanence_fhd | at least 0.4 | remanence | 0.4648 at ss_cold sample 1 | 0.4648 to 0.5039 | met (4 values, 2 runs), schematic |
| remanence_pair | at most 2 | remanence | 19 at ss_cold sample 2 | 10 to 19 | missed, pending |

![Domain ramp for the three codes at tt](doc/ramps.png)

The plot is written by `scripts/plot_ramps.py` from the vpuf records of the ramp10, ramp50 and ramp90 runs at tt of the CI run of commit 46b1dd8 (schematic; the regulator and ramp have not changed since). The spike near 19.5 us on the 10 us code is the pre-load release, an open design failure (design note: Domain overshoot when the pre-load is released).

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
| `benches/` | ngspice testbenches, the co-simulation wrappers (`gen_cosim.py`), the memory-port host and the current bench's two runs (`current.py`) |
| `sacra/` | measurements: ramp time, fractional Hamming distance, readout against probed cells, supply current |
| `scripts/` | synthesis of the controller to kit cells and its SPICE netlist, the datasheet plot (`make plots`) |
| `doc/` | design review table, design notes, the record of long runs and the ramp plot |

## Simulation cost

Design review DR-7 asked for the cost of the whole-macro runs to be measured. The minutes below are the wall time of each single-threaded ngspice run in the CI run of commit 63f3af2, the first with bypass off in the macro decks, from its deck's writing to its log's last line, with six runs in parallel on 8 cores and nothing else running, so they stand close to CPU time but somewhat above it. That CI run took 104.5 min of wall time, and its runs sum to about 513 CPU-min, against the plan's budget of 60 min (aim 30) and the architecture's 200 CPU-min and 20 min a run: not met, and the work of the next issue. The CI run of be8ac66 (the current bench's clock fix on top) ended SIGNOFF OPEN after 127.9 min, over the CI's 120-min limit: every run was slower there than in the run of 63f3af2 (adaptive 16.3 to 17.5 min against 9.8 to 10.1, ramp10 1.3 against 0.8, remanence 41.8 to 42.3 against 30.9 to 31.8), with the same decks apart from the current bench, so the machine's speed moved by about half between the two runs.

| Bench | Runs | Simulated | Minutes a run at tt | Least to most, all runs | Sum of minutes |
|---|---|---|---|---|---|
| ramp10 | 5 | 35.4 us | 0.8 | 0.8 to 0.9 | 4 |
| ramp50 | 5 | 88 us | 0.8 | 0.6 to 0.8 | 4 |
| ramp90 | 5 | 145 us | 0.6 | 0.6 | 3 |
| vfinal | 50 | 3 us | 0.6 | 0.2 to 0.8 | 31 |
| pm | 20 | operating points and AC | 0.7 | 0.5 to 1.3 | 17 |
| amp_cm | 2 | DC sweeps | - | 2.5 to 2.8 | 5 |
| checker | 5 | 51 us | 28.3 | 25.3 to 55.0 (sf_cold) | 166 |
| powerup | 10 | 38 us | 6.8 to 7.3 | 6.5 to 12.3 (sf_cold) | 80 |
| uniqueness | 2 | 27 us, two regulated arrays | 1.6 | 1.6 | 3 |
| adaptive | 2 | 150 us | 9.8 to 10.1 | 9.8 to 10.1 | 20 |
| current | 1 | 28 us macro, controller co-simulated; 26.6 us controller as kit cells | 1.7 + 98.7 (CI run of be8ac66, the right sequence; 2.3 + 79.7 in that of 63f3af2, one clock ahead) | - | 100 |
| sleep | 1 | 8 us, controller as kit cells | - | 19.4 | 19 |
| remanence | 2 | 115 us | - | 30.9 to 31.8 | 63 |
| fault swap_amp_inputs | 20 | pm again on the faulted copy | - | - | 16 |

The current bench's logic run (the controller as kit cells at a 1 fC charge tolerance, bypass on) is the longest single run, 99 min in the CI run of be8ac66 (119302 time points; a development run through the same sequence took 72 min), close to its bench's 110-min limit, and the checkerboard at sf_cold the longest co-simulated one, 55 min. Against the CI run of dfe2ca2 (bypass on) the checker runs took two fifths more and the powerup runs a fifth more; the adaptive runs took less. The memory-port strobe bench with the controller as kit cells took about 70 CPU-min at tt and stays outside CI (see the record of long runs).
