#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
LAYOUTS = KIT / "libs.ref/sky130_fd_sc_hd/mag"
LIBRARY = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
CONFIG = Path("benches/views.toml")


def used_cells(paths):
    cells = set()
    for path in paths:
        cells |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", Path(path).read_text(), re.M))
    return sorted(cells)


def kit_subcircuits(cells):
    text = LIBRARY.read_text()
    found = {}
    for cell in cells:
        body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S)
        if body is None:
            sys.exit(f"kit_cells: {cell} is not in the kit's SPICE library")
        found[cell] = (body[1].split(), body[2])
    return found


def devices(body):
    """Model, width and length of each MOS, in um."""
    def microns(value):
        return round(float(value[:-1]) * 1e-6 if value.endswith("u") else float(value), 4)

    found = re.findall(r"^X\S+ [^=]*?(sky130_fd_pr__\w+) .*?\bw=(\S+) l=(\S+)\s*$", body, re.M | re.I)
    if len(found) != len(re.findall(r"^X", body, re.M)):
        sys.exit("kit_cells: a subcircuit call that is not a sized device:\n" + body)
    return Counter((model, microns(width), microns(length)) for model, width, length in found)


def extract(cells, folder):
    script = ["crashbackups stop", "drc off"]
    for cell in cells:
        script += [f"load {LAYOUTS / cell}.mag", "select top cell", "extract do local", "extract all",
                   "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {cell}.ext.spice"]
    script.append("quit -noprompt")
    (folder / "extract.tcl").write_text("\n".join(script) + "\n")
    with (folder / "magic.log").open("w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        sys.exit(f"kit_cells: Magic failed, see {folder / 'magic.log'}")


def canonical(body):
    """The cell body with its capacitors in a fixed order and numbered in it. Magic lists them in another
    order in each build, which reorders ngspice's matrix and moved cells near balance between builds."""
    lines = body.split("\n")
    capacitors = sorted(line.split(None, 1)[1] for line in lines if re.match(r"C\d+\s", line))
    others = [line for line in lines if not re.match(r"C\d+\s", line)]
    while others and not others[-1].strip():
        others.pop()
    return "\n".join(others + [f"C{index} {rest}" for index, rest in enumerate(capacitors)]) + "\n"


def main():
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = used_cells(sys.argv[2:])
    kit = kit_subcircuits(cells)

    # Every cell must reach the decks through its netlist key, or the sign-off would quietly
    # hand them the kit's netlist without junction areas.
    configured = set(re.findall(r'^\[\[cell\]\]\s*^name = "(\w+)"\s*^netlist = ', CONFIG.read_text(), re.M))
    missing = [cell for cell in cells if cell not in configured]
    if missing:
        sys.exit(f"kit_cells: {CONFIG} gives no netlist for {' '.join(missing)}")

    extract(cells, folder)

    # KIT PORT ORDER, AREAS CHECKED
    combined = []
    for cell in cells:
        ports, kit_body = kit[cell]
        extracted = (folder / f"{cell}.ext.spice").read_text()
        body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", extracted, re.M | re.S)
        if body is None:
            sys.exit(f"kit_cells: Magic wrote no subcircuit for {cell}")
        if sorted(body[1].split()) != sorted(ports):
            sys.exit(f"kit_cells: {cell} has ports {body[1]} in its layout and {' '.join(ports)} in the kit's netlist")
        if devices(body[2]) != devices(kit_body):
            sys.exit(f"kit_cells: the transistors of {cell} differ between its layout and the kit's netlist")
        for line in re.findall(r"^X.*sky130_fd_pr__\w*fet.*$", body[2], re.M):
            if not all(re.search(rf"\b{key}=[0-9.eE+-]+", line) for key in ("ad", "as", "pd", "ps")):
                sys.exit(f"kit_cells: {cell} has a transistor without junction areas: {line}")
        text = (f"* {cell} extracted from the kit's layout by scripts/kit_cells.py (Magic, capacitance only)\n"
                f".subckt {cell} {' '.join(ports)}{canonical(body[2])}.ends\n")
        (folder / f"{cell}.spice").write_text(text)
        combined.append(text)
    (folder / "cells.spice").write_text("".join(combined))
    print(f"kit_cells: {len(cells)} cells with junction areas in {folder}")


if __name__ == "__main__":
    main()
