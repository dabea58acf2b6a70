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


def test_trim_code_picks_the_nearest_current():
    currents = 2.8e-6 * np.arange(1, 64)
    code = loop.trim_code(1.5e6, 200e6, 24, FILTER, currents)
    wanted = loop.pump_current_for(1.5e6, 200e6, 24, FILTER)
    assert abs(currents[code - 1] - wanted) <= 1.4e-6
    assert loop.trim_code(1.5e6, 400e6, 24, FILTER, currents) == pytest.approx(code / 2, abs=1)
    with pytest.raises(measure.MeasurementError):
        loop.trim_code(1.5e6, 200e6, 24, FILTER, currents[:10])
    with pytest.raises(measure.MeasurementError):
        loop.trim_code(1.5e6, -200e6, 24, FILTER, currents)
