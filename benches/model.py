#!/usr/bin/env python3
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sacra import characterise, fit, model

# The grid points that the rows use; each temperature's ramps share its two transients.
GRID = [(25, (50,)), (-40, (90, 50)), (85, (10, 50))]
ENROLLMENT = "25c_50us"
CHIPS = 16
POWERUPS = 21
SEED = 1


def report(result):
    name = result.name
    print(f"b_mv_{name} = {result.offset * 1e3:.4g}")
    for device, weight in zip(fit.DEVICES[1:], result.weights[1:]):
        print(f"a_{device}_{name} = {weight:.4g}")
    print(f"sigma_n_mv_{name} = {result.sigma_noise * 1e3:.4g}")
    print(f"noise_supply_v_{name} = {result.supply:.4g}")
    print(f"noise_pole_hz_{name} = {result.pole:.4g}")
    print(f"noise_band_top_hz_{name} = {10 * result.pole:.4g}")
    for note in result.notes:
        print(f"note: {name}: {note}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # COEFFICIENTS
    # The three temperatures are independent, so each runs in its own folder beside the others: the
    # bench's five runs come last in the sign-off, where they left three of the eight cores idle
    # (simulation-cost note).
    def at(temperature, ramps):
        place = folder / f"t{characterise.temperature_tag(temperature)}"
        place.mkdir(exist_ok=True)
        return characterise.characterise(place, header, netlist, temperature, ramps)

    with ThreadPoolExecutor(max_workers=len(GRID)) as pool:
        done = list(pool.map(lambda point: at(*point), GRID))
    results, cpu, offsets = {}, [], []
    for found, _, seconds, offset, cell, _ in done:
        cpu += seconds
        offsets.append(offset)
        for result in found:
            results[result.name] = result
            report(result)
    print(f"noise_band_bottom_hz = {characterise.NOISE_LOW_HZ:.4g}")
    print(f"own_offset_mv = {max(offsets) * 1e3:.4g}")
    if max(offsets) > 0:
        raise fit.FitError(f"a characterisation device carries its own offset of {max(offsets) * 1e3:.4g} mV")
    sigmas = sigmas_of(cell)
    linearity = max(fit.linearity_error(result.weights, result.linearity, sigmas) for result in results.values())
    print(f"linearity_error = {linearity:.4g}")

    # MODEL
    conditions = [(name, result.weights, result.offset, result.sigma_noise) for name, result in results.items()]
    responses = model.run(folder, cell.device_table(), conditions, POWERUPS, CHIPS, SEED)
    fhd = {name: model.fhd_to_enrollment(responses, CHIPS, ENROLLMENT, name) for name in results}
    for name, value in fhd.items():
        print(f"fhd_{name} = {value:.5g}")
    cold_fixed, cold_adaptive = fhd["m40c_50us"], fhd["m40c_90us"]
    hot_fixed, hot_adaptive = fhd["85c_50us"], fhd["85c_10us"]
    print(f"cold_excess = {cold_adaptive - cold_fixed:.5g}")
    print(f"hot_excess = {hot_adaptive - hot_fixed:.5g}")
    print(f"cold_ratio = {cold_fixed / cold_adaptive if cold_adaptive > 0 else float('inf'):.4g}")
    print(f"hot_ratio = {hot_fixed / hot_adaptive if hot_adaptive > 0 else float('inf'):.4g}")

    # COST
    print(f"spice_cpu_s = {sum(cpu):.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.4g}")
    return 0


def sigmas_of(cell):
    """The kit's mismatch sigma of each device, in V."""
    sigmas = []
    for device in cell.devices:
        area = device["width"] * device["length"]
        if "nfet" in device["model"]:
            factor = (0.064 / device["length"] + 0.992) * (0.245 / device["width"] + 0.965) * (0.056 / area + 0.999)
            sigmas.append(3.356e-3 / np.sqrt(area) * factor)
        else:
            sigmas.append(5.856e-3 / np.sqrt(area))
    return sigmas


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (characterise.SimulationError, fit.FitError, model.ModelError) as error:
        sys.exit(f"model: {error}")
