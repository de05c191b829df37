#!/usr/bin/env python3
"""Writes the co-simulation wrappers: a SystemVerilog top for Icarus and the SPICE
subcircuit that bridges it, for each logic arrangement that a testbench needs.

Usage: gen_cosim.py OUTDIR
"""
import sys
from pathlib import Path

# Icarus hands each port to ngspice as one 32-bit word.
WORD = 32

CTRL_INPUTS = (["clk", "rst_n", "start"] + [f"temp_code{i}" for i in range(8)]
               + [f"t_cold{i}" for i in range(8)] + [f"t_hot{i}" for i in range(8)]
               + ["ramp_mode0", "ramp_mode1", "hold", "mem_en", "mem_we"]
               + [f"mem_addr{i}" for i in range(6)] + [f"mem_wdata{i}" for i in range(4)]
               + ["ramp_done"] + [f"sa_out{i}" for i in range(4)])
CTRL_OUTPUTS = (["bias_en", "amp_en", "clamp", "preload_en", "ramp_arm", "ramp_run"]
                + [f"code{i}" for i in range(6)] + [f"wl_n{i}" for i in range(16)]
                + [f"col{i}" for i in range(4)] + ["pre_n", "sae", "bl_hold", "we"]
                + [f"wdata{i}" for i in range(4)] + [f"dout{i}" for i in range(4)]
                + ["dout_valid", "busy", "ramp_sel0", "ramp_sel1"])
HOST_INPUTS = ["clk", "busy", "dout_valid"]
HOST_OUTPUTS = (["start", "hold", "mem_en", "mem_we"] + [f"mem_addr{i}" for i in range(6)]
                + [f"mem_wdata{i}" for i in range(4)])
# Beside the macro the host can also reset it (the remanence deck wires that up).
HOST_OUTPUTS_RESET = HOST_OUTPUTS + ["reset"]

# Each arrangement: SPICE subcircuit, its modules with a node prefix, and whether its
# clock is an analog node. The binary build/cosim/NAME.vvp is compiled by the Makefile, whose
# defines follow the name (remanence, readout, idle, settled), so the controller-and-host
# views differ only there.
CTRL_HOST = ("sacra_ctrl_host_view",
             [("sacra_ctrl", "", CTRL_INPUTS, CTRL_OUTPUTS),
              ("sacra_host", "host_", HOST_INPUTS, HOST_OUTPUTS_RESET)], False)
ARRANGEMENTS = {name: CTRL_HOST for name in ("ctrl_host", "ctrl_host_readout", "ctrl_host_remanence",
                                              "ctrl_host_settled", "ctrl_host_remanence_settled", "ctrl_host_idle")}
# The host alone, beside the controller as kit cells, whose clock is analog.
ARRANGEMENTS["host"] = ("sacra_host_view", [("sacra_host", "host_", HOST_INPUTS, HOST_OUTPUTS)], True)


# Views whose deck starts from the regulated domain: the controller starts in HOLD, with every register
# as a power-up with the forced 10 us ramp leaves it (tests/test_settled_start.py runs that power-up).
SETTLED = {name for name in ARRANGEMENTS if name.endswith("_settled")}
HOLD_START = {"state": "HOLD", "count": "12'd0", "done_sync": "1'b1", "busy": "1'b1", "bias_en": "1'b1",
              "amp_en": "1'b1", "clamp": "1'b0", "preload_en": "1'b1", "ramp_arm": "1'b0", "ramp_run": "1'b1",
              "bl_hold": "1'b0", "ramp_sel": "2'b01", "access": "1'b0", "write": "1'b0", "sensed": "1'b0",
              "col": "4'b0000", "wl_rise": "1'b0", "wl_fall": "1'b0", "row_high": "4'b0001", "row_low": "4'b0001",
              "write_low": "1'b0", "wdata": "4'b0000", "dout": "4'b0000", "dout_valid": "1'b0", "reset_sync": "2'b11"}
# The registers stay forced until after the deck's reset pulse (rst_n high at 126 ns), between clock edges.
HOLD_RELEASE_NS = 210
# d_cosim holds every output at 0 through the operating point and until the first change comes out after
# its delay, so the outputs that are high in HOLD pass the bridge inverted twice and start high.
HOLD_HIGH = (["bias_en", "amp_en", "preload_en", "ramp_run", "code0", "code2", "code3", "code5"]
             + [f"wl_n{i}" for i in range(16)] + ["sae", "busy", "ramp_sel0", "host_hold"])


def net(prefix, port):
    return "clk" if port == "clk" else prefix + port


def verilog_port(port):
    """temp_code3 -> temp_code[3]; scalar names stay as they are."""
    stem = port.rstrip("0123456789")
    bus = stem in {"temp_code", "t_cold", "t_hot", "ramp_mode", "mem_addr", "mem_wdata",
                   "sa_out", "code", "wl_n", "col", "wdata", "dout", "ramp_sel"}
    return f"{stem}[{port[len(stem):]}]" if bus and stem != port else port


def ports(modules):
    inputs, outputs = [], []
    for _, prefix, module_inputs, module_outputs in modules:
        for port in module_inputs:
            if net(prefix, port) not in inputs:
                inputs.append(net(prefix, port))
        outputs += [net(prefix, port) for port in module_outputs]
    return inputs, outputs


def words(nets):
    return [nets[i:i + WORD] for i in range(0, len(nets), WORD)]


def wrap(words_, first, width=100):
    lines, line = [], first
    for word in words_:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return lines


def hold_start(instance):
    lines = ["  // SETTLED START", "  initial begin"]
    # The state takes the controller's own enum constant, since Icarus wants no plain number there.
    lines += [f"    force {instance}.{register} = {value if chr(39) in value else instance + '.' + value};"
              for register, value in HOLD_START.items()]
    lines.append(f"    #{HOLD_RELEASE_NS};")
    lines += [f"    release {instance}.{register};" for register in HOLD_START]
    lines += ["  end", ""]
    return lines


def systemverilog(name, modules):
    inputs, outputs = ports(modules)
    lines = ["`timescale 1ns / 1ps", "",
             "// Generated by gen_cosim.py: Icarus top for the co-simulated logic.",
             f"module {name}_cosim ("]
    declarations = []
    for kind, groups, tag in (("input ", words(inputs), "in"), ("output", words(outputs), "out")):
        for index, group in enumerate(groups):
            declarations.append(f"  {kind} logic [0:{len(group) - 1}] {tag}{index}")
    lines.append(",\n".join(declarations))
    lines += [");", ""]
    lines += [f"  wire {node};" for node in inputs + outputs]
    lines.append("")
    for index, group in enumerate(words(inputs)):
        for bit, node in enumerate(group):
            lines.append(f"  assign {node} = in{index}[{bit}];")
    inverted = HOLD_HIGH if name in SETTLED else []
    for index, group in enumerate(words(outputs)):
        for bit, node in enumerate(group):
            lines.append(f"  assign out{index}[{bit}] = {'~' if node in inverted else ''}{node};")
    lines.append("")
    for number, (module, prefix, module_inputs, module_outputs) in enumerate(modules):
        connections = [f".{verilog_port(port)}({net(prefix, port)})"
                       for port in module_inputs + module_outputs]
        # Bit-select connections are not legal, so buses are gathered first.
        buses = {}
        for port in module_inputs + module_outputs:
            stem = verilog_port(port).split("[")[0]
            if "[" in verilog_port(port):
                buses.setdefault(stem, []).append(net(prefix, port))
        scalar = [c for c in connections if "[" not in c.split("(")[0]]
        gathered = [f".{stem}({{{', '.join(reversed(bits))}}})" for stem, bits in buses.items()]
        lines.append(f"  {module} u{number} (")
        lines.append(",\n".join("    " + c for c in scalar + gathered))
        lines.append("  );")
        lines.append("")
    if name in SETTLED:
        lines += hold_start("u0")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice(name, subckt, modules, analog_clock):
    inputs, outputs = ports(modules)
    analog_inputs = [node for node in inputs if node != "clk" or analog_clock]
    lines = ["* Generated by gen_cosim.py: bridges around the co-simulated logic.",
             ".param cosim_delay=12n"]
    lines += wrap(inputs + outputs + ["vccd", "vssd"], f".subckt {subckt}")
    lines += ["", "* INPUT BRIDGES"]
    if not analog_clock:
        lines.append("* The clock is a logic signal already and passes no bridge.")
    lines += wrap([f"{node}" for node in analog_inputs] + ["]"], "abridge_in [")
    lines += wrap([f"d_{node}" for node in analog_inputs] + ["]", "logic_threshold"], "+ [")
    lines.append(".model logic_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} "
                 "rise_delay=1p fall_delay=1p")
    lines += ["", "* ICARUS",
              "* Icarus cannot step back. The output delay is longer than the longest analog step",
              "* (the decks' .tran limit), so no output ever falls into a step that is redone."]
    clock = [] if analog_clock else ["clk"]
    lines += wrap(clock + [f"d_{node}" for node in analog_inputs] + ["]"], "acosim [")
    lines += wrap([f"d_{node}" for node in outputs] + ["]", "logic_model"], "+ [")
    lines.append(f'.model logic_model d_cosim simulation="ivlng" '
                 f'sim_args=["$ROOT/build/cosim/{name}.vvp"] delay={{cosim_delay}}')
    lines += ["", "* OUTPUT BRIDGES"]
    inverted = [node for node in outputs if name in SETTLED and node in HOLD_HIGH]
    plain = [node for node in outputs if node not in inverted]
    lines += wrap([f"d_{node}" for node in plain] + ["]"], "abridge_out [")
    lines += wrap([f"a_{node}" for node in plain] + ["]", "logic_driver"], "+ [")
    lines.append(".model logic_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
                 "t_rise=1n t_fall=1n input_load=1f")
    if inverted:
        lines += wrap([f"d_{node}" for node in inverted] + ["]"], "abridge_out_inverted [")
        lines += wrap([f"a_{node}" for node in inverted] + ["]", "logic_driver_inverted"], "+ [")
        lines.append(".model logic_driver_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} "
                     "t_rise=1n t_fall=1n input_load=1f")
    lines += [f"r_{node} a_{node} {node} 100" for node in outputs]
    lines += [f".ends {subckt}"]
    return "\n".join(lines) + "\n"


def main():
    outdir = Path(sys.argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    for name, (subckt, modules, analog_clock) in ARRANGEMENTS.items():
        (outdir / f"{name}.sv").write_text(systemverilog(name, modules))
        (outdir / f"{name}.inc").write_text(spice(name, subckt, modules, analog_clock))


if __name__ == "__main__":
    main()
