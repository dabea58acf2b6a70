import numpy as np
import pytest

from klavet import measure, modulator

REF_PERIOD = 1 / 150e6


def synthetic_loop(error_ppm, cycles=600, start_count=1200):
    """Divider edges of a loop driven by the MASH with spread, at a known frequency error.

    The oscillator follows the low-frequency part of the modulator's phase through a
    second-order response at 1.5 MHz, as the closed loop does, so the residual keeps the
    loop-filtered part that the estimator cannot remove.
    """
    settings = modulator.SpreadSettings(start_count=start_count)
    ratios = np.asarray(modulator.mash_ratios(12, 0, settings, cycles + 2), dtype=float)[2:]
    commanded = np.asarray(modulator.commanded_ratios(12, 0, settings, cycles))
    own = measure.modulator_phase(ratios[:cycles], commanded, REF_PERIOD / commanded)

    omega, damping = 2 * np.pi * 1.5e6 * REF_PERIOD, 0.7
    followed = np.zeros_like(own)
    rate = 0.0
    for n in range(1, len(own)):
        acceleration = omega ** 2 * (own[n - 1] - followed[n - 1]) - 2 * damping * omega * rate
        rate += acceleration
        followed[n] = followed[n - 1] + rate

    drift = -error_ppm * 1e-6 * REF_PERIOD * np.arange(len(own))
    phase_error = own - followed + drift + 0.3e-9
    return phase_error, own


@pytest.mark.parametrize("error_ppm", [20.0, -20.0, 5.0, 0.0])
def test_estimator_recovers_a_known_error(error_ppm):
    phase_error, own = synthetic_loop(error_ppm)
    estimate = measure.lock_error_ppm(phase_error - own, REF_PERIOD)
    assert estimate == pytest.approx(error_ppm, abs=2.0)


def test_raw_phase_error_alone_would_miss():
    phase_error, own = synthetic_loop(0.0)
    corrected = measure.lock_error_ppm(phase_error - own, REF_PERIOD)
    raw_errors = [abs(measure.lock_error_ppm(phase_error[:stop], REF_PERIOD))
                  for stop in range(200, 600, 16)]
    assert abs(corrected) < 2.0
    assert max(raw_errors) > 2 * abs(corrected)
