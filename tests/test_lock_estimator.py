import numpy as np
import pytest

import loop as bench
from klavet import loop, measure, modulator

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


# TRIANGLE VERTEX

def ideal_loop(cycles, start_count, initial_error=0.0, kvco=200e6, steps=16):
    """Phase error of an ideal charge-pump loop that follows the commanded ratio alone.

    The pump delivers exactly Icp times the phase error each cycle into the nominal filter,
    and the oscillator is linear at `kvco`, trimmed for 1.5 MHz. The MASH is left out, so
    the estimator sees only the loop's lag behind the triangle.
    """
    settings = modulator.SpreadSettings(start_count=start_count)
    total = 2 * np.asarray(modulator.commanded_ratios(12, 0, settings, cycles))
    network = loop.LoopFilter()
    current = loop.pump_current_for(1.5e6, kvco, 24, network)
    load = network.c3 + network.load
    step = REF_PERIOD / steps
    zero = node_a = tune = 0.0
    error, phase = initial_error, []
    for n in range(cycles):
        phase.append(error)
        pump = current * error / REF_PERIOD
        for _ in range(steps):
            through_zero = (node_a - zero) / network.r1
            through_pole = (node_a - tune) / network.r3
            zero += step * through_zero / network.c1
            node_a += step * (pump - through_zero - through_pole) / network.c2
            tune += step * through_pole / load
        oscillator = total[0] * 150e6 + kvco * tune
        error += REF_PERIOD * (total[n] * 150e6 / oscillator - 1)
    return np.asarray(phase), total


def vertices(total):
    slope = np.sign(np.diff(total))
    return np.nonzero(slope[1:] != slope[:-1])[0] + 1


def test_estimator_near_a_vertex_reads_the_loop_lag():
    phase, total = ideal_loop(3000, 0)
    assert list(vertices(total)) == [2400]
    readings = {after: measure.lock_error_ppm(phase[:2400 + after + 1], REF_PERIOD)
                for after in range(-64, 400)}
    # settled on the ramp, the estimator reads the commanded ratio
    assert abs(readings[-1]) < 0.2
    # windows that end 29 to 173 cycles after the vertex read 8 to 50 ppm
    lagging = [abs(readings[after]) for after in range(29, 174)]
    assert min(lagging) > 8
    assert 40 < max(lagging) < 50
    assert abs(readings[399]) < 0.5


def test_bench_windows_keep_every_vertex_out():
    # the modulator counts divider cycles from its reset, a few cycles before the loop closes
    cycles = 20 + bench.SETTLE_CYCLES + bench.WINDOW
    settings = bench.SPREAD
    total = np.asarray(modulator.commanded_ratios(12, 0, settings, cycles))
    assert len(vertices(total)) == 0
    assert np.all(np.diff(total) < 0) == settings.start_down
    # closing mid-ramp is half a vertex, and the settling window is far past it
    phase, _ = ideal_loop(bench.SETTLE_CYCLES + 2, settings.start_count)
    assert abs(measure.lock_error_ppm(phase, REF_PERIOD, bench.WINDOW)) < 0.3


def test_ideal_loop_after_the_settling_run_phase_step():
    # The zero at 0.33 MHz leaves a slow tail of the 0.5 ns closing error, which an ideal
    # loop still shows as 1.4 ppm in the settling run's last window.
    phase, _ = ideal_loop(bench.SETTLE_CYCLES + 2, bench.SPREAD.start_count, initial_error=0.5e-9)
    assert 1.0 < abs(measure.lock_error_ppm(phase, REF_PERIOD, bench.WINDOW)) < 2.0
