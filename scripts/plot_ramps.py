"""Plots the domain voltage of the ramp10, ramp50 and ramp90 benches at one corner into a PNG.

Reads vpuf.txt from each bench's run folder of a signoff run, by default build/signoff/sacra/spec.
Usage: python3 scripts/plot_ramps.py [SPEC_FOLDER] [--corner tt] [--out doc/ramps.png]
"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sacra.measure import column, ramp_time, read_table  # noqa: E402

T_RAMP = 11e-6  # RAMP begins at t_ramp in benches/ramp_bench.inc


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/sacra/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/ramps.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for bench in ("ramp10", "ramp50", "ramp90"):
        table = read_table(Path(args.spec) / bench / args.corner / "vpuf.txt")
        time, vpuf = column(table, "time"), column(table, "v(vpuf)")
        rise = ramp_time(time, vpuf) * 1e6
        axis.plot((time - T_RAMP) * 1e6, vpuf, label=f"{bench}: 10-90% {rise:.1f} us")
    axis.set_xlim(-5, 110)
    axis.set_xlabel("time from RAMP (us)")
    axis.set_ylabel("vpuf (V)")
    axis.set_title(f"Domain ramp, three codes, {args.corner}, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
