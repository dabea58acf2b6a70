import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from klavet import modulator

ROOT = Path(__file__).resolve().parents[1]


def rtl_ratios(tmp_path, cycles, start_count, start_down, frac=0, spread=1):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "tb.vvp"
    sources = [ROOT / "tests" / "rtl" / "modulator_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    parameters = {"CYCLES": cycles, "START_COUNT": start_count, "START_DOWN": start_down,
                  "FRAC": frac, "SPREAD_EN": spread}
    command = ["iverilog", "-g2012", "-s", "modulator_tb", "-o", str(binary)]
    command += [f"-Pmodulator_tb.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + [str(s) for s in sources], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True).stdout
    values = [int(v) for v in re.findall(r"^ratio (\d+)$", output, re.M)]
    assert len(values) == cycles, output[-500:]
    return values


@pytest.mark.parametrize("start_count, start_down", [(2390, 1), (10, 0), (1200, 1)])
def test_rtl_matches_cycle_model_across_a_vertex(tmp_path, start_count, start_down):
    settings = modulator.SpreadSettings(start_count=start_count, start_down=bool(start_down))
    expected = modulator.mash_ratios(12, 0, settings, 600)
    assert rtl_ratios(tmp_path, 600, start_count, start_down) == expected


def test_rtl_matches_cycle_model_with_a_fraction_and_no_spread(tmp_path):
    settings = modulator.SpreadSettings(enable=False)
    expected = modulator.mash_ratios(12, 5_000_001, settings, 400)
    assert rtl_ratios(tmp_path, 400, 0, 1, frac=5_000_001, spread=0) == expected


def test_mean_ratio_follows_the_command():
    settings = modulator.SpreadSettings(enable=False)
    ratios = modulator.mash_ratios(12, 1 << 22, settings, 20000)
    assert np.mean(ratios[2:]) == pytest.approx(12.25, abs=2e-4)
    assert min(ratios) >= 9 and max(ratios) <= 16


def test_spread_period_depth_and_range():
    settings = modulator.SpreadSettings(start_count=0, start_down=True)
    depths = modulator.spread_depths(settings, 9600)
    assert depths[0] == 0
    assert max(depths) == 2400 * 419
    assert depths[2400] == 2400 * 419 and depths[4800] == 0
    commanded = modulator.commanded_ratios(12, 0, settings, 4800)
    depth_pct = 100 * (12 - min(commanded)) / 12
    assert depth_pct == pytest.approx(0.4995, abs=1e-3)
    ratios = modulator.mash_ratios(12, 0, settings, 9600)
    assert min(ratios) >= 8 and max(ratios) <= 16
    assert np.mean(ratios[2:4802]) == pytest.approx(np.mean(commanded), abs=1e-3)
