"""Driver of the SystemVerilog loop model and the figures it gives."""

import json
import os
import re
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, measure, modulator
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"

BANDS = 32
CODES = 64
TAPS = 17
RAIL_V = 1.2
MODULATOR_SOURCES = ("klavet_spread.sv", "klavet_mash.sv", "klavet_modulator.sv")


class ModelError(MeasurementError):
    """A parameter file, compile or run of the model that cannot give its figures."""


# PARAMETER FILE
def load_parameters(path):
    """The JSON parameter file, checked."""
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model parameters {path}: {error}") from error
    check_parameters(parameters)
    return parameters


def _numbers(value, length, name, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a list of numbers") from error
    if array.shape != (length,) or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must hold {length} finite numbers")
    if positive and np.any(array <= 0):
        raise ModelError(f"{name} must be positive")
    return array


def _curves(block, name):
    try:
        tune = np.asarray(block["tune_v"], dtype=float)
        freq = np.asarray(block["freq_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{name}: tune_v and freq_hz are required lists") from error
    if tune.ndim != 1 or len(tune) < 5 or len(tune) > 16 or np.any(np.diff(tune) <= 0):
        raise ModelError(f"{name}.tune_v must hold 5 to 16 ascending voltages")
    if freq.shape != (BANDS, len(tune)) or not np.all(np.isfinite(freq)):
        raise ModelError(f"{name}.freq_hz must hold {BANDS} lists of {len(tune)} frequencies")
    if np.any(np.diff(freq, axis=1) <= 0):
        raise ModelError(f"{name}: a band whose frequency does not rise with vtune")
    return tune, freq


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("the model parameters are not a JSON object")
    try:
        if float(parameters["reference_hz"]) <= 0 or int(parameters["prescale"]) < 1:
            raise ModelError("reference_hz and prescale must be positive")
        _curves(parameters["vco"], "vco")
        for extreme in ("cold", "hot"):
            if extreme in parameters["vco"]:
                _curves(parameters["vco"][extreme], f"vco.{extreme}")
        pump = parameters["pump"]
        for key in ("up_a", "down_a", "bleed_a"):
            _numbers(pump[key], CODES, f"pump.{key}")
        if not 1 <= int(pump["code_measured"]) < CODES:
            raise ModelError("pump.code_measured must be a code of 1 to 63")
        if not 0 < float(pump["slope_fraction"]) <= 2:
            raise ModelError("pump.slope_fraction must lie in (0, 2]")
        float(pump["switching_charge_c"])
        if not 0 <= float(pump["reset_overlap_s"]) < 5e-9:
            raise ModelError("pump.reset_overlap_s must lie in [0, 5 ns)")
        pump_memory(pump)
        gate_network(parameters["vco"])
        network = parameters["filter"]
        _numbers([network[k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")], 5,
                 "filter", positive=True)
        if float(network["load_f"]) < 0:
            raise ModelError("filter.load_f must not be negative")
        taps = _numbers(parameters["preset"]["taps_v"], TAPS, "preset.taps_v")
        if np.any(np.diff(taps) <= 0):
            raise ModelError("preset.taps_v must ascend")
        float(parameters["preset"]["comparator_offset_v"])
        if not 1 <= int(parameters["divider"]["latency_edges"]) <= 8:
            raise ModelError("divider.latency_edges must lie in 1 to 8")
        if float(parameters["divider"]["delay_s"]) < 0:
            raise ModelError("divider.delay_s must not be negative")
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"model parameters: missing or malformed entry ({error!r})") from error


# TUNING CURVE
def pchip_slopes(x, y):
    """Knot slopes of the monotone cubic Hermite curve through the points (Fritsch and Carlson)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    width = np.diff(x)
    secant = np.diff(y) / width
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] <= 0:
            continue
        w1 = 2 * width[k] + width[k - 1]
        w2 = width[k] + 2 * width[k - 1]
        slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])

    def end(h0, h1, d0, d1):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            return 0.0
        if np.sign(d0) != np.sign(d1) and abs(slope) > 3 * abs(d0):
            return 3 * d0
        return slope

    slopes[0] = end(width[0], width[1], secant[0], secant[1])
    slopes[-1] = end(width[-1], width[-2], secant[-1], secant[-2])
    return slopes


class TuningCurve:
    """One band's frequency against vtune, as the model evaluates it."""

    def __init__(self, tune_v, freq_hz):
        self.tune = np.asarray(tune_v, dtype=float)
        self.freq = np.asarray(freq_hz, dtype=float)
        self.slopes = pchip_slopes(self.tune, self.freq)

    def _segment(self, volts):
        k = int(np.clip(np.searchsorted(self.tune, volts) - 1, 0, len(self.tune) - 2))
        width = self.tune[k + 1] - self.tune[k]
        return k, width, (volts - self.tune[k]) / width

    def frequency(self, volts):
        if volts <= self.tune[0]:
            return self.freq[0] + self.slopes[0] * (volts - self.tune[0])
        if volts >= self.tune[-1]:
            return self.freq[-1] + self.slopes[-1] * (volts - self.tune[-1])
        k, width, s = self._segment(volts)
        return ((2 * s**3 - 3 * s**2 + 1) * self.freq[k] + (s**3 - 2 * s**2 + s) * self.slopes[k] * width
                + (-2 * s**3 + 3 * s**2) * self.freq[k + 1] + (s**3 - s**2) * self.slopes[k + 1] * width)

    def gain(self, volts):
        """Local Kvco in Hz/V."""
        if volts <= self.tune[0]:
            return self.slopes[0]
        if volts >= self.tune[-1]:
            return self.slopes[-1]
        k, width, s = self._segment(volts)
        return ((6 * s**2 - 6 * s) * self.freq[k] / width + (3 * s**2 - 4 * s + 1) * self.slopes[k]
                + (-6 * s**2 + 6 * s) * self.freq[k + 1] / width + (3 * s**2 - 2 * s) * self.slopes[k + 1])


# PUMP MEMORY AND GATE NETWORK
# An absent memory or gate keeps its state, which then follows its input within a fraction of
# a nanosecond and reaches nothing that the loop reads.
IDLE_MEMORY_TIME = 0.2e-9
IDLE_GATE_RATE = 1e10             # 1/s


def pump_memory(pump):
    """Conductance (S) and time constant (s) of the pump's memory, both zero for none.

    The memory adds g (v_a - x) to the pump's current into node A, where tau dx/dt = v_a - x.
    """
    try:
        conductance = float(pump.get("memory_conductance_s") or 0.0)
        time = float(pump.get("memory_time_s") or 0.0)
    except (TypeError, ValueError) as error:
        raise ModelError("pump.memory_conductance_s and memory_time_s must be numbers") from error
    if not (np.isfinite(conductance) and np.isfinite(time)) or time < 0:
        raise ModelError("pump.memory_conductance_s must be finite and memory_time_s not negative")
    return (conductance, time) if conductance != 0.0 and time > 0.0 else (0.0, 0.0)


def gate_network(vco):
    """Pole and zero (Hz) of the oscillator's tuning path, None where absent.

    The frequency follows vtune through (1 + s/(2 pi zero)) / (1 + s/(2 pi pole)).
    """
    pole, zero = vco.get("gate_pole_hz"), vco.get("gate_zero_hz")
    if pole is None:
        if zero is not None:
            raise ModelError("vco.gate_zero_hz needs a vco.gate_pole_hz")
        return None, None
    try:
        pole = float(pole)
        zero = None if zero is None else float(zero)
    except (TypeError, ValueError) as error:
        raise ModelError("vco.gate_pole_hz and gate_zero_hz must be numbers") from error
    if not (np.isfinite(pole) and pole > 0) or (zero is not None and not (np.isfinite(zero) and zero > 0)):
        raise ModelError("vco.gate_pole_hz and gate_zero_hz must be positive")
    return pole, zero


def gate_direct(pole, zero):
    """Share of vtune that reaches the oscillator at once, the rest going through the pole."""
    if pole is None:
        return 1.0
    return 0.0 if zero is None else pole / zero


# FILTER MODES
PUMPING, HELD, IDLE = 0, 1, 2     # node A free with the pump on, held, free with the pump off


def network_matrix(network, mode, memory=(0.0, 0.0), gate=(None, None)):
    """State matrix in 1/s of (v(C1), node A, vtune, pump memory, gate)."""
    r1, c1, c2 = network["r1_ohm"], network["c1_f"], network["c2_f"]
    r3, c_out = network["r3_ohm"], network["c3_f"] + network["load_f"]
    conductance, time = memory
    drive = conductance if mode == PUMPING else 0.0
    follow = 1 / (time or IDLE_MEMORY_TIME)
    pole = IDLE_GATE_RATE if gate[0] is None else 2 * np.pi * gate[0]
    matrix = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0, 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2) + drive / c2, 1 / (r3 * c2), -drive / c2, 0.0],
        [0.0, 1 / (r3 * c_out), -1 / (r3 * c_out), 0.0, 0.0],
        [0.0, follow, 0.0, -follow, 0.0],
        [0.0, 0.0, pole, 0.0, -pole],
    ])
    if mode == HELD:
        matrix[1, :] = 0.0
    return matrix


def network_modes(network, mode, memory=(0.0, 0.0), gate=(None, None)):
    """Eigenvalues (1/ns), eigenvectors and their inverse, with the integrating mode exactly
    zero and first and the modes of an absent memory or gate last. Entries far below their
    column's largest are set to zero, so that a mode which does not reach a voltage has no
    weight on it."""
    matrix = network_matrix(network, mode, memory, gate)
    values, vectors = np.linalg.eig(matrix * 1e-9)
    if np.max(np.abs(values.imag)) > 1e-9 * np.max(np.abs(values.real)):
        raise ModelError("the filter network has complex modes")
    values, vectors = values.real, vectors.real
    zero = np.abs(values) < 1e-9 * np.max(np.abs(values))
    if np.count_nonzero(zero) != 1:
        raise ModelError("the filter network must have exactly one integrating mode")
    if np.any(values[~zero] > 0):
        raise ModelError("the filter network has a growing mode")
    values[zero] = 0.0
    idle = np.zeros_like(zero)
    for state, absent in ((3, memory[0] == 0.0), (4, gate[0] is None)):
        if absent:
            idle |= np.isclose(values, matrix[state, state] * 1e-9, rtol=1e-9, atol=0.0)
    order = np.lexsort((idle, ~zero))
    values, vectors = values[order], vectors[:, order]
    vectors[np.abs(vectors) < 1e-12 * np.max(np.abs(vectors), axis=0)] = 0.0
    if np.linalg.cond(vectors) > 1e10:
        raise ModelError("two modes of the filter network nearly coincide")
    inverse = np.linalg.inv(vectors)
    inverse[np.abs(inverse) < 1e-12 * np.max(np.abs(inverse), axis=1, keepdims=True)] = 0.0
    return values, vectors, inverse


def active_modes(memory=(0.0, 0.0), gate=(None, None)):
    """Decaying modes with weight on node A, vtune or the oscillator's voltage."""
    return 2 + (memory[0] != 0.0) + (gate[0] is not None)


# MODEL FILE
def _line(key, *values):
    return " ".join([key] + [repr(float(v)) if isinstance(v, (float, np.floating)) else str(v)
                             for v in values])


def filter_lines(network, initial_v, memory=(0.0, 0.0), gate=(None, None)):
    """Model lines of the filter's modes, its gate and memory, and its starting voltage."""
    lines = []
    for mode in (PUMPING, HELD, IDLE):
        values, vectors, inverse = network_modes(network, mode, memory, gate)
        lines.append(_line("mode", mode, *values, *vectors.ravel(), *inverse.ravel()))
    return lines + [
        _line("active_modes", active_modes(memory, gate)),
        _line("gate_direct", float(gate_direct(*gate))),
        _line("memory_conductance_s", float(memory[0])),
        _line("volts_per_amp_ns", 1e-9 / float(network["c2_f"])),
        _line("volts_per_coulomb", 1 / float(network["c2_f"])),
        _line("initial_v", float(initial_v)),
    ]


def model_text(parameters, initial_v=0.60, curves=None):
    """The plain text that the model's parameter package reads."""
    tune, freq = _curves(curves or parameters["vco"], "vco")
    pump, network, preset = parameters["pump"], parameters["filter"], parameters["preset"]
    lines = [
        _line("reference_period_ns", 1e9 / float(parameters["reference_hz"])),
        _line("prescale", int(parameters["prescale"])),
        _line("tune_v", len(tune), *map(float, tune)),
    ]
    for band in range(BANDS):
        curve = TuningCurve(tune, freq[band])
        lines.append(_line("band", band, *(curve.freq / 1e9), *(curve.slopes / 1e9)))
    for code in range(CODES):
        lines.append(_line("pump", code, float(pump["up_a"][code]), float(pump["down_a"][code]),
                           float(pump["bleed_a"][code])))
    lines += [
        _line("code_measured", int(pump["code_measured"])),
        _line("slope_fraction", float(pump["slope_fraction"])),
        _line("switching_charge_c", float(pump["switching_charge_c"])),
        _line("reset_overlap_ns", float(pump["reset_overlap_s"]) * 1e9),
    ]
    lines += filter_lines(network, initial_v, pump_memory(pump), gate_network(parameters["vco"]))
    lines += [
        _line("taps_v", *map(float, preset["taps_v"])),
        _line("comparator_offset_v", float(preset["comparator_offset_v"])),
        _line("rail_v", RAIL_V),
        _line("latency_edges", int(parameters["divider"]["latency_edges"])),
        _line("divider_delay_ns", float(parameters["divider"]["delay_s"]) * 1e9),
        "end",
    ]
    return "\n".join(lines) + "\n"


def curve_only_text(curves):
    tune, freq = _curves(curves, "vco")
    lines = [_line("tune_v", len(tune), *map(float, tune))]
    for band in range(BANDS):
        curve = TuningCurve(tune, freq[band])
        lines.append(_line("band", band, *(curve.freq / 1e9), *(curve.slopes / 1e9)))
    return "\n".join(lines + ["end"]) + "\n"


# COMPILE AND RUN
def model_sources(with_logic=True):
    sources = [MODEL / "model_parameters.sv"]
    sources += sorted(p for p in MODEL.glob("*.sv") if p.name != "model_parameters.sv")
    if with_logic:
        sources += sorted(RTL.glob("*.sv"))
    else:
        sources = [p for p in sources if p.name not in ("klavet_model.sv", "model_run.sv")]
        sources += [RTL / name for name in MODULATOR_SOURCES]
    return sources


def compile_model(workdir, top, sources, defines=()):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
    command += [f"-D{d}" for d in defines] + [str(s) for s in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start iverilog: {error}") from error
    if result.returncode != 0:
        raise ModelError(f"iverilog failed for {top}:\n{result.stderr[-3000:]}")
    return binary


ASSERTION = re.compile(r"^ASSERTION (\w+) checks (\d+) failures (\d+) first (\S+) ns$", re.M)


def run_model(binary, plusargs, workdir, expect_assertions=True):
    """Runs one compiled model; returns its output and the CPU seconds of that process."""
    workdir = Path(workdir)
    command = ["vvp", "-n", str(binary)] + [f"+{a}" for a in plusargs]
    capture = workdir / f"vvp_{os.getpid()}_{threading.get_ident()}.txt"
    try:
        with open(capture, "w") as sink:
            process = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT, cwd=workdir)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        output = capture.read_text()
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from error
    finally:
        capture.unlink(missing_ok=True)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"model run failed ({' '.join(command)}):\n{output[-3000:]}")
    if expect_assertions:
        check_assertions(output)
    return output, cpu


def check_assertions(output):
    """Assertion counts of a run; a failure or a missing count is an error."""
    found = {m.group(1): (int(m.group(2)), int(m.group(3)), float(m.group(4)))
             for m in ASSERTION.finditer(output)}
    missing = {"node_a_window", "ratio_range", "trim_held"} - set(found)
    if missing:
        raise ModelError(f"the run printed no count for {', '.join(sorted(missing))}")
    failed = [f"{name} failed {fails} of {checks} checks, first at {first:.1f} ns"
              for name, (checks, fails, first) in sorted(found.items()) if fails]
    if failed:
        raise ModelError("model assertion: " + "; ".join(failed))
    return found


# REGISTERS OF THE LOGIC (word addresses and fields)
CTRL, RATIO, CAL_OVERRIDE = 0, 1, 6
CTRL_ENABLE, CTRL_STANDBY, CTRL_SPREAD = 1, 2, 4
STATUS_CAL_DONE = 2
BAND_OVERRIDE = 1 << 8
TRIM_OVERRIDE = 1 << 24
FRACTION_BITS = 24
SPREAD_STEP, SPREAD_HALF = 419, 2400
OUTPUT_DIVIDE = 4                 # prescaler and output divider

# RUN LENGTHS, IN REFERENCE CYCLES
LOCK_LIMIT = 160_000              # reset to lock, calibration included
SEARCH_LIMIT = 40_000             # enable to the end of band search
TRIANGLE = 2 * SPREAD_HALF        # one spread period
RIPPLE_WINDOW = 512               # node A in lock with spread off
SPREAD_WINDOW = SPREAD_HALF + 400 # spread starts at lock from the top, so this passes the floor
SETTLE_AFTER_LOCK = 1000
SPECTRUM_CYCLES = 2 * TRIANGLE
STANDBY_CYCLES = 1500
RELOCK_CYCLES = 2000
AFTER_VERTEX = 100

# RELOCK MEASUREMENT
RELOCK_HOLD = 6e-6
RELOCK_LIMIT_PPM = 10.0
ERROR_WINDOW = 64
RESOLUTION_BANDWIDTH = 100e3

WORKERS = 2
TARGETS_HZ = tuple(3.52e9 + 10e6 * k for k in range(17))

REPORT = re.compile(r"^REPORT (\S+) (.*)$", re.M)
EVENT = re.compile(r"^EVENT\s+(\w+) at (\S+) ns", re.M)
WRITE = re.compile(r"^WRITE (\d+) (\S+) error (\d) at (\S+) ns", re.M)


def ratio_word(ratio):
    word = int(round(ratio * (1 << FRACTION_BITS)))
    if not 8 << FRACTION_BITS <= word <= 16 << FRACTION_BITS:
        raise ModelError(f"ratio {ratio} lies outside the divider's range")
    return word


def floor_ratio(ratio):
    """Commanded ratio at the bottom of the down-spread."""
    return ratio - SPREAD_STEP * SPREAD_HALF / (1 << FRACTION_BITS)


@dataclass
class ModelNetwork(loop.LoopFilter):
    """The filter with the pump's memory at node A and the oscillator's gate network after vtune."""

    memory_conductance: float = 0.0
    memory_time: float = 0.0
    gate_pole: float = None
    gate_zero: float = None

    def transimpedance(self, frequency):
        """Effective tuning voltage per unit of pump current into node A."""
        base = super().transimpedance(frequency)
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if self.memory_conductance:
            # the memory is a conductance g s tau / (1 + s tau) out of node A, in parallel with the filter
            memory = self.memory_conductance * s * self.memory_time / (1 + s * self.memory_time)
            node_a = base * (1 + s * self.r3 * (self.c3 + self.load))
            base = base / (1 - memory * node_a)
        if self.gate_pole is not None:
            zero = 1 if self.gate_zero is None else 1 + s / (2 * np.pi * self.gate_zero)
            base = base * zero / (1 + s / (2 * np.pi * self.gate_pole))
        return base


def filter_of(parameters):
    network = parameters["filter"]
    conductance, time = pump_memory(parameters["pump"])
    pole, zero = gate_network(parameters["vco"])
    return ModelNetwork(r1=network["r1_ohm"], c1=network["c1_f"], c2=network["c2_f"],
                        r3=network["r3_ohm"], c3=network["c3_f"], load=network["load_f"],
                        memory_conductance=conductance, memory_time=time, gate_pole=pole, gate_zero=zero)


def lock_voltage(curve, frequency):
    """vtune at which a band's curve gives `frequency`, refused outside 0 to 1.2 V."""
    low, high = 0.0, RAIL_V
    if not curve.frequency(low) <= frequency <= curve.frequency(high):
        raise ModelError(f"{frequency / 1e9:.4f} GHz is outside the band's reach")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve.frequency(middle) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def parse_reports(output):
    reports = {}
    for match in REPORT.finditer(output):
        fields = match.group(2).split()
        reports[match.group(1)] = {fields[i]: fields[i + 1] for i in range(0, len(fields) - 1, 2)}
    return reports


def start_lines(ratio, spread, trim=None, band=None):
    """Reset, the overrides, ratio and enable, then wait for lock.

    A band alone makes the logic skip its band search and measure the gain of that band, and
    a band with a trim skips the gain measurement as well.
    """
    control = CTRL_ENABLE | (CTRL_SPREAD if spread else 0)
    lines = ["reset 4", "write 0 00000000"]
    word = 0
    if trim is not None:
        word |= TRIM_OVERRIDE | trim << 16
    if band is not None:
        word |= BAND_OVERRIDE | band
    if word:
        lines.append(f"write {CAL_OVERRIDE} {word:08x}")
    lines += [f"write {RATIO} {ratio_word(ratio):08x}", f"write {CTRL} {control:08x}",
              f"until_locked {LOCK_LIMIT}", "report locked"]
    return lines


class Model:
    """The compiled model and the parameter files of one corner."""

    def __init__(self, parameters, workdir):
        check_parameters(parameters)
        self.parameters = parameters
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.binary = compile_model(self.workdir, "model_run", model_sources(True))
        self.params = self.workdir / "model.txt"
        self.params.write_text(model_text(parameters))
        self.reference_hz = float(parameters["reference_hz"])
        self.prescale = int(parameters["prescale"])
        self.cpu = 0.0
        self.run_cpu = {}
        self._lock = threading.Lock()

    def ratio(self, frequency):
        return frequency / (self.prescale * self.reference_hz)

    def extreme_files(self, name):
        """Curves-only file and whole parameter file for the cold or hot curves."""
        curves = self.parameters["vco"][name]
        only = self.workdir / f"curves_{name}.txt"
        only.write_text(curve_only_text(curves))
        whole = self.workdir / f"model_{name}.txt"
        whole.write_text(model_text(self.parameters, curves=curves))
        return only, whole

    def run(self, name, lines, log=False, params=None, calibrate=None, lock=True):
        script = self.workdir / f"{name}.cmd"
        script.write_text("\n".join(lines + ["end"]) + "\n")
        plusargs = [f"params={params or self.params}", f"script={script}"]
        if calibrate:
            plusargs.append(f"calibrate_params={calibrate}")
        log_path = self.workdir / f"{name}.log"
        if log:
            plusargs += [f"log={log_path}", "log_later"]
        output, cpu = run_model(self.binary, plusargs, self.workdir)
        with self._lock:
            self.cpu += cpu
            self.run_cpu[name] = cpu
        (self.workdir / f"{name}.out").write_text(output)
        events = EVENT.findall(output)
        if lock and (not events or events[0][0] != "locked"):
            raise ModelError(f"{name}: the model did not lock ({events[:1]}), see {name}.out")
        return output, log_path


# BAND SEARCH, TRIM AND THE LOOP IN LOCK
def loop_point(parameters, band, trim, frequency, curves=None):
    """Bandwidth and phase margin at the lock point of `frequency` in `band`."""
    tune, freq = _curves(curves or parameters["vco"], "vco")
    curve = TuningCurve(tune, freq[band])
    vtune = lock_voltage(curve, frequency)
    kvco = float(curve.gain(vtune))
    pump = parameters["pump"]
    current = float(pump["down_a"][trim]) * float(pump["slope_fraction"])
    total_ratio = frequency / float(parameters["reference_hz"])
    network = filter_of(parameters)
    delay = 0.5 / float(parameters["reference_hz"])
    return {"vtune": vtune, "kvco": kvco,
            "bandwidth": loop.crossover(current, kvco, total_ratio, network),
            "margin": loop.phase_margin(current, kvco, total_ratio, network, delay=delay)}


def search_bands(model, cases):
    """Band that the logic's own search picks for each (target, spread) case.

    The trim is overridden here, so that the search ends without the Kvco measurement. Each
    search starts from the logic disabled, as after reset, because a recalibration straight
    after the previous case was seen to pick a band below the nearest one.
    """
    lines = ["reset 4"]
    for index, (target, spread) in enumerate(cases):
        control = CTRL_ENABLE | (CTRL_SPREAD if spread else 0)
        lines += ["write 0 00000000", f"write {CAL_OVERRIDE} {TRIM_OVERRIDE | 32 << 16:08x}",
                  f"write {RATIO} {ratio_word(model.ratio(target)):08x}",
                  f"write {CTRL} {control:08x}", f"until_status {STATUS_CAL_DONE:x} {SEARCH_LIMIT}",
                  f"report case_{index}"]
    output, _ = model.run("band_search", lines, lock=False)
    if any(event[0] != "status" for event in EVENT.findall(output)):
        raise ModelError("a band search did not finish, see band_search.out")
    reports = parse_reports(output)
    bands = []
    for index in range(len(cases)):
        report = reports.get(f"case_{index}")
        if report is None:
            raise ModelError(f"band search printed no report for case {index}")
        status = int(report["status"], 16)
        if status & 0x4:
            raise ModelError(f"band search failed for {cases[index][0] / 1e9:.3f} GHz")
        bands.append((status >> 8) & 0x1F)
    return bands


def locked_case(model, target, spread, trim=None, band=None):
    """Calibration and lock for one case, and node A over a window in lock."""
    window = SPREAD_WINDOW if spread else RIPPLE_WINDOW
    kind = "spread" if spread else "plain"
    name = f"target_{target / 1e6:.0f}_{kind}{'' if trim is None else '_loaded'}"
    lines = start_lines(model.ratio(target), spread, trim, band)
    lines += ["monitor", f"wait {window}", "report window"]
    output, _ = model.run(name, lines)
    report = parse_reports(output)["window"]
    if report["locked"] != "1":
        raise ModelError(f"{name}: lock was lost in the window")
    band, trim_code = int(report["band"]), int(report["trim"])
    ratio = model.ratio(target)
    lock_ratio = floor_ratio(ratio) if spread else ratio
    point = loop_point(model.parameters, band, trim_code,
                       lock_ratio * model.prescale * model.reference_hz)
    mean = float(report["vtune_mean"])
    if not spread and abs(mean - point["vtune"]) > 0.01:
        raise ModelError(f"{name}: vtune averages {mean:.4f} V in lock where its curve "
                         f"gives {point['vtune']:.4f} V")
    return dict(point, name=name, target=target, spread=spread, band=band, trim=trim_code,
                node_a_min=float(report["node_a_min"]), node_a_max=float(report["node_a_max"]),
                vtune_mean=mean, extrapolations=int(report["extrapolations"]))


def loop_cases(model, targets=TARGETS_HZ):
    """Every target, spread off and on, each in the band that the logic's search gives it.

    The search runs once for every case, and no other run chooses a band. The gain
    measurement depends on the band alone, so the first case of each band loads that band
    and lets the logic measure its gain and set the trim. The other cases of the band load
    the band and that trim.
    """
    cases = [(target, spread) for target in targets for spread in (False, True)]
    bands = search_bands(model, cases)
    first = {}
    for index, band in enumerate(bands):
        first.setdefault(band, index)
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = dict(zip(first.values(), pool.map(
            lambda i: locked_case(model, *cases[i], band=bands[i]), first.values())))
    trims = {bands[i]: result["trim"] for i, result in measured.items()}
    rest = [i for i in range(len(cases)) if i not in measured]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(rest, pool.map(
            lambda i: locked_case(model, *cases[i], trim=trims[bands[i]], band=bands[i]), rest)))
    results.update(measured)
    ordered = [results[i] for i in range(len(cases))]
    for index, result in enumerate(ordered):
        if result["band"] != bands[index]:
            raise ModelError(f"{result['name']}: band {result['band']} where band {bands[index]} was loaded")
    return ordered


# LOG OF EDGES
def read_log(path):
    """Reference edges (time, oscillator cycles), divider edges (time, ratio of the period
    they start), commanded ratios at divider edges and marks, times in seconds."""
    reference, divider, commanded, marks = [], [], [], {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields:
                    continue
                if fields[0] == "R":
                    reference.append((float(fields[1]) * 1e-9, float(fields[2])))
                elif fields[0] == "D":
                    divider.append((float(fields[1]) * 1e-9, int(fields[2])))
                elif fields[0] == "C":
                    commanded.append(int(fields[1]) / (1 << FRACTION_BITS))
                elif fields[0] == "M":
                    marks[fields[1]] = float(fields[2]) * 1e-9
                else:
                    raise ModelError(f"{path}: unreadable line {line.strip()!r}")
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"cannot read the edge log {path}: {error}") from error
    if len(divider) != len(commanded):
        raise ModelError(f"{path}: {len(divider)} divider edges but {len(commanded)} ratios")
    return (np.array(reference).reshape(-1, 2), np.array(divider).reshape(-1, 2),
            np.array(commanded), marks)


# SPREAD FIGURES
def spread_depth(times, cycles, block=ERROR_WINDOW):
    """Depth of the down-spread in percent, from oscillator cycles at reference edges."""
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if len(times) < 4 * block:
        raise ModelError("too few reference edges for the spread depth")
    frequency = (cycles[block:] - cycles[:-block]) / (times[block:] - times[:-block])
    return float((frequency.max() - frequency.min()) / frequency.max() * 100)


def peak_fraction(cycles, sample_rate, bandwidth=RESOLUTION_BANDWIDTH):
    """Largest share of the power in any `bandwidth`, from phase samples in cycles.

    The record is made periodic by taking off the straight line through its two ends,
    so it must span whole modulation periods.
    """
    phase = np.asarray(cycles, dtype=float)
    count = len(phase) - 1
    if count < 64:
        raise ModelError("too few phase samples for a spectrum")
    trend = phase[0] + (phase[-1] - phase[0]) * np.arange(count + 1) / count
    baseband = np.exp(2j * np.pi * (phase - trend)[:-1])
    power = np.abs(np.fft.fft(baseband)) ** 2
    power /= power.sum()
    bins = bandwidth / (sample_rate / count)
    whole = int(np.floor(bins))
    kernel = np.zeros(count)
    kernel[:whole] = 1.0
    kernel[whole % count] += bins - whole
    window = np.real(np.fft.ifft(np.fft.fft(power) * np.conj(np.fft.fft(kernel))))
    return float(window.max())


def peak_reduction_db(cycles_off, cycles_on, sample_rate, divide=OUTPUT_DIVIDE):
    off = peak_fraction(np.asarray(cycles_off) / divide, sample_rate)
    on = peak_fraction(np.asarray(cycles_on) / divide, sample_rate)
    return float(10 * np.log10(off / on))


# RELOCK
def frequency_errors(ref_times, div_times, ratios, commanded, reference_period, lag,
                     window=ERROR_WINDOW):
    """64-cycle least-squares frequency error in ppm at each window end, against the
    commanded ratio, with the window-end reference times.

    Edge n of div_times pairs with edge n of ref_times. ratios[k] is the ratio of the
    period that starts at divider edge k, and commanded[k] the commanded ratio logged at
    that edge. The period starting at edge k realises the command logged `lag` edges
    earlier.
    """
    ref = np.asarray(ref_times, dtype=float)
    div = np.asarray(div_times, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    commanded = np.asarray(commanded, dtype=float)
    if not len(ref) == len(div) == len(ratios) == len(commanded):
        raise ModelError("edge, ratio and command sequences differ in length")
    if len(div) < lag + window + 1:
        raise ModelError("too few divider edges for a frequency error")
    error = div - ref
    if np.any(np.abs(error - np.median(error)) > reference_period / 2):
        raise ModelError("a divider edge lies more than half a period from its reference edge")
    realised = ratios[lag:-1]
    asked = commanded[:len(commanded) - lag - 1]
    modulator = measure.modulator_phase(realised, asked, reference_period / asked)
    residual = error[lag:] - modulator
    ends, values = [], []
    for end in range(window, len(residual) + 1):
        values.append(measure.lock_error_ppm(residual[end - window:end], reference_period, window))
        ends.append(ref[lag + end - 1])
    return np.array(ends), np.array(values)


def settling_time(ends, errors, start, hold=RELOCK_HOLD, limit=RELOCK_LIMIT_PPM):
    """Time from `start` until the error stays under `limit` for `hold` to the end of a window."""
    ends = np.asarray(ends, dtype=float)
    bad = np.abs(np.asarray(errors, dtype=float)) >= limit
    for index in range(len(ends)):
        if ends[index] + hold > ends[-1]:
            break
        span = (ends >= ends[index]) & (ends <= ends[index] + hold)
        if not np.any(bad[span]):
            return float(ends[index] - start)
    raise ModelError(f"the frequency error never stays under {limit} ppm for {hold * 1e6:.1f} us")


def spread_run(model, spread, trim, band):
    """Spectrum record in lock, then standby and relock, at the design ratio of 12, with
    the trim that the full calibration of the same case gave."""
    name = f"relock_{'spread' if spread else 'plain'}"
    control = CTRL_ENABLE | (CTRL_SPREAD if spread else 0)
    lines = start_lines(12.0, spread, trim, band)
    lines += [f"wait {SETTLE_AFTER_LOCK}", "log 1", "mark spectrum",
              f"wait {SPECTRUM_CYCLES}", "mark spectrum_end", "log 0"]
    if spread:
        lines += [f"until_vertex {TRIANGLE + 100}", f"wait {AFTER_VERTEX}"]
    lines += [f"write {CTRL} {control | CTRL_STANDBY:08x}", f"wait {STANDBY_CYCLES}", "log 1",
              f"write {CTRL} {control:08x}", "mark exit", f"wait {RELOCK_CYCLES}", "log 0"]
    output, log_path = model.run(name, lines, log=True)
    writes = WRITE.findall(output)
    period = 1 / model.reference_hz
    exit_time = float(writes[-1][3]) * 1e-9 - period / 2
    reference, divider, commanded, marks = read_log(log_path)

    # spectrum record
    inside = (reference[:, 0] >= marks["spectrum"]) & (reference[:, 0] < marks["spectrum_end"])
    record = reference[inside]
    if len(record) < SPECTRUM_CYCLES:
        raise ModelError(f"{name}: {len(record)} reference edges in the spectrum record")
    record = record[:SPECTRUM_CYCLES + 1]

    # relock from the exit
    after_ref = reference[reference[:, 0] > exit_time]
    after = divider[:, 0] > exit_time
    div_times, ratios, asked = divider[after, 0], divider[after, 1], commanded[after]
    first = np.searchsorted(after_ref[:, 0], div_times[0] - period / 2)
    count = min(len(div_times), len(after_ref) - first)
    lag = int(model.parameters["divider"]["latency_edges"]) + 2
    steps = np.diff(asked[:count])
    if np.any(steps > 0) and np.any(steps < 0):
        raise ModelError(f"{name}: a vertex of the spread falls inside the relock record")
    ends, errors = frequency_errors(after_ref[first:first + count, 0], div_times[:count],
                                    ratios[:count], asked[:count], period, lag)
    relock = settling_time(ends, errors, exit_time)
    return {"record": record, "relock": relock, "errors": (ends, errors)}


# COLD AND HOT CURVES
def drift_case(model, calibrate_on, run_on):
    """Bandwidth at the spread floor of ratio 12 after calibrating on one set of curves and
    running on the other."""
    calibrate_only, _ = model.extreme_files(calibrate_on)
    _, run_whole = model.extreme_files(run_on)
    name = f"drift_{calibrate_on}_to_{run_on}"
    lines = start_lines(12.0, True) + ["monitor", f"wait {RIPPLE_WINDOW}", "report window"]
    output, _ = model.run(name, lines, params=run_whole, calibrate=calibrate_only)
    report = parse_reports(output)["window"]
    point = loop_point(model.parameters, int(report["band"]), int(report["trim"]),
                       floor_ratio(12.0) * model.prescale * model.reference_hz,
                       curves=model.parameters["vco"][run_on])
    return point["bandwidth"]


def worst_of(cases, relocks):
    """Worst bandwidth, margin and node A over the cases, and the longer relock."""
    return {
        "bandwidth_min_mhz": min(c["bandwidth"] for c in cases) / 1e6,
        "bandwidth_max_mhz": max(c["bandwidth"] for c in cases) / 1e6,
        "phase_margin_deg": min(c["margin"] for c in cases),
        "node_a_min_v": min(c["node_a_min"] for c in cases),
        "node_a_max_v": max(c["node_a_max"] for c in cases),
        "relock_us": max(relocks) * 1e6,
    }


def figures(parameters: dict, workdir: Path) -> dict:
    """The model's figures at one corner."""
    model = Model(parameters, workdir)
    cases = loop_cases(model)
    design = {c["spread"]: (c["trim"], c["band"]) for c in cases if abs(c["target"] - 3.6e9) < 1.0}
    with ThreadPoolExecutor(2) as pool:
        plain, spread = pool.map(lambda on: spread_run(model, on, *design[on]), (False, True))
    result = worst_of(cases, (plain["relock"], spread["relock"]))
    result["spread_depth_pct"] = spread_depth(spread["record"][:, 0], spread["record"][:, 1])
    result["peak_reduction_db"] = peak_reduction_db(plain["record"][:, 1], spread["record"][:, 1],
                                                    model.reference_hz)
    vco = parameters["vco"]
    if "cold" in vco and "hot" in vco:
        result["bandwidth_cold_to_hot_mhz"] = drift_case(model, "cold", "hot") / 1e6
        result["bandwidth_hot_to_cold_mhz"] = drift_case(model, "hot", "cold") / 1e6
    result["cpu_s"] = model.cpu
    summary = {"cases": [{k: (float(v) if isinstance(v, (float, np.floating)) else v)
                          for k, v in c.items()} for c in cases],
               "relock_plain_us": plain["relock"] * 1e6, "relock_spread_us": spread["relock"] * 1e6,
               "run_cpu_s": model.run_cpu, "figures": result}
    (Path(workdir) / "model_figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    return result


# PHASE STEP
STEP_PUMP_LEAD = 0.1e-9           # pump enabled, filter state loaded, before the first compared edge
MASH_DELAY = 2                    # a MASH output realises the command of two cycles before


def phase_step(parameters, band, trim, start_v, phase_error_s, cycles, spread_start,
               workdir=None, ratio=12.0, with_ratios=False, lead_edges=0):
    """PFD phase error (divider edge less reference edge, seconds) per reference cycle of a
    closed loop started from the given codes, filter state and first phase error.

    start_v is node A alone, with C1 and vtune at the same voltage, or the three voltages
    (C1, node A, vtune) at the instant the pump is enabled, STEP_PUMP_LEAD before the first
    compared edge. parameters is the model bench's whole set or a one-band set (see
    step_text). spread_start is None for spread off, a position in the half period (ramping
    down), or a (position, down) pair. The divider runs lead_edges edges with the detector
    held before the compared one, which is then edge lead_edges of the modulator. With
    with_ratios the ratio of every logged period from the first divider edge on is returned
    as well.
    """
    if not (0 <= band < BANDS and 1 <= trim < CODES and cycles >= 1 and 0 <= lead_edges <= 8):
        raise ModelError("band, trim, cycles or lead_edges out of range")
    filter_v = _start_voltages(start_v)
    text = step_text(parameters, band, trim, filter_v[2] if len(filter_v) == 3 else filter_v[0])
    if spread_start is None:
        spread, position, down = 0, 0, 1
    elif isinstance(spread_start, (tuple, list)):
        spread, position, down = 1, int(spread_start[0]), int(bool(spread_start[1]))
    else:
        spread, position, down = 1, int(spread_start), 1
    word = ratio_word(ratio)
    whole, fraction = word >> FRACTION_BITS, word & ((1 << FRACTION_BITS) - 1)
    settings = modulator.SpreadSettings(enable=bool(spread), start_count=position, start_down=bool(down))
    latency = int(parameters["divider"]["latency_edges"])
    early = expected_ratios(whole, fraction, settings, lead_edges + 1, latency)
    release_cycles = int(parameters["prescale"]) * sum(early)
    context = tempfile.TemporaryDirectory() if workdir is None else None
    directory = Path(context.name if context else workdir)
    try:
        directory.mkdir(parents=True, exist_ok=True)
        binary = compile_model(directory, "model_phase_step", model_sources(False))
        params = directory / "phase_step.txt"
        params.write_text(text)
        log = directory / "phase_step.log"
        plusargs = [f"params={params}", f"band={band}", f"trim={trim}", f"cycles={cycles + 4}",
                    f"phase_error_ns={phase_error_s * 1e9:.9f}", f"ratio_int={whole}",
                    f"ratio_frac={fraction}", f"spread={spread}",
                    f"start_count={position}", f"start_down={down}", f"log={log}",
                    f"pump_lead_ns={STEP_PUMP_LEAD * 1e9:.6f}", f"release_cycles={release_cycles}"]
        if len(filter_v) == 3:
            plusargs += [f"{name}={value:.9f}" for name, value in zip(("c1_v", "node_a_v", "vtune_v"), filter_v)]
        run_model(binary, plusargs, directory)
        reference, divider = _phase_log(log)
    finally:
        if context:
            context.cleanup()
    if len(divider) < lead_edges + cycles or len(reference) < cycles + 1:
        raise ModelError(f"the phase step gave {min(len(divider) - lead_edges, len(reference) - 1)} "
                         f"of {cycles} cycles")
    error = divider[lead_edges:lead_edges + cycles, 0] - reference[1:cycles + 1, 0]
    period = 1 / float(parameters["reference_hz"])
    if np.any(np.abs(error) > period / 2):
        raise ModelError("the phase step slipped a cycle")
    if with_ratios:
        return error, divider[:lead_edges + cycles, 1].astype(int)
    return error


def _start_voltages(start_v):
    try:
        values = np.atleast_1d(np.asarray(start_v, dtype=float))
    except (TypeError, ValueError) as error:
        raise ModelError("the start voltages are not numbers") from error
    if values.ndim != 1 or len(values) not in (1, 3) or not np.all(np.isfinite(values)):
        raise ModelError("start with node A alone or with C1, node A and vtune")
    if np.any(values < 0) or np.any(values > RAIL_V):
        raise ModelError(f"a start voltage lies outside 0 to {RAIL_V} V")
    return values


def step_text(parameters, band, trim, initial_v):
    """Model text of a phase step.

    A one-band set holds in `vco` the band it runs on ("band", "tune_v" with 3 to 16
    voltages, "freq_hz") and in `pump` the currents of the one code ("code", "up_a",
    "down_a", "bleed_a") beside the charge law. It needs no preset, because the step never
    enables it, and no other band or code is written, so none is made up.
    """
    if not isinstance(parameters, dict) or not isinstance(parameters.get("vco"), dict):
        raise ModelError("the model parameters are not a JSON object with a vco entry")
    if "band" not in parameters["vco"]:
        check_parameters(parameters)
        return model_text(parameters, initial_v=initial_v)
    try:
        vco, pump, network = parameters["vco"], parameters["pump"], parameters["filter"]
        if int(vco["band"]) != band or int(pump["code"]) != trim:
            raise ModelError(f"the one-band set holds band {vco['band']} and code {pump['code']}, "
                             f"the step asks for band {band} and code {trim}")
        tune = np.asarray(vco["tune_v"], dtype=float)
        if tune.ndim != 1 or not 3 <= len(tune) <= 16 or np.any(np.diff(tune) <= 0):
            raise ModelError("vco.tune_v must hold 3 to 16 ascending voltages")
        freq = _numbers(vco["freq_hz"], len(tune), "vco.freq_hz", positive=True)
        if np.any(np.diff(freq) <= 0):
            raise ModelError("the band's frequency does not rise with vtune")
        currents = _numbers([pump[k] for k in ("up_a", "down_a", "bleed_a")], 3, "pump currents")
        if np.any(currents[:2] <= 0) or currents[2] < 0:
            raise ModelError("pump currents of the wrong sign")
        law = _numbers([pump[k] for k in ("slope_fraction", "switching_charge_c", "reset_overlap_s")],
                       3, "pump charge law")
        if not 0 < law[0] <= 2 or not 0 <= law[2] < 5e-9:
            raise ModelError("pump slope_fraction or reset_overlap_s out of range")
        _numbers([network[k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")], 5,
                 "filter", positive=True)
        if float(network["load_f"]) < 0:
            raise ModelError("filter.load_f must not be negative")
        latency = int(parameters["divider"]["latency_edges"])
        delay = float(parameters["divider"]["delay_s"])
        if not 1 <= latency <= 8 or delay < 0:
            raise ModelError("divider latency or delay out of range")
        reference_hz, prescale = float(parameters["reference_hz"]), int(parameters["prescale"])
        if reference_hz <= 0 or prescale < 1:
            raise ModelError("reference_hz and prescale must be positive")
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"one-band parameters: missing or malformed entry ({error!r})") from error
    curve = TuningCurve(tune, freq)
    lines = [
        _line("reference_period_ns", 1e9 / reference_hz),
        _line("prescale", prescale),
        _line("tune_v", len(tune), *map(float, tune)),
        _line("band", band, *(curve.freq / 1e9), *(curve.slopes / 1e9)),
        _line("pump", trim, *map(float, currents)),
        _line("code_measured", trim),
        _line("slope_fraction", float(law[0])),
        _line("switching_charge_c", float(law[1])),
        _line("reset_overlap_ns", float(law[2]) * 1e9),
    ]
    lines += filter_lines(network, initial_v, pump_memory(pump), gate_network(vco))
    lines += [
        _line("rail_v", RAIL_V),
        _line("latency_edges", latency),
        _line("divider_delay_ns", delay * 1e9),
        "end",
    ]
    return "\n".join(lines) + "\n"


def expected_ratios(whole, fraction, settings, count, latency):
    """Ratio of each divider period from the modulator's first edge: the programmed integer
    until the first MASH output reaches the divider `latency` edges later, then the MASH."""
    mash = modulator.mash_ratios(whole, fraction, settings, count)
    return ([whole] * latency + list(mash))[:count]


def step_own_phase(logged, first, ratio, spread, reference_period, latency):
    """The modulator's own phase at each compared divider edge of a phase step.

    logged[k] is the ratio of the period that starts at divider edge k, counted from the
    modulator's first edge, and the compared edges start at edge `first`. A MASH output
    realises the command of MASH_DELAY cycles before it. Periods that start before that
    command exists are wanted at the first command, because the loop starts locked to it.
    Element n sums (realised less wanted) times the prescaler period over the n periods
    after edge `first`.
    """
    logged = np.asarray(logged)
    count = len(logged)
    if logged.ndim != 1 or not 0 <= first < count:
        raise ModelError("the ratio log is empty or shorter than its first compared edge")
    word = ratio_word(ratio)
    whole, fraction = word >> FRACTION_BITS, word & ((1 << FRACTION_BITS) - 1)
    expected = expected_ratios(whole, fraction, spread, count, latency)
    wrong = [k for k in range(count) if logged[k] != expected[k]]
    if wrong:
        raise ModelError(f"the logged ratio of period {wrong[0]} is {logged[wrong[0]]}, "
                         f"the modulator gives {expected[wrong[0]]}")
    commanded = modulator.commanded_ratios(whole, fraction, spread, count)
    wanted = wanted_ratios(commanded, first, count, latency)
    return measure.modulator_phase(logged[first:], wanted, reference_period / wanted)


def wanted_ratios(commanded, first, stop, latency):
    """Commanded ratio that each period from divider edge `first` to `stop` realises.

    The period that starts at edge k carries the MASH output of `latency` edges before, which
    realises the command of MASH_DELAY cycles before that, and the first command stands for
    every earlier one.
    """
    lag = latency + MASH_DELAY
    return np.asarray([commanded[max(k - lag, 0)] for k in range(first, stop)])


def _phase_log(path):
    reference, divider = [], []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields[0] == "R":
                    reference.append((float(fields[1]) * 1e-9, float(fields[2])))
                elif fields[0] == "D":
                    divider.append((float(fields[1]) * 1e-9, int(fields[2])))
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"cannot read the edge log {path}: {error}") from error
    return np.array(reference).reshape(-1, 2), np.array(divider).reshape(-1, 2)
