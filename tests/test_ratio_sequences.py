"""Ratio sequences that the modulator can hand the divider over the plan's range of means."""

import numpy as np
import pytest

from klavet import modulator

CYCLES = 9600                  # two whole spread periods
SPREAD_MEAN_DROP = 0.5 * 2400 * 419 / modulator.ONE
LOWEST_MEAN = 11.67
HIGHEST_MEAN = 12.27


def ratios(programmed, spread):
    """Divider ratios from reset for a programmed ratio, spread on or off."""
    target = round(programmed * modulator.ONE)
    integer, fraction = target >> modulator.FRACTION_BITS, target & (modulator.ONE - 1)
    settings = modulator.SpreadSettings(enable=spread)
    return modulator.mash_ratios(integer, fraction, settings, CYCLES)


def programmed_values(spread):
    """Programmed ratios whose mean, spread included, covers the plan's range."""
    drop = SPREAD_MEAN_DROP if spread else 0.0
    steps = np.arange(LOWEST_MEAN, HIGHEST_MEAN + 1e-9, 0.005)
    extra = np.random.default_rng(7).uniform(LOWEST_MEAN, HIGHEST_MEAN, 40)
    return [float(m + drop) for m in np.concatenate([steps, extra])]


def four_cell_indices(sequence):
    return [i for i, ratio in enumerate(sequence) if ratio >= 16]


def close_pairs(sequence):
    """Pairs of 4-cell periods that lie within two periods of each other."""
    fours = four_cell_indices(sequence)
    return [(a, b) for a, b in zip(fours, fours[1:]) if b - a <= 2]


def neighbours(sequence):
    return {(sequence[i - 1], sequence[i + 1]) for i in four_cell_indices(sequence)
            if 0 < i < len(sequence) - 1}


# KNOWN ANSWERS
def test_spread_off_at_twelve_holds_twelve():
    assert set(ratios(12.0, False)) == {12}


def test_spread_on_at_twelve_uses_nine_to_fifteen():
    assert set(ratios(12.0, True)) == set(range(9, 16))


@pytest.mark.parametrize("spread", [False, True])
def test_the_sweep_spans_the_range_of_means(spread):
    values = programmed_values(spread)
    means = [np.mean(ratios(v, spread)) for v in (min(values), max(values))]
    assert means[0] == pytest.approx(LOWEST_MEAN, abs=2e-3)
    assert means[1] == pytest.approx(HIGHEST_MEAN, abs=2e-3)


@pytest.mark.parametrize("spread", [False, True])
def test_the_sweep_reaches_sixteen(spread):
    assert any(16 in ratios(v, spread) for v in programmed_values(spread))


def test_close_pairs_are_found_above_the_range():
    sequence = ratios(12.55, False)
    assert close_pairs(sequence)
    assert close_pairs([9, 16, 12, 16, 9]) == [(1, 3)]
    assert close_pairs([16, 16]) == [(0, 1)]
    assert close_pairs([16, 9, 9, 16]) == []


# SUPPORTED SEQUENCES
@pytest.mark.parametrize("spread", [False, True])
def test_supported_sequences_over_the_range(spread):
    for programmed in programmed_values(spread):
        sequence = ratios(programmed, spread)
        assert 8 <= min(sequence) and max(sequence) <= 16, programmed
        assert close_pairs(sequence) == [], programmed
        assert neighbours(sequence) <= {(9, 9)}, programmed
