#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klavet import blocks, measure, tuning_path  # noqa: E402

DECKS = ROOT / "benches" / "model"
KIT_CELLS = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1")
THREADS = 2

# FREQUENCY PLAN
REF_FREQUENCY = 150e6
REF_PERIOD = 1 / REF_FREQUENCY
PRESCALE = 2
RATIO_INT = 12
SPREAD_CENTRE = 0.9975
CENTRE_TAP_VOLTAGE = 0.60

# TUNING RUNS
# vtune starts at the lowest voltage and steps up once a level. The varactor gates are
# AC-coupled and biased through 20 kOhm, so after a step the frequency is still about 8% of
# the step short and makes that up with a time constant of about 4.5 ns (band 15, typical).
# Each level is held for DWELL and measured over its last WINDOW. The drift between the two
# halves of that window is printed as a figure of how far the curve is from settled. Keep
# this timing. A 3 ns dwell kept every point within 0.03%, but the model's band choice at
# slow turns on about 0.5 MHz and changed with it.
TUNE_VOLTAGES = blocks.TUNE_VOLTAGES
START_UP = 5e-9
DWELL = 4e-9
WINDOW = 2e-9
TUNE_RAMP = 50e-12
TUNE_STEP = "5p"
C3 = "0.5p"

# TEMPERATURE EXTREMES
# Tuning curves at the coldest and hottest temperature of the same process and supply, for
# calibrating at one extreme and running at the other. They double the tuning runs, so they
# are measured only when MODEL_TEMPERATURES=1.
EXTREMES = {"cold": -40.0, "hot": 125.0}

# PUMP
# The charge law runs on a vtune load of 0.7 pF, near the oscillator's input at the lock
# voltage (0.72 to 0.76 pF over the corners with the tap followers), because the band in use
# is known only after the tuning runs. The load sits behind R3 and carries no DC charge.
NODE_A = 0.6
CODE_MEASURED = 33
CHARGE_LOAD = 0.7e-12

# PRESET
COMPARATOR_TAPS = (0, 8, 16)
COMPARATOR_SPAN = 0.03
COMPARATOR_STEP = 0.25e-3

# OSCILLATOR PORTS
# Nets of the bench for each port of the oscillator wrapper, read from its .subckt line at
# run time. A port that is not listed here stops the bench.
OSCILLATOR_NETS = {"vdd": "vdd", "vdd_osc": "vdd_osc", "vss": "0", "vtune": "vtune", "en": "osc_en",
                   "ib": "ib_vco", "tp": "tp", "tn": "tn", "vref": "vref",
                   **{f"k{bit}": f"k{bit}" for bit in range(5)}}

# ngspice lines that void a run. The bias cell's unused outputs leave a singular matrix in the
# first operating point, which gmin stepping then solves, so that warning alone does not.
FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|could not find|aborted|"
                     r"no such vector|not converge", re.I)

# A transient that starts from ngspice's fallback can leave the pump's replica loop unsettled
FALLBACK = re.compile(r"^Note: Transient op started", re.M)


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdd_osc = float(os.environ["SIGNOFF_VDD_OSC"])
            self.pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = {}
        self.lock = threading.Lock()


# SET-UP

def write_spiceinit(corner):
    osdi = corner.pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (corner.folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_kit_cells(corner):
    """Kit cells that the decks place themselves, less those the netlist already holds."""
    library = (corner.pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.M | re.I))
    cells = []
    for name in KIT_CELLS:
        if name in present:
            continue
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", library, re.M | re.S | re.I)
        if not found:
            raise BenchError(f"kit cell {name} not found")
        cells.append(found.group(0))
    path = corner.folder / "kit_cells.sp"
    path.write_text("\n".join(cells) + "\n")
    return path


def prelude(corner, kit_cells, header=None):
    return "\n".join([
        f".include {header or corner.header}",
        f".include {corner.netlist}",
        f".include {kit_cells}",
        "vdd vdd 0 {vdd}",
        "vosc vdd_osc 0 {vdd_osc}",
        "vlogic vdd_logic 0 {vdd}",
    ])


def header_at(corner, temperature):
    """A copy of the corner's header at another temperature, same process and supply."""
    text = corner.header.read_text()
    if len(re.findall(r"^\.temp\s", text, re.M)) != 1:
        raise BenchError("the corner's header does not set one temperature")
    path = corner.folder / f"header_{temperature:+.0f}.spice".replace("+", "p").replace("-", "m")
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temperature}", text, flags=re.M))
    return path


def oscillator_instance():
    """The oscillator wrapper's instance line, its ports read from its .subckt line."""
    text = (ROOT / "top" / "oscillator.sp").read_text()
    found = re.search(r"^\.subckt\s+oscillator\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not found:
        raise BenchError("top/oscillator.sp has no .subckt oscillator")
    ports = (found.group(1) + " " + found.group(2).replace("\n+", " ")).split()
    unknown = [port for port in ports if port not in OSCILLATOR_NETS]
    if unknown:
        raise BenchError(f"oscillator ports {unknown} have no net in the bench")
    return "xoscillator " + " ".join(OSCILLATOR_NETS[port] for port in ports) + " oscillator"


def ties(values):
    """Static logic levels from kit tie cells."""
    lines = []
    for net, level in values.items():
        cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
        lines.append(f"xtie_{net} {net} vdd_logic 0 {cell}")
    return "\n".join(lines)


def bits(prefix, value, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def bit_sources(prefix, width, divisor):
    """Behavioural sources that decode floor(select / divisor) into bits, each through 50 Ohm."""
    lines = []
    for k in range(width):
        weight = divisor * 2 ** k
        lines.append(f"b{prefix}{k} {prefix}{k}_source 0 v = {{vdd}} * (floor((v(select) + 0.5) / {weight})"
                     f" - 2 * floor((v(select) + 0.5) / {2 * weight}))")
        lines.append(f"r{prefix}{k} {prefix}{k}_source {prefix}{k} 50")
    return "\n".join(lines)


def pump_sources():
    """Up, down and code bits of sweep point n: slice floor(n / 3) (6 for all six) in state
    n mod 3 (up on, both off, down on), each through 50 Ohm. With the idle state between the
    other two, the sweep at slow needed 30 CPU s where down before idle stopped at point 4."""
    lines = ["bslice slice 0 v = floor((v(select) + 0.5) / 3)",
             "bstate state 0 v = floor(v(select) + 0.5) - 3 * v(slice)",
             "bup up_source 0 v = {vdd} * (abs(v(state)) < 0.5)",
             "bupb upb_source 0 v = {vdd} - v(up_source)",
             "bdn dn_source 0 v = {vdd} * (abs(v(state) - 2) < 0.5)",
             "bdnb dnb_source 0 v = {vdd} - v(dn_source)"]
    for k in range(6):
        lines.append(f"bt{k} t{k}_source 0 v = {{vdd}} * ((abs(v(slice) - {k}) < 0.5) + (abs(v(slice) - 6) < 0.5))")
    for net in ("up", "upb", "dn", "dnb") + tuple(f"t{k}" for k in range(6)):
        lines.append(f"r{net} {net}_source {net} 50")
    return "\n".join(lines)


def kick(corner):
    """Small tank imbalance at time zero, so the symmetric oscillator starts."""
    return f"v(tp)={corner.vdd_osc + 0.1} v(tn)={corner.vdd_osc - 0.1}"


# RUNNING NGSPICE

def fill(template, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_0-9]+@", text)
    if leftover:
        raise BenchError(f"{template}: fields {leftover} not filled")
    return text


def run_deck(corner, step, name, template, fields):
    """One ngspice run; its CPU time is added to `step`. Returns the log."""
    text = fill(template, dict(fields, ROOT=str(ROOT), OUT=f"{name}.txt"))
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    for stale in corner.folder.glob(f"{name}*.txt"):
        stale.unlink()
    out_path, err_path = corner.folder / f"{name}.out", corner.folder / f"{name}.err"
    with open(out_path, "w") as out_file, open(err_path, "w") as err_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder,
                                   stdout=out_file, stderr=err_file)
        _, status, usage = os.wait4(process.pid, 0)
    with corner.lock:
        corner.cpu_seconds[step] = corner.cpu_seconds.get(step, 0.0) + usage.ru_utime + usage.ru_stime
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    (corner.folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if FALLBACK.search(log):
        failed.append("the operating point came from the transient fallback")
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or failed:
        raise BenchError(f"{name}: ngspice failed: {' | '.join(failed[:3]) or code}")
    return log


# OSCILLATOR

def tuning_schedule():
    """PWL points of vtune and the measuring window of each level."""
    points = [(0.0, TUNE_VOLTAGES[0])]
    windows = [(START_UP - WINDOW, START_UP)]
    time = START_UP
    for voltage in TUNE_VOLTAGES[1:]:
        points += [(time, points[-1][1]), (time + TUNE_RAMP, voltage)]
        time += DWELL
        windows.append((time - WINDOW, time))
    return points, windows, time


def tuning_curve(corner, kit, band, header=None, label=""):
    """Frequency of one band at every tuning voltage and the largest drift over a window."""
    points, windows, stop = tuning_schedule()
    name = f"tuning{label}_{band:02d}"
    fields = dict(PRELUDE=prelude(corner, kit, header), OSCILLATOR=oscillator_instance(),
                  BIAS=blocks.bias_lines(("ib_vco", "ib_pre")),
                  TIES=ties(bits("k", band, 5) | {"osc_en": 1}), C3=C3,
                  TUNE=" ".join(f"{t:.4e} {v}" for t, v in points), VTUNE=TUNE_VOLTAGES[0],
                  KICK=kick(corner), STEP=TUNE_STEP, STOP=f"{stop:.4e}")
    run_deck(corner, f"tuning{label}", name, "tuning.sp", fields)
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["tp", "tn", "vtune"])
    if time[-1] < stop * 0.999:
        raise BenchError(f"{name}: the run ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    differential = wave["tp"] - wave["tn"]
    frequencies, drift = [], 0.0
    for start, end in windows:
        middle = (start + end) / 2
        frequencies.append(blocks.window_frequency(time, differential, start, end))
        early = blocks.window_frequency(time, differential, start, middle, least_cycles=2)
        late = blocks.window_frequency(time, differential, middle, end, least_cycles=2)
        drift = max(drift, abs(late - early) / (end - start) * 2)
    return frequencies, drift


def extreme_curves(corner, kit):
    """Tuning curves of every band at each temperature extreme, as the parameter file holds them."""
    extremes = {}
    for name, temperature in EXTREMES.items():
        header = header_at(corner, temperature)
        with ThreadPoolExecutor(max_workers=THREADS) as pool:
            jobs = [pool.submit(tuning_curve, corner, kit, band, header, f"_{name}") for band in range(32)]
            curves = np.array([job.result()[0] for job in jobs])
        if blocks.band_direction(curves) != 1:
            raise BenchError(f"frequency falls with the band code at {temperature:.0f} C")
        extremes[name] = {"temp_c": temperature, "tune_v": list(TUNE_VOLTAGES), "freq_hz": curves.tolist()}
    return extremes


# PUMP

def pump_currents(corner, kit):
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_cp",)), SOURCES=pump_sources(),
                  NODE_A=NODE_A)
    run_deck(corner, "pump", "pump_dc", "pump.sp", fields)
    _, (current,) = blocks.sweep_table(corner.folder / "pump_dc.txt", 1, rows=3 * 7)
    return blocks.pump_currents(current)


def charge_run(corner, kit, memory, capacitance):
    """Lead, pulse charge and up-pulse width of every cycle of the lock charge run at CODE_MEASURED."""
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_cp",)),
                  TIES=ties(bits("t", CODE_MEASURED, 6) | {"cp_en": 1}))
    run = lambda name, template, own: run_deck(corner, "charge", name, template, own)  # noqa: E731
    return blocks.lock_charge_run(run, corner.folder, fields, corner.vdd, REF_PERIOD, CODE_MEASURED,
                                  NODE_A, CHARGE_LOAD, memory=memory, capacitance=capacitance)


def pump_memory(corner, kit):
    """Conductance and time constant of the pump's memory at CODE_MEASURED, and their fit."""
    levels = bits("t", CODE_MEASURED, 6) | {"cp_en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_cp",)), TIES=ties(levels))
    run = lambda name, template, own: run_deck(corner, "memory", name, template, own)  # noqa: E731
    return blocks.pump_memory_run(run, corner.folder, fields, NODE_A)


# FILTER, LOAD AND PRESET

def filter_parts(corner, kit):
    fields = dict(PRELUDE=prelude(corner, kit), LOW=blocks.FILTER_LOW, HIGH=blocks.FILTER_HIGH)
    return blocks.printed_filter_parts(run_deck(corner, "filter", "filter", "filter.sp", fields))


def vtune_load(corner, kit, band, vtune):
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_vco", "ib_pre")),
                  OSCILLATOR=oscillator_instance(), VTUNE=f"{vtune:.4f}",
                  TIES=ties(bits("k", band, 5) | {"osc_en": 1}))
    log = run_deck(corner, "load", "load", "load.sp", fields)
    load = blocks.printed_values(log, ["vtune_load"])["vtune_load"]
    if not 0.05e-12 < load < 2e-12:
        raise BenchError(f"vtune load {load:.3e} F is out of range")
    return load


def gate_network(corner, kit, band, vtune):
    """Pole and zero of the oscillator's tuning path in the band in use at its lock voltage."""
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_vco", "ib_pre")),
                  OSCILLATOR=oscillator_instance(), VTUNE=f"{vtune:.4f}",
                  TIES=ties(bits("k", band, 5) | {"osc_en": 1}))
    run_deck(corner, "gate", "tuning_path", "tuning_path.sp", fields)
    return tuning_path.effective(corner.folder / "tuning_path.txt")


def preset(corner, kit):
    """The 17 taps at node A and the comparator's trip less the tap, at COMPARATOR_TAPS."""
    nominal = [0.30 + 0.0375 * tap for tap in range(blocks.TAP_COUNT)]
    sweeps = []
    for tap in COMPARATOR_TAPS:
        low, high = nominal[tap] - COMPARATOR_SPAN, nominal[tap] + COMPARATOR_SPAN
        sweeps += [f"alter vselect dc = {tap}",
                   f"dc vdrive {low:.4f} {high:.4f} {COMPARATOR_STEP}",
                   f"wrdata comparator_{tap:02d}.txt v(cmp)"]
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_pst",)), BITS=bit_sources("s", 5, 1),
                  LOAD="0.3p",
                  TAPS="preset_taps.txt", SWEEPS="\n".join(sweeps))
    run_deck(corner, "preset", "preset", "preset.sp", fields)
    _, (taps,) = blocks.sweep_table(corner.folder / "preset_taps.txt", 1, rows=blocks.TAP_COUNT)
    taps = blocks.tap_voltages(taps)
    offsets = {}
    for tap in COMPARATOR_TAPS:
        sweep, (output,) = blocks.sweep_table(corner.folder / f"comparator_{tap:02d}.txt", 1)
        offsets[tap] = blocks.comparator_trip(sweep, output, corner.vdd / 2) - taps[tap]
    return taps, offsets


# MEASUREMENT STEP

def measure_blocks(corner):
    write_spiceinit(corner)
    kit = write_kit_cells(corner)
    figures = {}

    # The memory comes first, because the charge law takes it off the pulses. A failed deck
    # cancels the decks still queued, so the bench stops without running them.
    memory = pump_memory(corner, kit)
    pool = ThreadPoolExecutor(max_workers=THREADS)
    try:
        charge_job = pool.submit(charge_run, corner, kit,
                                 (memory["memory_conductance_s"], memory["memory_time_s"]),
                                 memory["output_capacitance_f"])
        pump_job = pool.submit(pump_currents, corner, kit)
        preset_job = pool.submit(preset, corner, kit)
        filter_job = pool.submit(filter_parts, corner, kit)
        tuning_jobs = [pool.submit(tuning_curve, corner, kit, band) for band in range(32)]
        up, down, bleed = pump_job.result()
        leads, charges, resets = charge_job.result()
        taps, offsets = preset_job.result()
        parts = filter_job.result()
        curves, drifts = zip(*(job.result() for job in tuning_jobs))
    finally:
        pool.shutdown(cancel_futures=True)
    curves = np.array(curves)
    extremes = extreme_curves(corner, kit) if os.environ.get("MODEL_TEMPERATURES") == "1" else {}

    # Frequency rises with the band code (the wrapper inverts each bank bit), so band 0 is the
    # lowest; band_overlap refuses bands that do not run one way.
    if blocks.band_direction(curves) != 1:
        raise BenchError("frequency falls with the band code")
    overlap, worst_pair = blocks.band_overlap(curves)
    figures.update(vco_low_ghz=curves[0][0] / 1e9, vco_high_ghz=curves[-1][-1] / 1e9,
                   band_overlap_pct=100 * overlap, band_overlap_pair=worst_pair,
                   tuning_drift_mhz_per_ns=max(drifts) / 1e6 * 1e-9)

    # band in use, its vtune load and its tuning path
    target = PRESCALE * RATIO_INT * REF_FREQUENCY * SPREAD_CENTRE
    centre = TUNE_VOLTAGES.index(CENTRE_TAP_VOLTAGE)
    band = blocks.band_search(curves[:, centre], target)
    vtune = blocks.lock_voltage(TUNE_VOLTAGES, curves[band], target)
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        load_job = pool.submit(vtune_load, corner, kit, band, vtune)
        gate_job = pool.submit(gate_network, corner, kit, band, vtune)
        load, gate = load_job.result(), gate_job.result()
    figures.update(band=band, vtune_lock_v=vtune, vtune_load_pf=load * 1e12,
                   gate_pole_mhz=gate["pole_hz"] / 1e6, gate_zero_mhz=gate["zero_hz"] / 1e6)

    # charge law at CODE_MEASURED
    law = blocks.lock_charge_law(leads, charges, resets, up[CODE_MEASURED], down[CODE_MEASURED],
                                 bleed[CODE_MEASURED], REF_PERIOD)
    lock = resets[blocks.LOCK_CYCLES - blocks.LOCK_AVERAGED:blocks.LOCK_CYCLES]
    figures.update(slope_fraction=law["slope_fraction"],
                   switching_charge_fc=law["switching_charge_c"] * 1e15,
                   zero_charge_lead_ps=law["zero_charge_lead_s"] * 1e12,
                   lock_charge_fc=law["lock_charge_c"] * 1e15,
                   lock_lead_spread_ps=law["lock_lead_spread_s"] * 1e12,
                   charge_affine_error_pct=law["affine_error_pct"],
                   reset_pulse_ps=law["reset_overlap_s"] * 1e12, reset_pulse_min_ps=lock.min() * 1e12,
                   reset_pulse_max_ps=lock.max() * 1e12,
                   pump_down_code33_ua=down[CODE_MEASURED] * 1e6,
                   bleed_fraction_code33=bleed[CODE_MEASURED] / down[CODE_MEASURED])
    figures.update(pump_memory_us=memory["memory_conductance_s"] * 1e6,
                   pump_memory_ns=memory["memory_time_s"] * 1e9,
                   pump_memory_fc_per_100mv=memory["memory_conductance_s"] * 0.1 * REF_PERIOD * 1e15,
                   pump_memory_misfit=memory["memory_misfit"],
                   pump_output_conductance_us=memory["output_conductance_s"] * 1e6,
                   pump_output_pf=memory["output_capacitance_f"] * 1e12)
    figures.update({f"comparator_offset_tap{tap}_mv": offset * 1e3 for tap, offset in offsets.items()})
    figures.update(tap0_v=taps[0], tap16_v=taps[-1])

    parameters = {
        "generated": generated_sentence(corner),
        "corner": corner.name,
        "reference_hz": REF_FREQUENCY,
        "prescale": PRESCALE,
        "vco": {"tune_v": list(TUNE_VOLTAGES), "freq_hz": curves.tolist(), **extremes,
                "gate_pole_hz": gate["pole_hz"], "gate_zero_hz": gate["zero_hz"]},
        "pump": {
            "up_a": up.tolist(), "down_a": down.tolist(), "bleed_a": bleed.tolist(),
            "code_measured": CODE_MEASURED,
            "slope_fraction": law["slope_fraction"],
            "switching_charge_c": law["switching_charge_c"],
            "reset_overlap_s": law["reset_overlap_s"],
            "memory_conductance_s": memory["memory_conductance_s"],
            "memory_time_s": memory["memory_time_s"],
        },
        "filter": dict(parts, c2_f=parts["c2_f"] + memory["output_capacitance_f"], load_f=load),
        "preset": {"taps_v": taps, "comparator_offset_v": offsets[8]},
        "divider": {"latency_edges": 2, "delay_s": 0.5e-9},
    }
    return parameters, figures


def generated_sentence(corner):
    if os.environ.get("MODEL_STEP") == "measure":
        return (f"Written by make model-parameters (benches/model.py, measurement step) at the "
                f"{corner.name} corner; not edited by hand.")
    return (f"Written by the model bench (benches/model.py, measurement step) at the {corner.name} "
            f"corner; not edited by hand.")


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


def cpu_now():
    """CPU seconds of this process and of every child it has reaped (ngspice, the model)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = Corner()
    parameters, figures = measure_blocks(corner)
    path = corner.folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    for key, value in corner.cpu_seconds.items():
        figures[f"cpu_{key}_s"] = value
    print_figures(figures)

    if os.environ.get("MODEL_STEP") != "measure":
        from klavet import model
        before = cpu_now()
        results = model.figures(parameters, corner.folder)
        results.pop("cpu_s", None)
        print_figures(results)
        print_figures({"cpu_model_s": cpu_now() - before})
    print_figures({"cpu_s": cpu_now()})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
