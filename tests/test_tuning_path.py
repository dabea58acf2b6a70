import subprocess
import sys

import numpy as np
import pytest

from klavet import tuning_path
from klavet.measure import MeasurementError

FREQUENCY = 10 ** np.arange(1, 9.05, 0.1)


def lag(pole_hz, zero_hz, frequency=FREQUENCY):
    """Vgs over vtune of one group: -1 at DC, then (1 + s / wz) / (1 + s / wp)."""
    s = 2j * np.pi * frequency
    return -(1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * pole_hz))


def write(folder, runs, frequency=FREQUENCY, name="tuning_path.txt"):
    """A wrdata table of twelve complex vectors: runs low, mid and high, groups 1 to 4 in each."""
    columns = []
    for run in runs:
        for response in run:
            columns += [frequency, np.real(response), np.imag(response)]
    path = folder / name
    np.savetxt(path, np.column_stack(columns))
    return path


def same_groups(pole_hz, zero_hz):
    return [lag(pole_hz, zero_hz)] * 4


def spread_runs(gains_low, gains_high, pole_hz=2e6):
    """Low and high runs whose groups end at the given high-frequency gains (zero = pole / gain)."""
    return ([lag(pole_hz, pole_hz / gain) for gain in gains_low],
            [lag(pole_hz, pole_hz / gain) for gain in gains_high])


# KNOWN ANSWERS

def test_four_equal_groups_give_their_own_pole_and_zero(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    path = write(tmp_path, [low, same_groups(24e6, 28e6), high])
    result = tuning_path.effective(path)
    assert result["pole_hz"] == pytest.approx(24e6, rel=2e-3)
    assert result["zero_hz"] == pytest.approx(28e6, rel=2e-3)


def test_shares_follow_the_rise_of_each_group_gain(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.95])
    frequency, runs = tuning_path.read_table(write(tmp_path, [low, same_groups(20e6, 25e6), high]))
    assert np.allclose(tuning_path.shares(frequency, runs), [1 / 6, 2 / 6, 3 / 6, 0], atol=2e-3)


def test_a_group_turning_to_accumulation_takes_a_negative_share(tmp_path):
    low, high = spread_runs([0.82, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    frequency, runs = tuning_path.read_table(write(tmp_path, [low, same_groups(20e6, 25e6), high]))
    assert np.allclose(tuning_path.shares(frequency, runs), [-1 / 5, 2 / 5, 3 / 5, 1 / 5], atol=2e-3)


def test_the_weight_picks_the_group_in_either_order(tmp_path):
    middle = [lag(15e6, 18e6), lag(30e6, 40e6), lag(15e6, 18e6), lag(30e6, 40e6)]
    first_low, first_high = spread_runs([0.80, 0.90, 0.80, 0.90], [0.84, 0.90, 0.80, 0.90])
    second_low, second_high = spread_runs([0.80, 0.90, 0.80, 0.90], [0.80, 0.94, 0.80, 0.90])
    first = tuning_path.effective(write(tmp_path, [first_low, middle, first_high], name="first.txt"))
    second = tuning_path.effective(write(tmp_path, [second_low, middle, second_high], name="second.txt"))
    assert first["pole_hz"] == pytest.approx(15e6, rel=2e-3)
    assert first["zero_hz"] == pytest.approx(18e6, rel=2e-3)
    assert second["pole_hz"] == pytest.approx(30e6, rel=2e-3)
    assert second["zero_hz"] == pytest.approx(40e6, rel=2e-3)


def test_group_pole_and_zero_of_each_group(tmp_path):
    middle = [lag(16e6, 17e6), lag(24e6, 25e6), lag(24e6, 29e6), lag(27e6, 34e6)]
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    frequency, runs = tuning_path.read_table(write(tmp_path, [low, middle, high]))
    found = tuning_path.group_pole_zero(frequency, runs)
    assert np.allclose(found, [(16e6, 17e6), (24e6, 25e6), (24e6, 29e6), (27e6, 34e6)], rtol=2e-3)


def test_a_lag_in_the_loop_band_is_the_one_the_fit_gives(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    path = write(tmp_path, [low, same_groups(20e6, 23e6), high])
    result = tuning_path.effective(path)
    phase = np.degrees(np.arctan(1.5 / (result["zero_hz"] / 1e6)) - np.arctan(1.5 / (result["pole_hz"] / 1e6)))
    assert phase == pytest.approx(np.degrees(np.arctan(1.5 / 23) - np.arctan(1.5 / 20)), abs=0.01)
    assert phase < 0


# INPUTS THAT MUST FAIL

def test_a_swapped_sign_fails(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    flipped = [[-response for response in run] for run in (low, same_groups(20e6, 25e6), high)]
    with pytest.raises(MeasurementError):
        tuning_path.effective(write(tmp_path, flipped))


def test_a_conjugated_phase_fails(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    with pytest.raises(MeasurementError):
        tuning_path.effective(write(tmp_path, [low, [np.conj(r) for r in same_groups(20e6, 25e6)], high]))


def test_gains_that_fall_with_vtune_fail(tmp_path):
    low, high = spread_runs([0.81, 0.87, 0.93, 0.96], [0.80, 0.85, 0.90, 0.95])
    with pytest.raises(MeasurementError):
        tuning_path.effective(write(tmp_path, [low, same_groups(20e6, 25e6), high]))


def test_a_response_that_is_no_pole_and_zero_fails(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    s = 2j * np.pi * FREQUENCY
    resonant = -1 / (1 + s / (2 * np.pi * 30e6 * 2) + (s / (2 * np.pi * 30e6)) ** 2)
    with pytest.raises(MeasurementError):
        tuning_path.effective(write(tmp_path, [low, [resonant] * 4, high]))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tuning_path.effective(tmp_path / "absent.txt")


def test_a_short_or_garbled_table_fails(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    runs = [low, same_groups(20e6, 25e6), high]
    path = write(tmp_path, runs)
    lines = path.read_text().splitlines()

    (tmp_path / "columns.txt").write_text("\n".join(" ".join(line.split()[:-3]) for line in lines))
    (tmp_path / "text.txt").write_text("\n".join(lines[:40] + ["Error: no such vector"] + lines[40:]))
    (tmp_path / "nan.txt").write_text("\n".join(lines[:40] + [lines[40].replace(lines[40].split()[1], "nan", 1)]
                                                + lines[41:]))
    for name in ("columns.txt", "text.txt", "nan.txt"):
        with pytest.raises(MeasurementError):
            tuning_path.effective(tmp_path / name)


def test_a_table_on_two_scales_or_too_narrow_fails(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    runs = [low, same_groups(20e6, 25e6), high]
    table = np.loadtxt(write(tmp_path, runs))
    table[:, 3] *= 1.01
    np.savetxt(tmp_path / "scales.txt", table)
    with pytest.raises(MeasurementError):
        tuning_path.effective(tmp_path / "scales.txt")
    narrow = FREQUENCY[FREQUENCY >= 1e4]
    runs = [[response[FREQUENCY >= 1e4] for response in run] for run in runs]
    with pytest.raises(MeasurementError):
        tuning_path.effective(write(tmp_path, runs, frequency=narrow, name="narrow.txt"))


# COMMAND LINE

def test_the_command_prints_figures_and_fails_on_a_bad_table(tmp_path):
    low, high = spread_runs([0.80, 0.85, 0.90, 0.95], [0.81, 0.87, 0.93, 0.96])
    path = write(tmp_path, [low, same_groups(24e6, 28e6), high])
    script = tuning_path.__file__
    result = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["tuning_pole_mhz"]) == pytest.approx(24, rel=2e-3)
    assert float(figures["tuning_zero_mhz"]) == pytest.approx(28, rel=2e-3)
    assert float(figures["gate_pole_group3_mhz"]) == pytest.approx(24, rel=2e-3)
    broken = tmp_path / "broken.txt"
    broken.write_text("1 2 3\n")
    result = subprocess.run([sys.executable, script, str(broken)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "tuning_pole_mhz" not in result.stdout
