#!/usr/bin/env python3
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from sacra import characterise, fit, measure

ROOT = Path(__file__).resolve().parent.parent
ENROLLMENT = ROOT / "build" / "enroll"


def ramp_for(temperature, t_cold, t_hot):
    """The controller's choice: the cold test comes first."""
    if temperature < t_cold:
        return 90
    if temperature > t_hot:
        return 10
    return 50


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temperature = int(os.environ.get("SACRA_TEMP", "-40"))
    enrollment = ENROLLMENT / f"seed_{os.environ.get('SIGNOFF_SEED', '0')}"
    record_path = enrollment / "enrollment.json"
    if not record_path.is_file():
        raise fit.FitError(f"{record_path} is missing: run make enroll first")
    record = json.loads(record_path.read_text())
    ramp = ramp_for(temperature, record["t_cold"], record["t_hot"])

    cell = characterise.Bitcell(netlist)
    inner = characterise.inner_devices(cell, header, netlist)
    (folder / "header_run.spice").write_text(characterise.header_at(header, temperature))
    (folder / "steady.spice").write_text(characterise.steady_library(header, netlist)[1])
    (folder / "netlist.spice").write_text(characterise.lean_netlist(header, netlist))
    deck = characterise.transient_deck(f"one power-up at {temperature} C, {ramp} us", "header_run.spice",
                                       [characterise.Domain("a", ramp, [], wire_load=False)], characterise.stop_volts(temperature),
                                       array="a", delvto=characterise.array_paths(inner))
    text = characterise.run(folder, "powerup", deck)

    # The enrolled response belongs to this draw only if every device carries the same delvto, to the
    # seven digits that the enrollment kept.
    delvto = characterise.array_delvto(text, inner)
    spread = float(np.max(np.abs(delvto - np.loadtxt(enrollment / "delvto.txt"))))
    if spread > 1e-6:
        raise fit.FitError(f"the array's draw differs from the enrolled one by up to {spread * 1e3:.3g} mV: use the corner and sample of make enroll")
    response = characterise.array_outcomes(text, "a")
    enrolled = np.array([int(bit) for bit in record["response"]])
    print(f"temperature_c = {temperature}")
    print(f"ramp_us = {ramp}")
    print(f"response: {int(''.join(str(bit) for bit in response), 2):064x}")
    print(f"enrolled: {int(record['response'], 2):064x}")
    print(f"fhd = {measure.fhd(enrolled, response):.5g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (characterise.SimulationError, fit.FitError, measure.MeasureError) as error:
        sys.exit(f"powerup: {error}")
