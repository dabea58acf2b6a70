import importlib.util
import re
import shutil
import subprocess

import pytest

from klavet import model

ROOT = model.ROOT
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TAP_LOW, TAP_CENTRE, TAP_HIGH = 4, 8, 12
KVCO_WINDOW, TRIM_CONSTANT = 32768, 21755
TARGET = 3.6e9


@pytest.fixture(scope="module")
def window_bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    workdir = tmp_path_factory.mktemp("window")
    parameters = model.load_parameters(bench.PARAMETERS)
    params = workdir / "params.txt"
    params.write_text(model.model_text(parameters))
    return bench.compile_bench(workdir), params, override_for(parameters)


def override_for(parameters):
    """CAL_OVERRIDE word with the band nearest 3.60 GHz at the centre tap and the trim that the
    logic's gain count would give it."""
    taps = parameters["preset"]["taps_v"]
    curves = bench.band_curves(parameters)
    band = min(range(len(curves)), key=lambda b: abs(float(curves[b].frequency(taps[TAP_CENTRE])) - TARGET))
    gain = float(curves[band].frequency(taps[TAP_HIGH]) - curves[band].frequency(taps[TAP_LOW]))
    difference = round(KVCO_WINDOW * gain / (bench.PRESCALE * bench.CAL_RATIO * bench.REF_FREQUENCY))
    trim = min(63, max(1, round(TRIM_CONSTANT / difference)))
    return (1 << 24) | (trim << 16) | (1 << 8) | band


def hold(window_bench, volts):
    binary, params, override = window_bench
    command = ["vvp", "-n", str(binary), f"+params={params}", "+case=window", f"+vtune={volts}",
               f"+ratio={12 << 24:08x}", f"+override={override:08x}"]
    output = subprocess.run(command, capture_output=True, text=True, timeout=600).stdout
    locked = re.search(r"^CHECK window\.locked_first (PASS|FAIL)", output, re.M)
    held = re.search(r"^WINDOW held \S+ irq_rose (\d) locked (\S) out_of_window (\d) state (\d+)$",
                     output, re.M)
    assert locked and held, output[-2000:]
    assert locked.group(1) == "PASS", output[-2000:]
    model.check_assertions(output)
    return held.groups()


# The window's taps are 0.30 and 0.90 V. A threshold half a step up for the search would have
# moved the top one to 0.919 V, where 0.91 V passes.
@pytest.mark.parametrize("volts", [0.91, 0.29])
def test_vtune_outside_the_window_in_lock_raises_irq(window_bench, volts):
    assert hold(window_bench, volts) == ("1", "0", "1", "7")


@pytest.mark.parametrize("volts", [0.89, 0.31])
def test_vtune_inside_the_window_keeps_lock(window_bench, volts):
    assert hold(window_bench, volts) == ("0", "1", "0", "8")
