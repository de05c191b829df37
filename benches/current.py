#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

from sacra import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ROOT / "build" / "kit" / "cells.spice"
TROUBLE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|aborted|unable to open|undefined parameter|"
                     r"no such vector|cannot open|mismatched", re.I | re.M)


def cosim(folder, name):
    """A copy of a co-simulation bridge that finds its Icarus binary through a link in the run folder.
    ngspice lowers the case of the path in sim_args, and a relative path keeps clear of that."""
    link = folder / f"{name}.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cosim" / f"{name}.vvp")
    bridge = (ROOT / "build" / "cosim" / f"{name}.inc").read_text()
    (folder / f"{name}.inc").write_text(bridge.replace(f"$ROOT/build/cosim/{name}.vvp", f"./{name}.vvp"))


def lean_kit_cells(folder, netlist):
    """The kit's cells as extracted from their layouts, with their transistors calling copies of the kit's device subcircuits that
    hold only the size bins these cells use. Each expanded kit subcircuit carries every bin (about 770 KB
    an instance), so the logic run held 2.1 GB; with the copies it holds 0.4 GB and steps about a
    quarter faster, and its output is the same to the last digit (simulation-cost note)."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    models = Path(re.search(r"^\.include\s+\"?(\S*models_fet\.spice)", header, re.M)[1]).read_text().split("\n")
    library = KIT_CELLS.read_text()
    used = set(re.findall(r"(sky130_fd_sc_hd__\w+)\s*$", Path(netlist).read_text() + (ROOT / "spice" / "sacra_macro.sp").read_text(), re.M))
    bodies = [re.search(rf"^\.subckt {cell} .*?^\.ends", library, re.M | re.S | re.I)[0] for cell in sorted(used)
              if re.search(rf"^\.subckt {cell} ", library, re.M | re.I)]
    sizes = {}
    for device, width, length in re.findall(r"^x\S* .* (sky130_fd_pr__[np]fet_\w+) .*\bw=(\S+) l=(\S+)$", "\n".join(bodies), re.M | re.I):
        sizes.setdefault(device, set()).add((float(width) * 1e-6, float(length) * 1e-6))

    # DEVICE COPIES
    copies = []
    for device, found in sorted(sizes.items()):
        start = next(index for index, line in enumerate(models) if re.match(rf"\.subckt\s+{device}\s", line))
        end = next(index for index in range(start, len(models)) if models[index].startswith(".ends"))
        head, bins, current = [], [], None
        for line in models[start:end]:
            if line.startswith(".model"):
                current = [line]
                bins.append(current)
            elif current is not None and (line.startswith("+") or line.startswith("*") or not line.strip()):
                current.append(line)
            else:
                current = None
                head.append(line)

        def bound(card, key):
            return float(re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", " ".join(card))[1])

        # Limits are taken as closed, so a size on a bin edge keeps both neighbours and ngspice still picks.
        kept = [card for card in bins if any(bound(card, "lmin") * (1 - 1e-9) <= length <= bound(card, "lmax") * (1 + 1e-9) and
                                             bound(card, "wmin") * (1 - 1e-9) <= width <= bound(card, "wmax") * (1 + 1e-9)
                                             for width, length in found)]
        head[0] = head[0].replace(device, f"lean_{device[len('sky130_fd_pr__'):]}", 1)
        copies += head + [line for card in kept for line in card] + [models[end]]

    # The cells in use call the copies; the rest stay as extracted.
    for body in bodies:
        lean = body
        for device in sizes:
            lean = re.sub(rf"(?m)^(x\S* .* ){device}(?= )", rf"\1lean_{device[len('sky130_fd_pr__'):]}", lean, flags=re.I)
        library = library.replace(body, lean)
    path = folder / "kit_cells.spice"
    path.write_text("* Kit cells with junction areas and lean device copies, written by benches/current.py\n" + library + "\n" + "\n".join(copies) + "\n")
    return path


def simulate(folder, name, includes, parameters=()):
    deck = folder / f"{name}.sp"
    lines = [f"* SACRA ramp current, {name} run"]
    lines += [f'.include "{path}"' for path in [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], *includes]]
    lines += [f".param {key}={value}" for key, value in parameters]
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    trouble = TROUBLE.findall(log.read_text())
    if done.returncode or trouble:
        sys.exit(f"current: the {name} run failed (exit {done.returncode}), see {log}")


def first_edge(table, node, falling=False):
    """First rise (or fall) of a node through half its top level."""
    value = measure.column(table, node)
    sign = -1 if falling else 1
    found = measure.edges(measure.column(table, "time"), sign * value, sign * max(value) / 2)
    if len(found) == 0:
        raise measure.MeasureError(f"{node} never {'falls' if falling else 'rises'}")
    return found[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    analog_path, logic_path = folder / "analog.txt", folder / "logic.txt"

    # MACRO, CONTROLLER CO-SIMULATED
    cosim(folder, "ctrl_host")
    simulate(folder, "analog", ["ctrl_host.inc", ROOT / "benches" / "current_analog.inc"])
    analog = measure.read_table(analog_path)
    failed = measure.main(["health", str(folder / "health.txt"), "--array", "xcore.xanalog.xarr", "--column", "xcore.xanalog.xcol",
                           "--vdd", os.environ["SIGNOFF_VDD"], "--accesses", "0"])
    done = first_edge(analog, "v(ramp_done)")

    # CONTROLLER AS KIT CELLS, SAME SEQUENCE
    cosim(folder, "host")
    simulate(folder, "logic", ["host.inc", lean_kit_cells(folder, ROOT / "build" / "gate" / "sacra_ctrl.spice"), ROOT / "benches" / "current_logic.inc"],
             [("t_done", f"{done:.6e}"), ("t_stop", f"{done + 0.5e-6:.6e}")])
    logic = measure.read_table(logic_path)

    # The two controllers must step through the sequence together, or the sum belongs to no run.
    lag = first_edge(logic, "v(ctl_ramp_run)") - first_edge(analog, "v(ctl_ramp_run)")
    print(f"erase_us = {first_edge(logic, 'v(busy)', falling=True) * 1e6:.6g}")
    print(f"ramp_lag_ns = {lag * 1e9:.4g}")
    if abs(lag) > measure.PERIOD / 2:
        raise measure.MeasureError(f"the kit-cell controller starts the ramp {lag * 1e9:.0f} ns away from the co-simulated one")

    # SUPPLY SHARES AND SUM
    window = ["--node", "supply", "--sign", "-1", "--start", "v(ctl_ramp_run)", "--stop", "v(ramp_done)"]
    failed |= measure.main(["current", str(analog_path), "--name", "analog_ua"] + window)
    failed |= measure.main(["current", str(logic_path), "--name", "logic_ua"] + window)
    failed |= measure.main(["current", str(analog_path), str(logic_path)] + window)
    return failed


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"current: {error}")
