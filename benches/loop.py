#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klavet import loop, measure, modulator  # noqa: E402

DECKS = ROOT / "benches" / "loop"
KIT_CELLS = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1", "sg13g2_buf_8")

# FREQUENCY PLAN
REF_FREQUENCY = 150e6
REF_PERIOD = 1 / REF_FREQUENCY
RATIO_INT = 12
PRESCALE = 2
SPREAD = modulator.SpreadSettings(enable=True, start_count=1200, start_down=True)
BANDWIDTH = 1.5e6

# PRESET TAPS (tap k = 0.30 V + k * 37.5 mV)
TAP_LOW, TAP_CENTRE, TAP_HIGH = 4, 8, 12

# RUN LENGTHS, IN REFERENCE CYCLES AFTER THE LOOP CLOSES
SETTLE_CYCLES = 360
TRANSISTOR_CYCLES = 10
WINDOW = 64
INITIAL_PHASE_ERROR = 0.5e-9
TRANSISTOR_PHASE_ERROR = 0.1e-9

# Reset of the modulator ends at 0.51 ns
RESET_SETTLED = 2e-9

# Edges between the modulator setting a ratio and the divider period that lasts it
BEHAVIOURAL_LATENCY = 1
MMD_LATENCY = 2

# Oscillator's vtune input, 0.13 to 0.55 pF over vtune and corners on the oscillator bench
VTUNE_LOAD = 0.44e-12

# Averaging window of the filter voltages, about five oscillator periods
CHARGE_WINDOW = 1.4e-9

# Nominal filter capacitors, for the charge each cycle puts into the filter
C1, C2, C3 = 40e-12, 1.5e-12, 0.5e-12


# ngspice lines that void a run; a singular matrix that gmin stepping then solves does not
FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|could not find|aborted|"
                     r"no such vector|not converge", re.I)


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


def compile_logic(corner, top, name):
    sources = sorted((ROOT / "benches" / "cosim").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    output = corner.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output),
               f"-P{top}.START_COUNT={SPREAD.start_count}",
               f"-P{top}.START_DOWN={int(SPREAD.start_down)}",
               f"-P{top}.SPREAD_EN={int(SPREAD.enable)}"] + [str(s) for s in sources]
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
    levels = {"osc_en": 1, "div_en": 1, "pst_en": preset_enable}
    if pump_enable is not None:
        levels["cp_en"] = pump_enable
    levels.update(bits("k", band, 5))
    levels.update(bits("t", trim, 6))
    levels.update(bits("s", tap, 5))
    if ratio is not None:
        levels.update(bits("r", ratio, 5))
    return levels


# RUNNING NGSPICE

def run_deck(corner, name, template, fields):
    text = (DECKS / template).read_text()
    fields = dict(fields, ROOT=str(ROOT), OUT=f"{name}.txt")
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise BenchError(f"{template}: fields {leftover} not filled")
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    output = corner.folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed: {' | '.join(failed[:3]) or result.returncode}")
    return log, cpu


def run_many(corner, jobs):
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(run_deck, corner, *job) for job in jobs]
        return [future.result() for future in futures]


def kick(prefix, corner):
    """Small tank imbalance at time zero, so the symmetric oscillator starts."""
    high, low = corner.vdd_osc + 0.1, corner.vdd_osc - 0.1
    return f"v({prefix}tp)={high} v({prefix}tn)={low}"


# STEP 1: BAND AND GAIN ON TRANSISTORS

def oscillator_frequency(corner, kit, band, tap_voltage):
    name = f"band{band:02d}"
    fields = dict(PRELUDE=prelude(corner, kit), VTUNE=tap_voltage, KICK=kick("", corner),
                  TIES=ties(bits("k", band, 5) | {"osc_en": 1}), STEP="4p", STOP="8n")
    _, cpu = run_deck(corner, name, "band.sp", fields)
    corner.cpu_seconds["band"] = corner.cpu_seconds.get("band", 0) + cpu
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["tp", "tn", "vtune"])
    edges = measure.crossings(time, wave["tp"] - wave["tn"], 0.0)
    edges = edges[edges > 4e-9]
    return measure.frequency_from_edges(edges)


def band_search(corner, kit, target):
    """Binary search over the bank bits at the centre tap, as the logic does."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = oscillator_frequency(corner, kit, band, 0.30 + 0.0375 * TAP_CENTRE)
        return cache[band]

    band = 0
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        if frequency(trial) <= target:
            band = trial
    if band < 31 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band, cache


def counted_frequency(corner, kit, band, tap):
    """Oscillator frequency from the divider edges at a preset tap, ratio fixed at 12."""
    name = f"count_tap{tap:02d}"
    nominal = 0.30 + 0.0375 * tap
    fields = dict(PRELUDE=prelude(corner, kit), VTUNE=nominal, KICK=kick("xanalog.xfast.", corner),
                  TIES=ties(static_levels(band, 1, tap, 0, 1, ratio=RATIO_INT) | {"hold": 1}),
                  STEP="4p", STOP="34n")
    return name, "count.sp", fields


def read_count(corner, name):
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["div_clk", "vtune"])
    edges = measure.crossings(time, wave["div_clk"], corner.vdd / 2)
    edges = edges[edges > 8e-9]
    if len(edges) < 4:
        raise BenchError(f"{name}: {len(edges)} divider edges after start-up")
    frequency = measure.frequency_from_edges(edges, cycles_per_edge=PRESCALE * RATIO_INT)
    settled = time > edges[0]
    return frequency, float(np.mean(wave["vtune"][settled])), len(edges)


# STEP 2: PUMP CURRENT PER CODE

def pump_currents(corner, kit, vtune):
    """Up and down current at every DAC code, one operating point each."""
    drivers = []
    for net in ("up", "upb", "dn", "dnb") + tuple(f"t{k}" for k in range(6)):
        drivers.append(f"vd_{net} {net}_source 0 dc 0")
        drivers.append(f"xdrive_{net} {net} {net}_source vdd_logic 0 sg13g2_buf_1")
    loop_lines = []
    high = corner.vdd
    for code in range(1, 64):
        for k in range(6):
            loop_lines.append(f"alter vd_t{k} dc = {high if (code >> k) & 1 else 0}")
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            loop_lines += [f"alter vd_up dc = {high * up}", f"alter vd_upb dc = {high * (1 - up)}",
                           f"alter vd_dn dc = {high * dn}", f"alter vd_dnb dc = {high * (1 - dn)}",
                           "op", f"let {side}_{code} = i(vout)", f"print {side}_{code}"]
    fields = dict(PRELUDE=prelude(corner, kit), DRIVERS="\n".join(drivers), VTUNE=vtune,
                  LOOP="\n".join(loop_lines))
    log, cpu = run_deck(corner, "pump", "pump.sp", fields)
    corner.cpu_seconds["pump"] = cpu
    values = dict(re.findall(r"^((?:up|dn)_\d+)\s*=\s*(\S+)", log, re.M))
    up, down = [], []
    for code in range(1, 64):
        try:
            # vout sinks what the up side sources and sources what the down side sinks
            up.append(float(values[f"up_{code}"]))
            down.append(-float(values[f"dn_{code}"]))
        except (KeyError, ValueError):
            raise BenchError(f"pump current at code {code} not printed") from None
    up, down = np.array(up), np.array(down)
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("pump current of the wrong sign")
    return up, down


# STEP 3: SETTLING RUN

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


def divider_edges_before_closing(corner, table, vtune, vvp):
    fields = dict(CNTL=table[0], FREQ=table[1], VVP=vvp.name, VTUNE=vtune, STOP="40n")
    run_deck(corner, "edges", "edges.sp", fields)
    time, wave = measure.read_wrdata(corner.folder / "edges.txt", ["div"])
    return divider_edges(time, wave, 0.6)


def closing_times(div_edges, phase_error, earliest):
    """Reference delay and hold release so that the first compared pair has `phase_error`."""
    candidates = div_edges[div_edges > earliest]
    if len(candidates) == 0:
        raise BenchError("no divider edge to close the loop on")
    pair = candidates[0]
    # the reference source's midpoint lies 50 ps into its 100 ps edge
    first_ref = pair - phase_error - 50e-12
    delay = first_ref % REF_PERIOD
    release = pair - REF_PERIOD / 2
    return pair, delay, release


def run_settle(corner, kit, band, trim, vtune, table, load_width):
    vvp = compile_logic(corner, "settle_logic", "settle")
    div_edges = divider_edges_before_closing(corner, table, vtune, vvp)
    pair, delay, release = closing_times(div_edges, INITIAL_PHASE_ERROR, 15e-9)
    stop = pair + (SETTLE_CYCLES + 0.5) * REF_PERIOD
    fields = dict(PRELUDE=prelude(corner, kit), CNTL=table[0], FREQ=table[1], VVP=vvp.name,
                  LOAD_W=f"{load_width:.3f}u", REF_DELAY=f"{delay:.6e}",
                  RELEASE=f"{release:.6e}", RELEASE_END=f"{release + 50e-12:.6e}",
                  ENABLE=f"{release - 1e-9:.6e}", ENABLE_END=f"{release - 0.95e-9:.6e}",
                  TIES=ties(static_levels(band, trim, TAP_CENTRE, None, 0)), VTUNE=vtune,
                  STOP=f"{stop:.6e}", MAXSTEP="200p")
    _, cpu = run_deck(corner, "settle", "settle.sp", fields)
    corner.cpu_seconds["settle"] = cpu
    names = ["ref", "div", "a", "nz", "vtune", "r0", "r1", "r2", "r3", "r4"]
    time, wave = measure.read_wrdata(corner.folder / "settle.txt", names)
    return time, wave, release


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

def divider_edges(time, wave, level):
    """Divider edges after the modulator's reset.

    d_cosim drives its outputs to an unknown level for a moment near 1 ns, which
    is not an edge, and the divider's first true edge is at least 12 prescaler
    periods after reset.
    """
    edges = measure.crossings(time, wave["div"], level)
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


def loop_phase(time, wave, release, level, latency):
    """Paired edges, PFD time differences and the modulator's own phase at each pair."""
    ref_all = measure.crossings(time, wave["ref"], level)
    div_all = divider_edges(time, wave, level)
    ref, div = measure.pair_edges(ref_all, div_all, start=release)
    first = int(np.searchsorted(div_all, div[0] - 1e-12))
    cycles = first + len(div) + 8
    ratios = modulator.mash_ratios(RATIO_INT, 0, SPREAD, cycles)
    commanded = modulator.commanded_ratios(RATIO_INT, 0, SPREAD, cycles)
    realised = period_ratios(first, len(div) - 1, ratios, latency)
    # the MASH output set at edge j realises the command of cycle j - 2
    wanted = np.asarray([commanded[max(i - latency - 2, 0)]
                         for i in range(first, first + len(div) - 1)])
    own_phase = measure.modulator_phase(realised, wanted, REF_PERIOD / wanted)
    return ref, div, own_phase, first, ratios, div_all


def cycle_charges(time, wave, ref):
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
    for net, capacitance in (("nz", C1), ("a", C2), ("vtune", C3 + VTUNE_LOAD)):
        charge += capacitance * (averaged(net, after) - averaged(net, before))
    return charge, inside

def run_transistor(corner, kit, band, trim, vtune):
    vvp = compile_logic(corner, "loop_logic", "loop")
    base = dict(PRELUDE=prelude(corner, kit), VVP=vvp.name, VTUNE=vtune,
                TIES=ties(static_levels(band, trim, TAP_CENTRE, None, 0)), STEP="4p", MAXSTEP="4p")
    start = dict(base, REF_DELAY="1", RELEASE="1", RELEASE_END="1.00001", ENABLE="1",
                 ENABLE_END="1.00001", STOP="24n")
    _, cpu_start = run_deck(corner, "transistor_start", "transistor.sp", start)
    time, wave = measure.read_wrdata(corner.folder / "transistor_start.txt", TRANSISTOR_NAMES)
    div_edges = divider_edges(time, wave, corner.vdd / 2)
    pair, delay, release = closing_times(div_edges, TRANSISTOR_PHASE_ERROR, 12e-9)
    stop = pair + (TRANSISTOR_CYCLES + 0.6) * REF_PERIOD
    fields = dict(base, REF_DELAY=f"{delay:.6e}", RELEASE=f"{release:.6e}",
                  RELEASE_END=f"{release + 50e-12:.6e}", ENABLE=f"{release - 1e-9:.6e}",
                  ENABLE_END=f"{release - 0.95e-9:.6e}", STOP=f"{stop:.6e}")
    _, cpu = run_deck(corner, "transistor", "transistor.sp", fields)
    corner.cpu_seconds["transistor_start"] = cpu_start
    corner.cpu_seconds["transistor"] = cpu
    time, wave = measure.read_wrdata(corner.folder / "transistor.txt", TRANSISTOR_NAMES)
    return time, wave, release


TRANSISTOR_NAMES = ["ref", "div", "a", "nz", "vtune", "r0", "r1", "r2", "r3", "r4",
                    "tp", "tn", "i_vdd", "i_osc"]


# FIGURES

def compared_cycles(corner, time, wave, release, latency):
    """Edge pairs, realised ratios and pump corrections of a closed-loop run."""
    level = corner.vdd / 2
    ref, div, own_phase, first, ratios, div_all = loop_phase(time, wave, release, level, latency)
    recorded = realised_ratios(time, wave, div_all, level)
    if list(recorded) != list(ratios[:len(recorded)]):
        raise BenchError("the modulator's ratios differ from its cycle model")
    difference = div - ref
    charge, inside = cycle_charges(time, wave, ref)
    wrong, judged = measure.wrong_corrections(difference[inside], charge)
    return dict(ref=ref, div=div, own_phase=own_phase, first=first, recorded=recorded,
                difference=difference, wrong=wrong, judged=judged)


def settle_figures(corner, time, wave, release):
    cycles = compared_cycles(corner, time, wave, release, BEHAVIOURAL_LATENCY)
    ref, difference = cycles["ref"], cycles["difference"]
    corrected = difference - cycles["own_phase"][:len(difference)]
    np.savetxt(corner.folder / "phase.csv",
               np.column_stack([ref - ref[0], difference, corrected,
                                measure.sample_at(time, wave["vtune"], ref)]),
               delimiter=",", header="time_s,pfd_difference_s,less_modulator_s,vtune_v",
               comments="")
    return {
        "lock_error_signed_ppm": measure.lock_error_ppm(corrected, REF_PERIOD, WINDOW),
        "initial_phase_error_ns": difference[0] * 1e9,
        "settle_cycles": len(difference),
        "settle_wrong_corrections": cycles["wrong"],
        "settle_judged_corrections": cycles["judged"],
    }


def transistor_figures(corner, time, wave, release):
    cycles = compared_cycles(corner, time, wave, release, MMD_LATENCY)
    ref, div = cycles["ref"], cycles["div"]
    periods = period_ratios(cycles["first"], len(div) - 1, cycles["recorded"], MMD_LATENCY)
    oscillator_edges = measure.crossings(time, wave["tp"] - wave["tn"], 0.0)
    window = (ref[-1] - 5 * REF_PERIOD, ref[-1])
    power = (measure.mean_power(time, -wave["i_vdd"], corner.vdd, *window)
             + measure.mean_power(time, -wave["i_osc"], corner.vdd_osc, *window))
    return {
        "count_errors": measure.count_errors(oscillator_edges, div, periods, PRESCALE),
        "counted_periods": len(periods),
        "wrong_corrections": cycles["wrong"],
        "judged_corrections": cycles["judged"],
        "power_mw": power * 1e3,
        "transistor_initial_phase_error_ns": cycles["difference"][0] * 1e9,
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
    vvp = compile_logic(corner, "settle_logic", "settle")
    div_edges = divider_edges_before_closing(corner, table, vtune, vvp)
    pair, delay, _ = closing_times(div_edges, INITIAL_PHASE_ERROR, 0.0)
    stop = pair + (SETTLE_CYCLES + 0.5) * REF_PERIOD
    # rising edges of the reference oscillator fall where its phase passes half a cycle
    first_ref = pair - INITIAL_PHASE_ERROR
    phase = (0.5 - first_ref * REF_FREQUENCY) % 1.0
    fields = dict(PRELUDE=prelude(corner, kit), CNTL=table[0], FREQ=table[1], VVP=vvp.name,
                  ICP=f"{current:.6e}", REF_PHASE=f"{360 * phase:.6f}",
                  ENABLE=f"{first_ref - REF_PERIOD / 2:.6e}",
                  ENABLE_END=f"{first_ref - REF_PERIOD / 2 + 10e-12:.6e}",
                  VTUNE=vtune, STOP=f"{stop:.6e}", MAXSTEP="50p")
    _, cpu = run_deck(corner, "behavioural", "behavioural.sp", fields)
    names = ["ref", "div", "a", "nz", "vtune", "r0", "r1", "r2", "r3", "r4"]
    time, wave = measure.read_wrdata(corner.folder / "behavioural.txt", names)
    figures = settle_figures(corner, time, wave, 0.0)
    figures["cpu_behavioural_s"] = cpu
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def main():
    corner = Corner()
    write_spiceinit(corner)
    kit = write_kit_cells(corner)
    figures = {}

    # band search at the spread centre
    target = PRESCALE * RATIO_INT * REF_FREQUENCY * (1 - 0.0025)
    band, searched = band_search(corner, kit, target)
    figures["band"] = band

    # oscillator gain of that band, divider edges counted at three taps
    jobs = [counted_frequency(corner, kit, band, tap) for tap in (TAP_LOW, TAP_CENTRE, TAP_HIGH)]
    cpus = run_many(corner, jobs)
    corner.cpu_seconds["count"] = sum(cpu for _, cpu in cpus)
    counted = [read_count(corner, job[0]) for job in jobs]
    frequencies = [c[0] for c in counted]
    voltages = [c[1] for c in counted]
    kvco = (frequencies[2] - frequencies[0]) / (voltages[2] - voltages[0])
    figures.update(f_tap_low_ghz=frequencies[0] / 1e9, f_tap_high_ghz=frequencies[2] / 1e9,
                   v_tap_low=voltages[0], v_tap_high=voltages[2], kvco_mhz_per_v=kvco / 1e6)
    if not np.all(np.diff(frequencies) > 0):
        raise BenchError(f"oscillator frequency does not rise with vtune: {frequencies}")

    # lock voltage at the run's start and the pump trim for 1.5 MHz
    start_ratio = modulator.commanded_ratios(RATIO_INT, 0, SPREAD, 1)[0]
    f_start = PRESCALE * start_ratio * REF_FREQUENCY
    vtune = float(np.interp(f_start, frequencies, voltages))
    up, down = pump_currents(corner, kit, vtune)
    currents = (up + down) / 2
    trim = loop.trim_code(BANDWIDTH, kvco, PRESCALE * start_ratio, loop.LoopFilter(load=VTUNE_LOAD),
                          currents)
    figures.update(vtune_lock_v=vtune, trim_code=trim, pump_current_ua=currents[trim - 1] * 1e6,
                   unit_current_ua=currents[0] * 1e6)

    # settling run and ten cycles on transistors, side by side
    table = fitted_table(voltages, frequencies)
    load_width = float(np.sqrt(VTUNE_LOAD / 1.5e-3) * 1e6)
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle = pool.submit(run_settle, corner, kit, band, trim, vtune, table, load_width)
        transistor = pool.submit(run_transistor, corner, kit, band, trim, vtune)
        settle_run, transistor_run = settle.result(), transistor.result()
    figures.update(settle_figures(corner, *settle_run))
    figures["lock_error_ppm"] = abs(figures["lock_error_signed_ppm"])
    figures.update(transistor_figures(corner, *transistor_run))

    for key, value in corner.cpu_seconds.items():
        figures[f"cpu_{key}_s"] = value
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        behavioural_loop() if sys.argv[1:] == ["--behavioural"] else main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
