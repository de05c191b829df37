#!/usr/bin/env python3
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from sacra import characterise, fit, measure, model

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-40, 25, 85)
RAMPS = (90, 50, 10)
SWEEP = range(-40, 86, 5)
ENROLLMENT = (25, 50)
CHIPS = 8
POWERUPS = 21
SEED = 1
OUTPUT = ROOT / "build" / "enroll"                # one folder a seed


def interpolated(results, temperature, ramp):
    """Coefficients at temperature for one ramp, linear in temperature between grid points."""
    points = sorted(TEMPERATURES)
    upper = next(index for index, point in enumerate(points) if point >= temperature or index == len(points) - 1)
    upper = max(upper, 1)
    low, high = points[upper - 1], points[upper]
    share = (temperature - low) / (high - low)
    first, second = results[(low, ramp)], results[(high, ramp)]
    weights = [(1 - share) * a + share * b for a, b in zip(first.weights, second.weights)]
    return (weights, (1 - share) * first.offset + share * second.offset,
            (1 - share) * first.sigma_noise + share * second.sigma_noise)


def code(temperature):
    """The 8-bit pin value of a signed temperature."""
    return temperature & 0xff


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell = characterise.Bitcell(netlist)
    inner = characterise.inner_devices(cell, header, netlist)

    # WHOLE GRID
    # The array of this sample powers up at 25 C with the 50 us ramp beside the cells: its response is
    # the enrolled one that make powerup compares with.
    results, enrolled = {}, None
    for temperature in TEMPERATURES:
        array = ENROLLMENT[1] if temperature == ENROLLMENT[0] else None
        found, text, _, offset, _, _ = characterise.characterise(folder, header, netlist, temperature, RAMPS, array=array,
                                                                 extra_delvto=characterise.array_paths(inner) if array else ())
        if offset > 0:
            raise fit.FitError(f"a characterisation device carries its own offset of {offset * 1e3:.4g} mV")
        for result in found:
            results[(temperature, result.ramp_us)] = result
            print(f"sigma_n_mv_{result.name} = {result.sigma_noise * 1e3:.4g}")
        if array:
            enrolled = characterise.array_outcomes(text, "b")
            delvto = characterise.array_delvto(text, inner)

    # SWEEP
    conditions = [("enrollment", *interpolated(results, *ENROLLMENT))]
    for temperature in SWEEP:
        for ramp in RAMPS:
            conditions.append((f"t{temperature}_r{ramp}", *interpolated(results, temperature, ramp)))
    responses = model.run(folder, cell.device_table(), conditions, POWERUPS, CHIPS, SEED)
    curve = {}
    print("temperature_c fhd_90us fhd_50us fhd_10us")
    for temperature in SWEEP:
        curve[temperature] = {ramp: model.fhd_to_enrollment(responses, CHIPS, "enrollment", f"t{temperature}_r{ramp}") for ramp in RAMPS}
        print(f"{temperature:4d} " + " ".join(f"{curve[temperature][ramp]:.5f}" for ramp in RAMPS))

    # THRESHOLDS
    # A ramp replaces 50 us only where its FHD is lower by more than the tie margin, the standard error
    # of an FHD over the chips and power-ups; a tie keeps the enrollment ramp.
    bits = CHIPS * POWERUPS * len(enrolled)
    margin = {temperature: np.sqrt(max(curve[temperature][50], 1 / bits) / bits) for temperature in SWEEP}
    colder = [temperature for temperature in SWEEP if temperature < ENROLLMENT[0]]
    hotter = [temperature for temperature in SWEEP if temperature > ENROLLMENT[0]]
    cold_wins = [temperature for temperature in colder if curve[temperature][90] < curve[temperature][50] - margin[temperature]]
    hot_wins = [temperature for temperature in hotter if curve[temperature][10] < curve[temperature][50] - margin[temperature]]
    # The thresholds take the run of winning points next to each extreme: 90 us below t_cold, 10 us above t_hot.
    t_cold = colder[0]
    for temperature in colder:
        if temperature not in cold_wins:
            break
        t_cold = temperature + 1
    t_hot = hotter[-1]
    for temperature in reversed(hotter):
        if temperature not in hot_wins:
            break
        t_hot = temperature - 1
    print(f"tie_margin = {max(margin.values()):.4g}")
    print("note: a ramp replaces 50 us only where its FHD is lower by more than the tie margin, so where two ramps give the same FHD the enrollment ramp stays")
    print(f"t_cold = {t_cold}")
    print(f"t_hot = {t_hot}")
    print(f"t_cold_code = {code(t_cold)}")
    print(f"t_hot_code = {code(t_hot)}")
    if t_cold == colder[0]:
        print("note: the 90 us ramp does not beat 50 us at -40 C, so t_cold = -40 leaves every cold code on 50 us")
    if t_hot == hotter[-1]:
        print("note: the 10 us ramp does not beat 50 us at 85 C, so t_hot = 85 leaves every hot code on 50 us")

    # ENROLLED RESPONSE
    output = OUTPUT / f"seed_{os.environ.get('SIGNOFF_SEED', '0')}"
    output.mkdir(parents=True, exist_ok=True)
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"), "t_cold": t_cold,
              "t_hot": t_hot, "response": "".join(str(bit) for bit in enrolled),
              "curve": {str(temperature): curve[temperature] for temperature in SWEEP}}
    (output / "enrollment.json").write_text(json.dumps(record, indent=1) + "\n")
    np.savetxt(output / "delvto.txt", delvto, fmt="%.6e")
    print(f"enrolled response: {measure_hex(enrolled)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.4g}")
    return 0


def measure_hex(bits):
    return f"{int(''.join(str(bit) for bit in measure.bits(bits)), 2):064x}"


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (characterise.SimulationError, fit.FitError, model.ModelError, measure.MeasureError) as error:
        sys.exit(f"enroll: {error}")
