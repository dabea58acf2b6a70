import os
import subprocess
import sys

import numpy as np
import pytest

import drift as bench
from klavet import model

SCALE = bench.search_scale(150e6, 2)
COUNT_HZ = 1 / SCALE


def ladder(spacing=20e6, bottom=3.30e9):
    return lambda band: bottom + band * spacing


# SEARCH PATHS

def test_one_count_is_the_window_at_the_search_ratio():
    assert COUNT_HZ == pytest.approx(12 * 2 * 150e6 / 2048)


def test_search_path_and_band_of_a_clear_target():
    probed, chosen = bench.search_outcomes(ladder(), 3.566e9, SCALE)
    assert probed == {16, 8, 12, 14, 13}
    assert chosen == {13}


def test_search_picks_the_upper_band_when_it_is_nearer():
    probed, chosen = bench.search_outcomes(ladder(), 3.575e9, SCALE)
    assert chosen == {14}
    assert {13, 14} <= probed


def test_a_tie_goes_to_the_lower_band_without_a_margin():
    _, chosen = bench.search_outcomes(ladder(), 3.570e9, SCALE, margin=0)
    assert chosen == {13}


def test_a_near_tie_follows_both_bands():
    _, chosen = bench.search_outcomes(ladder(), 3.570e9 + 1e6, SCALE)
    assert chosen == {13, 14}


@pytest.mark.parametrize("margin, both", [(2.0, True), (1.0, False)])
def test_a_probe_three_megahertz_off_is_within_two_counts_only(margin, both):
    # Band 16 sits 3 MHz (1.7 counts) above the target, so both halves are searched with a
    # margin of two counts and only the lower half with one.
    probed, _ = bench.search_outcomes(ladder(), 3.617e9, SCALE, margin=margin)
    assert (24 in probed) == both
    assert 8 in probed


def test_a_target_below_every_band_fails():
    with pytest.raises(bench.BenchError):
        bench.search_outcomes(ladder(), 3.20e9, SCALE)


def test_a_target_above_every_band_fails():
    with pytest.raises(bench.BenchError):
        bench.search_outcomes(ladder(), 4.0e9, SCALE)


def test_search_agrees_with_the_logic_on_the_typical_curves(tmp_path):
    parameters = model.load_parameters(bench.PARAMETERS)
    frequencies = np.asarray(parameters["vco"]["freq_hz"])[:, bench.SEARCH_TAP]
    targets = (3.52e9, 3.60e9, 3.68e9)
    runner = model.Model(parameters, tmp_path)
    picked = model.search_bands(runner, [(target, True) for target in targets])
    for target, band in zip(targets, picked):
        _, chosen = bench.search_outcomes(lambda k: frequencies[k], target * bench.SPREAD_CENTRE, SCALE)
        assert band in chosen


# CURVES

def test_probe_is_the_start_of_the_tuning_run():
    points, windows, stop = bench.probe_schedule()
    whole_points, whole_windows, whole_stop = bench.model_bench.tuning_schedule()
    assert points == whole_points[:len(points)]
    assert windows == whole_windows[:bench.SEARCH_TAP + 1]
    assert stop == windows[-1][1] < whole_stop
    assert points[-1][1] == bench.TUNE_VOLTAGES[bench.SEARCH_TAP]


def test_kept_header_adds_the_save_and_keeps_the_rest(tmp_path):
    header = tmp_path / "header_m40.spice"
    header.write_text(".lib models mos_tt\n.temp -40\n")
    kept = bench.kept_header(header)
    assert kept != header and header.read_text() == ".lib models mos_tt\n.temp -40\n"
    assert kept.read_text().splitlines() == [".lib models mos_tt", ".temp -40", bench.KEPT]


def test_kept_header_saves_every_vector_the_runs_read():
    saved = set(bench.KEPT.split()[1:])
    assert saved == {f"v({net})" for net in ("tp", "tn", "vtune")}


def test_kept_header_fails_without_its_header(tmp_path):
    with pytest.raises(OSError):
        bench.kept_header(tmp_path / "header_p125.spice")


def test_standin_continues_the_last_slope():
    curve = bench.standin([3.50e9, 3.53e9, 3.57e9])
    assert curve[:3] == [3.50e9, 3.53e9, 3.57e9]
    assert curve[3] == pytest.approx(3.61e9)
    assert curve[4] == pytest.approx(3.65e9)


@pytest.mark.parametrize("levels", [[3.50e9, 3.53e9], [3.50e9, 3.57e9, 3.53e9], [3.50e9, np.nan, 3.57e9],
                                    [3.50e9, 3.53e9, 3.57e9, 3.60e9]])
def test_standin_refuses_a_garbled_probe(levels):
    with pytest.raises(bench.BenchError):
        bench.standin(levels)


def test_table_moves_unmeasured_bands_by_the_spacing():
    measured = {10: [3.40e9, 3.43e9, 3.46e9, 3.49e9, 3.52e9], 12: [3.44e9, 3.47e9, 3.50e9, 3.53e9, 3.56e9]}
    table = bench.curve_table(measured)
    assert table.shape == (32, 5)
    assert table[10] == pytest.approx(measured[10])
    assert table[11] == pytest.approx(np.asarray(measured[10]) + 20e6)
    assert table[0] == pytest.approx(np.asarray(measured[10]) - 200e6)
    assert table[31, 2] == pytest.approx(3.50e9 + 19 * 20e6)


@pytest.mark.parametrize("measured", [
    {10: [3.40e9, 3.43e9, 3.46e9, 3.49e9, 3.52e9]},
    {10: [3.44e9, 3.47e9, 3.50e9, 3.53e9, 3.56e9], 12: [3.40e9, 3.43e9, 3.46e9, 3.49e9, 3.52e9]},
    {10: [3.40e9, 3.43e9, 3.46e9, 3.49e9], 12: [3.44e9, 3.47e9, 3.50e9, 3.53e9, 3.56e9]},
    {10: [3.40e9, 3.43e9, np.nan, 3.49e9, 3.52e9], 12: [3.44e9, 3.47e9, 3.50e9, 3.53e9, 3.56e9]},
    {10: [3.40e9, 3.43e9, 3.42e9, 3.49e9, 3.52e9], 12: [3.44e9, 3.47e9, 3.50e9, 3.53e9, 3.56e9]},
])
def test_table_refuses_a_garbled_set(measured):
    with pytest.raises(bench.BenchError):
        bench.curve_table(measured)


# GAIN MEASUREMENT REPORT

def report(status="60261102", band="17", trim="38"):
    return {"status": status, "band": band, "trim": trim}


def test_trim_of_a_finished_measurement():
    assert bench.calibrated_trim(report(), 17) == 38


@pytest.mark.parametrize("entry", [None, report(status="60261106"), report(status="60261100"),
                                   report(band="16"), report(trim="0"), report(status="zz"),
                                   {"band": "17", "trim": "38"}])
def test_trim_refuses_a_missing_failed_or_garbled_report(entry):
    with pytest.raises(bench.BenchError):
        bench.calibrated_trim(entry, 17)


# WORST CASES

def case(node_low, node_high, floor, top, margin=55.0, extrapolations=0):
    return {"node_a_min": node_low, "node_a_max": node_high, "bandwidth_floor": floor,
            "bandwidth_top": top, "margin": margin, "extrapolations": extrapolations}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_is_picked_in_either_order(order):
    cases = [case(0.45, 0.70, 1.40e6, 1.46e6, 56.0, 0), case(0.41, 0.66, 1.52e6, 1.31e6, 54.5, 3)][::order]
    figures = bench.worst(cases)
    assert figures["node_a_low_v"] == 0.41
    assert figures["node_a_high_v"] == 0.70
    assert figures["bandwidth_low_mhz"] == pytest.approx(1.31)
    assert figures["bandwidth_high_mhz"] == pytest.approx(1.52)
    assert figures["phase_margin_low_deg"] == 54.5
    assert figures["extrapolations"] == 3


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_gain_and_centre_move_hot_against_cold():
    class Measured:
        def __init__(self, curves):
            self.curves = curves

    cold = {15: [3.50e9, 3.53e9, 3.56e9, 3.59e9, 3.62e9], 16: [3.52e9, 3.55e9, 3.58e9, 3.61e9, 3.64e9]}
    hot = {15: [3.50e9, 3.52e9, 3.55e9, 3.57e9, 3.60e9], 16: [3.52e9, 3.55e9, 3.58e9, 3.61e9, 3.63e9]}
    figures = bench.temperature_figures({"cold": Measured(cold), "hot": Measured(hot)})
    assert figures["gain_hot_over_cold_min"] == pytest.approx(5 / 6)
    assert figures["gain_hot_over_cold_max"] == pytest.approx(1.0)
    assert figures["centre_shift_min_mhz"] == pytest.approx(-10.0)
    assert figures["centre_shift_max_mhz"] == pytest.approx(0.0)
    with pytest.raises(bench.BenchError):
        bench.temperature_figures({"cold": Measured(cold), "hot": Measured({})})


def test_plan_adds_the_bands_that_a_small_move_would_pick():
    # The lowest spread centre (3.5112 GHz) lies 6 MHz above band 10 and the highest
    # (3.6708 GHz) 5.6 MHz above band 18, so a move of 5 MHz brings in bands 9 and 19.
    frequencies = [[3.3052e9 + band * 20e6] * 5 for band in range(32)]
    parameters = {"vco": {"tune_v": [0.30, 0.45, 0.60, 0.75, 0.90], "freq_hz": frequencies},
                  "reference_hz": 150e6, "prescale": 2}
    assert bench.plan(parameters, shift=0.0) == set(range(10, 19))
    assert bench.plan(parameters, shift=5e6) == set(range(9, 20))
    parameters["vco"]["tune_v"] = [0.30, 0.45, 0.65, 0.75, 0.90]
    with pytest.raises(bench.BenchError):
        bench.plan(parameters)


# MODEL RUNS

def test_split_calibration_matches_the_logic_own_on_equal_curves(tmp_path, monkeypatch):
    # With the same curves at both ends, the search alone, the calibration and the lock with
    # the codes loaded must give the codes and bandwidth of one whole calibration and lock.
    parameters = model.load_parameters(bench.PARAMETERS)
    monkeypatch.setattr(bench, "TARGETS", (3.60e9,))
    runner = model.Model(parameters, tmp_path)
    whole = model.locked_case(runner, 3.60e9, True)
    band = model.search_bands(runner, [(3.60e9, True)])
    (case,) = bench.drift_cases(runner, runner, band)
    assert (case["band"], case["trim"]) == (whole["band"], whole["trim"])
    assert case["bandwidth_floor"] == pytest.approx(whole["bandwidth"], rel=1e-9)
    assert case["node_a_min"] == pytest.approx(whole["node_a_min"], abs=1e-3)
    assert case["node_a_max"] == pytest.approx(whole["node_a_max"], abs=1e-3)


def test_the_bench_fails_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(bench.ROOT / "benches" / "drift.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "drift bench failed" in result.stderr
    assert " = " not in result.stdout


# MEASUREMENT ORDER

class FakeRuns:
    """Tuning runs of a ladder of bands without ngspice, counted by kind."""

    def __init__(self, monkeypatch, probe_offset=0.0):
        self.curves, self.probes = [], []
        self.probe_offset = probe_offset
        monkeypatch.setattr(bench.model_bench, "header_at", lambda corner, temperature: None)
        monkeypatch.setattr(bench, "kept_header", lambda header: header)
        monkeypatch.setattr(bench.model_bench, "tuning_curve", self.curve)
        monkeypatch.setattr(bench, "probe", self.probe)

    @staticmethod
    def levels(band):
        return [3.30e9 + band * 20e6 + (voltage - 0.60) * 200e6 for voltage in bench.TUNE_VOLTAGES]

    def curve(self, corner, kit, band, header, label):
        self.curves.append((label, band))
        return self.levels(band), 0.0

    def probe(self, corner, kit, band, header, label):
        self.probes.append((label, band))
        return [value + self.probe_offset for value in self.levels(band)[:bench.SEARCH_TAP + 1]]


def test_planned_bands_are_measured_whole_and_the_rest_probed(monkeypatch):
    runs = FakeRuns(monkeypatch)
    extreme = bench.Extreme(None, None, "cold", planned={13})
    assert extreme.frequency(13) == pytest.approx(3.56e9)
    assert extreme.frequency(16) == pytest.approx(3.62e9)
    assert extreme.frequency(16) == pytest.approx(3.62e9)
    assert runs.curves == [("_cold", 13)] and runs.probes == [("cold", 16)]
    assert extreme.curve(16)[bench.SEARCH_TAP] == pytest.approx(3.62e9)
    assert set(extreme.curves) == {13, 16}


def test_a_probe_that_disagrees_with_its_curve_stops_the_bench(monkeypatch):
    FakeRuns(monkeypatch, probe_offset=2e3)
    extreme = bench.Extreme(None, None, "hot", planned=set())
    extreme.frequency(16)
    with pytest.raises(bench.BenchError):
        extreme.curve(16)


def test_every_band_the_search_may_pick_gets_its_curve(monkeypatch):
    runs = FakeRuns(monkeypatch)
    parameters = {"vco": {"tune_v": list(bench.TUNE_VOLTAGES),
                          "freq_hz": [FakeRuns.levels(band) for band in range(32)]},
                  "reference_hz": 150e6, "prescale": 2}
    extremes = bench.measure_extremes(None, None, parameters)
    for extreme in extremes.values():
        assert extreme.candidates == bench.plan(parameters, shift=0.0)
        assert extreme.candidates <= set(extreme.curves)
        assert not set(extreme.probes) & set(extreme.curves)
    assert len(runs.curves) == len(set(runs.curves))
