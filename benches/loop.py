#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klavet import blocks, loop, measure, model, modulator, tuning_path  # noqa: E402

DECKS = ROOT / "benches" / "loop"
KIT_CELLS = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1", "sg13g2_buf_8")

# FREQUENCY PLAN (the reference and prescaler of the logic's trim arithmetic)
REF_FREQUENCY = loop.REF_FREQUENCY
REF_PERIOD = 1 / REF_FREQUENCY
RATIO_INT = 12
PRESCALE = loop.PRESCALE
SPREAD = modulator.SpreadSettings(enable=True, start_count=1200, start_down=True)
BANDWIDTH = 1.5e6

# Bleed over pump current of the behavioural loop
BEHAVIOURAL_BLEED = 0.25

# PRESET TAPS (tap k = 0.30 V + k * 37.5 mV)
TAP_LOW, TAP_CENTRE, TAP_HIGH = 4, 8, 12

# RUN LENGTHS, IN REFERENCE CYCLES AFTER THE LOOP CLOSES
SETTLE_CYCLES = 360
TRANSISTOR_CYCLES = 10
WINDOW = 64

# The settling run's compared edge is the fourth divider edge after the modulator's reset.
# The charge law steps its lead through the modulator's phase from there, before the run ends.
SETTLE_FIRST_EDGE = 3
# Phase errors at closing (divider edge less reference edge). The settling run starts
# SETTLE_LATE late against the loop's own offset, the zero-charge lead of the pump's charge
# law at the trim code, so that its step stands well above the few ps that the modulator's
# residual leaves on the compared phase. Started against the offset that the pump's DC
# currents give, the step followed the switching charge: 0.5 ns on the schematic pump, but
# on the drawn pump 0.1 ns at typical (model agreement 40% on that residual), 0.27 ns at slow
# from 0.6 ns (25%), and 0.8 ns at fast, which took vtune past the measured curve. The
# transistor run starts 0.2 ns early against the DC offset, and the behavioural loop 0.2 ns
# late. Every run prints its error against the offset that the settling run finds.
SETTLE_LATE = 0.5e-9
INITIAL_PHASE_ERROR = 0.2e-9
TRANSISTOR_PHASE_ERROR = -0.2e-9

# Reset of the modulator ends at 0.51 ns
RESET_SETTLED = 2e-9

# Earliest divider edge that a run may close on, after the oscillator and divider start
SETTLE_CLOSING = 15e-9
TRANSISTOR_CLOSING = 12e-9

# Divider period at ratio 16 and the lowest band, a bound for the closing edge
LONGEST_DIVIDER_PERIOD = 10e-9

# Largest step of the ten-cycle transistor run, 50 a cycle at 3.6 GHz
TRANSISTOR_STEP = "5.5p"

# Largest step of the settling run. At fast its static offset moved by 3.4 ps from 200 to
# 50 ps and by 0.5 ps from 50 to 25 ps. At slow it moved by -6.1 ps and then +7.3 ps, so no
# step tried holds it within the 3 ps of loop_static_offset there.
SETTLE_STEP = "50p"

# Cosim output delay. A delay much shorter than the time step stops ngspice with a time
# reversal in the Icarus shim when it rejects a step, so the cosim keeps 1 ns.
COSIM_DELAY = 1e-9
GATE_DELAY = 1e-12

# From the logic's reference event to ref_clk (100 ps bridge edge and reference buffer), and
# from the settling run's divider output to div_clk (bridge and kit buffer), typical
REF_PATH = 161e-12
DIV_PATH = 84e-12

# Edges between the modulator setting a ratio and the divider period that lasts it,
# in the transistor divider and in the settling run's counting divider alike
MMD_LATENCY = 2

# Averaging window of the filter voltages, about five oscillator periods
CHARGE_WINDOW = 1.4e-9

# Nominal capacitors of the filter cell, for the charge each cycle puts into the filter. Where
# the pump is on transistors, node A's capacitance is the measured C2 with the pump's own
# output capacitance beside it (model_blocks).
C1, C2, C3 = 40e-12, 0.9e-12, 0.5e-12

# Oscillator runs at the preset taps, long enough for 20 prescaler periods after start-up
TAP_RUN_STOP = 16e-9
TAP_RUN_SETTLED = 4e-9


# ngspice lines that void a run; a singular matrix that gmin stepping then solves does not
FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|could not find|aborted|"
                     r"no such vector|not converge", re.I)

# After gmin and source stepping fail, ngspice starts the transient from a short run of its own
# ("Transient op"), which can leave slow bias loops such as the pump's replica unsettled.
FALLBACK = re.compile(r"transient op (started|finished)", re.I)


# Runs before the two long runs, and the filter run after the charge law
BLOCK_RUNS = ("band", "taps", "load", "tuning_path", "pump", "filter")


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


def compile_logic(corner, top, name, parameters):
    sources = sorted((ROOT / "benches" / "cosim").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    output = corner.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return output


def prelude(corner, kit_cells):
    return "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {kit_cells}",
        "vdd vdd 0 {vdd}",
        "vosc vdd_osc 0 {vdd_osc}",
        "vlogic vdd_logic 0 {vdd}",
    ])


def ties(values):
    """Static logic levels from kit tie cells."""
    lines = []
    for net, level in values.items():
        cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
        lines.append(f"xtie_{net} {net} vdd_logic 0 {cell}")
    return "\n".join(lines)


def bits(prefix, value, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def static_levels(band, trim, tap, pump_enable, preset_enable, ratio=None):
    levels = {"osc_en": 1, "div_en": 1, "pst_en": preset_enable, "pst_search": 0}
    if pump_enable is not None:
        levels["cp_en"] = pump_enable
    levels.update(bits("k", band, 5))
    levels.update(bits("t", trim, 6))
    levels.update(bits("s", tap, 5))
    if ratio is not None:
        levels.update(bits("r", ratio, 5))
    return levels


# RUNNING NGSPICE

def fill(template, fields):
    """The text of a deck template in benches/loop with its @KEY@ fields replaced."""
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def run_deck(corner, name, template, fields):
    return run_text(corner, name, fill(template, dict(fields, ROOT=str(ROOT), OUT=f"{name}.txt")), template)


def run_text(corner, name, text, template):
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise BenchError(f"{template}: fields {leftover} not filled")
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    output = corner.folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    # The CPU time is that of this ngspice alone, read when it is reaped. The decks run side
    # by side in threads, so a difference of RUSAGE_CHILDREN would add any other deck that
    # ended meanwhile.
    out_path, err_path = corner.folder / f"{name}.out", corner.folder / f"{name}.err"
    with open(out_path, "w") as out_file, open(err_path, "w") as err_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder,
                                   stdout=out_file, stderr=err_file)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    # every deck's CPU time is kept as it ends, so a bench that stops later still records it
    with open(corner.folder / "cpu.log", "a") as record:
        record.write(f"{name} {cpu:.2f}\n")
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    (corner.folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if process.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed: {' | '.join(failed[:3]) or process.returncode}")
    check_start(name, log)
    return log, cpu


def check_start(name, log):
    """Refuses a run that started from ngspice's transient fallback."""
    fallback = [line.strip() for line in log.splitlines() if FALLBACK.search(line)]
    if fallback:
        raise BenchError(f"{name}: no operating point converged, the run started from "
                         f"the transient fallback ({fallback[0]})")


def run_many(corner, jobs):
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(run_deck, corner, *job) for job in jobs]
        return [future.result() for future in futures]


# STEP 1: BAND AND GAIN ON TRANSISTORS

OSCILLATOR_NAMES = ["tp", "tn", "vtune", "pre_p", "pre_n"]


def oscillator_job(corner, kit, name, band, tap, stop):
    levels = bits("k", band, 5) | bits("s", tap, 5) | {"osc_en": 1, "pst_en": 1, "pst_search": 0}
    fields = dict(PRELUDE=prelude(corner, kit), TIES=ties(levels), STEP="4p", STOP=f"{stop:.3e}")
    return name, "band.sp", fields


def oscillator_frequency(corner, kit, band, tap):
    name = f"band{band:02d}"
    _, cpu = run_deck(corner, *oscillator_job(corner, kit, name, band, tap, 8e-9))
    corner.cpu_seconds["band"] = corner.cpu_seconds.get("band", 0) + cpu
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", OSCILLATOR_NAMES)
    edges = measure.crossings(time, wave["tp"] - wave["tn"], 0.0)
    edges = edges[edges > 4e-9]
    return measure.frequency_from_edges(edges)


def band_search(corner, kit, ratio):
    """The logic's band search on counts made from the oscillator deck at the centre tap.

    Only the oscillator and its prescaler load are simulated. The transistor divider's
    count is checked by the ten-cycle transistor run instead.
    """
    def count(band):
        frequency = oscillator_frequency(corner, kit, band, TAP_CENTRE)
        return loop.calibration_count(frequency, loop.SEARCH_RATIO, loop.SEARCH_WINDOW)

    try:
        return loop.band_search(count, loop.search_target(ratio, SPREAD.enable))
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None


def tap_frequencies(corner, kit, band, taps):
    """Oscillator frequency of the chosen band at preset taps, from the prescaler's edges."""
    names = [f"tap{tap:02d}" for tap in taps]
    jobs = [oscillator_job(corner, kit, name, band, tap, TAP_RUN_STOP)
            for name, tap in zip(names, taps)]
    corner.cpu_seconds["taps"] = sum(cpu for _, cpu in run_many(corner, jobs))
    frequencies, voltages = [], []
    for name in names:
        time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", OSCILLATOR_NAMES)
        edges = measure.crossings(time, wave["pre_p"] - wave["pre_n"], 0.0)
        edges = edges[edges > TAP_RUN_SETTLED]
        if len(edges) < 10:
            raise BenchError(f"{name}: {len(edges)} prescaler edges after start-up")
        frequencies.append(measure.frequency_from_edges(edges, cycles_per_edge=PRESCALE))
        voltages.append(float(np.mean(wave["vtune"][time > edges[0]])))
    return np.array(frequencies), np.array(voltages)


def vtune_load(corner, kit, band, vtune):
    """Small-signal capacitance of the oscillator's vtune input at 1 MHz."""
    fields = dict(PRELUDE=prelude(corner, kit), VTUNE=vtune,
                  TIES=ties(bits("k", band, 5) | {"osc_en": 1}))
    log, cpu = run_deck(corner, "load", "load.sp", fields)
    corner.cpu_seconds["load"] = cpu
    return load_from_log(log)


def load_from_log(log):
    found = re.findall(r"^vtune_load\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"vtune load printed {len(found)} times")
    try:
        load = float(found[0])
    except ValueError:
        raise BenchError(f"vtune load {found[0]!r} is not a number") from None
    if not 0.05e-12 < load < 2e-12:
        raise BenchError(f"vtune load {load:.3e} F is out of range")
    return load


def lock_voltage(frequency, frequencies, voltages):
    """Tuning voltage for `frequency` between the measured points; refuses to extrapolate."""
    frequencies, voltages = np.asarray(frequencies, dtype=float), np.asarray(voltages, dtype=float)
    if frequencies.shape != voltages.shape or len(frequencies) < 2:
        raise BenchError("tuning curve needs two or more points of frequency and voltage")
    if not (np.all(np.diff(frequencies) > 0) and np.all(np.diff(voltages) > 0)):
        raise BenchError("tuning curve does not rise with vtune")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"{frequency / 1e9:.4f} GHz lies outside the measured "
                         f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(frequency, frequencies, voltages))


def compared_lock_voltage(frequencies, voltages):
    """Lock voltage at the mean ratio that the modulator commands over the settling run's
    last WINDOW cycles, where the static offsets are compared."""
    commanded = modulator.commanded_ratios(RATIO_INT, 0, SPREAD, SETTLE_CYCLES)
    ratio = float(np.mean(commanded[-WINDOW:]))
    return lock_voltage(PRESCALE * ratio * REF_FREQUENCY, frequencies, voltages)


def oscillator_tuning_path(corner, kit, band, vtune):
    """The oscillator's tuning transfer at the lock voltage as one pole and one zero."""
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_vco", "ib_pre")),
                  OSCILLATOR=OSCILLATOR_INSTANCE, TIES=ties(bits("k", band, 5) | {"osc_en": 1}),
                  VTUNE=f"{vtune:.4f}")
    _, cpu = run_model_deck(corner, "tuning_path", "tuning_path.sp", fields)
    corner.cpu_seconds["tuning_path"] = cpu
    return tuning_path.effective(corner.folder / "tuning_path.txt")


OSCILLATOR_INSTANCE = "xoscillator vdd vdd_osc 0 vtune osc_en k0 k1 k2 k3 k4 ib_vco tp tn oscillator"

# The behavioural oscillator's gate network is a low-pass of this resistance at the pole
GATE_RESISTANCE = 1e3


def gate_fields(path):
    """Settling deck fields that put the tuning path's pole and zero in front of its oscillator.

    The control is m vtune + (1 - m) x, where x follows vtune through one pole and m is the pole
    over the zero, which gives (1 + s / wz) / (1 + s / wp).
    """
    pole, zero = path["pole_hz"], path["zero_hz"]
    if not (np.isfinite(pole) and np.isfinite(zero) and pole > 0 and zero > 0):
        raise BenchError(f"tuning path pole {pole} Hz and zero {zero} Hz")
    capacitance = 1 / (2 * np.pi * pole * GATE_RESISTANCE)
    return {"GATE_R": f"{GATE_RESISTANCE:.6g}", "GATE_C": f"{capacitance:.6e}", "GATE_MIX": f"{pole / zero:.9f}"}


# STEP 2: PUMP CURRENT PER CODE

def pump_currents(corner, kit, vtune, codes):
    """Up, down and bleed current at the given DAC codes, one operating point each.

    Every operating point starts again with gmin stepping (about 3 CPU seconds), so only
    the codes that the run needs are measured.
    """
    drivers = []
    for net in ("up", "upb", "dn", "dnb") + tuple(f"t{k}" for k in range(6)):
        drivers.append(f"vd_{net} {net}_source 0 dc 0")
        drivers.append(f"xdrive_{net} {net} {net}_source vdd_logic 0 sg13g2_buf_1")
    loop_lines = []
    high = corner.vdd
    for code in codes:
        for k in range(6):
            loop_lines.append(f"alter vd_t{k} dc = {high if (code >> k) & 1 else 0}")
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1)), ("idle", (0, 0))):
            loop_lines += [f"alter vd_up dc = {high * up}", f"alter vd_upb dc = {high * (1 - up)}",
                           f"alter vd_dn dc = {high * dn}", f"alter vd_dnb dc = {high * (1 - dn)}",
                           "op", f"let {side}_{code} = i(vout)", f"print {side}_{code}"]
    for name, node in HELD_PRINTS.items():
        loop_lines += [f"let hold_{name} = v({node})", f"print hold_{name}"]
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_cp", "ib_pst")),
                  DRIVERS="\n".join(drivers), VTUNE=vtune,
                  TIES=ties(bits("s", TAP_CENTRE, 5) | {"pst_en": 0, "pst_search": 0}), LOOP="\n".join(loop_lines))
    log, cpu = run_deck(corner, "pump", "pump.sp", fields)
    corner.cpu_seconds["pump"] = cpu
    return pump_table(log, codes), held_values(log)


# Operating point of the references and the idle preset, for the settling run's core
HELD_PRINTS = {"vref": "vref", "pg": "xbias.pg", "vcp": "xbias.vcp",
               "tsel": "xpreset.tsel", "buf_out": "xpreset.buf_out"}


def held_values(log):
    try:
        values = blocks.printed_values(log, [f"hold_{name}" for name in HELD_PRINTS])
    except measure.MeasurementError as error:
        raise BenchError(f"pump deck: {error}") from None
    held = {name: values[f"hold_{name}"] for name in HELD_PRINTS}
    if not all(0 < value < 1.5 for value in held.values()):
        raise BenchError(f"operating point outside the supplies: {held}")
    return held


def pump_table(log, codes):
    """Up, down and bleed current per code from the printed source currents.

    vout sinks what the pump sources into node A. The bleed flows in every state of an
    enabled pump, so it is taken off both switched currents.
    """
    values = dict(re.findall(r"^((?:up|dn|idle)_\d+)\s*=\s*(\S+)", log, re.M))
    up, down, bleed = {}, {}, {}
    for code in codes:
        try:
            idle = float(values[f"idle_{code}"])
            up[code] = float(values[f"up_{code}"]) - idle
            down[code] = idle - float(values[f"dn_{code}"])
            bleed[code] = idle
        except (KeyError, ValueError):
            raise BenchError(f"pump current at code {code} not printed") from None
        if up[code] <= 0 or down[code] <= 0 or bleed[code] < 0:
            raise BenchError(f"pump current of the wrong sign at code {code}")
    return up, down, bleed


# STEP 3: SETTLING RUN

# The settling run keeps on transistors only what the loop's nodes see. The bias keeps the two
# output pairs that feed the pump and the preset, the preset its switch onto node A, its search
# offset and its comparator on vtune, each with the nodes that the removed parts drove held at
# the operating point; the bandgap goes.
BIAS_KEPT = ("xm_ib_cp", "xmc_ib_cp", "xm_ib_pst", "xmc_ib_pst")
BIAS_HELD = ("pg", "vcp")
PRESET_DROPPED = (r"xreg_", r"xlad_", r"xinv_s\d", r"xm\d_", r"xbuf_", r"cw_tsel\b", r"cw_buf\b")
PRESET_KEPT = ("xsw_n", "xsw_p", "xcmp_ota", "xcmp_inv")
PRESET_HELD = ("buf_out",)
PRESET_HELD_IF_USED = ("tsel",)


def cell_lines(netlist, name):
    """Port line and element lines of subcircuit `name` in a flat netlist."""
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", netlist, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"cell {name} not found in the netlist")
    ports = found.group(1).split()
    lines = [line for line in found.group(2).splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise BenchError(f"cell {name} has continued lines")
    return ports, lines


def element_nodes(line):
    """Nodes of one element line: every token of a subcircuit call but its model and
    parameters, or the two terminals of anything else."""
    tokens = line.split(";")[0].split()
    if tokens[0].lower().startswith("x"):
        return [token for token in tokens[1:] if "=" not in token][:-1]
    return tokens[1:3]


def held_cell(netlist, name, reduced, keep, held, held_if_used=()):
    """Subcircuit `reduced`: the elements of `name` that `keep` accepts, and sources holding
    the nodes of `held` (name to voltage) at their operating point. Every node of `held` must
    be used by the kept elements, and a node of `held_if_used` is held only where it is."""
    ports, lines = cell_lines(netlist, name)
    if "vss" not in ports:
        raise BenchError(f"cell {name} has no vss port")
    kept = [line for line in lines if keep(line.split()[0].lower())]
    used = {node for line in kept for node in element_nodes(line)}
    missing = [node for node in held if node not in used]
    if missing:
        raise BenchError(f"cell {name}: no kept element uses {missing}")
    nodes = list(held) + [node for node in held_if_used if node in used]
    text = [f".subckt {reduced} {' '.join(ports)}"] + kept
    text += [f"vhold_{node} {node} vss {held[node] if node in held else held_if_used[node]:.6f}"
             for node in nodes]
    return "\n".join(text + [f".ends {reduced}"]), kept


def settle_core(netlist, core, values):
    """The loop's core for the settling run, from the cells and the core as drawn.

    `values` holds the operating point (vref, the bias gates pg and vcp, and the preset's mux
    output tsel and buffer output buf_out) of the full core at the lock voltage.
    """
    bias, kept = held_cell(netlist, "bias", "bias_held", lambda name: name in BIAS_KEPT,
                           {node: values[node] for node in BIAS_HELD})
    if len(kept) != len(BIAS_KEPT):
        raise BenchError(f"bias: {len(kept)} of the {len(BIAS_KEPT)} output devices found")
    dropped = set()

    def keep_preset(name):
        for pattern in PRESET_DROPPED:
            if re.match(pattern, name):
                dropped.add(pattern)
                return False
        return True

    preset, kept = held_cell(netlist, "vtune_preset", "vtune_preset_held", keep_preset,
                             {node: values[node] for node in PRESET_HELD},
                             {node: values[node] for node in PRESET_HELD_IF_USED})
    names = {line.split()[0].lower() for line in kept}
    if dropped != set(PRESET_DROPPED) or not names.issuperset(PRESET_KEPT):
        raise BenchError("the preset cell no longer has the parts that the settling run drops or keeps")

    lines = core.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+klavet_core\b", line, re.I)]
    bandgap = [k for k, line in enumerate(lines) if re.match(r"xbandgap\s", line, re.I)]
    if len(header) != 1 or len(bandgap) != 1:
        raise BenchError("the core has no single klavet_core with one bandgap")
    ground = lines[header[0]].split()[4]
    lines[bandgap[0]] = f"vhold_vref vref {ground} {values['vref']:.6f}"
    text = "\n".join(lines)
    text = re.sub(r"^(\.subckt\s+)klavet_core\b", r"\1settle_core", text, flags=re.M | re.I)
    text = re.sub(r"^(\.ends\s+)klavet_core\b", r"\1settle_core", text, flags=re.M | re.I)
    text, biases = re.subn(r"^(xbias\s.*\s)bias\s*$", r"\1bias_held", text, flags=re.M | re.I)
    text, presets = re.subn(r"^(xpreset\s.*\s)vtune_preset\s*$", r"\1vtune_preset_held", text, flags=re.M | re.I)
    # the pump's charge is read from a probe between its output and node A
    text, pumps = re.subn(r"^(xpump\s.*\s)a(\s+charge_pump)\s*$", r"\1pump_out\2\nvpump pump_out a 0",
                          text, flags=re.M | re.I)
    if biases != 1 or presets != 1 or pumps != 1:
        raise BenchError("the core's bias, preset or pump instance was not found")
    return "\n\n".join([bias, preset, text])


def fitted_table(voltages, frequencies):
    """Prescaler frequency against vtune, extended linearly past the measured points."""
    voltages = np.asarray(voltages)
    frequencies = np.asarray(frequencies) / PRESCALE
    low_slope = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    points = [(0.0, frequencies[0] - low_slope * voltages[0])]
    points += list(zip(voltages, frequencies))
    points.append((1.3, frequencies[-1] + high_slope * (1.3 - voltages[-1])))
    control = " ".join(f"{v:.6f}" for v, _ in points)
    frequency = " ".join(f"{f:.6e}" for _, f in points)
    return f"[{control}]", f"[{frequency}]"


def logic_parameters(earliest):
    """Parameters of the cosim logic: the modulator's spread start and the run's closing.

    The logic enables the pump on the first divider edge after `earliest` and raises
    start on the next one, the compared edge.
    """
    return dict(START_COUNT=SPREAD.start_count, START_DOWN=int(SPREAD.start_down),
                SPREAD_EN=int(SPREAD.enable), START=f"{earliest * 1e12:.3f}")


def reference(corner, phase_error, start_delay=0.0):
    """The deck lines that start the reference so that the compared pair has `phase_error`.

    `start_delay` is the time from the compared divider edge at the detector to the
    logic's start output. It is negative in the settling run, where the divider leaves the
    cosim with start and reaches the detector through a bridge and a buffer, and it is the
    cosim delay in the transistor run, where the cosim sees the transistor divider.
    """
    lead = closing_lead(phase_error, start_delay)
    # the first edge passes two gates and every later one the output gate alone
    fields = dict(LEAD=f"{lead:.6e}", RING_START=f"{lead + GATE_DELAY + REF_PERIOD / 2:.6e}",
                  HALF=f"{REF_PERIOD / 2:.9e}", GATE=f"{GATE_DELAY:.1e}", VDD=corner.vdd)
    return fill("reference.sp", fields)


def closing_lead(phase_error, start_delay=0.0):
    """Delay from the logic's start output to the reference's first edge.

    The first edge passes two gates and the reference path. The reference can only
    follow the divider edge it is timed from, so the divider must be early.
    """
    lead = -phase_error - REF_PATH - start_delay - 2 * GATE_DELAY
    if lead <= 0:
        raise BenchError(f"a phase error of {phase_error * 1e9:.3f} ns leaves the divider late")
    return lead


def closing_stop(earliest, phase_error, cycles):
    """End of a run that closes on the second divider edge after `earliest`."""
    return earliest + 2 * LONGEST_DIVIDER_PERIOD - phase_error + (cycles + 0.6) * REF_PERIOD


def run_settle(corner, kit, trim, vtune, table, load, phase_error, held, path):
    """The settling run, closing with the divider `phase_error` behind the reference."""
    vvp = compile_logic(corner, "settle_logic", "settle", logic_parameters(SETTLE_CLOSING))
    core = settle_core(corner.netlist.read_text(), (ROOT / "top" / "klavet_core.sp").read_text(), held)
    fields = dict(PRELUDE=prelude(corner, kit), CORE=core, CNTL=table[0], FREQ=table[1], VVP=vvp.name,
                  REFERENCE=reference(corner, phase_error, -DIV_PATH), LOAD=f"{load:.6e}",
                  TIES=ties(bits("t", trim, 6) | {"pst_en": 0, "pst_search": 0}), VTUNE=vtune,
                  **gate_fields(path),
                  STOP=f"{closing_stop(SETTLE_CLOSING, phase_error, SETTLE_CYCLES):.6e}", MAXSTEP=SETTLE_STEP)
    _, cpu = run_deck(corner, "settle", "settle.sp", fields)
    corner.cpu_seconds["settle"] = cpu
    return measure.read_wrdata(corner.folder / "settle.txt", SETTLE_NAMES)


def tuning_span(vtune, voltages):
    """Lowest and highest vtune of a settling run, which must stay on the measured curve.

    The behavioural oscillator extends the curve linearly past its end points, so a run that
    leaves them would be read on a frequency nobody measured.
    """
    low, high = float(np.min(vtune)), float(np.max(vtune))
    if low < voltages[0] or high > voltages[-1]:
        raise BenchError(f"vtune spans {low:.3f} to {high:.3f} V, outside the measured "
                         f"{voltages[0]:.3f} to {voltages[-1]:.3f} V")
    return low, high


def realised_ratios(time, wave, div_edges, level):
    """Ratio bits read halfway between divider edges, one value for each period.

    The logic may change the bits up to 1.5 ns after an edge, and they hold until
    after the next edge, so the middle of a period is always settled.
    """
    instants = (div_edges[:-1] + div_edges[1:]) / 2
    value = np.zeros(len(instants), dtype=int)
    for k in range(5):
        value += (measure.sample_at(time, wave[f"r{k}"], instants) > level).astype(int) << k
    return value

def divider_edges(time, values, level):
    """Divider edges after the modulator's reset.

    d_cosim drives its outputs to an unknown level for a moment near 1 ns, which
    is not an edge, and the divider's first true edge is at least 12 prescaler
    periods after reset.
    """
    edges = measure.crossings(time, values, level)
    return edges[edges > RESET_SETTLED]


def period_ratios(first, count, ratios, latency):
    """Ratio of each divider period from edge `first` on (edges counted from 0).

    The period that starts at edge i lasts the ratio that the modulator set at
    edge i - latency, and the ratio held before the modulator's first edge is the
    programmed integer.
    """
    realised = []
    for i in range(first, first + count):
        source = i - latency
        realised.append(ratios[source] if source >= 0 else RATIO_INT)
    return np.asarray(realised)


def modulator_own_phase(first, count, latency):
    """The modulator's own phase at `count` divider edges from edge `first` on."""
    cycles = first + count + 8
    ratios = modulator.mash_ratios(RATIO_INT, 0, SPREAD, cycles)
    commanded = modulator.commanded_ratios(RATIO_INT, 0, SPREAD, cycles)
    realised = period_ratios(first, count - 1, ratios, latency)
    wanted = model.wanted_ratios(commanded, first, first + count - 1, latency)
    return measure.modulator_phase(realised, wanted, REF_PERIOD / wanted)


def loop_phase(time, wave, level, latency, offset, ref="ref", div="div"):
    """Paired edges, PFD time differences and the modulator's own phase at each pair."""
    ref_all = measure.crossings(time, wave[ref], level)
    div_all = divider_edges(time, wave[div], level)
    ref, div = measure.pair_edges(ref_all, div_all, offset=offset)
    first = int(np.searchsorted(div_all, div[0] - 1e-12))
    own_phase = modulator_own_phase(first, len(div), latency)
    ratios = modulator.mash_ratios(RATIO_INT, 0, SPREAD, len(div_all) + 8)
    return ref, div, own_phase, first, ratios, div_all


def settling_dither():
    """Lead offsets that the modulator puts on the settling run's last WINDOW cycles, less
    their mean, for a run that compares SETTLE_CYCLES + 2 edges from SETTLE_FIRST_EDGE on."""
    own = modulator_own_phase(SETTLE_FIRST_EDGE, SETTLE_CYCLES + 2, MMD_LATENCY)
    return -(own[-WINDOW:] - np.mean(own[-WINDOW:]))


def check_first_edge(first):
    """Refuses a settling run whose compared edges are not the ones that settling_dither took."""
    if first != SETTLE_FIRST_EDGE:
        raise BenchError(f"the settling run compares from divider edge {first}, the charge law "
                         f"stepped its lead as from edge {SETTLE_FIRST_EDGE}")


def cycle_charges(time, wave, ref, load, node_a_capacitance):
    """Charge into the filter over each reference cycle, from its capacitor voltages.

    The varactors put about 40 mV of the oscillator's swing on vtune, so each voltage is
    averaged over CHARGE_WINDOW (about five oscillator periods) around the sampling instant.
    """
    before = ref - REF_PERIOD / 2
    after = ref + REF_PERIOD / 2
    half = CHARGE_WINDOW / 2
    inside = (before - half >= time[0]) & (after + half <= time[-1])
    before, after = before[inside], after[inside]
    offsets = np.linspace(-half, half, 401)

    def averaged(net, instants):
        grid = instants[:, None] + offsets[None, :]
        return measure.sample_at(time, wave[net], grid.ravel()).reshape(grid.shape).mean(axis=1)

    charge = np.zeros(len(before))
    for net, capacitance in (("nz", C1), ("a", node_a_capacitance), ("vtune", C3 + load)):
        charge += capacitance * (averaged(net, after) - averaged(net, before))
    return charge, inside

def run_transistor(corner, kit, band, trim, vtune, offset):
    phase_error = offset + TRANSISTOR_PHASE_ERROR
    vvp = compile_logic(corner, "loop_logic", "loop", logic_parameters(TRANSISTOR_CLOSING))
    fields = dict(PRELUDE=prelude(corner, kit), VVP=vvp.name, REFERENCE=reference(corner, phase_error, COSIM_DELAY),
                  VTUNE=vtune, TIES=ties(static_levels(band, trim, TAP_CENTRE, None, 0)),
                  STEP=TRANSISTOR_STEP, MAXSTEP=TRANSISTOR_STEP,
                  STOP=f"{closing_stop(TRANSISTOR_CLOSING, phase_error, TRANSISTOR_CYCLES):.6e}")
    nodeset, op_cpu = held_nodeset(corner, "transistor", "transistor.sp", fields, vtune)
    _, cpu = run_deck(corner, "transistor", "transistor.sp", dict(fields, NODESET=nodeset))
    corner.cpu_seconds["transistor"] = cpu + op_cpu
    return measure.read_wrdata(corner.folder / "transistor.txt", TRANSISTOR_NAMES)


def held_deck(text, vtune):
    """A loop deck turned into an operating point with node A held at `vtune`."""
    for pattern, replacement, flags in ((r"^\.ic .*$", f"vop_hold a 0 {vtune}", re.M),
                                        (r"^\.tran .*$", "", re.M),
                                        (r"^\.control$.*^\.endc$", ".control\nop\nprint all\nquit\n.endc",
                                         re.M | re.S)):
        text, count = re.subn(pattern, replacement, text, count=1, flags=flags)
        if count != 1:
            raise BenchError(f"the loop deck has no line for {pattern!r}")
    return text


def held_nodeset(corner, name, template, fields, vtune):
    """.nodeset lines from a loop deck's operating point with node A held at vtune."""
    text = fill(template, dict(fields, ROOT=str(ROOT), OUT=f"{name}_op.txt", NODESET=""))
    log, cpu = run_text(corner, f"{name}_op", held_deck(text, vtune), template)
    return nodeset_lines(log), cpu


def nodeset_lines(log):
    """Node voltages of a printed operating point as .nodeset lines, device-internal nodes left out."""
    voltages = re.findall(r"^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)$", log, re.M)
    voltages = [(node, value) for node, value in voltages if not node.startswith("n.")]
    if len(voltages) < 100:
        raise BenchError(f"operating point printed {len(voltages)} node voltages")
    lines = [".nodeset"]
    for node, value in voltages:
        lines.append(f"+ v({node})={float(value):.9g}")
    return "\n".join(lines)


SETTLE_NAMES = ["ref", "div", "a", "nz", "vtune", "r0", "r1", "r2", "r3", "r4", "ref_source", "div_source", "pump"]
TRANSISTOR_NAMES = ["ref", "div", "a", "nz", "vtune", "r0", "r1", "r2", "r3", "r4",
                    "tp", "tn", "i_vdd", "i_osc"]


# FIGURES

def compared_cycles(corner, time, wave, latency, load, estimate, node_a_capacitance=C2):
    """Edge pairs, realised ratios and the charge of each cycle of a closed-loop run.

    Edges are paired about `estimate`, the static phase offset that the pump currents give.
    `node_a_capacitance` is C2 with the pump's output capacitance beside it.
    """
    level = corner.vdd / 2
    ref, div, own_phase, first, ratios, div_all = loop_phase(time, wave, level, latency, estimate)
    recorded = realised_ratios(time, wave, div_all, level)
    if list(recorded) != list(ratios[:len(recorded)]):
        raise BenchError("the modulator's ratios differ from its cycle model")
    charge, inside = cycle_charges(time, wave, ref, load, node_a_capacitance)
    return dict(ref=ref, div=div, own_phase=own_phase, first=first, recorded=recorded,
                difference=div - ref, charge=charge, inside=inside)


def corrections(cycles, offset):
    """Cycles whose charge does not oppose the departure from `offset`, and cycles judged."""
    return measure.wrong_corrections(cycles["difference"][cycles["inside"]], cycles["charge"], offset)


def settle_figures(corner, time, wave, load, estimate, sources=("ref_source", "div_source"), node_a_capacitance=C2):
    """Figures of the settling run.

    The loop's static phase offset is the mean PFD time difference over the last WINDOW
    cycles, where the pump's mean charge is zero. The currents alone leave out the charge
    that the short up pulse and the switching add in each cycle.

    The lock error is taken from the edges of the two sources, the reference bridge and
    the divider's bridge, because their ramps start and end on breakpoints and their
    crossings are exact. Edges at the PFD inputs fall between time points and read a few
    ps off, which is too coarse for a 64-cycle slope.
    """
    cycles = compared_cycles(corner, time, wave, MMD_LATENCY, load, estimate, node_a_capacitance)
    difference = cycles["difference"]
    if len(difference) < 2 * WINDOW:
        raise BenchError(f"{len(difference)} settling cycles, {2 * WINDOW} needed")
    static = float(np.mean(difference[-WINDOW:]))
    wrong, judged = corrections(cycles, static)
    ref, div, own_phase, *_ = loop_phase(time, wave, corner.vdd / 2, MMD_LATENCY, estimate, *sources)
    corrected = (div - ref) - own_phase[:len(div)]
    np.savetxt(corner.folder / "phase.csv",
               np.column_stack([ref - ref[0], div - ref, corrected,
                                measure.sample_at(time, wave["vtune"], ref)]),
               delimiter=",", header="time_s,edge_difference_s,less_modulator_s,vtune_v",
               comments="")
    return {
        "lock_error_signed_ppm": measure.lock_error_ppm(corrected, REF_PERIOD, WINDOW),
        "static_offset_ns": static * 1e9,
        "initial_phase_error_ns": (difference[0] - static) * 1e9,
        "settle_cycles": len(difference),
        "settle_wrong_corrections": wrong,
        "settle_judged_corrections": judged,
    }


def transistor_figures(corner, time, wave, load, estimate, static, node_a_capacitance=C2):
    """Figures of the ten-cycle transistor run, judged against the settling run's offset."""
    cycles = compared_cycles(corner, time, wave, MMD_LATENCY, load, estimate, node_a_capacitance)
    ref, div = cycles["ref"], cycles["div"]
    wrong, judged = corrections(cycles, static)
    periods = period_ratios(cycles["first"], len(div) - 1, cycles["recorded"], MMD_LATENCY)
    oscillator_edges = measure.crossings(time, wave["tp"] - wave["tn"], 0.0)
    window = (ref[-1] - 5 * REF_PERIOD, ref[-1])
    power = (measure.mean_power(time, -wave["i_vdd"], corner.vdd, *window)
             + measure.mean_power(time, -wave["i_osc"], corner.vdd_osc, *window))
    return {
        "count_errors": measure.count_errors(oscillator_edges, div, periods, PRESCALE),
        "counted_periods": len(periods),
        "wrong_corrections": wrong,
        "judged_corrections": judged,
        "power_mw": power * 1e3,
        "transistor_initial_phase_error_ns": (cycles["difference"][0] - static) * 1e9,
    }


def pump_charges(time, current, node_a, ref, capacitance):
    """Charge of the pump's output current over each reference cycle, centred on its edge,
    with its output capacitance times node A's change over the cycle, which the ammeter at
    its port does not carry."""
    half = REF_PERIOD / 2
    inside = (ref - half >= time[0]) & (ref + half <= time[-1])
    charges = [blocks.window_charge(time, current, edge - half, edge + half)
               + blocks.stored_charge(time, node_a, capacitance, edge - half, edge + half)
               for edge in ref[inside]]
    return np.array(charges), inside


def cycle_levels(time, voltage, ref):
    """Mean of a voltage over the same windows as pump_charges."""
    half = REF_PERIOD / 2
    return np.array([blocks.window_charge(time, voltage, edge - half, edge + half) / REF_PERIOD
                     for edge in ref])


def slow_state_figures(corner, time, wave, load, estimate, down, capacitance):
    """Fast slope and slow state of the pump's charge over the settling run.

    The charge of each cycle is the pump's output current integrated over that cycle, with the
    pump's own output `capacitance` times node A's change over it, because the probe sits at
    the pump's port. No capacitor of the filter enters it. Taken from the filter capacitors
    instead, the charge that settles on the preset's own capacitance at node A is missed, and
    10% on C2 moved the fitted state by a factor of two. Node A's level is read on C1, because
    node A itself carries each pulse's ripple, which follows the cycle's own difference.
    """
    cycles = compared_cycles(corner, time, wave, MMD_LATENCY, load, estimate)
    charges, inside = pump_charges(time, wave["pump"], wave["a"], cycles["ref"], capacitance)
    levels = cycle_levels(time, wave["nz"], cycles["ref"][inside])
    difference = cycles["difference"][inside]
    fit = measure.pump_slow_state(difference, charges, levels)
    np.savetxt(corner.folder / "pump_charge.csv", np.column_stack([difference, charges, levels]),
               delimiter=",", header="edge_difference_s,charge_c,c1_v", comments="")
    # a state that the run cannot resolve leaves its row undecided, which fails
    size = float("nan") if fit["at_longest"] else abs(fit["slow_state_pct"])
    if fit["at_longest"]:
        print(f"loop bench: pump_slow_state_pct undecided, the fit's best time constant is the "
              f"longest it tries ({fit['time_constant_cycles']:.0f} cycles)", file=sys.stderr)
    return {
        "pump_fast_slope_fraction": fit["fast_slope_a"] / down,
        "pump_next_cycle_share_pct": 100 * fit["next_cycle_share"],
        "pump_level_fc_per_v": fit["level_c_per_v"] * 1e15,
        "pump_slow_state_signed_pct": fit["slow_state_pct"],
        "pump_slow_state_pct": size,
        "pump_slow_state_cycles": fit["time_constant_cycles"],
        "pump_charge_residual_fc": fit["residual_rms_c"] * 1e15,
    }


# STEP 4: MODEL AGREEMENT

MODEL_DECKS = ROOT / "benches" / "model"

# Output delay of the model's divider. A constant delay only moves the model's release, so it
# need not match the settling run's path.
MODEL_DIVIDER_DELAY = 0.5e-9

# The settling run's oscillator is linear between its taps. Knots this close on either side
# of the middle tap keep the model's monotone cubic on the same straight segments.
KNOT_SPACING = 5e-3


def run_model_deck(corner, name, template, fields):
    text = (MODEL_DECKS / template).read_text()
    for key, value in dict(fields, ROOT=str(ROOT), OUT=f"{name}.txt").items():
        text = text.replace(f"@{key}@", str(value))
    return run_text(corner, name, text, template)


def filter_parts(corner, kit):
    """R1, C1, C2, R3 and C3 of the loop filter cell at this corner."""
    fields = dict(PRELUDE=prelude(corner, kit), LOW=blocks.FILTER_LOW, HIGH=blocks.FILTER_HIGH)
    log, cpu = run_model_deck(corner, "filter", "filter.sp", fields)
    corner.cpu_seconds["filter"] = cpu
    return blocks.printed_filter_parts(log)


def model_runner(corner, part):
    """A runner of the model bench's decks for klavet.blocks, its CPU time counted under `part`."""
    def run(name, template, fields):
        _, cpu = run_model_deck(corner, name, template, fields)
        corner.cpu_seconds[part] = corner.cpu_seconds.get(part, 0) + cpu
    return run


def pump_memory(corner, kit, trim, vtune):
    """Conductance and time constant of the pump's memory at the trim code and lock voltage."""
    levels = bits("t", trim, 6) | {"cp_en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_cp",)), TIES=ties(levels))
    return blocks.pump_memory_run(model_runner(corner, "memory"), corner.folder, fields, vtune)


def pump_charge_law(corner, kit, trim, vtune, load, up, down, bleed, memory):
    """The pump's charge law at the lock lead, at the trim code and lock voltage, with the
    lead moved through the modulator's own steps of the settling run's last WINDOW cycles
    and the memory's own current taken off the pulses."""
    fields = dict(PRELUDE=prelude(corner, kit), BIAS=blocks.bias_lines(("ib_cp",)),
                  TIES=ties(bits("t", trim, 6) | {"cp_en": 1}))
    dither = settling_dither()
    held = (memory["memory_conductance_s"], memory["memory_time_s"])
    leads, charges, resets, levels = blocks.dithered_charge_run(
        model_runner(corner, "charge"), corner.folder, fields, corner.vdd, REF_PERIOD, trim, vtune, load,
        dither, memory=held, capacitance=memory["output_capacitance_f"])
    return blocks.dithered_charge_law(leads, charges, resets, levels, dither, up, down, bleed, REF_PERIOD)


def model_blocks(corner, kit, trim, vtune, load, up, down, bleed):
    """The pump's memory and charge law, and the filter parts with C2 taking the pump's output
    capacitance, which sits beside it at node A."""
    memory = pump_memory(corner, kit, trim, vtune)
    law = pump_charge_law(corner, kit, trim, vtune, load, up, down, bleed, memory)
    parts = filter_parts(corner, kit)
    return law, memory, dict(parts, c2_f=parts["c2_f"] + memory["output_capacitance_f"])


def step_parameters(band, trim, voltages, frequencies, currents, law, memory, parts, load, path):
    """One-band parameter set of the loop model, all from this bench's runs at the corner."""
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    middle = len(voltages) // 2
    knots = np.sort(np.concatenate([voltages, voltages[middle] + KNOT_SPACING * np.array([-1, 1])]))
    up, down, bleed = currents
    return {
        "reference_hz": REF_FREQUENCY,
        "prescale": PRESCALE,
        "vco": {"band": band, "tune_v": list(map(float, knots)),
                "freq_hz": list(map(float, np.interp(knots, voltages, frequencies))),
                "gate_pole_hz": path["pole_hz"], "gate_zero_hz": path["zero_hz"]},
        "pump": {"code": trim, "up_a": up, "down_a": down, "bleed_a": bleed,
                 "slope_fraction": law["slope_fraction"], "switching_charge_c": law["switching_charge_c"],
                 "reset_overlap_s": law["reset_overlap_s"],
                 "memory_conductance_s": memory["memory_conductance_s"],
                 "memory_time_s": memory["memory_time_s"]},
        "filter": dict({key: float(value) for key, value in parts.items()}, load_f=load),
        "divider": {"latency_edges": MMD_LATENCY, "delay_s": MODEL_DIVIDER_DELAY},
    }


def filter_state(time, wave, instant):
    """C1, node A and vtune at `instant`, each averaged over CHARGE_WINDOW around it."""
    offsets = np.linspace(-CHARGE_WINDOW / 2, CHARGE_WINDOW / 2, 401)
    if instant + offsets[0] < time[0] or instant + offsets[-1] > time[-1]:
        raise BenchError("the filter state is asked for outside the run")
    return tuple(float(np.mean(measure.sample_at(time, wave[net], instant + offsets)))
                 for net in ("nz", "a", "vtune"))


def agreement_figures(corner, time, wave, load, estimate, static, parameters):
    """The settling run's phase step repeated in the model, and the agreement of the two.

    The model starts from the run's filter state when its pump is enabled, with the
    compared edge's phase error, and its divider runs the same number of edges before the
    compared one, so that the modulator gives the same sequence.
    """
    cycles = compared_cycles(corner, time, wave, MMD_LATENCY, load, estimate)
    difference, first = cycles["difference"], cycles["first"]
    count = len(difference)
    own = cycles["own_phase"][:count]
    start = filter_state(time, wave, cycles["div"][0] - model.STEP_PUMP_LEAD)
    spread = (SPREAD.start_count, SPREAD.start_down) if SPREAD.enable else None
    band, trim = parameters["vco"]["band"], parameters["pump"]["code"]
    began = os.times()
    stepped, logged = model.phase_step(parameters, band, trim, start, difference[0], count, spread,
                                       workdir=corner.folder / "model_step", with_ratios=True,
                                       lead_edges=first)
    ended = os.times()
    corner.cpu_seconds["model_step"] = (ended.children_user - began.children_user
                                        + ended.children_system - began.children_system)
    stepped_own = model.step_own_phase(logged, first, RATIO_INT, SPREAD, REF_PERIOD, MMD_LATENCY)[:count]
    np.savetxt(corner.folder / "model_phase.csv",
               np.column_stack([cycles["ref"] - cycles["ref"][0], difference, difference - own,
                                stepped, stepped - stepped_own]),
               delimiter=",", comments="",
               header="time_s,edge_difference_s,less_modulator_s,model_edge_difference_s,model_less_modulator_s")
    (corner.folder / "model_step_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    parts = measure.step_error_parts(difference, stepped, own, stepped_own, static, WINDOW)
    return {
        "step_error_pct": parts["total_pct"],
        "step_error_offset_pct": parts["offset_pct"],
        "step_error_response_pct": parts["response_pct"],
        "static_offset_miss_ps": abs(parts["miss_s"]) * 1e12,
        "model_static_offset_ns": float(np.mean((stepped - stepped_own)[-WINDOW:])) * 1e9,
        "transistor_static_less_modulator_ns": float(np.mean((difference - own)[-WINDOW:])) * 1e9,
        "model_start_c1_v": start[0], "model_start_node_a_v": start[1], "model_start_vtune_v": start[2],
        "model_lead_edges": first,
    }


def behavioural_loop():
    """The loop with every block behavioural, at Kvco 200 MHz/V and a centred band."""
    corner = Corner()
    write_spiceinit(corner)
    kit = write_kit_cells(corner)
    kvco, vtune = 200e6, 0.6
    start_ratio = modulator.commanded_ratios(RATIO_INT, 0, SPREAD, 1)[0]
    f_start = PRESCALE * start_ratio * REF_FREQUENCY
    voltages = [0.45, 0.60, 0.75]
    frequencies = [f_start + kvco * (v - vtune) for v in voltages]
    table = fitted_table(voltages, frequencies)
    current = loop.pump_current_for(BANDWIDTH, kvco, PRESCALE * start_ratio, loop.LoopFilter())
    offset = -BEHAVIOURAL_BLEED * REF_PERIOD
    vvp = compile_logic(corner, "settle_logic", "settle", logic_parameters(SETTLE_CLOSING))
    fields = dict(PRELUDE=prelude(corner, kit), CNTL=table[0], FREQ=table[1], VVP=vvp.name,
                  REFERENCE=reference(corner, offset + INITIAL_PHASE_ERROR), ICP=f"{current:.6e}",
                  BLEED=f"{BEHAVIOURAL_BLEED * current:.6e}", VTUNE=vtune, MAXSTEP="50p",
                  STOP=f"{closing_stop(SETTLE_CLOSING, offset + INITIAL_PHASE_ERROR, SETTLE_CYCLES):.6e}")
    _, cpu = run_deck(corner, "behavioural", "behavioural.sp", fields)
    names = ["ref", "div", "a", "nz", "vtune", "r0", "r1", "r2", "r3", "r4"]
    time, wave = measure.read_wrdata(corner.folder / "behavioural.txt", names)
    figures = settle_figures(corner, time, wave, load=0.0, estimate=offset, sources=("ref", "div"))
    figures["cpu_behavioural_s"] = cpu
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def main():
    corner = Corner()
    write_spiceinit(corner)
    kit = write_kit_cells(corner)
    figures = {}

    # band search at the spread centre
    band, searched = band_search(corner, kit, RATIO_INT)
    figures["band"] = band
    figures["band_count"] = searched[band]

    # oscillator gain of that band at three taps
    frequencies, voltages = tap_frequencies(corner, kit, band, (TAP_LOW, TAP_CENTRE, TAP_HIGH))
    if not np.all(np.diff(frequencies) > 0):
        raise BenchError(f"oscillator frequency does not rise with vtune: {frequencies}")
    kvco = (frequencies[2] - frequencies[0]) / (voltages[2] - voltages[0])
    figures.update(f_tap_low_ghz=frequencies[0] / 1e9, f_tap_high_ghz=frequencies[2] / 1e9,
                   v_tap_low=voltages[0], v_tap_high=voltages[2], kvco_mhz_per_v=kvco / 1e6)

    # the logic's trim from the counts it would make at the 0.45 and 0.75 V taps
    count_high = loop.calibration_count(frequencies[2], RATIO_INT)
    count_low = loop.calibration_count(frequencies[0], RATIO_INT)
    constant = loop.LOGIC_TRIM_CONSTANT
    trim = loop.trim_code(constant, count_high, count_low)
    figures.update(count_difference=count_high - count_low, trim_constant=constant, trim_code=trim)

    # lock voltage at the run's start, vtune load and pump currents there
    start_ratio = modulator.commanded_ratios(RATIO_INT, 0, SPREAD, 1)[0]
    f_start = PRESCALE * start_ratio * REF_FREQUENCY
    vtune = lock_voltage(f_start, frequencies, voltages)
    load = vtune_load(corner, kit, band, vtune)
    path = oscillator_tuning_path(corner, kit, band, vtune)
    (up, down, bleed), held = pump_currents(corner, kit, vtune, sorted({1, trim}))
    offset = -bleed[trim] / down[trim] * REF_PERIOD
    figures.update(vtune_lock_v=vtune, vtune_load_pf=load * 1e12,
                   gate_pole_mhz=path["pole_hz"] / 1e6, gate_zero_mhz=path["zero_hz"] / 1e6,
                   pump_up_ua=up[trim] * 1e6, pump_down_ua=down[trim] * 1e6,
                   bleed_ua=bleed[trim] * 1e6, unit_current_ua=down[1] * 1e6,
                   static_offset_estimate_ns=offset * 1e9)

    # The spread takes node A 12 mV down over the settling run, and the pump's charge falls by
    # 16 to 34 fC a cycle per volt as node A rises (the slow-state fit's level term). The charge
    # law is therefore measured at the lock voltage of the last WINDOW cycles, where the static
    # offsets are compared.
    compared = compared_lock_voltage(frequencies, voltages)
    figures["charge_law_node_a_v"] = compared

    # settling run and ten cycles on transistors, side by side
    table = fitted_table(voltages, frequencies)
    # The charge law runs first, beside the transistor run, because its zero-charge lead sets
    # the settling run's start.
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor = pool.submit(run_transistor, corner, kit, band, trim, vtune, offset)
        law, memory, parts = model_blocks(corner, kit, trim, compared, load, up[trim], down[trim], bleed[trim])
        start = -law["zero_charge_lead_s"] + SETTLE_LATE
        settle = pool.submit(run_settle, corner, kit, trim, vtune, table, load, start, held, path)
        settle_run, transistor_run = settle.result(), transistor.result()
    # crossover and margin of the trim with the corner's filter parts, load and charge slope
    filter_at_corner = loop.LoopFilter(r1=parts["r1_ohm"], c1=parts["c1_f"], c2=parts["c2_f"],
                                       r3=parts["r3_ohm"], c3=parts["c3_f"], load=load)
    current = down[trim] * law["slope_fraction"]
    figures.update(crossover_mhz=loop.crossover(current, kvco, PRESCALE * start_ratio, filter_at_corner) / 1e6,
                   phase_margin_deg=loop.phase_margin(current, kvco, PRESCALE * start_ratio, filter_at_corner,
                                                      delay=REF_PERIOD / 2))
    node_a = parts["c2_f"]
    figures.update(settle_figures(corner, *settle_run, load, offset, node_a_capacitance=node_a))
    figures["settle_vtune_low_v"], figures["settle_vtune_high_v"] = tuning_span(settle_run[1]["vtune"], voltages)
    figures["lock_error_ppm"] = abs(figures["lock_error_signed_ppm"])
    static = figures["static_offset_ns"] * 1e-9
    figures.update(transistor_figures(corner, *transistor_run, load, offset, static, node_a))

    # the settling run's phase step repeated in the model
    parameters = step_parameters(band, trim, voltages, frequencies, (up[trim], down[trim], bleed[trim]),
                                 law, memory, parts, load, path)
    figures.update(slope_fraction=law["slope_fraction"], switching_charge_fc=law["switching_charge_c"] * 1e15,
                   reset_overlap_ps=law["reset_overlap_s"] * 1e12, charge_affine_error_pct=law["affine_error_pct"],
                   zero_charge_lead_ns=law["zero_charge_lead_s"] * 1e9,
                   pump_memory_us=memory["memory_conductance_s"] * 1e6, pump_memory_ns=memory["memory_time_s"] * 1e9,
                   pump_output_pf=memory["output_capacitance_f"] * 1e12)
    figures.update(agreement_figures(corner, *settle_run, load, offset, static, parameters))
    check_first_edge(figures["model_lead_edges"])
    figures.update(slow_state_figures(corner, *settle_run, load, offset, down[trim],
                                      memory["output_capacitance_f"]))

    for key, value in corner.cpu_seconds.items():
        figures[f"cpu_{key}_s"] = value
    figures["cpu_blocks_s"] = sum(corner.cpu_seconds[key] for key in BLOCK_RUNS)
    figures["cpu_s"] = sum(corner.cpu_seconds.values())
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        behavioural_loop() if sys.argv[1:] == ["--behavioural"] else main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
