import re
import shutil

import pytest

from klavet import model

ROOT = model.ROOT
CASE = ROOT / "tests" / "cases" / "model_typical.json"
BENCH = ROOT / "tests" / "rtl" / "model_window_tb.sv"

REFERENCE, PRESCALE, RATIO = 150e6, 2, 12
TAP_LOW, TAP_CENTRE, TAP_HIGH = 4, 8, 12
KVCO_WINDOW, TRIM_CONSTANT = 32768, 19792


@pytest.fixture(scope="module")
def window_bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    workdir = tmp_path_factory.mktemp("window")
    parameters = model.load_parameters(CASE)
    params = workdir / "params.txt"
    params.write_text(model.model_text(parameters))
    sources = list(model.model_sources(with_logic=True)) + [BENCH]
    binary = model.compile_model(workdir, "model_window_tb", sources)
    return binary, params, override_for(parameters)


def override_for(parameters):
    """CAL_OVERRIDE word with the band nearest 3.60 GHz at the centre tap and the trim that the
    logic's gain count would give it."""
    taps = parameters["preset"]["taps_v"]
    tune, freq = parameters["vco"]["tune_v"], parameters["vco"]["freq_hz"]
    curves = [model.TuningCurve(tune, freq[band]) for band in range(len(freq))]
    target = PRESCALE * RATIO * REFERENCE
    band = min(range(len(curves)), key=lambda b: abs(float(curves[b].frequency(taps[TAP_CENTRE])) - target))
    gain = float(curves[band].frequency(taps[TAP_HIGH]) - curves[band].frequency(taps[TAP_LOW]))
    difference = round(KVCO_WINDOW * gain / (PRESCALE * RATIO * REFERENCE))
    trim = min(63, max(1, round(TRIM_CONSTANT / difference)))
    return (1 << 24) | (trim << 16) | (1 << 8) | band


def hold(window_bench, tmp_path, volts):
    binary, params, override = window_bench
    output, _ = model.run_model(binary, [f"params={params}", f"vtune={volts}", f"override={override:08x}"],
                                tmp_path)
    locked = re.search(r"^LOCKED (\S) irq (\S) vtune (\S+) after \d+ cycles$", output, re.M)
    held = re.search(r"^HELD \S+ irq_rose (\d) locked (\S) out_of_window (\S) state (\d+)$", output, re.M)
    assert locked and held, output[-2000:]
    assert locked.group(1) == "1" and locked.group(2) == "0", locked.group(0)
    return held


# The window's taps are 0.30 and 0.90 V. A threshold half a step up for the search would have
# moved the top one to 0.919 V, where 0.91 V passes.
@pytest.mark.parametrize("volts", [0.91, 0.29])
def test_vtune_outside_the_window_in_lock_raises_irq(window_bench, tmp_path, volts):
    held = hold(window_bench, tmp_path, volts)
    assert held.groups() == ("1", "0", "1", "7")


@pytest.mark.parametrize("volts", [0.89, 0.31])
def test_vtune_inside_the_window_keeps_lock(window_bench, tmp_path, volts):
    held = hold(window_bench, tmp_path, volts)
    assert held.groups() == ("0", "1", "0", "8")
