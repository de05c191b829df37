"""Runs of the real-number model (rtl/sacra_model.sv in Icarus) and the distances between its responses."""

import subprocess
from pathlib import Path

import numpy as np

from sacra import measure

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "sacra_model.vvp"


class ModelError(RuntimeError):
    """A model run that failed or wrote something unreadable."""


def run(folder, devices, conditions, powerups, chips=1, seed=1, shifts=None, draws=False):
    """Responses as {(chip, condition): array of powerups x cells}. conditions is a list of
    (name, weights, offset, sigma_noise); shifts, when given, is one chip's cells x devices in V."""
    folder = Path(folder)
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is missing: run make build")
    (folder / "model_devices.txt").write_text(devices)
    lines = [" ".join([name] + [f"{value:.9e}" for value in list(weights) + [offset, sigma]]) for name, weights, offset, sigma in conditions]
    (folder / "model_conditions.txt").write_text("\n".join(lines) + "\n")
    arguments = ["vvp", "-n", str(BINARY), "+devices=model_devices.txt", "+conditions=model_conditions.txt",
                 "+out=model_responses.txt", f"+powerups={powerups}", f"+chips={chips}", f"+seed={seed}"]
    if shifts is not None:
        np.savetxt(folder / "model_shifts.txt", np.asarray(shifts), fmt="%.9e")
        arguments.append("+shifts=model_shifts.txt")
    if draws:
        arguments.append("+draws=model_draws.txt")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    if done.returncode or "sacra_model_run:" in done.stdout:
        raise ModelError(f"model run failed (exit {done.returncode}): {done.stdout.strip()[-300:]} {done.stderr.strip()[-300:]}")
    return read_responses(folder / "model_responses.txt", [name for name, *_ in conditions], powerups, chips)


def read_responses(path, names, powerups, chips):
    responses = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4 or set(words[3]) - {"0", "1"}:
            raise ModelError(f"{path}: unreadable line {line[:60]!r}")
        key = (int(words[0]), words[1])
        responses.setdefault(key, []).append([int(bit) for bit in words[3]])
    for chip in range(chips):
        for name in names:
            if len(responses.get((chip, name), [])) != powerups:
                raise ModelError(f"{path}: chip {chip} condition {name} has {len(responses.get((chip, name), []))} power-ups, expected {powerups}")
    return {key: np.array(value) for key, value in responses.items()}


def majority(powerups):
    """Bitwise majority of an odd or even number of power-ups; a tie gives 1."""
    return (2 * np.sum(powerups, axis=0) >= len(powerups)).astype(int)


def fhd_to_enrollment(responses, chips, enrollment, condition):
    """Mean fractional Hamming distance of every power-up at condition to the enrolled response, the
    majority of the power-ups at enrollment, over every chip."""
    distances = []
    for chip in range(chips):
        enrolled = majority(responses[(chip, enrollment)])
        distances += [measure.fhd(enrolled, powerup) for powerup in responses[(chip, condition)]]
    return float(np.mean(distances))
