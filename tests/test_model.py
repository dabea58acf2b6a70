import json
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from klavet import loop, model, modulator

ROOT = model.ROOT
CASE = ROOT / "tests" / "cases" / "model_handmade.json"
BENCHES = ROOT / "tests" / "model"


@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(CASE)


def run_bench(tmp_path, top, text, plusargs=(), with_analog=False):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    sources = [ROOT / "model" / "model_parameters.sv", ROOT / "model" / "model_filter.sv",
               ROOT / "model" / "model_oscillator.sv", ROOT / "model" / "model_pfd.sv",
               ROOT / "model" / "model_pump.sv", ROOT / "model" / "model_assertions.sv",
               BENCHES / f"{top}.sv"]
    if with_analog:
        sources += [ROOT / "model" / name for name in
                    ("model_divider.sv", "model_preset.sv", "model_analog.sv")]
    binary = model.compile_model(tmp_path, top, sources)
    params = tmp_path / "params.txt"
    params.write_text(text)
    output, _ = model.run_model(binary, [f"params={params}", *plusargs], tmp_path,
                                expect_assertions=False)
    return output


# FILTER
def closed_form_vtune(network, current, start_v, times):
    """vtune after a current step into the network at rest, from its impedance by partial
    fractions: V(s) = I (1 + s R1 C1) / (s^2 Q(s))."""
    r1, c1, c2 = network["r1_ohm"], network["c1_f"], network["c2_f"]
    r3, c_out = network["r3_ohm"], network["c3_f"] + network["load_f"]
    q = np.array([c2 * r1 * c1 * r3 * c_out,
                  c2 * (r3 * c_out + r1 * c1) + c1 * r3 * c_out + c_out * r1 * c1,
                  c1 + c2 + c_out])
    dq = np.polyder(q)
    poles = np.roots(q)
    q0, dq0 = q[-1], dq[-1]
    ramp = current / q0
    constant = current * (r1 * c1 * q0 - dq0) / q0**2
    times = np.asarray(times)
    value = start_v + ramp * times + constant
    for pole in poles:
        residue = current * (1 + pole * r1 * c1) / (pole**2 * np.polyval(dq, pole))
        value = value + np.real(residue * np.exp(pole * times))
    return value


def test_filter_step_matches_the_closed_form(tmp_path, parameters):
    output = run_bench(tmp_path, "filter_tb", model.model_text(parameters))
    rows = np.array([[float(x) for x in line.split()[1:]]
                     for line in output.splitlines() if line.startswith("STEP")])
    assert len(rows) == 7
    expected = closed_form_vtune(parameters["filter"], 50e-6, 0.5, rows[:, 0] * 1e-9)
    assert np.max(np.abs(rows[:, 1] - expected)) < 1e-7
    network = parameters["filter"]
    total = network["c1_f"] + network["c2_f"] + network["c3_f"] + network["load_f"]
    slope = (rows[-1, 1] - rows[-2, 1]) / ((rows[-1, 0] - rows[-2, 0]) * 1e-9)
    assert slope == pytest.approx(50e-6 / total, rel=0.02)


def test_filter_modes_are_the_network_poles(parameters):
    values, _, _ = model.network_modes(parameters["filter"], model.PUMPING)
    poles = sorted(-values[values != 0] * 1e9 / (2 * np.pi))
    assert poles[0] == pytest.approx(5.7e6, rel=0.02)
    assert poles[1] == pytest.approx(54e6, rel=0.02)


# PUMP MEMORY AND GATE NETWORK
def with_entries(parameters, pump=None, vco=None):
    changed = json.loads(json.dumps(parameters))
    changed["pump"].update(pump or {})
    changed["vco"].update(vco or {})
    return changed


def rk4(matrix, state, step, count):
    """States of dx/dt = matrix x at every step, by the classical Runge-Kutta rule."""
    states = []
    for _ in range(count):
        k1 = matrix @ state
        k2 = matrix @ (state + 0.5 * step * k1)
        k3 = matrix @ (state + 0.5 * step * k2)
        k4 = matrix @ (state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        states.append(state)
    return np.array(states)


@pytest.mark.parametrize("conductance", [4e-6, -4e-6])
def test_memory_current_after_a_step_of_node_a_carries_the_known_charge(tmp_path, parameters, conductance):
    time = 150e-9
    changed = with_entries(parameters, pump={"memory_conductance_s": conductance, "memory_time_s": time})
    output = run_bench(tmp_path, "states_tb", model.model_text(changed))
    held = np.array([[float(x) for x in line.split()[1:]] for line in output.splitlines()
                     if line.startswith("HELD")])
    after, current = held[:, 0] * 1e-9, held[:, 1]
    assert current == pytest.approx(conductance * 0.1 * np.exp(-after / time), rel=1e-6, abs=1e-15)
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(after)) + current[0] * after[0]
    tail = conductance * 0.1 * time * np.exp(-after[-1] / time)
    assert charge + tail == pytest.approx(conductance * 0.1 * time, rel=1e-4)


@pytest.mark.parametrize("conductance", [6e-6, -6e-6])
def test_free_network_with_memory_follows_the_state_equations(tmp_path, parameters, conductance):
    changed = with_entries(parameters, pump={"memory_conductance_s": conductance, "memory_time_s": 120e-9})
    output = run_bench(tmp_path, "states_tb", model.model_text(changed))
    free = np.array([[float(x) for x in line.split()[1:]] for line in output.splitlines()
                     if line.startswith("FREE")])
    matrix = model.network_matrix(changed["filter"], model.PUMPING, (conductance, 120e-9))
    start = np.full(5, 0.6)
    start[1] += 20e-15 / changed["filter"]["c2_f"]
    states = rk4(matrix, start, 5e-12, 1000 * 100)[999::1000]
    assert free[:, 1] == pytest.approx(states[:, 1], abs=2e-9)
    assert free[:, 2] == pytest.approx(states[:, 2], abs=2e-9)
    plain = rk4(model.network_matrix(changed["filter"], model.PUMPING), start, 5e-12, 1000 * 100)[999::1000]
    assert np.max(np.abs(plain[:, 1] - states[:, 1])) > 1e-5


@pytest.mark.parametrize("zero_hz", [None, 80e6])
def test_gate_network_step_response(tmp_path, parameters, zero_hz):
    pole = 35e6
    changed = with_entries(parameters, vco={"gate_pole_hz": pole, "gate_zero_hz": zero_hz})
    output = run_bench(tmp_path, "states_tb", flat_band_text(changed, 3.6e9, slope=0.2e9))
    rows = np.array([[float(x) for x in line.split()[1:]] for line in output.splitlines()
                     if line.startswith("GATE")])
    after = rows[:, 0] * 1e-9
    network = changed["filter"]
    slow = network["r3_ohm"] * (network["c3_f"] + network["load_f"])
    fast = 1 / (2 * np.pi * pole)
    vtune = 0.5 + 0.1 * (1 - np.exp(-after / slow))
    state = 0.5 + 0.1 * (1 - (slow * np.exp(-after / slow) - fast * np.exp(-after / fast)) / (slow - fast))
    direct = 0.0 if zero_hz is None else pole / zero_hz
    effective = direct * vtune + (1 - direct) * state
    assert rows[:, 1] == pytest.approx(vtune, abs=1e-9)
    assert rows[:, 2] == pytest.approx(effective, abs=1e-9)
    assert rows[:, 3] * 1e9 == pytest.approx(3.6e9 + 0.2e9 * (effective - 0.6), rel=1e-12)
    assert np.max(np.abs(effective - vtune)) > 5e-3


def test_absent_memory_and_gate_leave_the_model_as_before(parameters):
    plain = model.model_text(parameters)
    zeros = with_entries(parameters, pump={"memory_conductance_s": 0.0, "memory_time_s": 0.0})
    assert model.model_text(zeros) == plain
    assert "gate_direct 1.0" in plain and "memory_conductance_s 0.0" in plain


@pytest.mark.parametrize("pump, vco", [({"memory_time_s": -1e-7, "memory_conductance_s": 1e-6}, {}),
                                       ({"memory_conductance_s": "much"}, {}),
                                       ({}, {"gate_zero_hz": 80e6}),
                                       ({}, {"gate_pole_hz": -35e6}),
                                       ({}, {"gate_pole_hz": 35e6, "gate_zero_hz": 0.0})])
def test_garbled_memory_or_gate_entries_fail(parameters, pump, vco):
    with pytest.raises(model.ModelError):
        model.check_parameters(with_entries(parameters, pump=pump, vco=vco))


def test_gate_pole_costs_its_phase_in_the_margin(parameters):
    plain = model.loop_point(parameters, 14, 34, 3.6e9)
    gated = model.loop_point(with_entries(parameters, vco={"gate_pole_hz": 35e6}), 14, 34, 3.6e9)
    lag = np.degrees(np.arctan(plain["bandwidth"] / 35e6))
    assert plain["margin"] - gated["margin"] == pytest.approx(lag, rel=0.05)
    assert gated["bandwidth"] == pytest.approx(plain["bandwidth"], rel=0.01)


# PUMP
def pump_text(parameters):
    changed = json.loads(json.dumps(parameters))
    changed["pump"]["up_a"] = [3.0e-6 * c for c in range(64)]
    changed["pump"]["down_a"] = [2.6e-6 * c for c in range(64)]
    changed["pump"]["switching_charge_c"] = 9e-15
    return changed, model.model_text(changed)


def charge_law(pump, period, lead, code=40):
    """Charge into node A over one reference period at a fixed lead, divider early positive."""
    up, down, bleed = pump["up_a"][code], pump["down_a"][code], pump["bleed_a"][code]
    overlap, fraction = pump["reset_overlap_s"], pump["slope_fraction"]
    switching = pump["switching_charge_c"] * code / pump["code_measured"]
    if lead > 0:
        return bleed * period + up * overlap - down * (overlap + fraction * lead) + switching
    return bleed * period + up * (overlap - fraction * lead) - down * overlap + switching


@pytest.mark.parametrize("lead", [1.2e-9, 2.05e-9, -0.8e-9])
def test_pump_charge_per_cycle_at_a_fixed_lead_is_the_charge_law(tmp_path, parameters, lead):
    changed, text = pump_text(parameters)
    output = run_bench(tmp_path, "pump_tb", text, [f"lead_ns={lead * 1e9}", "cycles=12"])
    cycles = [line.split() for line in output.splitlines() if line.startswith("CYCLE")]
    assert len(cycles) == 12
    expected = charge_law(changed["pump"], 1 / changed["reference_hz"], lead)
    for index, (_, number, charge, kicks) in enumerate(cycles):
        assert int(number) == index
        assert int(kicks) == index + 1
        assert float(charge) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("order", ["", "down_first"])
def test_switching_kick_follows_the_reset_in_either_order(tmp_path, parameters, order):
    changed, text = pump_text(parameters)
    output = run_bench(tmp_path, "pump_order_tb", text, [order] if order else [])
    kicks, kick = re.search(r"KICKS (\d+) (\S+)", output).groups()
    assert int(kicks) == 5
    assert float(kick) == pytest.approx(9e-15 * 40 / changed["pump"]["code_measured"], rel=1e-9)


# OSCILLATOR
def flat_band_text(parameters, frequency, slope=0.0):
    """Model text whose band 0 runs at `frequency` at 0.6 V with `slope` in Hz/V."""
    lines = model.model_text(parameters).splitlines()
    volts = parameters["vco"]["tune_v"]
    band = " ".join(["band 0"] + [repr((frequency + slope * (v - 0.6)) / 1e9) for v in volts]
                    + [repr(slope / 1e9)] * len(volts))
    return "\n".join(band if line.startswith("band 0 ") else line for line in lines) + "\n"


def test_edge_of_a_constant_frequency(tmp_path, parameters):
    output = run_bench(tmp_path, "oscillator_tb", flat_band_text(parameters, 3.6e9))
    edge = float(re.search(r"EDGE (\S+)", output).group(1))
    assert edge == pytest.approx(1000 / 3.6, abs=1e-6)


def test_edge_with_vtune_ramping(tmp_path, parameters):
    current = 40e-6
    output = run_bench(tmp_path, "oscillator_tb", model.model_text(parameters),
                       [f"current={current}"])
    edge = float(re.search(r"EDGE (\S+)", output).group(1)) * 1e-9
    times = np.linspace(0, 400e-9, 400001)
    vtune = closed_form_vtune(parameters["filter"], current, 0.6, times)
    frequency = 3.30e9 + 215e6 * (vtune - 0.30)
    cycles = np.concatenate(([0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(times))))
    expected = np.interp(1000.0, cycles, times)
    assert edge == pytest.approx(expected, abs=2e-15)
    assert abs(edge - 1000 / frequency[0]) > 1e-12


# DIVIDER
def test_divider_latency_on_a_ratio_sequence(tmp_path, parameters):
    output = run_bench(tmp_path, "divider_tb", flat_band_text(parameters, 3.6e9), with_analog=True)
    edges = np.array([float(line.split()[1]) for line in output.splitlines()
                      if line.startswith("DIV")]) * 1e-9
    written = [12, 9, 16, 11, 13, 8, 15, 10, 14, 12, 9, 16]
    ratios = np.diff(edges) * 3.6e9 / 2
    # bits written after edge m set the period from edge m + 2
    for m in range(len(ratios) - 2):
        assert ratios[m + 2] == pytest.approx(written[m % 12], abs=1e-4)


# ASSERTIONS
def test_node_a_assertion_fires_outside_its_window(tmp_path):
    output = run_bench(tmp_path, "assertion_tb", "", ["node_a=0.95"])
    with pytest.raises(model.ModelError, match="node_a_window failed 2 of 2"):
        model.check_assertions(output)
    output = run_bench(tmp_path, "assertion_tb", "", ["node_a=0.6"])
    assert model.check_assertions(output)["node_a_window"][:2] == (2, 0)


def test_missing_assertion_counts_fail():
    with pytest.raises(model.ModelError, match="no count"):
        model.check_assertions("ASSERTION ratio_range checks 3 failures 0 first -1.000 ns\n")


# PARAMETER FILE
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("change", ["garbled", "no_pump", "short_band", "falling_band", "nan"])
def test_garbled_parameter_file_fails(tmp_path, parameters, change):
    path = tmp_path / "bad.json"
    data = json.loads(json.dumps(parameters))
    if change == "garbled":
        path.write_text(CASE.read_text()[:500])
    else:
        if change == "no_pump":
            del data["pump"]
        elif change == "short_band":
            data["vco"]["freq_hz"][3] = data["vco"]["freq_hz"][3][:-1]
        elif change == "falling_band":
            data["vco"]["freq_hz"][7][2] = data["vco"]["freq_hz"][7][1] - 1e6
        else:
            data["pump"]["down_a"][5] = float("nan")
        path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_garbled_model_text_stops_the_run(tmp_path, parameters):
    text = model.model_text(parameters).replace("slope_fraction", "slope_fractoin")
    with pytest.raises(model.ModelError, match="unknown key"):
        run_bench(tmp_path, "filter_tb", text)
    text = model.model_text(parameters).replace("\nend\n", "\n")
    with pytest.raises(model.ModelError, match="end line"):
        run_bench(tmp_path, "filter_tb", text)


# TUNING CURVE
def test_tuning_curve_is_exact_on_a_straight_band():
    curve = model.TuningCurve([0.3, 0.45, 0.6, 0.75, 0.9], [3.3e9 + 215e6 * v for v in (0, .15, .3, .45, .6)])
    assert curve.frequency(0.52) == pytest.approx(3.3e9 + 215e6 * 0.22, rel=1e-12)
    assert curve.gain(0.52) == pytest.approx(215e6, rel=1e-9)


def test_tuning_curve_stays_monotone_and_keeps_local_gain():
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    freq = [3.50e9, 3.52e9, 3.56e9, 3.59e9, 3.60e9]
    curve = model.TuningCurve(volts, freq)
    grid = np.linspace(0.3, 0.9, 601)
    values = np.array([curve.frequency(v) for v in grid])
    assert np.all(np.diff(values) > 0)
    assert curve.gain(0.3) < curve.gain(0.55) and curve.gain(0.88) < curve.gain(0.55)


# SPREAD AND RELOCK MEASUREMENTS
def triangle_cycles(depth, cycles=9600, period=4800, frequency=900e6, rate=150e6):
    n = np.arange(cycles + 1)
    position = (n % period) / period
    shape = np.where(position < 0.5, 2 * position, 2 - 2 * position)
    instantaneous = frequency * (1 - depth * shape)
    return np.concatenate(([0], np.cumsum(instantaneous[:-1] / rate))), n / rate


def test_peak_reduction_of_an_ideal_triangle():
    spread, _ = triangle_cycles(0.005)
    plain, _ = triangle_cycles(0.0)
    reduction = model.peak_reduction_db(plain, spread, 150e6, divide=1)
    assert 13.0 < reduction < 14.6
    assert model.peak_reduction_db(plain, plain, 150e6, divide=1) == pytest.approx(0, abs=1e-9)


def test_spread_depth_of_a_triangle():
    cycles, times = triangle_cycles(0.005, frequency=3.6e9)
    assert model.spread_depth(times, cycles) == pytest.approx(0.5, rel=0.02)


def synthetic_loop(error_ppm, settle_after, count=900, ratio=12.0, period=1 / 150e6):
    """Edges of an ideal integer-N loop whose frequency is off by error_ppm until edge
    settle_after, and exact after it."""
    ref = np.arange(count) * period
    steps = np.where(np.arange(count) < settle_after, 1 + error_ppm * 1e-6, 1.0)
    div = np.concatenate(([0.0], np.cumsum(period / steps[:-1]))) - 1.7e-9
    ratios = np.full(count, ratio)
    return ref, div, ratios, ratios.copy()


def test_frequency_error_has_the_sign_and_size_of_the_offset():
    ref, div, ratios, asked = synthetic_loop(25.0, 10_000)
    _, errors = model.frequency_errors(ref, div, ratios, asked, 1 / 150e6, lag=4)
    assert np.allclose(errors, 25.0, rtol=1e-3)
    ref, div, ratios, asked = synthetic_loop(-40.0, 10_000)
    _, errors = model.frequency_errors(ref, div, ratios, asked, 1 / 150e6, lag=4)
    assert np.allclose(errors, -40.0, rtol=1e-3)


def test_settling_time_waits_for_the_whole_hold():
    ref, div, ratios, asked = synthetic_loop(30.0, 300)
    ends, errors = model.frequency_errors(ref, div, ratios, asked, 1 / 150e6, lag=4)
    settle = model.settling_time(ends, errors, 0.0, hold=2e-6)
    phase = div - ref
    slopes = np.array([np.polyfit(np.arange(64), phase[end - 64:end], 1)[0]
                       for end in range(64, len(phase) + 1)])
    first = np.nonzero(np.abs(slopes * 150e6 * 1e6) < 10)[0][0]
    assert settle == pytest.approx(ref[first + 63], abs=1 / 150e6)
    assert 300 / 150e6 < settle < (300 + 64) / 150e6
    with pytest.raises(model.ModelError):
        model.settling_time(ends, errors, 0.0, hold=10e-6)


def test_bandwidth_at_the_lock_point_uses_the_trimmed_down_current(parameters):
    point = model.loop_point(parameters, 14, 34, 3.6e9)
    current = parameters["pump"]["down_a"][34] * parameters["pump"]["slope_fraction"]
    assert point["kvco"] == pytest.approx(215e6, rel=1e-6)
    assert point["bandwidth"] == pytest.approx(
        loop.crossover(current, 215e6, 24, model.filter_of(parameters)), rel=1e-9)
    halved = model.loop_point(parameters, 14, 17, 3.6e9)
    assert halved["bandwidth"] < 0.6 * point["bandwidth"]


def test_calibration_curves_apply_until_the_loop_closes(tmp_path, parameters):
    calibration = tmp_path / "calibration.txt"
    lines = flat_band_text(parameters, 3.5e9).splitlines()
    calibration.write_text("\n".join(line for line in lines
                                     if line.startswith(("tune_v", "band"))) + "\nend\n")
    output = run_bench(tmp_path, "curves_tb", flat_band_text(parameters, 3.6e9),
                       [f"calibrate_params={calibration}"], with_analog=True)
    edges = np.array([float(line.split()[1]) for line in output.splitlines()
                      if line.startswith("DIV")])
    periods = np.diff(edges)
    assert periods[2] == pytest.approx(24 / 3.5, abs=1e-6)
    assert periods[-1] == pytest.approx(24 / 3.6, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_is_picked_in_either_order(order):
    cases = [dict(bandwidth=1.3e6, margin=58.0, node_a_min=0.45, node_a_max=0.70),
             dict(bandwidth=1.7e6, margin=61.0, node_a_min=0.40, node_a_max=0.78)][::order]
    relocks = (2.1e-6, 2.6e-6)[::order]
    worst = model.worst_of(cases, relocks)
    assert worst == pytest.approx(dict(bandwidth_min_mhz=1.3, bandwidth_max_mhz=1.7,
                                       phase_margin_deg=58.0, node_a_min_v=0.40,
                                       node_a_max_v=0.78, relock_us=2.6))


def test_phase_step_settles_at_the_static_phase_offset(tmp_path, parameters):
    error = model.phase_step(parameters, 14, 34, 0.60, -0.5e-9, 1000, None, workdir=tmp_path)
    assert len(error) == 1000
    assert error[0] == pytest.approx(-0.5e-9, abs=1e-14)
    pump = parameters["pump"]
    offset = (pump["bleed_a"][34] / (pump["down_a"][34] * pump["slope_fraction"])
              / parameters["reference_hz"])
    assert np.mean(error[-200:]) == pytest.approx(-offset, rel=0.02)
    assert np.std(error[-200:]) < 2e-12


def test_phase_step_from_equal_filter_voltages_is_the_node_a_start(tmp_path, parameters):
    alone = model.phase_step(parameters, 14, 34, 0.60, -0.5e-9, 60, None, workdir=tmp_path / "alone")
    loaded = model.phase_step(parameters, 14, 34, (0.60, 0.60, 0.60), -0.5e-9, 60, None,
                              workdir=tmp_path / "loaded")
    assert np.max(np.abs(loaded - alone)) < 1e-15


@pytest.mark.parametrize("step_v", [0.02, -0.03])
def test_phase_step_loads_vtune_apart_from_node_a(tmp_path, parameters, step_v):
    """A higher vtune at the start runs the oscillator fast while vtune relaxes towards node
    A through R3, so the second edge comes early by the gain times the integral of that
    relaxation over the first period."""
    band, trim, start = 14, 34, 0.60
    base = model.phase_step(parameters, band, trim, (start, start, start), -0.5e-9, 4, None,
                            workdir=tmp_path / "base")
    lifted = model.phase_step(parameters, band, trim, (start, start, start + step_v), -0.5e-9, 4,
                              None, workdir=tmp_path / "lifted")
    assert lifted[0] == pytest.approx(base[0], abs=5e-15)

    curve = model.TuningCurve(parameters["vco"]["tune_v"], parameters["vco"]["freq_hz"][band])
    values, vectors = np.linalg.eig(model.network_matrix(parameters["filter"], model.PUMPING)[:3, :3])
    weights = np.linalg.solve(vectors, [0.0, 0.0, step_v])
    span = 1 / parameters["reference_hz"] + model.STEP_PUMP_LEAD + base[1] - base[0]
    integral = sum(vectors[2, k] * weights[k] * (span if abs(values[k]) < 1 else
                                                 (np.exp(values[k] * span) - 1) / values[k])
                   for k in range(3)).real
    expected = -curve.gain(start) * integral / curve.frequency(start)
    assert lifted[1] - base[1] == pytest.approx(expected, rel=0.05)


def one_band_set(parameters, band, code):
    return dict(parameters,
                vco={"band": band, "tune_v": parameters["vco"]["tune_v"],
                     "freq_hz": parameters["vco"]["freq_hz"][band]},
                pump={"code": code, "up_a": parameters["pump"]["up_a"][code],
                      "down_a": parameters["pump"]["down_a"][code],
                      "bleed_a": parameters["pump"]["bleed_a"][code],
                      "slope_fraction": parameters["pump"]["slope_fraction"],
                      "switching_charge_c": parameters["pump"]["switching_charge_c"] * code
                      / parameters["pump"]["code_measured"],
                      "reset_overlap_s": parameters["pump"]["reset_overlap_s"]})


def test_one_band_set_steps_as_the_whole_set(tmp_path, parameters):
    whole = model.phase_step(parameters, 14, 34, 0.62, -0.8e-9, 120, (1200, True), workdir=tmp_path / "whole")
    single = one_band_set(parameters, 14, 34)
    del single["preset"]
    one = model.phase_step(single, 14, 34, 0.62, -0.8e-9, 120, (1200, True), workdir=tmp_path / "one")
    assert np.max(np.abs(one - whole)) < 1e-14


@pytest.mark.parametrize("change", ["other_band", "other_code", "no_filter", "falling", "two_points"])
def test_one_band_set_refuses_what_it_does_not_hold(tmp_path, parameters, change):
    single = one_band_set(parameters, 14, 34)
    if change == "other_band":
        single["vco"]["band"] = 15
    elif change == "other_code":
        single["pump"]["code"] = 33
    elif change == "no_filter":
        del single["filter"]
    elif change == "falling":
        single["vco"]["freq_hz"] = single["vco"]["freq_hz"][::-1]
    else:
        single["vco"]["tune_v"] = single["vco"]["tune_v"][:2]
        single["vco"]["freq_hz"] = single["vco"]["freq_hz"][:2]
    with pytest.raises(model.ModelError):
        model.phase_step(single, 14, 34, 0.62, -0.8e-9, 10, None, workdir=tmp_path)


def test_phase_step_refuses_a_garbled_start_state(tmp_path, parameters):
    for start in ((0.6, 0.6), (0.6, float("nan"), 0.6), (0.6, 0.6, 1.5)):
        with pytest.raises(model.ModelError):
            model.phase_step(parameters, 14, 34, start, -0.5e-9, 10, None, workdir=tmp_path)


# OWN PHASE OF THE MODULATOR
def test_own_phase_of_a_synthetic_log():
    """Spread off at 12.5 the wanted ratio is 12.5 in every period, so each of the two
    periods at the programmed 12 before the MASH reaches the divider puts -0.5 prescaler
    periods of 1/(12.5 f_ref) on the edges that follow."""
    period = 1 / 150e6
    plain = modulator.SpreadSettings(enable=False)
    logged = model.expected_ratios(12, 1 << 23, plain, 40, 2)
    assert logged[:2] == [12, 12]
    own = model.step_own_phase(logged, 0, 12.5, plain, period, 2)
    assert own[:3] == pytest.approx([0.0, -0.5 * period / 12.5, -period / 12.5], abs=1e-18)
    assert own == pytest.approx(np.concatenate(([0.0], np.cumsum((np.array(logged) - 12.5) * period / 12.5))),
                                abs=1e-18)
    later = model.step_own_phase(logged, 3, 12.5, plain, period, 2)
    assert later[1] == pytest.approx((logged[3] - 12.5) * period / 12.5, abs=1e-18)
    assert len(later) == len(logged) - 3 + 1


def test_own_phase_with_spread_wants_the_command_of_four_edges_before():
    period = 1 / 150e6
    spread = modulator.SpreadSettings(enable=True, start_count=1200, start_down=True)
    logged = model.expected_ratios(12, 0, spread, 30, 2)
    commanded = modulator.commanded_ratios(12, 0, spread, 30)
    own = model.step_own_phase(logged, 0, 12.0, spread, period, 2)
    # periods 0 and 1 hold 12 against the first command, which lies below 12
    assert own[1] == pytest.approx((12 - commanded[0]) * period / commanded[0], rel=1e-12)
    assert own[1] > 0
    assert own[7] - own[6] == pytest.approx((logged[6] - commanded[2]) * period / commanded[2], rel=1e-12)


@pytest.mark.parametrize("fault", ["shifted", "wrong_value", "empty"])
def test_own_phase_refuses_a_log_the_modulator_did_not_give(fault):
    spread = modulator.SpreadSettings(enable=True, start_count=1200, start_down=True)
    logged = model.expected_ratios(12, 0, spread, 30, 2)
    if fault == "shifted":
        logged = [12] + logged[:-1]
    elif fault == "wrong_value":
        logged[9] += 1
    else:
        logged = []
    with pytest.raises(model.ModelError):
        model.step_own_phase(logged, 0, 12.0, spread, 1 / 150e6, 2)


def test_model_step_less_its_own_phase_is_smooth(tmp_path, parameters):
    spread = modulator.SpreadSettings(enable=True, start_count=1200, start_down=True)
    error, logged = model.phase_step(parameters, 14, 34, 0.62, -1.2e-9, 200, (1200, True),
                                     workdir=tmp_path, with_ratios=True, lead_edges=3)
    own = model.step_own_phase(logged, 3, 12.0, spread, 1 / parameters["reference_hz"], 2)[:200]
    assert error[0] == pytest.approx(-1.2e-9, abs=1e-14)
    raw = np.std(np.diff(error[100:]))
    residual = np.std(np.diff((error - own)[100:]))
    assert raw > 100e-12
    assert residual < 5e-12


# ONE CALIBRATION PATH
def spec_limits():
    with open(ROOT / "signoff" / "klavet.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows


def nearest_tie(parameters):
    """The case whose search target lies nearest the midpoint of two neighbouring bands at the
    0.60 V tap, with those two bands."""
    tune = list(parameters["vco"]["tune_v"])
    centre = np.array(parameters["vco"]["freq_hz"])[:, tune.index(0.60)]
    best = None
    for target in model.TARGETS_HZ:
        for spread in (False, True):
            aim = target * (loop.SPREAD_CENTRE if spread else 1.0)
            low = int(np.searchsorted(centre, aim)) - 1
            distance = abs((centre[low] + centre[low + 1]) / 2 - aim)
            if best is None or distance < best[0]:
                best = (distance, target, spread, low)
    return best[1:]


def test_a_case_near_a_band_tie_holds_its_rows_in_either_band(tmp_path):
    """The curves move by 0.5 MHz either way. The search picks one of the two neighbouring
    bands, and a calibration in each of them holds every row of its case."""
    typical = model.load_parameters(ROOT / "tests" / "cases" / "model_typical.json")
    target, spread, low = nearest_tie(typical)
    moved = {}
    for shift in (-0.5e6, 0.5e6):
        changed = json.loads(json.dumps(typical))
        changed["vco"]["freq_hz"] = (np.array(changed["vco"]["freq_hz"]) + shift).tolist()
        moved[shift] = model.Model(changed, tmp_path / f"shift_{shift:+.0e}")
        assert model.search_bands(moved[shift], [(target, spread)])[0] in (low, low + 1)
    with ThreadPoolExecutor(2) as pool:
        cases = list(pool.map(lambda pair: model.locked_case(pair[0], target, spread, band=pair[1]),
                              ((moved[-0.5e6], low), (moved[0.5e6], low + 1))))
    limits = spec_limits()
    for case, band in zip(cases, (low, low + 1)):
        assert case["band"] == band
        assert limits["bandwidth_low"]["min"] <= case["bandwidth"] / 1e6 <= limits["bandwidth_high"]["max"]
        assert case["margin"] >= limits["phase_margin"]["min"]
        assert case["node_a_min"] >= limits["tune_window_low"]["min"]
        assert case["node_a_max"] <= limits["tune_window_high"]["max"]


def test_a_loaded_band_skips_the_search_and_a_loaded_trim_the_gain_count():
    lines = model.start_lines(12.0, False, band=17)
    assert f"write {model.CAL_OVERRIDE} {model.BAND_OVERRIDE | 17:08x}" in lines
    lines = model.start_lines(12.0, True, trim=35, band=17)
    assert f"write {model.CAL_OVERRIDE} {model.TRIM_OVERRIDE | 35 << 16 | model.BAND_OVERRIDE | 17:08x}" in lines
    assert not any(line.startswith(f"write {model.CAL_OVERRIDE} ") for line in model.start_lines(12.0, False))
