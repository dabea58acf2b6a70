import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop as bench
from klavet import modulator

ROOT = Path(__file__).resolve().parents[1]


def divider_periods(tmp_path, edges):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "divider.vvp"
    sources = [ROOT / "tests" / "rtl" / "settle_divider_tb.sv",
               ROOT / "benches" / "cosim" / "settle_logic.sv",
               ROOT / "benches" / "cosim" / "loop_logic.sv",
               ROOT / "benches" / "cosim" / "closing_source.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "settle_divider_tb", "-o", str(binary),
               f"-Psettle_divider_tb.EDGES={edges}"]
    subprocess.run(command + [str(s) for s in sources], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True).stdout
    counts = [int(v) for v in re.findall(r"^edge (\d+)$", output, re.M)]
    assert len(counts) == edges, output[-500:]
    return np.diff(counts)


def test_behavioural_divider_has_the_transistor_latency(tmp_path):
    periods = divider_periods(tmp_path, 200)
    ratios = modulator.mash_ratios(bench.RATIO_INT, 0, bench.SPREAD, 200)
    expected = bench.period_ratios(0, len(periods), ratios, bench.MMD_LATENCY)
    assert list(periods) == list(expected)
    one_edge_late = bench.period_ratios(0, len(periods), ratios, bench.MMD_LATENCY - 1)
    assert list(periods) != list(one_edge_late)


# Oscillator cycles in divider periods 1 to 13 after the modulator's reset, counted from the
# tank crossings of the ten-cycle transistor run of the `loop` bench at typical (schematic,
# CI run of commit a6903d0). Period 0 is the divider's start-up and is not counted.
TRANSISTOR_COUNTS = [24, 24, 24, 22, 28, 22, 24, 22, 28, 20, 26, 24, 22]


def test_behavioural_divider_matches_the_transistor_count(tmp_path):
    periods = divider_periods(tmp_path, 20)
    counted = slice(1, 1 + len(TRANSISTOR_COUNTS))
    assert list(bench.PRESCALE * periods[counted]) == TRANSISTOR_COUNTS
    ratios = modulator.mash_ratios(bench.RATIO_INT, 0, bench.SPREAD, 20)
    one_edge = bench.period_ratios(0, len(periods), ratios, 1)
    assert list(bench.PRESCALE * one_edge[counted]) != TRANSISTOR_COUNTS
