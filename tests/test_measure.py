import numpy as np
import pytest

from klavet import measure


# EDGES

def test_crossings_of_a_sine_land_on_the_zeros():
    time = np.linspace(0, 3e-9, 3001)
    wave = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rising = measure.crossings(time, wave, 0.0)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    expected_rising = (0.3 / (2 * np.pi) + np.arange(3)) * 1e-9
    assert np.allclose(rising, expected_rising[:len(rising)], atol=1e-15)
    assert np.allclose(falling - rising[:len(falling)], 0.5e-9, atol=1e-15)


def test_frequency_from_edges_counts_cycles_per_edge():
    edges = np.arange(10) * 6.666e-9
    assert measure.frequency_from_edges(edges) == pytest.approx(150.015e6, rel=1e-6)
    assert measure.frequency_from_edges(edges, 24) == pytest.approx(24 * 150.015e6, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.frequency_from_edges([1e-9])


def test_pairing_refuses_a_slipped_cycle():
    ref = np.arange(10) * 6.667e-9
    div = ref + 0.4e-9
    paired_ref, paired_div = measure.pair_edges(ref, div)
    assert np.allclose(paired_div - paired_ref, 0.4e-9)
    with pytest.raises(measure.MeasurementError):
        measure.pair_edges(ref, np.concatenate((div[:5], div[6:] + 6.667e-9)))


def test_pairing_follows_the_static_phase_offset():
    ref = np.arange(10) * 6.667e-9 + 20e-9
    div = ref - 1.7e-9 + np.array([0, -1.7, 0.8, -1.0, 0, 0.5, -1.6, 0, 0.3, 0]) * 1e-9
    paired_ref, paired_div = measure.pair_edges(ref, div, offset=-1.7e-9)
    assert np.allclose(paired_div - paired_ref, div - ref)
    with pytest.raises(measure.MeasurementError):
        measure.pair_edges(ref, div)
    with pytest.raises(measure.MeasurementError):
        measure.pair_edges(ref, np.concatenate((div[:5], div[6:] + 6.667e-9)), offset=-1.7e-9)
    late = ref + (ref - div)
    late_ref, late_div = measure.pair_edges(ref, late, offset=1.7e-9)
    assert np.allclose(late_div - late_ref, ref - div)
    with pytest.raises(measure.MeasurementError):
        measure.pair_edges(ref, late, offset=-1.7e-9)


def test_pairing_starts_at_the_first_reference_edge_after_start():
    ref = np.arange(10) * 6.0e-9
    div = ref - 0.2e-9
    paired_ref, paired_div = measure.pair_edges(ref, div, start=13e-9)
    assert paired_ref[0] == pytest.approx(18e-9)
    assert np.allclose(paired_div - paired_ref, -0.2e-9)


# LOCK ERROR

def test_lock_error_sign_and_size():
    period = 1 / 150e6
    cycles = np.arange(100)
    late = cycles * 10e-6 * period        # divider falls behind: slow oscillator
    assert measure.lock_error_ppm(late, period) == pytest.approx(-10.0, rel=1e-9)
    assert measure.lock_error_ppm(-2 * late, period) == pytest.approx(20.0, rel=1e-9)


def test_lock_error_uses_the_last_window_only():
    period = 1 / 150e6
    phase = np.concatenate((np.linspace(0, 5e-9, 100), np.full(64, 5e-9)))
    assert measure.lock_error_ppm(phase, period) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.lock_error_ppm(phase[:40], period)


def test_modulator_phase_accumulates_excess_ratio():
    phase = measure.modulator_phase([13, 11, 12], [12, 12, 12], 0.5e-9)
    assert np.allclose(phase, [0, 0.5e-9, 0, 0])
    phase = measure.modulator_phase([13, 13], [12.5, 12.0], [1e-9, 2e-9])
    assert np.allclose(phase, [0, 0.5e-9, 2.5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.modulator_phase([12, 12], [12], 1e-9)


# COUNTS AND CORRECTIONS

def test_count_errors_catch_one_missing_cycle():
    fast = np.arange(0, 200) * 0.28e-9
    div = fast[[1, 25, 49, 72, 96]] - 0.01e-9
    assert list(measure.cycle_counts(fast, div)) == [24, 24, 23, 24]
    assert measure.count_errors(fast, div, [12, 12, 12, 12]) == 1
    assert measure.count_errors(fast, div, [24, 24, 23, 24], prescale=1) == 0
    assert measure.count_errors(fast, div, [24, 24, 24, 24]) == 4
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(fast, div, [12, 12, 11.5, 12])
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(fast, div, [12, 12, 12])


def test_count_errors_need_the_fast_clock_to_span_the_divider():
    fast = np.arange(10, 50) * 0.28e-9
    with pytest.raises(measure.MeasurementError):
        measure.cycle_counts(fast, np.array([0.0, 5e-9]))


def test_wrong_corrections_in_both_orders():
    difference = np.array([100e-12, -100e-12, 10e-12, 50e-12])
    charge = np.array([1e-15, -1e-15, -1e-15, -2e-15])
    assert measure.wrong_corrections(difference, charge) == (1, 3)
    assert measure.wrong_corrections(-difference, -charge) == (1, 3)
    assert measure.wrong_corrections(difference, -charge) == (2, 3)


def test_wrong_corrections_are_judged_against_the_static_offset():
    offset = -1.7e-9
    difference = offset + np.array([100e-12, -100e-12, 10e-12, -300e-12, 400e-12])
    charge = np.array([1e-15, -1e-15, -5e-15, -4e-15, -3e-15])
    assert measure.wrong_corrections(difference, charge, offset) == (1, 4)
    assert measure.wrong_corrections(-difference, -charge, -offset) == (1, 4)
    # against zero every cycle is early, so the positive charge of the first reads wrong
    assert measure.wrong_corrections(difference, charge) == (1, 5)


# FILES AND POWER

def test_wrdata_reader(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 1.0\n1e-9 0.2 1e-9 1.1\n2e-9 0.3 2e-9 1.2\n")
    time, wave = measure.read_wrdata(path, ["a", "b"])
    assert list(wave["b"]) == [1.0, 1.1, 1.2]
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 0.1 0 1.0\n1e-9 0.2 1e-9 nan\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0 0.1 0 1.0\n1e-9 garbled 1e-9 0.5\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])


def test_mean_power_of_a_square_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 2e-9) < 1e-9, 2e-3, 0.0)
    assert measure.mean_power(time, current, 1.2, 0, 10e-9) == pytest.approx(1.2e-3, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, current, 1.2, 5e-9, 20e-9)


# MODEL AGREEMENT

def step_trajectory(cycles=200):
    index = np.arange(cycles)
    settled = 0.5e-9 * np.exp(-index / 40) * np.cos(2 * np.pi * index / 90)
    own = 0.3e-9 * np.sin(2 * np.pi * index / 7)
    return settled, own


def test_step_error_of_a_scaled_trajectory():
    settled, own = step_trajectory()
    zero = np.zeros_like(own)
    assert measure.step_error_pct(settled, 1.2 * settled, zero, zero) == pytest.approx(20.0, rel=1e-9)
    # the transistor run is the reference, so the other order reads 0.2 / 1.2
    assert measure.step_error_pct(1.2 * settled, settled, zero, zero) == pytest.approx(100 * 0.2 / 1.2, rel=1e-9)


def test_step_error_takes_off_each_run_own_modulator_phase():
    settled, own = step_trajectory()
    other_own = np.roll(own, 3)
    error = measure.step_error_pct(settled + own, 1.2 * settled + other_own, own, other_own)
    assert error == pytest.approx(20.0, rel=1e-9)
    assert measure.step_error_pct(settled + own, 1.2 * settled + other_own, own, own) > 40


def test_step_error_refuses_bad_trajectories():
    settled, own = step_trajectory()
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(settled, settled[:-1], own, own)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(settled, settled, own, own[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(own, settled, own, own)
    garbled = settled.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(settled, garbled, own, own)


def test_step_error_is_taken_against_the_static_offset():
    settled, own = step_trajectory()
    offset = -2.0e-9
    transistor = offset + settled + own
    model = offset + 1.2 * settled + own
    assert measure.step_error_pct(transistor, model, own, own, offset) == pytest.approx(20.0, rel=1e-9)
    # with the offset left in, the scale compares the offsets and no longer the responses
    assert measure.step_error_pct(transistor, model, own, own) < 10


@pytest.mark.parametrize("error", [-0.1e-9, 0.05e-9])
def test_step_error_counts_a_wrong_static_offset_of_the_model(error):
    settled, own = step_trajectory()
    offset = -2.0e-9
    expected = 100 * abs(error) / np.sqrt(np.mean(settled ** 2))
    result = measure.step_error_pct(offset + settled + own, offset + error + settled + own, own, own, offset)
    assert result == pytest.approx(expected, rel=1e-9)


def test_step_error_refuses_an_offset_that_is_not_a_number():
    settled, own = step_trajectory()
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(settled, settled, own, own, float("nan"))


# STEP ERROR PARTS

def step_case():
    cycles = np.arange(300)
    own = 0.3e-9 * np.sin(cycles * 1.7)
    response = 0.5e-9 * np.exp(-cycles / 40) * np.cos(cycles / 25)
    return own, response


def test_step_error_parts_split_a_static_miss_from_the_response():
    own, response = step_case()
    offset = -2.0e-9
    transistor = offset + response + own
    model = offset + 1.1 * response + 20e-12 + own
    parts = measure.step_error_parts(transistor, model, own, own, offset)
    scale = np.sqrt(np.mean(response ** 2))
    tail = 0.1 * response[-64:].mean()
    assert parts["miss_s"] == pytest.approx(20e-12 + tail, abs=1e-15)
    assert parts["offset_pct"] == pytest.approx(100 * (20e-12 + tail) / scale, rel=1e-9)
    assert parts["response_pct"] == pytest.approx(
        100 * np.sqrt(np.mean((0.1 * response - tail) ** 2)) / scale, rel=1e-9)
    assert parts["total_pct"] == measure.step_error_pct(transistor, model, own, own, offset)
    # a model that settles early reads the same size of miss with the other sign
    early = measure.step_error_parts(transistor, offset + response - 20e-12 + own, own, own, offset)
    assert early["miss_s"] == pytest.approx(-20e-12, abs=1e-15)
    assert early["offset_pct"] == pytest.approx(100 * 20e-12 / scale, rel=1e-6)
    assert early["response_pct"] == pytest.approx(0.0, abs=1e-9)


def test_step_error_parts_refuse_a_short_or_garbled_run():
    own, response = step_case()
    with pytest.raises(measure.MeasurementError):
        measure.step_error_parts(response[:40], response[:40], own[:40], own[:40])
    garbled = response.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.step_error_parts(response, garbled, own, own)


# PUMP SLOW STATE

def pump_run(slope, gain, cycles, count=360, seed=3, noise=0.1e-15, next_share=0.0, conductance=0.0):
    """Charges of a pump with a known fast slope, next-cycle tail, output conductance and slow
    state over a settling-like run, with node A's level falling as the spread takes it."""
    generator = np.random.default_rng(seed)
    n = np.arange(count)
    difference = -2.0e-9 + 0.5e-9 * np.exp(-n / 50) * np.cos(n / 30) + 0.4e-9 * generator.standard_normal(count)
    level = 0.63 + 0.09 * np.exp(-n / 120)
    intercept = 2.0e-9 * slope
    r = np.exp(-1 / cycles)
    charge = np.zeros(count)
    state = 0.0
    for k in range(count):
        previous = difference[k - 1] if k else difference[0]
        if k:
            state = r * state + gain * charge[k - 1]
        charge[k] = (intercept + slope * (1 - next_share) * difference[k] + slope * next_share * previous
                     + conductance * (level[k] - 0.63) + state + noise * generator.standard_normal())
    return difference, charge, level


@pytest.mark.parametrize("gain, cycles", [(0.004, 40.0), (-0.004, 40.0), (0.002, 120.0)])
def test_slow_state_of_a_known_pump(gain, cycles):
    difference, charge, level = pump_run(90e-6, gain, cycles)
    fit = measure.pump_slow_state(difference, charge, level)
    share = gain / (1 - np.exp(-1 / cycles))
    assert fit["fast_slope_a"] == pytest.approx(90e-6, rel=0.01)
    assert fit["slow_state_pct"] == pytest.approx(100 * share / (1 - share), rel=0.1)
    assert fit["time_constant_cycles"] == pytest.approx(cycles, rel=0.25)


def test_slow_state_apart_from_the_next_cycle_tail_and_the_output_conductance():
    difference, charge, level = pump_run(90e-6, 0.002, 20.0, next_share=0.03, conductance=-30e-15)
    fit = measure.pump_slow_state(difference, charge, level)
    share = 0.002 / (1 - np.exp(-1 / 20))
    assert fit["fast_slope_a"] == pytest.approx(90e-6, rel=0.01)
    assert fit["next_cycle_share"] == pytest.approx(0.03, abs=0.003)
    assert fit["level_c_per_v"] == pytest.approx(-30e-15, rel=0.1)
    assert fit["slow_state_pct"] == pytest.approx(100 * share / (1 - share), rel=0.1)


def test_slow_state_of_a_pump_without_memory_is_small():
    difference, charge, level = pump_run(90e-6, 0.0, 40.0)
    fit = measure.pump_slow_state(difference, charge, level)
    assert abs(fit["slow_state_pct"]) < 0.5
    doubled = measure.pump_slow_state(difference, 2 * charge, level)
    assert doubled["fast_slope_a"] == pytest.approx(2 * fit["fast_slope_a"], rel=1e-6)
    assert doubled["slow_state_pct"] == pytest.approx(fit["slow_state_pct"], abs=1e-6)


def test_output_conductance_on_a_drifting_node_a_is_no_slow_state():
    difference, charge, level = pump_run(90e-6, 0.001, 20.0, conductance=-40e-15)
    share = 0.001 / (1 - np.exp(-1 / 20))
    fit = measure.pump_slow_state(difference, charge, level)
    assert fit["slow_state_pct"] == pytest.approx(100 * share / (1 - share), rel=0.1)
    assert not fit["at_longest"]
    # blind to node A's level, the longest state stands in for it
    blind = measure.pump_slow_state(difference, charge, np.full_like(level, 0.63))
    assert blind["at_longest"]


def test_slow_state_longer_than_the_run_can_tell_is_flagged():
    difference, charge, level = pump_run(90e-6, 0.0005, 400.0)
    assert measure.pump_slow_state(difference, charge, level)["at_longest"]
    assert not measure.pump_slow_state(*pump_run(90e-6, 0.004, 40.0))["at_longest"]


def test_slow_state_refuses_a_charge_of_the_wrong_sign_or_garbled_input():
    difference, charge, level = pump_run(90e-6, 0.004, 40.0)
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(difference, -charge, level)
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(difference[:-1], charge, level)
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(difference, charge, level[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(difference[:20], charge[:20], level[:20])
    garbled = charge.copy()
    garbled[7] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(difference, garbled, level)
    garbled_level = level.copy()
    garbled_level[9] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(difference, charge, garbled_level)
    with pytest.raises(measure.MeasurementError):
        measure.pump_slow_state(np.full_like(difference, -2e-9), charge, level)
