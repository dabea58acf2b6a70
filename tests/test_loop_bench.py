import numpy as np
import pytest

import loop as bench

PERIOD = bench.REF_PERIOD


def test_closing_times_put_the_reference_ahead_by_the_phase_error():
    edges = np.array([8.0e-9, 14.7e-9, 21.4e-9, 28.0e-9])
    pair, delay, release = bench.closing_times(edges, 0.5e-9, 15e-9)
    assert pair == pytest.approx(21.4e-9)
    midpoints = delay + 50e-12 + PERIOD * np.arange(10)
    assert np.min(np.abs(midpoints - (pair - 0.5e-9))) == pytest.approx(0, abs=1e-15)
    assert 0 <= delay < PERIOD
    assert pair - PERIOD < release < pair - 0.5e-9
    with pytest.raises(bench.BenchError):
        bench.closing_times(edges, 0.5e-9, 40e-9)


def test_period_ratios_follow_the_latency():
    ratios = [11, 14, 10, 13]
    assert list(bench.period_ratios(0, 4, ratios, 1)) == [12, 11, 14, 10]
    assert list(bench.period_ratios(2, 2, ratios, 2)) == [11, 14]
    assert list(bench.period_ratios(1, 3, ratios, 0)) == [14, 10, 13]


def test_fitted_table_is_the_prescaler_frequency_and_extends_linearly():
    control, frequency = bench.fitted_table([0.45, 0.6, 0.75], [3.56e9, 3.59e9, 3.63e9])
    volts = [float(v) for v in control.strip("[]").split()]
    hertz = [float(f) for f in frequency.strip("[]").split()]
    assert volts[0] == 0.0 and volts[-1] == pytest.approx(1.3)
    assert hertz[1:4] == pytest.approx([1.78e9, 1.795e9, 1.815e9])
    assert hertz[0] == pytest.approx(1.78e9 - 0.1e9 * 0.45)
    assert hertz[-1] == pytest.approx(1.815e9 + (0.02e9 / 0.15) * 0.55)


def test_static_levels_split_codes_into_bits():
    levels = bench.static_levels(band=17, trim=36, tap=8, pump_enable=1, preset_enable=0)
    assert [levels[f"k{k}"] for k in range(5)] == [1, 0, 0, 0, 1]
    assert [levels[f"t{k}"] for k in range(6)] == [0, 0, 1, 0, 0, 1]
    assert [levels[f"s{k}"] for k in range(5)] == [0, 0, 0, 1, 0]
    assert levels["cp_en"] == 1 and levels["pst_en"] == 0
    assert "xtie_k0 k0 vdd_logic 0 sg13g2_tiehi" in bench.ties(levels).splitlines()
    assert "xtie_k1 k1 vdd_logic 0 sg13g2_tielo" in bench.ties(levels).splitlines()


@pytest.mark.parametrize("line, fails", [
    ("Error: no such vector v(xcore.ref_clk)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("Error on line 4 or its substitute:", True),
    ("Warning: singular matrix:  check node n.x1", False),
    ("Note: Dynamic gmin stepping completed", False),
])
def test_failure_lines(line, fails):
    assert bool(bench.FAILURE.search(line)) == fails


def test_charges_follow_the_capacitor_voltages():
    time = np.linspace(0, 10 * PERIOD, 10001)
    ref = (np.arange(2, 8) + 0.5) * PERIOD
    step = np.where(time > 4.5 * PERIOD, 0.01, 0.0)
    wave = {"nz": 0.6 + step, "a": 0.6 + step, "vtune": 0.6 + step}
    charge, inside = bench.cycle_charges(time, wave, ref)
    assert inside.all()
    expected = np.where(np.abs(ref - 4.5 * PERIOD) < PERIOD / 2, 0.01 * (bench.C1 + bench.C2 + bench.C3 + bench.VTUNE_LOAD), 0)
    assert charge == pytest.approx(expected, abs=1e-18)


def test_charges_ignore_the_oscillator_ripple_on_vtune():
    time = np.linspace(0, 10 * PERIOD, 200001)
    ref = (np.arange(2, 8) + 0.5) * PERIOD
    ripple = 0.02 * np.sin(2 * np.pi * 3.6e9 * time)
    wave = {"nz": np.full_like(time, 0.6), "a": np.full_like(time, 0.6), "vtune": 0.6 + ripple}
    charge, inside = bench.cycle_charges(time, wave, ref)
    assert inside.all()
    assert np.max(np.abs(charge)) < 0.5e-15
