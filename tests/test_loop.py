import numpy as np
import pytest

from klavet import loop, measure

FILTER = loop.LoopFilter()


def test_filter_is_an_integrator_at_low_frequency():
    total = FILTER.c1 + FILTER.c2 + FILTER.c3 + FILTER.load
    impedance = FILTER.transimpedance(1e3)
    assert abs(impedance) == pytest.approx(1 / (2 * np.pi * 1e3 * total), rel=1e-3)


def test_pump_current_sets_the_crossover():
    current = loop.pump_current_for(1.5e6, 200e6, 24, FILTER)
    assert loop.crossover(current, 200e6, 24, FILTER) == pytest.approx(1.5e6, rel=1e-6)
    assert 95e-6 < current < 105e-6


def test_pump_current_is_inverse_to_oscillator_gain():
    low = loop.pump_current_for(1.5e6, 130e6, 24, FILTER)
    high = loop.pump_current_for(1.5e6, 260e6, 24, FILTER)
    assert low / high == pytest.approx(2.0, rel=1e-9)


def test_phase_margin_with_and_without_half_a_period_of_delay():
    current = loop.pump_current_for(1.5e6, 200e6, 24, FILTER)
    margin = loop.phase_margin(current, 200e6, 24, FILTER)
    delayed = loop.phase_margin(current, 200e6, 24, FILTER, delay=1 / 300e6)
    assert 58 < margin < 64
    assert margin - delayed == pytest.approx(360 * 1.5e6 / 300e6, rel=1e-6)


def counts_for(kvco, ratio=12, centre=3.591e9):
    high = loop.calibration_count(centre + kvco * 0.15, ratio)
    low = loop.calibration_count(centre - kvco * 0.15, ratio)
    return high, low


def test_calibration_count_is_the_divider_count_of_the_window():
    assert loop.calibration_count(3.6e9, 12) == 32768
    assert loop.calibration_count(3.6e9 - 1, 12) == 32767
    assert loop.calibration_count(3.6e9, 12, window=2048) == 2048


def test_trim_sets_the_bandwidth_from_the_counts():
    constant = loop.trim_constant(1.5e6, 12, FILTER)
    for kvco in (130e6, 200e6, 310e6):
        code = loop.trim_code(constant, *counts_for(kvco))
        current = code * loop.UNIT_CURRENT * loop.CHARGE_SLOPE
        assert loop.crossover(current, kvco, 24, FILTER) == pytest.approx(1.5e6, rel=0.03)
    assert loop.trim_code(constant, *counts_for(310e6)) < loop.trim_code(constant, *counts_for(130e6))


def test_trim_constant_does_not_depend_on_the_gain_it_is_worked_out_at():
    assert loop.trim_constant(1.5e6, 12, FILTER, kvco=150e6) == pytest.approx(
        loop.trim_constant(1.5e6, 12, FILTER, kvco=300e6), rel=1e-6)


def test_trim_holds_the_bandwidth_when_the_resistors_move():
    constant = loop.trim_constant(1.5e6, 12, FILTER)
    code = loop.trim_code(constant, *counts_for(215e6))
    for scale in (0.9, 1.1):
        # rppd sets both the filter resistors and, through V/R, the unit current
        moved = loop.LoopFilter(r1=FILTER.r1 * scale, r3=FILTER.r3 * scale)
        current = code * loop.UNIT_CURRENT / scale * loop.CHARGE_SLOPE
        assert loop.crossover(current, 215e6, 24, moved) == pytest.approx(
            loop.crossover(code * loop.UNIT_CURRENT * loop.CHARGE_SLOPE, 215e6, 24, FILTER),
            rel=0.03)
    assert loop.trim_code(constant, *counts_for(215e6)) == code


def test_trim_code_is_clamped_and_refuses_a_bad_count():
    constant = loop.trim_constant(1.5e6, 12, FILTER)
    assert loop.trim_code(constant, 1000, 999) == 63
    assert loop.trim_code(constant, 10**7, 0) == 1
    with pytest.raises(measure.MeasurementError):
        loop.trim_code(constant, 500, 500)
    with pytest.raises(measure.MeasurementError):
        loop.trim_code(constant, 400, 600)
