import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TUNE = [0.30, 0.45, 0.60, 0.75, 0.90]
ASSERTIONS = "\n".join(f"ASSERTION {name} checks 10 failures 0 first -1.000 ns"
                       for name in ("node_a_window", "ratio_range", "trim_held"))


def straight_parameters():
    """Band b at 0.60 V is 3.40 GHz + b * 10 MHz, 200 MHz/V, taps every 37.5 mV from 0.30 V."""
    freq = [[3.40e9 + b * 10e6 + 200e6 * (v - 0.60) for v in TUNE] for b in range(32)]
    return {"vco": {"tune_v": TUNE, "freq_hz": freq},
            "preset": {"taps_v": [0.30 + 0.0375 * k for k in range(17)]}}


def lock_case(target=3.603e9, spread=False):
    return bench.Case("lock_x", "lock", ["calibrated", "locked"], [], target, spread)


def lock_output(band, difference, checks=("calibrated", "locked")):
    lines = [f"RESULT lock_x band {band} trim 36 difference {difference} cal_done 1 cal_fail 0 at 1 us"]
    lines += [f"CHECK lock_x.{name} PASS " for name in checks]
    return "\n".join(lines + [ASSERTIONS])


# 32768 * 200 MHz/V * 0.30 V / (24 * 150 MHz)
KVCO_DIFFERENCE = 546


def test_a_clean_case_passes():
    verdicts = bench.judge_case(lock_case(), lock_output(20, KVCO_DIFFERENCE), straight_parameters())
    assert all(ok for ok, _ in verdicts.values()), verdicts
    assert {"band_nearest", "kvco_count", "model_assertions", "calibrated", "locked"} <= set(verdicts)


@pytest.mark.parametrize("band", [17, 23])
def test_a_band_three_away_fails_on_either_side(band):
    verdicts = bench.judge_case(lock_case(), lock_output(band, KVCO_DIFFERENCE), straight_parameters())
    assert not verdicts["band_nearest"][0]


def test_the_spread_centre_moves_the_nearest_band():
    # 3.609 GHz times 0.9975 is 3.600 GHz, band 20; without spread band 21 is nearer
    parameters = straight_parameters()
    assert bench.judge_case(lock_case(3.609e9, True), lock_output(20, KVCO_DIFFERENCE),
                            parameters)["band_nearest"][0]
    assert not bench.judge_case(lock_case(3.609e9, False), lock_output(20, KVCO_DIFFERENCE),
                                parameters)["band_nearest"][0]


@pytest.mark.parametrize("difference", [KVCO_DIFFERENCE // 2, KVCO_DIFFERENCE * 2, KVCO_DIFFERENCE + 5])
def test_a_wrong_count_difference_fails(difference):
    verdicts = bench.judge_case(lock_case(), lock_output(20, difference), straight_parameters())
    assert not verdicts["kvco_count"][0]


def test_a_missing_check_fails():
    verdicts = bench.judge_case(lock_case(), lock_output(20, KVCO_DIFFERENCE, ("calibrated",)),
                                straight_parameters())
    assert verdicts["locked"] == (False, "did not run")


def test_a_garbled_line_counts_as_missing():
    output = lock_output(20, KVCO_DIFFERENCE).replace("CHECK lock_x.locked PASS", "CHECK lock_x.locked PAS")
    assert not bench.judge_case(lock_case(), output, straight_parameters())["locked"][0]


def test_missing_calibration_and_assertion_lines_fail():
    output = "CHECK lock_x.calibrated PASS \nCHECK lock_x.locked PASS "
    verdicts = bench.judge_case(lock_case(), output, straight_parameters())
    assert not verdicts["band_nearest"][0] and not verdicts["kvco_count"][0]
    assert not verdicts["model_assertions"][0]


def test_a_failed_check_is_reported():
    output = lock_output(20, KVCO_DIFFERENCE).replace("CHECK lock_x.locked PASS", "CHECK lock_x.locked FAIL")
    assert not bench.judge_case(lock_case(), output, straight_parameters())["locked"][0]


def test_override_word_from_a_calibration():
    word = bench.calibration_override(lock_output(20, KVCO_DIFFERENCE))
    assert word == (1 << 24) | (36 << 16) | (1 << 8) | 20
    assert bench.calibration_override("RESULT lock_x band 20 trim 36 difference 0 cal_done 0 "
                                      "cal_fail 1 at 1 us") is None
