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

RESULTS_TABLE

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
| `scripts/` | synthesis of the controller to kit cells and its SPICE netlist |
| `doc/` | design review table and design notes |

COST_TABLE
