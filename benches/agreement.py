#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

from sacra import characterise, fit, measure, model

# Enrollment, then the cold and hot conditions of the adaptive schedule.
CONDITIONS = [(25, 50), (-40, 90), (85, 10)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell = characterise.Bitcell(netlist)
    inner = characterise.inner_devices(cell, header, netlist)
    paths = characterise.array_paths(inner)

    # TRANSISTORS AND COEFFICIENTS
    # The array shares the coarse transient of each temperature with the characterisation cells.
    conditions, transistor, draws, cpu = [], {}, [], []
    for temperature, ramp in CONDITIONS:
        results, text, seconds, offset, _, nominal = characterise.characterise(folder, header, netlist, temperature, (ramp,),
                                                                               array=ramp, extra_delvto=paths)
        cpu += seconds
        result = results[0]
        print(f"own_offset_mv_{result.name} = {offset * 1e3:.4g}")
        if offset > 0:
            raise fit.FitError(f"a characterisation device carries its own offset of {offset * 1e3:.4g} mV")
        print(f"b_mv_{result.name} = {result.offset * 1e3:.4g}")
        for device, weight in zip(fit.DEVICES[1:], result.weights[1:]):
            print(f"a_{device}_{result.name} = {weight:.4g}")
        conditions.append((result.name, result.weights, result.offset, 0.0))
        transistor[result.name] = characterise.array_outcomes(text, "a")
        draws.append(characterise.array_delvto(text, inner) - np.array([nominal[device] for device in fit.DEVICES]))

    # The three runs must hold the same draw, or the distances compare different chips.
    spread = max(float(np.max(np.abs(draw - draws[0]))) for draw in draws)
    if spread > 1e-9:
        raise fit.FitError(f"the array's delvto differs between the runs by up to {spread * 1e3:.4g} mV")
    shifts = draws[0]
    for index, device in enumerate(fit.DEVICES):
        print(f"array_sigma_mv_{device} = {np.std(shifts[:, index]) * 1e3:.4g}")

    # MODEL, NOISE OFF
    responses = model.run(folder, cell.device_table(), conditions, 1, shifts=shifts)
    predicted = {name: responses[(0, name)][0] for name, *_ in conditions}
    enrollment, cold, hot = (name for name, *_ in conditions)
    for name in (enrollment, cold, hot):
        print(f"model_bits_wrong_{name} = {measure.hamming(predicted[name], transistor[name])}")
    errors = {}
    for label, name in (("cold", cold), ("hot", hot)):
        model_fhd = measure.fhd(predicted[enrollment], predicted[name])
        transistor_fhd = measure.fhd(transistor[enrollment], transistor[name])
        print(f"model_fhd_{label} = {model_fhd:.5g}")
        print(f"transistor_fhd_{label} = {transistor_fhd:.5g}")
        errors[label] = abs(model_fhd - transistor_fhd)
    print(f"fhd_error = {errors['cold']:.5g}")
    print(f"fhd_error_hot = {errors['hot']:.5g}")

    # COST
    print(f"spice_cpu_s = {sum(cpu):.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (characterise.SimulationError, fit.FitError, model.ModelError, measure.MeasureError) as error:
        sys.exit(f"agreement: {error}")
