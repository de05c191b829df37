import subprocess
from pathlib import Path

import numpy as np
import pytest

from sacra import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DEVICES = "down_q 1 0.84 0.15\ndown_qb 1 0.84 0.15\nup_q 0 0.42 0.15\nup_qb 0 0.42 0.15\npass_q 1 0.42 0.15\npass_qb 1 0.42 0.15\n"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "sacra_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sacra_model_run", "-o", str(path),
                    str(ROOT / "rtl" / "sacra_model.sv"), str(ROOT / "benches" / "sacra_model_run.sv")], check=True)
    return path


@pytest.fixture
def run(binary, monkeypatch, tmp_path):
    monkeypatch.setattr(model, "BINARY", binary)

    def run(*arguments, **keywords):
        return model.run(tmp_path, DEVICES, *arguments, **keywords)
    return run


# KIT MISMATCH

def test_draw_sigma_matches_the_transistor_array(run, tmp_path):
    """Each device type's sigma in the model's own draw against the delvto of one transistor run."""
    transistor = np.loadtxt(CASES / "array_delvto.txt")
    run([("any", [1, 0, 0, 0, 0, 0], 0.0, 0.0)], 1, chips=8, draws=True)
    drawn = np.loadtxt(tmp_path / "model_draws.txt")
    for columns, kind in (([0, 1], "pull-down"), ([2, 3], "pull-up"), ([4, 5], "access")):
        expected = np.std(transistor[:, columns])
        assert np.std(drawn[:, columns]) == pytest.approx(expected, rel=0.15), kind


def test_draw_sigma_follows_the_kit_expression(run, tmp_path):
    run([("any", [1, 0, 0, 0, 0, 0], 0.0, 0.0)], 1, chips=8, draws=True)
    drawn = np.loadtxt(tmp_path / "model_draws.txt")
    nmos = 3.356e-3 / np.sqrt(0.84 * 0.15) * 2.573
    access = 3.356e-3 / np.sqrt(0.42 * 0.15) * 4.147
    pmos = 5.856e-3 / np.sqrt(0.42 * 0.15)
    assert np.std(drawn[:, :2]) == pytest.approx(nmos, rel=0.05)
    assert np.std(drawn[:, 2:4]) == pytest.approx(pmos, rel=0.05)
    assert np.std(drawn[:, 4:]) == pytest.approx(access, rel=0.05)


# OUTCOME

def test_outcome_follows_the_sign_of_s(run):
    shifts = np.zeros((256, 6))
    shifts[:, 0] = np.where(np.arange(256) % 3 == 0, 0.01, -0.01)
    shifts[:, 2] = 0.001
    responses = run([("plus", [1, 0, 2, 0, 0, 0], 0.0, 0.0), ("minus", [1, 0, -2, 0, 0, 0], 0.0, 0.0),
                     ("offset", [1, 0, 0, 0, 0, 0], 0.02, 0.0)], 1, shifts=shifts)
    assert np.array_equal(responses[(0, "plus")][0], (np.arange(256) % 3 == 0).astype(int))
    assert np.array_equal(responses[(0, "minus")][0], (np.arange(256) % 3 == 0).astype(int))
    assert responses[(0, "offset")][0].sum() == 256


def test_noise_term_off_repeats_and_on_does_not(run):
    responses = run([("quiet", [1, -1, 0.6, -0.6, 0.1, -0.1], 0.0, 0.0), ("noisy", [1, -1, 0.6, -0.6, 0.1, -0.1], 0.0, 0.01)], 5)
    quiet, noisy = responses[(0, "quiet")], responses[(0, "noisy")]
    assert all(np.array_equal(quiet[0], powerup) for powerup in quiet)
    assert 0 < model.fhd_to_enrollment(responses, 1, "quiet", "noisy") < 0.5


def test_majority_of_power_ups():
    assert list(model.majority(np.array([[1, 0, 1], [1, 0, 0], [0, 0, 1]]))) == [1, 0, 1]


def test_garbled_response_file_fails(tmp_path):
    path = tmp_path / "responses.txt"
    path.write_text("0 cold 0 0102\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_responses(path, ["cold"], 1, 1)


def test_missing_power_up_fails(tmp_path):
    path = tmp_path / "responses.txt"
    path.write_text("0 cold 0 0101\n")
    with pytest.raises(model.ModelError, match="1 power-ups, expected 2"):
        model.read_responses(path, ["cold"], 2, 1)


def test_bad_condition_file_fails(run):
    with pytest.raises(model.ModelError, match="bad condition"):
        run([("negative", [1, 0, 0, 0, 0, 0], 0.0, -0.01)], 1)
