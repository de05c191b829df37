#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

from sacra import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ROOT / "build" / "lean"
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
    """The kit cells that the controller's netlist and the macro use, as the build extracted them from
    their layouts with junction areas and gave them lean device copies (build/lean)."""
    used = set(re.findall(r"(sky130_fd_sc_hd__\w+)\s*$", Path(netlist).read_text() + (ROOT / "spice" / "sacra_macro.sp").read_text(), re.M))

    # Cells that the sign-off's netlist already includes are left out: ngspice ignores a second
    # definition of a subcircuit but not the parameter lines inside it, and the run then failed.
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    used -= set(re.findall(r"(sky130_fd_sc_hd__\w+)\.spice", given)) | set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)\s", given, re.M))
    missing = [cell for cell in sorted(used) if not (KIT_CELLS / f"{cell}.spice").exists()]
    if missing:
        sys.exit(f"{Path(sys.argv[0]).stem}: no built netlist for {' '.join(missing)} in {KIT_CELLS}")
    path = folder / "kit_cells.spice"
    path.write_text("".join((KIT_CELLS / f"{cell}.spice").read_text() for cell in sorted(used)))
    return path


def simulate(folder, name, includes, parameters=()):
    deck = folder / f"{name}.sp"
    lines = [f"* SACRA {Path(sys.argv[0]).stem} bench, {name} run"]
    lines += [f'.include "{path}"' for path in [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], *includes]]
    lines += [f".param {key}={value}" for key, value in parameters]
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    trouble = TROUBLE.findall(log.read_text())
    if done.returncode or trouble:
        sys.exit(f"{Path(sys.argv[0]).stem}: the {name} run failed (exit {done.returncode}), see {log}")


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
