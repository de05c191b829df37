#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

from sacra import measure

sys.path.insert(0, str(Path(__file__).resolve().parent))
from current import ROOT, cosim, first_edge, lean_kit_cells, simulate  # noqa: E402

# Powered-down window, well after the erase that follows reset (about 3.3 us)
WINDOW = (6e-6, 8e-6)


def window_mean(time, current):
    """Largest 1 us mean of a current inside the powered-down window."""
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    return measure.peak_mean(time[inside], current[inside])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    analog_path, logic_path = folder / "analog.txt", folder / "logic.txt"

    # MACRO, CONTROLLER CO-SIMULATED
    cosim(folder, "ctrl_host_idle")
    simulate(folder, "analog", ["ctrl_host_idle.inc", ROOT / "benches" / "sleep_analog.inc"])
    analog = measure.read_table(analog_path)

    # CONTROLLER AS KIT CELLS, SAME SEQUENCE
    simulate(folder, "logic", [lean_kit_cells(folder, ROOT / "build" / "gate" / "sacra_ctrl.spice"),
                               ROOT / "benches" / "sleep_logic.inc"])
    logic = measure.read_table(logic_path)

    # The two controllers must leave the erase together, or the sum belongs to no run.
    erase_end = first_edge(logic, "v(busy)", falling=True)
    lag = erase_end - first_edge(analog, "v(busy)", falling=True)
    print(f"erase_us = {(erase_end - 125.5e-9) * 1e6:.6g}")
    print(f"erase_lag_ns = {lag * 1e9:.4g}")
    if abs(lag) > measure.PERIOD / 2:
        raise measure.MeasureError(f"the kit-cell controller ends the erase {lag * 1e9:.0f} ns away from the co-simulated one")

    # SUPPLY SHARES AND SUM
    shares = {}
    for name, table in (("vdda_vccd_macro_ua", analog), ("vccd_logic_ua", logic)):
        time = measure.column(table, "time")
        shares[name] = window_mean(time, -measure.column(table, "supply")) * 1e6
        print(f"{name} = {shares[name]:.6g}")
    grid, total = measure.summed([analog, logic], "supply", sign=-1.0)
    print(f"supply_ua = {window_mean(np.asarray(grid), np.asarray(total)) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        sys.exit(f"sleep: {error}")
