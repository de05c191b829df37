import numpy as np
import pytest

from sacra import measure
from sacra.measure import MeasureError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def linear_ramp(rise=12.5e-6, final=1.5, delay=11e-6, stop=40e-6, points=4001):
    time = np.linspace(0, stop, points)
    return time, final * np.clip((time - delay) / rise, 0, 1)


# RAMP TIME

def test_ramp_time_of_linear_ramp():
    time, value = linear_ramp()
    assert measure.ramp_time(time, value) == pytest.approx(10e-6, rel=1e-3)


def test_ramp_time_scales_with_rise():
    time, value = linear_ramp(rise=25e-6, stop=60e-6)
    assert measure.ramp_time(time, value) == pytest.approx(20e-6, rel=1e-3)


def test_ramp_time_does_not_depend_on_final_level():
    time, value = linear_ramp(final=0.75)
    assert measure.ramp_time(time, value) == pytest.approx(10e-6, rel=1e-3)


def test_ramp_time_of_exponential():
    time = np.linspace(0, 100e-6, 20001)
    value = 1.5 * (1 - np.exp(-time / 5e-6))
    assert measure.ramp_time(time, value) == pytest.approx(5e-6 * np.log(9), rel=1e-3)


def test_falling_waveform_is_refused():
    time, value = linear_ramp()
    with pytest.raises(MeasureError):
        measure.ramp_time(time, 1.5 - value)


def test_unsettled_waveform_is_refused():
    time, value = linear_ramp(stop=20e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.ramp_time(time, value)


def test_time_running_backwards_is_refused():
    time, value = linear_ramp()
    with pytest.raises(MeasureError):
        measure.ramp_time(time[::-1], value)


# HAMMING DISTANCE

def test_fhd_known_value():
    assert measure.fhd([0, 1, 1, 0], [0, 1, 0, 1]) == 0.5
    assert measure.fhd([1, 1, 1, 1], [1, 1, 1, 0]) == 0.25


def test_fhd_is_symmetric_with_unequal_vectors():
    first, second = [1, 0, 0, 0, 1, 1, 0, 1], [1, 1, 0, 0, 0, 1, 0, 1]
    assert measure.fhd(first, second) == measure.fhd(second, first) == 0.25


def test_fhd_refuses_unequal_lengths_and_non_bits():
    with pytest.raises(MeasureError):
        measure.fhd([0, 1], [0, 1, 1])
    with pytest.raises(MeasureError):
        measure.fhd([0, 2], [0, 1])
    with pytest.raises(MeasureError):
        measure.fhd([], [])


def test_threshold_bits_refuses_middle_levels():
    assert list(measure.threshold_bits([0.1, 1.4], 1.5)) == [0, 1]
    with pytest.raises(MeasureError, match="between logic levels"):
        measure.threshold_bits([0.1, 0.75], 1.5)


# SUPPLY CURRENT

def test_peak_mean_finds_the_pulse():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time >= 4e-6) & (time < 6e-6), 200e-6, 50e-6)
    assert measure.peak_mean(time, current) == pytest.approx(200e-6, rel=1e-3)


def test_peak_mean_of_short_pulse_is_averaged():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time >= 4e-6) & (time < 4.5e-6), 300e-6, 0.0)
    assert measure.peak_mean(time, current) == pytest.approx(150e-6, rel=1e-2)


def test_peak_mean_picks_the_larger_in_either_order():
    time = np.linspace(0, 10e-6, 10001)
    early = np.where(time < 2e-6, 100e-6, 0) + np.where(time > 8e-6, 40e-6, 0)
    late = early[::-1]
    assert measure.peak_mean(time, early) == pytest.approx(100e-6, rel=1e-3)
    assert measure.peak_mean(time, late) == pytest.approx(100e-6, rel=1e-3)


def test_peak_mean_keeps_sign():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.peak_mean(time, -np.full_like(time, 20e-6)) == pytest.approx(-20e-6)


def test_peak_mean_refuses_short_record():
    with pytest.raises(MeasureError):
        measure.peak_mean([0, 0.5e-6], [1e-6, 1e-6])


# READOUT

def clocked_readout(words, period=50e-9, supply=1.8, valid_from=3, gaps=()):
    """Words and dout_valid that change together at falling clock edges (the middle of each period here),
    with idle cycles inserted before the word indices in gaps."""
    steps = 32
    slots = []
    for index in range(len(words)):
        slots += [None] * (index in gaps) + [index]
    cycles = valid_from + len(slots) + 3
    time = np.arange(cycles * steps) * period / steps
    cycle = np.floor(time / period - 0.5).astype(int) - valid_from + 1
    columns = {"time": time, "v(dout_valid)": np.zeros_like(time)}
    for bit in range(4):
        columns[f"v(dout{bit})"] = np.zeros_like(time)
    for position, slot in enumerate(slots):
        if slot is None:
            continue
        inside = cycle == position
        columns["v(dout_valid)"][inside] = supply
        for bit in range(4):
            columns[f"v(dout{bit})"][inside] = words[slot][bit] * supply
    return columns


def test_readout_words_in_order(tmp_path):
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, (64, 4))
    table = measure.read_table(write_table(tmp_path / "readout.txt", clocked_readout(words)))
    sampled = measure.sample_words(table)
    assert sampled.shape == (64, 4)
    assert np.array_equal(sampled, words)


def test_probe_time_precedes_first_word(tmp_path):
    words = np.ones((64, 4), int)
    table = measure.read_table(write_table(tmp_path / "readout.txt", clocked_readout(words, valid_from=10)))
    first = measure.strobes(table)[0][0]
    assert measure.probe_time(table, cycles=4) == pytest.approx(first - 200e-9, rel=1e-6)


def test_readout_across_idle_cycles(tmp_path):
    rng = np.random.default_rng(5)
    words = rng.integers(0, 2, (64, 4))
    table = measure.read_table(write_table(tmp_path / "readout.txt", clocked_readout(words, gaps=(10, 11, 40))))
    assert np.array_equal(measure.sample_words(table), words)


def test_readout_sampling_period_matters(tmp_path):
    words = np.array([[1, 0, 1, 0], [0, 1, 0, 1]] * 32)
    table = measure.read_table(write_table(tmp_path / "readout.txt", clocked_readout(words)))
    assert len(measure.sample_words(table, period=75e-9)) != 64


def test_no_valid_word_fails(tmp_path):
    table = measure.read_table(write_table(tmp_path / "readout.txt", clocked_readout(np.zeros((0, 4), int))))
    assert measure.sample_words(table).shape == (0, 4)
    with pytest.raises(MeasureError, match="no valid word"):
        measure.probe_time(table)


def test_response_mapping():
    words = np.zeros((64, 4), int)
    words[6, 1] = 1
    bits = measure.response(words)
    assert bits.sum() == 1 and bits[16 * 1 + 4 * 1 + 2] == 1


def test_response_refuses_short_readout():
    with pytest.raises(MeasureError, match="64 words"):
        measure.response(np.zeros((63, 4), int))


def test_probed_cells_and_mismatch_count(tmp_path):
    rng = np.random.default_rng(3)
    cells = rng.integers(0, 2, 256)
    columns = {"time": np.array([0.0, 1e-6, 2e-6])}
    for index, bit in enumerate(cells):
        columns[f"v(xa.xarr.xr{index // 16}c{index % 16}.q)"] = np.array([0.7, 1.5 * bit, 1.5 * (1 - bit)])
    table = measure.read_table(write_table(tmp_path / "cells.txt", columns))
    probed = measure.probed_cells(table, "xa.xarr", 1.5, at=1e-6)
    assert np.array_equal(probed, cells)
    with pytest.raises(MeasureError, match="outside"):
        measure.probed_cells(table, "xa.xarr", 1.5, at=3e-6)
    flipped = cells.copy()
    flipped[[5, 200]] ^= 1
    assert measure.hamming(flipped, probed) == 2



def test_command_line_cells_distance(tmp_path, capsys):
    rng = np.random.default_rng(5)
    first = rng.integers(0, 2, 256)
    second = first.copy()
    second[:64] ^= 1
    columns = {"time": np.array([0.0, 1e-6]), "v(va)": np.array([0.0, 1.5]), "v(vb)": np.array([0.0, 0.9])}
    for name, cells, supply in (("xa", first, 1.5), ("xb", second, 0.9)):
        for index, bit in enumerate(cells):
            columns[f"v({name}.xr{index // 16}c{index % 16}.q)"] = np.array([0.0, supply * bit])
    path = write_table(tmp_path / "cells.txt", columns)
    assert measure.main(["cells", str(path), "--arrays", "xa", "xb", "--supplies", "v(va)", "v(vb)"]) == 0
    assert capsys.readouterr().out.strip() == "fhd = 0.25"
    # Each array is judged against its own domain: 0.9 V is a clear 1 there, and a middle level against 1.5 V.
    assert measure.main(["cells", str(path), "--arrays", "xb", "xa", "--supplies", "v(vb)", "v(va)"]) == 0
    assert capsys.readouterr().out.strip() == "fhd = 0.25"
    assert measure.main(["cells", str(path), "--arrays", "xa", "xb", "--supplies", "v(va)", "v(va)"]) == 1
    assert "between logic levels" in capsys.readouterr().err
    assert measure.main(["cells", str(path), "--arrays", "xa", "xc", "--supplies", "v(va)", "v(vb)"]) == 1

# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(vpuf)\n0 0\n1e-6 abc\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_table(path)
    path.write_text("time v(vpuf)\n0 0\n1e-6\n")
    with pytest.raises(MeasureError, match="rows"):
        measure.read_table(path)


def test_bare_node_names_and_repeated_time(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("time b time\n0 1 0\n1e-6 2 1e-6\n")
    table = measure.read_table(path)
    assert list(measure.column(table, "v(b)")) == [1, 2]
    path.write_text("time b time\n0 1 0\n1e-6 2 5e-6\n")
    with pytest.raises(MeasureError, match="two different"):
        measure.read_table(path)


def test_command_line_ramp(tmp_path, capsys):
    time, value = linear_ramp()
    path = write_table(tmp_path / "vpuf.txt", {"time": time, "v(vpuf)": value})
    assert measure.main(["ramp", str(path)]) == 0
    assert capsys.readouterr().out.strip() == "ramp_us = 10"


def test_command_line_reports_missing_column(tmp_path, capsys):
    time, value = linear_ramp()
    path = write_table(tmp_path / "vpuf.txt", {"time": time, "v(other)": value})
    assert measure.main(["ramp", str(path)]) == 1
    assert "no column" in capsys.readouterr().err


def test_command_line_current_sign(tmp_path, capsys):
    time = np.linspace(0, 5e-6, 501)
    path = write_table(tmp_path / "supply.txt", {"time": time, "i(vdd)": np.full_like(time, -150e-6)})
    assert measure.main(["current", str(path), "--node", "i(vdd)", "--sign", "-1"]) == 0
    assert capsys.readouterr().out.strip() == "ramp_ua = 150"


def test_current_window_between_rises(tmp_path, capsys):
    time = np.linspace(0, 10e-6, 10001)
    start = np.where(time > 2e-6, 1.8, 0.0)
    stop = np.where(time > 5e-6, 1.8, 0.0)
    supply = np.where(time > 7e-6, -500e-6, -100e-6)
    path = write_table(tmp_path / "supply.txt", {"time": time, "i(vs)": supply, "v(run)": start, "v(done)": stop})
    assert measure.main(["current", str(path), "--node", "i(vs)", "--sign", "-1", "--start", "v(run)", "--stop", "v(done)"]) == 0
    assert capsys.readouterr().out.strip() == "ramp_ua = 100"
    assert measure.main(["current", str(path), "--node", "i(vs)", "--sign", "-1", "--start", "v(done)", "--stop", "v(run)"]) == 1
    assert "never rises after" in capsys.readouterr().err


# PATTERNS

def test_checkerboard_words_alternate_by_row_and_column():
    bits = measure.response(measure.pattern_words("checker"))
    assert all(bits[16 * row + col] == (row + col) % 2 for row in range(16) for col in range(16))
    assert np.array_equal(measure.pattern_words("inverse"), 1 - measure.pattern_words("checker"))


def test_pattern_errors_counted_in_compared_blocks(tmp_path, capsys):
    rng = np.random.default_rng(11)
    checker, inverse = measure.pattern_words("checker"), measure.pattern_words("inverse")
    read_inverse = inverse.copy()
    read_inverse[10, 2] ^= 1
    read_inverse[63, 0] ^= 1
    words = np.vstack([rng.integers(0, 2, (64, 4)), checker, read_inverse])
    path = write_table(tmp_path / "readout.txt", clocked_readout(words))
    assert measure.main(["pattern", str(path), "--blocks", "skip,checker,inverse"]) == 0
    assert capsys.readouterr().out.strip() == "errors = 2"
    assert measure.main(["pattern", str(path), "--blocks", "skip,inverse,checker", "--figure", "fhd"]) == 0
    assert capsys.readouterr().out.split() == ["pattern_fhd", "=", "1", "pattern_fhd", "=", "0.992188"]


def test_pair_bits_counts_readouts_that_differ(tmp_path, capsys):
    # Two readouts of one response after opposite patterns: 3 bits differ, in either order.
    rng = np.random.default_rng(5)
    first = rng.integers(0, 2, (64, 4))
    second = first.copy()
    second[0, 0] ^= 1
    second[31, 3] ^= 1
    second[63, 1] ^= 1
    for a, b in ((first, second), (second, first)):
        path = write_table(tmp_path / "readout.txt", clocked_readout(np.vstack([rng.integers(0, 2, (64, 4)), a, b])))
        assert measure.main(["pattern", str(path), "--blocks", "skip,checker,inverse", "--figure", "fhd", "--pair"]) == 0
        assert capsys.readouterr().out.split()[-3:] == ["pair_bits", "=", "3"]


def test_pair_bits_needs_two_blocks(tmp_path, capsys):
    path = write_table(tmp_path / "readout.txt", clocked_readout(np.zeros((128, 4), int)))
    assert measure.main(["pattern", str(path), "--blocks", "skip,checker", "--figure", "fhd", "--pair"]) == 1
    assert "two compared blocks" in capsys.readouterr().err


def test_strobe_split_towards_the_written_bit(tmp_path, capsys):
    checker, inverse = measure.pattern_words("checker"), measure.pattern_words("inverse")
    words = np.vstack([np.zeros((64, 4), int), checker, inverse])
    readout = clocked_readout(words)
    samples, _ = measure.strobes(readout)
    # sae rises one period ahead of each sample; the inputs hold the expected split from there on
    time = np.arange(0, samples[-1] + 50e-9, 0.5e-9)
    sense = {"time": time, "v(xcore.sae)": np.full_like(time, 1.8)}
    for group in range(4):
        sense[f"v(xcore.xanalog.xcol.dbl{group})"] = np.full_like(time, 0.9)
        sense[f"v(xcore.xanalog.xcol.dblb{group})"] = np.full_like(time, 0.9)
    for index, sample in enumerate(samples):
        strobe = sample - 50e-9
        sense["v(xcore.sae)"][(time > strobe - 10e-9) & (time < strobe)] = 0.0
        for group, bit in enumerate(words[index]):
            split = 0.25 if (index, group) == (100, 2) else 1.5
            after = time >= strobe - 1e-9
            sense[f"v(xcore.xanalog.xcol.dbl{group})"][after] = 0.9 + (split / 2 if bit else -split / 2)
            sense[f"v(xcore.xanalog.xcol.dblb{group})"][after] = 0.9 - (split / 2 if bit else -split / 2)
    path = write_table(tmp_path / "readout.txt", readout)
    sense_path = write_table(tmp_path / "sense.txt", sense)
    assert measure.main(["pattern", str(path), "--blocks", "skip,checker,inverse", "--sense", str(sense_path)]) == 0
    assert capsys.readouterr().out.split() == ["errors", "=", "0", "strobe_split_mv", "=", "250"]
    # against the other pattern every split points the wrong way
    assert measure.main(["pattern", str(path), "--blocks", "skip,inverse,checker", "--sense", str(sense_path)]) == 0
    assert capsys.readouterr().out.split()[-3:] == ["strobe_split_mv", "=", "-1500"]


def test_pattern_refuses_wrong_word_count(tmp_path, capsys):
    path = write_table(tmp_path / "readout.txt", clocked_readout(np.zeros((100, 4), int)))
    assert measure.main(["pattern", str(path), "--blocks", "skip,checker"]) == 1
    assert "expected 128" in capsys.readouterr().err


def test_summed_records_on_their_own_time_points():
    analog = {"time": np.linspace(0, 10e-6, 101), "i(vs)": np.full(101, -100e-6)}
    logic_time = np.linspace(1e-6, 9e-6, 1601)
    logic = {"time": logic_time, "i(vs)": np.where(logic_time > 5e-6, -40e-6, -10e-6)}
    grid, total = measure.summed([analog, logic], "i(vs)", -1)
    assert grid[0] == pytest.approx(1e-6) and grid[-1] == pytest.approx(9e-6)
    assert measure.peak_mean(grid, total) == pytest.approx(140e-6, rel=1e-3)
    assert measure.peak_mean(*measure.summed([logic, analog], "i(vs)", -1)) == pytest.approx(140e-6, rel=1e-3)


def test_summed_records_must_overlap():
    early = {"time": np.array([0, 1e-6]), "i(vs)": np.zeros(2)}
    late = {"time": np.array([2e-6, 3e-6]), "i(vs)": np.zeros(2)}
    with pytest.raises(MeasureError, match="share no span"):
        measure.summed([early, late], "i(vs)")


def split_records(tmp_path, logic_stop=10e-6):
    time = np.linspace(0, 10e-6, 10001)
    analog = write_table(tmp_path / "analog.txt", {
        "time": time, "supply": np.where(time > 3e-6, -120e-6, -20e-6),
        "v(run)": np.where(time > 2e-6, 1.8, 0.0), "v(done)": np.where(time > 8e-6, 1.8, 0.0)})
    logic_time = np.linspace(0, logic_stop, 4001)
    logic = write_table(tmp_path / "logic.txt", {"time": logic_time, "supply": np.where(logic_time > 6e-6, -30e-6, -5e-6)})
    return analog, logic


def test_command_line_current_adds_the_logic_record(tmp_path, capsys):
    analog, logic = split_records(tmp_path)
    arguments = ["--node", "supply", "--sign", "-1", "--start", "v(run)", "--stop", "v(done)"]
    assert measure.main(["current", str(analog), str(logic)] + arguments) == 0
    assert capsys.readouterr().out.strip() == "ramp_ua = 150"
    assert measure.main(["current", str(analog)] + arguments) == 0
    assert capsys.readouterr().out.strip() == "ramp_ua = 120"


def test_command_line_current_refuses_a_short_logic_record(tmp_path, capsys):
    analog, logic = split_records(tmp_path, logic_stop=7e-6)
    assert measure.main(["current", str(analog), str(logic), "--node", "supply", "--sign", "-1",
                         "--start", "v(run)", "--stop", "v(done)"]) == 1
    assert "does not cover" in capsys.readouterr().err


def test_command_line_current_refuses_a_garbled_logic_record(tmp_path, capsys):
    analog, logic = split_records(tmp_path)
    logic.write_text("time supply\n0 1e-6\n1e-6 oops\n")
    assert measure.main(["current", str(analog), str(logic), "--node", "supply", "--sign", "-1"]) == 1
    assert "unreadable number" in capsys.readouterr().err


# DECK HEALTH

def accesses_record(rows=2, cells_a_row=2, accesses=((0, 0), (1, 1), (0, 1)), supply=1.8, domain=1.5,
                    period=50e-9, steps=50, flips=(), drops=()):
    """Regulated domain, one wordline pulse a period (row, column), the matching select held through it,
    cells at fixed states. flips holds (cell, period) for a cell that changes state halfway through a period,
    drops the periods whose select falls just after its wordline rises."""
    time = np.arange((len(accesses) + 1) * steps) * period / steps
    wordlines = np.zeros((rows, len(time)))
    selects = np.zeros((cells_a_row, len(time)))
    for index, (row, group) in enumerate(accesses):
        pulse = (time >= (index + 0.2) * period) & (time < (index + 0.7) * period)
        wordlines[row][pulse] = domain
        held = (time >= (index + 0.15) * period) & (time < (index + (0.25 if index in drops else 0.75)) * period)
        selects[group][held] = supply
    cells = np.array([np.full_like(time, domain * (index % 2)) for index in range(rows * cells_a_row)])
    for cell, moment in flips:
        later = time >= (moment + 0.9) * period
        cells[cell][later] = domain - cells[cell][later]
    return time, wordlines, selects, cells, np.full_like(time, domain)


def test_select_faults_known_answer():
    time, wordlines, selects, _, domain = accesses_record()
    assert measure.select_faults(time, wordlines, selects, domain, 1.8) == (0, 3)


def test_select_fault_of_dropped_select():
    time, wordlines, selects, _, domain = accesses_record(drops=(1,))
    assert measure.select_faults(time, wordlines, selects, domain, 1.8) == (1, 3)


def test_select_below_half_supply_is_no_select():
    # A select that peaks just under half its supply, as the dropped latch left it at ff_hot.
    time, wordlines, selects, _, domain = accesses_record()
    assert measure.select_faults(time, wordlines, selects * 0.92 / 1.89, domain, 1.8) == (3, 3)
    assert measure.select_faults(time, wordlines, selects, domain, 3.6) == (3, 3)


def test_two_selects_are_a_fault_in_either_order():
    time, wordlines, selects, _, domain = accesses_record()
    both = selects.copy()
    both[1] = np.maximum(both[0], both[1])
    assert measure.select_faults(time, wordlines, both, domain, 1.8) == (1, 3)
    assert measure.select_faults(time, wordlines, both[::-1], domain, 1.8) == (1, 3)


def test_erase_and_unregulated_pulses_are_no_accesses():
    time, wordlines, selects, _, domain = accesses_record()
    erase = time > 3.1 * 50e-9
    wordlines[:, erase] = 1.5
    assert measure.select_faults(time, wordlines, selects, domain, 1.8) == (0, 3)
    low = domain.copy()
    low[time < 50e-9] = 1.0
    assert measure.select_faults(time, wordlines, selects, low, 1.8) == (0, 2)


def test_write_dip_stays_regulated_and_collapse_does_not():
    time, wordlines, selects, _, domain = accesses_record()
    dipped = domain.copy()
    dipped[(time > 1.1 * 50e-9) & (time < 1.9 * 50e-9)] = 1.39
    assert measure.select_faults(time, wordlines, selects, dipped, 1.8) == (0, 3)
    dipped[(time > 1.1 * 50e-9) & (time < 1.3 * 50e-9)] = 0.7
    assert measure.select_faults(time, wordlines, selects, dipped, 1.8) == (0, 2)


def test_cell_flips_known_answer():
    time, wordlines, _, cells, domain = accesses_record(flips=((0, 0), (3, 1), (3, 2)))
    assert measure.cell_flips(time, cells, wordlines, domain) == 2


def test_cell_flips_in_either_direction():
    time, wordlines, _, cells, domain = accesses_record(flips=((1, 0),))
    assert measure.cell_flips(time, cells, wordlines, domain) == 1
    assert measure.cell_flips(time, domain - cells, wordlines, domain) == 1


def test_cell_change_under_its_own_wordline_is_no_flip():
    time, wordlines, _, cells, domain = accesses_record()
    written = (time >= 0.5 * 50e-9) & (time < 1.5 * 50e-9)
    cells[1][written | (time >= 1.5 * 50e-9)] = 0
    cells[1][written] = 0.5 * 1.5
    assert measure.cell_flips(time, cells, wordlines, domain) == 0
    cells[2][time > 1.8 * 50e-9] = 1.5
    assert measure.cell_flips(time, cells, wordlines, domain) == 1


def test_cell_flips_refuses_unregulated_domain_and_uneven_rows():
    time, wordlines, _, cells, domain = accesses_record()
    with pytest.raises(MeasureError, match="never reaches"):
        measure.cell_flips(time, cells, wordlines, domain / 2)
    with pytest.raises(MeasureError, match="do not fill"):
        measure.cell_flips(time, cells[:3], wordlines, domain)


def health_file(path, rows=16, **kwargs):
    accesses = [(index % rows, index % 4) for index in range(8)]
    time, wordlines, selects, cells, domain = accesses_record(rows=rows, cells_a_row=16, accesses=accesses, **kwargs)
    columns = {"time": time, "v(vpuf)": domain}
    columns.update({f"v(xa.wl{row})": line for row, line in enumerate(wordlines)})
    columns.update({f"v(xc.sel{group})": selects[group] for group in range(4)})
    columns.update({f"v(xa.xr{index // 16}c{index % 16}.q)": node for index, node in enumerate(cells)})
    return write_table(path, columns)


def test_health_command(tmp_path, capsys):
    path = health_file(tmp_path / "health.txt", drops=(2,), flips=((5, 3),))
    arguments = ["health", str(path), "--array", "xa", "--column", "xc", "--vdd", "1.8"]
    assert measure.main(arguments + ["--accesses", "8"]) == 0
    assert capsys.readouterr().out == "select_faults = 1\ncell_flips = 1\n"
    assert measure.main(arguments + ["--accesses", "9"]) == 1


def test_health_command_refuses_missing_and_garbled_records(tmp_path):
    path = health_file(tmp_path / "health.txt")
    arguments = ["--array", "xa", "--column", "xc", "--vdd", "1.8", "--accesses", "8"]
    assert measure.main(["health", str(tmp_path / "none.txt")] + arguments) == 1
    assert measure.main(["health", str(path), "--array", "xb"] + arguments[2:]) == 1
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n")
    assert measure.main(["health", str(path)] + arguments) == 1
