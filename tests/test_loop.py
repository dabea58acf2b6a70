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
    assert 56 < margin < 60
    assert margin - delayed == pytest.approx(360 * 1.5e6 / 300e6, rel=1e-6)
    # the varactor load takes margin, 61 deg with 0.3 pF against 58 deg with the 0.737 pF measured
    light = loop.LoopFilter(load=0.3e-12)
    assert loop.phase_margin(loop.pump_current_for(1.5e6, 200e6, 24, light), 200e6, 24, light) > margin + 2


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


def test_logic_constant_is_the_trim_constant_of_the_nominal_filter():
    assert loop.trim_constant(1.5e6, 12, FILTER) == loop.LOGIC_TRIM_CONSTANT


def test_trim_against_resistors_ten_percent_high():
    # rppd high by 10%: the filter resistors rise and the unit current falls with V/R
    moved = loop.LoopFilter(r1=FILTER.r1 * 1.1, r3=FILTER.r3 * 1.1)
    for kvco in (130e6, 215e6, 310e6):
        code = loop.trim_code(loop.LOGIC_TRIM_CONSTANT, *counts_for(kvco))
        tracked = code * loop.UNIT_CURRENT / 1.1 * loop.CHARGE_SLOPE
        assert loop.crossover(tracked, kvco, 24, moved) == pytest.approx(1.5e6, rel=0.05)
        # a pump current that did not follow the resistors would leave 8% or more
        fixed = code * loop.UNIT_CURRENT * loop.CHARGE_SLOPE
        assert loop.crossover(fixed, kvco, 24, moved) > 1.08 * loop.crossover(tracked, kvco, 24, moved)


# BAND SEARCH

def band_counts(step=9.6, centre_band=17, centre_count=2046.6):
    """Counts over 2048 cycles at ratio 12, rising by `step` a band."""
    return {band: int(np.floor(centre_count + step * (band - centre_band))) for band in range(32)}


def test_search_target_is_the_spread_centre():
    assert loop.search_target(12) == pytest.approx(2042.88)
    assert loop.search_target(12, spread=False) == pytest.approx(2048)
    assert loop.search_target(12.5) == pytest.approx(2048 * 12.5 / 12 * 0.9975)


def test_band_search_takes_the_nearer_of_the_two_bands_around_the_target():
    counts = band_counts()
    visited = []

    def count(band):
        visited.append(band)
        return counts[band]

    band, measured = loop.band_search(count, 2042.88)
    assert band == 17
    assert measured[16] == 2037 and measured[17] == 2046
    assert len(visited) == len(set(visited)) <= 6
    # the same pair the other way round keeps the lower band
    band, _ = loop.band_search(band_counts(centre_count=2049.6).__getitem__, 2042.88)
    assert band == 16


def test_band_search_follows_the_target():
    counts = band_counts()
    assert loop.band_search(counts.__getitem__, loop.search_target(12, spread=False))[0] == 17
    assert loop.band_search(counts.__getitem__, 2052.0)[0] == 18
    assert loop.band_search(counts.__getitem__, counts[5] + 0.5)[0] == 5
    assert loop.band_search(counts.__getitem__, counts[31] - 0.5)[0] == 31
    # halfway between two bands the lower one is kept
    assert loop.band_search(counts.__getitem__, (counts[5] + counts[6]) / 2)[0] == 5


def test_band_search_fails_when_no_band_reaches_the_target():
    counts = band_counts()
    with pytest.raises(measure.MeasurementError):
        loop.band_search(counts.__getitem__, counts[31] + 5)
    with pytest.raises(measure.MeasurementError):
        loop.band_search(counts.__getitem__, counts[0])
    assert loop.band_search(counts.__getitem__, counts[0] + 0.5)[0] == 0
