import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("lean_devices", Path(__file__).resolve().parent.parent / "scripts" / "lean_devices.py")
lean_devices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lean_devices)

# Three fingers of one pfet, the middle one written with drain and source swapped, a fourth device on
# other nodes, and a resistor, as Magic writes an extracted core.
EXTRACTED = """.subckt core a b g vdda
X0 a g b vdda sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=4
X1 b g a vdda sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=0.5 l=4
X2 a g b vdda sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=0.5 l=4
X3 a b g vdda sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4
X4 a b vdda sky130_fd_pr__res_high_po w=1 l=10
.ends"""


def devices(text):
    return [line for line in text.split("\n") if re.match(r"^X\S+ .*fet", line)]


def params(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def test_parallel_fingers_become_one_instance():
    merged = devices(lean_devices.merge_extracted(EXTRACTED))
    assert len(merged) == 2
    assert params(merged[0])["mult"] == 3 and params(merged[0])["m"] == 3
    assert params(merged[1])["mult"] == 1


def test_each_diffusion_node_keeps_its_area_and_perimeter():
    first = lean_devices.merge_extracted(EXTRACTED).split("\n")[1]
    drain, source = first.split()[1], first.split()[3]
    values = params(first)
    # Node a had 0.1 + 0.4 + 0.5 of area and 1 + 4 + 5 of perimeter, node b 0.2 + 0.3 + 0.6 and 2 + 3 + 6.
    sums = {"a": (1.0, 10.0), "b": (1.1, 11.0)}
    assert 3 * values["ad"] == pytest.approx(sums[drain][0], rel=1e-5) and 3 * values["pd"] == pytest.approx(sums[drain][1], rel=1e-5)
    assert 3 * values["as"] == pytest.approx(sums[source][0], rel=1e-5) and 3 * values["ps"] == pytest.approx(sums[source][1], rel=1e-5)


def test_other_lines_are_kept():
    merged = lean_devices.merge_extracted(EXTRACTED)
    assert "X4 a b vdda sky130_fd_pr__res_high_po w=1 l=10" in merged
    assert merged.split("\n")[0] == ".subckt core a b g vdda" and merged.split("\n")[-1] == ".ends"
