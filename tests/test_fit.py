import numpy as np
import pytest

from sacra import characterise, fit
from sacra.fit import FitError


def linear_cell(weights, offset):
    """Outcomes of a linear cell for each search's cells: 1 when sum a_k d_k + b > 0."""
    def outcomes(searches):
        return [[int(np.dot(weights, cell) + offset > 0) for cell in search.cells()] for search in searches]
    return outcomes


def characterise_linear(weights, offset):
    oracle = linear_cell(np.array(weights), offset)
    coarse = fit.coarse_plan()
    fine = fit.fine_plan(coarse, oracle(coarse))
    return fit.coefficients(fine, oracle(fine))


# RECOVERY OF A LINEAR CELL

@pytest.mark.parametrize("weights", [
    [1, -1, 0.6, -0.6, 0.15, -0.15],
    [1, -0.8, 5.0, -4.2, 0.05, -0.3],
    [1, -1.3, -2.0, 2.5, 0.4, -0.1],
])
def test_weights_of_a_linear_cell(weights):
    offset, found, linearity, notes = characterise_linear(weights, 0.0)
    assert notes == []
    assert found == pytest.approx(weights, rel=0.02)
    assert abs(offset) < 0.5e-3


def test_offset_of_a_biased_cell():
    offset, found, _, _ = characterise_linear([1, -1, 0.6, -0.6, 0.15, -0.15], 0.012)
    assert offset == pytest.approx(0.012, abs=0.5e-3)
    assert found == pytest.approx([1, -1, 0.6, -0.6, 0.15, -0.15], rel=0.04)


def test_linearity_pass_agrees_on_a_linear_cell():
    weights = [1, -1, 0.6, -0.6, 0.15, -0.15]
    _, found, linearity, _ = characterise_linear(weights, 0.0)
    assert linearity == pytest.approx(weights, rel=0.1)
    assert fit.linearity_error(found, linearity, [0.024, 0.024, 0.023, 0.023, 0.055, 0.055]) < 0.05


def test_weight_sign_follows_the_cell():
    _, swapped, _, _ = characterise_linear([1, -1, -0.6, 0.6, 0.15, -0.15], 0.0)
    assert swapped[2] < 0 < swapped[3]


def test_device_without_effect_is_bounded():
    _, found, _, notes = characterise_linear([1, -1, 0.6, -0.6, 0.0, -0.15], 0.0)
    assert found[4] == 0
    assert any(note.startswith("pass_q_plus: no flip") for note in notes)


def test_swapped_outputs_fail():
    with pytest.raises(FitError, match="swapped"):
        characterise_linear([-1, 1, 0.6, -0.6, 0.15, -0.15], 0.0)


# FLIPS

def test_flip_in_either_order():
    assert fit.flip([3, 1, 2, 4], [1, 0, 0, 1]) == (2, 3)
    assert fit.flip([1, 2, 3, 4], [1, 1, 0, 0]) == (2, 3)


def test_unresolved_cell_sits_on_the_flip():
    assert fit.flip([1, 2, 3, 4], [0, None, 1, 1]) == (1, 3)


def test_row_that_never_flips():
    with pytest.raises(fit.NoFlip):
        fit.flip([1, 2, 3], [1, 1, 1])


def test_noisy_cell_next_to_the_flip_is_outvoted():
    assert fit.flip([1, 2, 3, 4, 5, 6], [0, 0, 1, 0, 1, 1]) == (2, 3)


def test_row_that_alternates_fails():
    with pytest.raises(FitError, match="not monotonic"):
        fit.flip(list(range(10)), [0, 1, 0, 1, 0, 1, 0, 1, 0, 1])


def test_outcome_of_unequal_nodes_both_ways():
    assert fit.outcome(0.8, 0.0, 0.8) == 1
    assert fit.outcome(0.0, 0.8, 0.8) == 0
    assert fit.outcome(0.45, 0.35, 0.8) is None


# GARBLED SIMULATION OUTPUT

def test_missing_value_fails():
    with pytest.raises(FitError, match="v\\(xa1.q\\)\\[last\\] was not printed"):
        fit.printed_values("v(xa0.q)[last] = 0.8\n", ["v(xa0.q)[last]", "v(xa1.q)[last]"])


def test_unreadable_value_fails():
    with pytest.raises(FitError, match="is not a number"):
        fit.printed_values("v(xa0.q)[last] = 0.8e-\n", ["v(xa0.q)[last]"])


def test_value_that_is_not_finite_fails():
    with pytest.raises(FitError, match="not finite"):
        fit.printed_values("v(xa0.q)[last] = nan\n", ["v(xa0.q)[last]"])


def test_truncated_transient_log_fails():
    domain = characterise.Domain("a", 50, [(0.0,) * 6, (0.001,) + (0.0,) * 5])
    log = "v(vpuf_a)[last] = 8.0e-01\nv(xa0.q)[last] = 7.9e-01\nv(xa0.qb)[last] = 1.0e-03\n"
    with pytest.raises(FitError, match="xa1"):
        characterise.outcomes(log, domain, "coarse")


def test_collapsed_domain_fails():
    with pytest.raises(FitError, match="too low"):
        fit.outcome(0.0, 0.0, 0.01)


def test_outcomes_that_do_not_fill_the_searches_fail():
    with pytest.raises(FitError, match="outcomes for"):
        characterise.split(fit.coarse_plan(), [1] * 10)


def test_access_row_that_is_not_monotonic_is_left_out():
    fine = [fit.Search("reference", 0, 0.0, [-1e-3, 1e-3]), fit.Search("pass_q_plus", 4, 0.02, [0.05 * step for step in range(1, 13)])]
    offset, weights, _, notes = fit.coefficients(fine, [[0, 1], [1, 0] * 6])
    assert weights[4] == 0
    assert any("weight left at 0" in note for note in notes)


def test_pull_up_row_that_is_not_monotonic_fails():
    fine = [fit.Search("reference", 0, 0.0, [-1e-3, 1e-3]), fit.Search("up_q_plus", 2, 0.02, [0.05 * step for step in range(1, 13)])]
    with pytest.raises(FitError, match="not monotonic"):
        fit.coefficients(fine, [[0, 1], [1, 0] * 6])


# LEAN DEVICE COPIES

KIT_FET = """.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
.model nshort_model.0 nmos level=54 lmin=1.5e-7 lmax=1.8e-7 wmin=4.2e-7 wmax=5.5e-7
.model nshort_model.1 nmos level=54 lmin=1.5e-7 lmax=1.8e-7 wmin=5.5e-7 wmax=1e-6
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
.ends sky130_fd_pr__nfet_01v8
"""


def test_kit_calls_move_to_lean_copies(tmp_path):
    (tmp_path / "models_fet.spice").write_text(KIT_FET)
    header = f".include {tmp_path / 'models_fet.spice'}\n"
    text = characterise.lean_netlist(header, "X0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    assert "X0 d g s b char__nfet_01v8 w=0.42 l=0.15" in text
    assert ".subckt char__nfet_01v8" in text
    assert "char__nshort_model.0" in text and "nshort_model.1" not in text


def test_kit_call_outside_every_bin_fails(tmp_path):
    (tmp_path / "models_fet.spice").write_text(KIT_FET)
    header = f".include {tmp_path / 'models_fet.spice'}\n"
    with pytest.raises(characterise.SimulationError, match="no bin"):
        characterise.lean_netlist(header, "X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
