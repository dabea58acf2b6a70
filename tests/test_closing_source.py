import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def events(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "closing.vvp"
    sources = [ROOT / "tests" / "rtl" / "closing_source_tb.sv", ROOT / "benches" / "cosim" / "closing_source.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "closing_source_tb", "-o", str(binary)]
                   + [str(s) for s in sources], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    return [(value, float(time)) for value, time in re.findall(r"^out (\S+) (\S+)$", output, re.M)]


def test_pump_enable_then_start_on_the_next_divider_edges(tmp_path):
    # divider edges at 3300 + 5900 k ps; the first at or after 12000 ps is 15100
    assert events(tmp_path) == [("01", 15100.0), ("11", 21000.0)]
