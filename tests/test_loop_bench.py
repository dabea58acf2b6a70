import types

import numpy as np
import pytest

import loop as bench
from klavet import measure, modulator

PERIOD = bench.REF_PERIOD


def test_closing_lead_puts_the_reference_midpoint_after_the_divider():
    assert bench.closing_lead(-1.7e-9) == pytest.approx(1.537e-9)
    assert bench.closing_lead(-0.5e-9) == pytest.approx(0.337e-9)
    # the divider reaches the detector after the start output
    assert bench.closing_lead(-1.7e-9, -0.084e-9) == pytest.approx(1.621e-9)
    # where the cosim sees the divider edge, its start output follows by the cosim delay
    assert bench.closing_lead(-1.7e-9, 1e-9) == pytest.approx(0.537e-9)
    with pytest.raises(bench.BenchError):
        bench.closing_lead(0.1e-9)
    with pytest.raises(bench.BenchError):
        bench.closing_lead(-0.15e-9)
    with pytest.raises(bench.BenchError):
        bench.closing_lead(-1.1e-9, 1e-9)


def test_closing_stop_covers_the_run():
    stop = bench.closing_stop(12e-9, -1.8e-9, 10)
    latest_pair = 12e-9 + 2 * bench.LONGEST_DIVIDER_PERIOD
    assert stop > latest_pair + 1.8e-9 + 10 * PERIOD
    assert stop < latest_pair + 1.8e-9 + 11 * PERIOD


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
    charge, inside = bench.cycle_charges(time, wave, ref, 0.44e-12)
    assert inside.all()
    expected = np.where(np.abs(ref - 4.5 * PERIOD) < PERIOD / 2, 0.01 * (bench.C1 + bench.C2 + bench.C3 + 0.44e-12), 0)
    assert charge == pytest.approx(expected, abs=1e-18)


def test_charges_ignore_the_oscillator_ripple_on_vtune():
    time = np.linspace(0, 10 * PERIOD, 200001)
    ref = (np.arange(2, 8) + 0.5) * PERIOD
    ripple = 0.02 * np.sin(2 * np.pi * 3.6e9 * time)
    wave = {"nz": np.full_like(time, 0.6), "a": np.full_like(time, 0.6), "vtune": 0.6 + ripple}
    charge, inside = bench.cycle_charges(time, wave, ref, 0.44e-12)
    assert inside.all()
    assert np.max(np.abs(charge)) < 0.5e-15


def test_pump_table_takes_the_bleed_off_both_sides():
    lines = []
    for code in range(1, 64):
        up, down, bleed = 2.8e-6 * code, 2.7e-6 * code, 0.7e-6 * code
        # vout sinks what the pump sources into node A
        lines += [f"up_{code} = {up + bleed:.6e}", f"dn_{code} = {bleed - down:.6e}",
                  f"idle_{code} = {bleed:.6e}"]
    up, down, bleed = bench.pump_table("\n".join(lines), [1, 33])
    assert up[33] == pytest.approx(2.8e-6 * 33)
    assert down[33] == pytest.approx(2.7e-6 * 33)
    assert bleed[33] == pytest.approx(0.7e-6 * 33)
    assert down[1] == pytest.approx(2.7e-6)
    with pytest.raises(bench.BenchError):
        bench.pump_table("\n".join(lines[:-1]), [63])
    with pytest.raises(bench.BenchError):
        bench.pump_table("\n".join(lines).replace("dn_7 = -", "dn_7 = "), [7])
    with pytest.raises(bench.BenchError):
        bench.pump_table("\n".join(lines).replace("up_33 = 1", "up_33 = x1"), [33])


def test_lock_voltage_refuses_to_extrapolate():
    frequencies, voltages = np.array([3.55e9, 3.59e9, 3.62e9]), np.array([0.45, 0.6, 0.75])
    assert bench.lock_voltage(3.59e9, frequencies, voltages) == pytest.approx(0.6)
    assert bench.lock_voltage(3.605e9, frequencies, voltages) == pytest.approx(0.675)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.63e9, frequencies, voltages)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.54e9, frequencies, voltages)


def synthetic_run(error_ppm, edges=220, lead=1.0e-9, latency=bench.MMD_LATENCY):
    """Waveforms of a loop whose oscillator follows the commanded ratio at a known error.

    The divider realises the MASH sequence with `latency`, the ratio bits change 1.2 ns
    after each divider edge, and the reference is a fixed 150 MHz clock.
    """
    ratios = modulator.mash_ratios(bench.RATIO_INT, 0, bench.SPREAD, edges)
    commanded = modulator.commanded_ratios(bench.RATIO_INT, 0, bench.SPREAD, edges)
    realised = bench.period_ratios(0, edges - 1, ratios, latency)
    wanted = np.asarray([commanded[max(i - latency - 2, 0)] for i in range(edges - 1)])
    periods = realised * PERIOD / (wanted * (1 + error_ppm * 1e-6))
    div = 5e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    ref = div[10] + lead + PERIOD * np.arange(edges - 20)

    time = np.arange(0, div[-1] + 2e-9, 5e-12)
    ramp = 20e-12

    def clock(rising):
        points_t, points_v = [0.0], [0.0]
        for edge in rising:
            points_t += [edge - ramp / 2, edge + ramp / 2, edge + 2e-9, edge + 2e-9 + ramp]
            points_v += [0.0, 1.2, 1.2, 0.0]
        return np.interp(time, points_t, points_v)

    wave = {"ref": clock(ref), "div": clock(div)}
    for k in range(5):
        level = np.zeros_like(time)
        for j, edge in enumerate(div):
            level[time >= edge + 1.2e-9] = 1.2 * ((ratios[j] >> k) & 1)
        wave[f"r{k}"] = level
    for net in ("nz", "a", "vtune"):
        wave[net] = np.full_like(time, 0.6)
    return time, wave


@pytest.mark.parametrize("error_ppm", [15.0, -15.0, 0.0])
def test_settle_figures_recover_a_known_error_from_waveforms(tmp_path, error_ppm):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2)
    time, wave = synthetic_run(error_ppm)
    figures = bench.settle_figures(corner, time, wave, load=0.44e-12, estimate=-1.0e-9, sources=("ref", "div"))
    assert figures["lock_error_signed_ppm"] == pytest.approx(error_ppm, abs=0.5)
    own = figures["static_offset_ns"]
    assert -2.5 < own < -0.5
    assert figures["initial_phase_error_ns"] == pytest.approx(-1.0 - own, abs=1e-3)
    assert (tmp_path / "phase.csv").is_file()


def test_settle_figures_catch_a_wrong_latency(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2)
    time, wave = synthetic_run(0.0, latency=bench.MMD_LATENCY - 1)
    figures = bench.settle_figures(corner, time, wave, load=0.44e-12, estimate=-1.0e-9, sources=("ref", "div"))
    assert abs(figures["lock_error_signed_ppm"]) > 20


def test_settle_figures_refuse_ratio_bits_that_differ_from_the_modulator(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2)
    time, wave = synthetic_run(0.0)
    wave["r0"] = 1.2 - wave["r0"]
    with pytest.raises(bench.BenchError):
        bench.settle_figures(corner, time, wave, load=0.44e-12, estimate=-1.0e-9, sources=("ref", "div"))


def synthetic_transistor_run(latency=bench.MMD_LATENCY, edges=16, lead=1.0e-9):
    """Waveforms of the ten-cycle run: a 3.6 GHz tank, a divider that counts it with
    `latency`, ratio bits 1.2 ns after each divider edge and a fixed reference."""
    oscillator = 1 / 3.6e9
    ratios = modulator.mash_ratios(bench.RATIO_INT, 0, bench.SPREAD, edges)
    realised = bench.period_ratios(0, edges - 1, ratios, latency)
    first = 6e-9
    div = first + oscillator * np.concatenate(([0], np.cumsum(bench.PRESCALE * realised)))
    ref = div[3] + lead + PERIOD * np.arange(10)
    time = np.arange(0, div[-1] + 1e-9, 2e-12)
    ramp = 20e-12

    def clock(rising):
        points_t, points_v = [0.0], [0.0]
        for edge in rising:
            points_t += [edge - ramp / 2, edge + ramp / 2, edge + 2e-9, edge + 2e-9 + ramp]
            points_v += [0.0, 1.2, 1.2, 0.0]
        return np.interp(time, points_t, points_v)

    # the divider edge follows its tank edge by 20 ps
    tank = 0.3 * np.sin(2 * np.pi * (time - first + 20e-12) / oscillator)
    wave = {"ref": clock(ref), "div": clock(div), "tp": 1.2 + tank / 2, "tn": 1.2 - tank / 2,
            "i_vdd": np.full_like(time, -10e-3), "i_osc": np.full_like(time, -4e-3)}
    for k in range(5):
        level = np.zeros_like(time)
        for j, edge in enumerate(div):
            level[time >= edge + 1.2e-9] = 1.2 * ((ratios[j] >> k) & 1)
        wave[f"r{k}"] = level
    for net in ("nz", "a", "vtune"):
        wave[net] = np.full_like(time, 0.6)
    return time, wave


def test_transistor_figures_count_the_divider_against_the_latency(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, vdd_osc=1.5)
    time, wave = synthetic_transistor_run()
    figures = bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.0e-9)
    assert figures["count_errors"] == 0
    assert figures["counted_periods"] == 9
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 1.5 * 4, rel=1e-6)
    assert figures["transistor_initial_phase_error_ns"] == pytest.approx(0.0, abs=1e-3)
    late = bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.3e-9)
    assert late["transistor_initial_phase_error_ns"] == pytest.approx(0.3, abs=1e-3)

    time, wave = synthetic_transistor_run(latency=bench.MMD_LATENCY - 1)
    figures = bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.0e-9)
    assert figures["count_errors"] >= 5


def test_transistor_figures_refuse_a_missing_tank(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, vdd_osc=1.5)
    time, wave = synthetic_transistor_run()
    wave["tp"] = wave["tn"].copy()
    with pytest.raises(measure.MeasurementError):
        bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.0e-9)


def test_vtune_load_is_read_once_from_the_log():
    assert bench.load_from_log("Note: ok\nvtune_load = 4.476498e-13\n") == pytest.approx(0.4476498e-12)
    for log in ("vtune_load = garbled\n", "no load here\n", "vtune_load = 4e-13\nvtune_load = 4e-13\n",
                "vtune_load = 4e-11\n", "vtune_load = -4e-13\n"):
        with pytest.raises(bench.BenchError):
            bench.load_from_log(log)


def test_lock_voltage_refuses_a_curve_that_does_not_rise():
    voltages = np.array([0.45, 0.6, 0.75])
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.58e9, np.array([3.55e9, 3.62e9, 3.59e9]), voltages)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.58e9, np.array([3.55e9, 3.59e9]), voltages)


def test_tuning_span_stays_on_the_measured_curve():
    voltages = np.array([0.4516, 0.6069, 0.7602])
    assert bench.tuning_span(np.array([0.58, 0.57, 0.59]), voltages) == (0.57, 0.59)
    with pytest.raises(bench.BenchError):
        bench.tuning_span(np.array([0.58, 0.77]), voltages)
    with pytest.raises(bench.BenchError):
        bench.tuning_span(np.array([0.44, 0.58]), voltages)


def test_ratio_bits_are_read_mid_period():
    time = np.arange(0, 30e-9, 5e-12)
    div = np.array([2e-9, 8e-9, 14e-9, 20e-9, 26e-9])
    written = [12, 9, 15, 10]
    wave = {}
    for k in range(5):
        level = np.zeros_like(time)
        for edge, value in zip(div, written):
            level[time >= edge + 1.4e-9] = 1.2 * ((value >> k) & 1)
        wave[f"r{k}"] = level
    assert list(bench.realised_ratios(time, wave, div, 0.6)) == written
    # bits that settle after mid-period are read as the previous value
    late = {net: np.interp(time - 2.0e-9, time, values, left=0.0) for net, values in wave.items()}
    assert list(bench.realised_ratios(time, late, div, 0.6)) != written


def test_band_search_counts_the_oscillator_at_the_centre_tap(monkeypatch):
    measured = []

    def frequency(corner, kit, band, tap):
        measured.append((band, tap))
        return 3.4e9 + band * 11.5e6

    monkeypatch.setattr(bench, "oscillator_frequency", frequency)
    band, counts = bench.band_search(None, None, bench.RATIO_INT)
    # the spread centre, 3.591 GHz, lies 0.6 of a band above band 16
    assert band == 17
    assert counts[17] == 2045 and counts[16] == 2038
    assert [tap for _, tap in measured] == [8] * len(measured)
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, kit, band, tap: 3.3e9 + band * 5e6)
    with pytest.raises(bench.BenchError):
        bench.band_search(None, None, bench.RATIO_INT)


def test_nodeset_lines_from_a_printed_operating_point():
    nodes = "\n".join(f"xanalog.xcore.node{k} = {0.01 * k:.6e}" for k in range(120))
    internal = "n.xbias.xm0.nsg13_lv_pmos#gp = 7.6e-01\nvdd#branch = -1.4e-03\n"
    lines = bench.nodeset_lines(nodes + "\n" + internal).splitlines()
    assert lines[0] == ".nodeset"
    assert len(lines) == 121
    assert lines[5] == "+ v(xanalog.xcore.node4)=0.04"
    assert not any("#" in line or "n.xbias" in line for line in lines)
    with pytest.raises(bench.BenchError):
        bench.nodeset_lines("error: no convergence\n" + internal)
