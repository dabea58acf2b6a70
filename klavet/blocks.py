import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError, crossings, read_wrdata

TUNE_VOLTAGES = (0.30, 0.45, 0.60, 0.75, 0.90)
TAP_COUNT = 17
CODE_COUNT = 64
PUMP_STATES = ("up", "idle", "down")     # order of the DC sweep within each code


# PRINTED FIGURES

def printed_values(log, names):
    """Values printed as `name = number` in an ngspice log, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


def sweep_table(path, columns, rows=None):
    """A `wrdata` file of a DC sweep: the swept value and one array per column."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: {table.shape[1]} columns for {columns} vectors")
    if rows is not None and table.shape[0] != rows:
        raise MeasurementError(f"{path}: {table.shape[0]} sweep points, {rows} expected")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not numbers")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


# OSCILLATOR

def window_frequency(time, differential, start, stop, least_cycles=4):
    """Mean frequency from the rising zero crossings between `start` and `stop`."""
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    edges = crossings(time, differential, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least_cycles + 1:
        raise MeasurementError(f"{len(edges)} edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_direction(curves):
    """+1 when frequency rises with the band code, -1 when it falls; anything else fails."""
    centres = np.mean(np.asarray(curves, dtype=float), axis=1)
    steps = np.diff(centres)
    if np.all(steps > 0):
        return 1
    if np.all(steps < 0):
        return -1
    raise MeasurementError("band centres do not run one way with the code")


def pair_overlap(first, second):
    """Overlap of two tuning curves (frequency against rising vtune) over the narrower width.

    The lower band is the one with the lower centre, whichever comes first.
    """
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    for curve in (first, second):
        if not np.all(np.diff(curve) > 0):
            raise MeasurementError("a tuning curve does not rise with vtune")
    low, high = (first, second) if first.mean() < second.mean() else (second, first)
    width = min(low[-1] - low[0], high[-1] - high[0])
    return (low[-1] - high[0]) / width


def band_overlap(curves):
    """Least overlap of adjacent bands and the lower code of that pair."""
    band_direction(curves)
    overlaps = [pair_overlap(curves[k], curves[k + 1]) for k in range(len(curves) - 1)]
    worst = int(np.argmin(overlaps))
    return overlaps[worst], worst


def band_search(centre_frequencies, target):
    """The logic's binary search over the bank bits, then the nearer of the two neighbours.

    Frequencies are those at the centre tap and rise with the code.
    """
    frequencies = np.asarray(centre_frequencies, dtype=float)
    bits = int(round(np.log2(len(frequencies))))
    band = 0
    for bit in range(bits - 1, -1, -1):
        trial = band | (1 << bit)
        if frequencies[trial] <= target:
            band = trial
    if band < len(frequencies) - 1 and abs(frequencies[band + 1] - target) < abs(frequencies[band] - target):
        band += 1
    return band


def lock_voltage(voltages, frequencies, target):
    """Tuning voltage of `target` on one band's curve; refuses to extrapolate."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.diff(frequencies) > 0):
        raise MeasurementError("the tuning curve does not rise with vtune")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"{target / 1e9:.4f} GHz lies outside the band, "
                               f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies, voltages))


# PUMP

def pump_currents(sweep, tolerance=0.01):
    """Up, down and bleed currents by code from the current into node A, slice by slice.

    The sweep holds slices 0 to 5 and then all six, three points each (up on, both off, down
    on). The bleed flows in every state of an enabled pump, so it is taken off both switched
    currents. At DC the slices share only held gate lines, so a code's currents are the sums
    of its slices, which the all-six point checks within `tolerance`.
    """
    sweep = np.asarray(sweep, dtype=float)
    if sweep.shape != (21,):
        raise MeasurementError(f"{sweep.size} pump points, 21 expected")
    up_on, idle, down_on = sweep[0::3], sweep[1::3], sweep[2::3]
    slice_up, slice_down, slice_bleed = up_on - idle, idle - down_on, idle
    if np.any(slice_up <= 0) or np.any(slice_down <= 0) or np.any(slice_bleed <= 0):
        raise MeasurementError("a pump current of the wrong sign")
    codes = np.arange(CODE_COUNT)
    selected = np.array([(codes >> k) & 1 for k in range(6)], dtype=float)
    up, down, bleed = slice_up[:6] @ selected, slice_down[:6] @ selected, slice_bleed[:6] @ selected
    for name, summed, whole in (("up", up[63], slice_up[6]), ("down", down[63], slice_down[6]),
                                ("bleed", bleed[63], slice_bleed[6])):
        if abs(summed / whole - 1) > tolerance:
            raise MeasurementError(f"{name} current of the six slices is {summed:.4g} A, "
                                   f"of code 63 {whole:.4g} A")
    if not (slice_up[5] > slice_up[0] and slice_down[5] > slice_down[0]):
        raise MeasurementError("pump slices do not grow with their bit")
    return up, down, bleed


def pulse_width(time, wave, level, start, stop):
    """Width of the first high pulse of `wave` that rises between `start` and `stop`."""
    rising = crossings(time, wave, level)
    falling = crossings(time, wave, level, rising=False)
    rising = rising[(rising >= start) & (rising < stop)]
    if len(rising) == 0:
        raise MeasurementError(f"no pulse from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    after = falling[falling > rising[0]]
    if len(after) == 0 or after[0] > stop:
        raise MeasurementError(f"the pulse at {rising[0] * 1e9:.2f} ns does not end in its cycle")
    return after[0] - rising[0]


def window_charge(time, current, start, stop):
    """Charge of `current` between two instants, trapezoidal on the simulator's points."""
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("charge window outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def stored_charge(time, node_a, capacitance, start, stop):
    """Charge that a `capacitance` at node A takes between two instants, C times node A's
    change: what a probe at the pump's port misses of the pump's own output capacitance."""
    return capacitance * float(np.diff(np.interp([start, stop], time, node_a))[0])


# CHARGE LAW RUN AT STEADY LEADS
# The lead is the reference edge less the divider edge, so a positive lead has the divider
# early, as in lock. Ten cycles at a 2 ns lead let the bias lines follow the pump's activity,
# then each lead lasts two cycles and the second is measured. Node A is held near its set
# voltage by a fixture. The model bench measures at the lock lead instead (below), and only
# the loop bench still calls this.
CHARGE_FIRST_EDGE = 8e-9
CHARGE_SETTLE_LEAD = 2.0e-9
CHARGE_SETTLE_CYCLES = 10
CHARGE_LEADS = (0.75e-9, 1.25e-9, 1.75e-9, 2.25e-9, 2.75e-9)
CHARGE_CYCLES_PER_LEAD = 2
CHARGE_WINDOW_LEAD = 3.5e-9  # a window opens this long before its reference edge
CHARGE_DIVIDER_HIGH = 0.55e-9
CHARGE_STEP = "25p"


def charge_schedule(vdd, down, bleed, period):
    """Divider PWL, mean-current fixture PWL, measured windows with their leads, and the stop.

    The fixture takes out the mean current that `down` and `bleed` give at each lead, so that
    node A stays near its set voltage.
    """
    leads = [CHARGE_SETTLE_LEAD] * CHARGE_SETTLE_CYCLES
    for lead in CHARGE_LEADS:
        leads += [lead] * CHARGE_CYCLES_PER_LEAD
    divider, fixture, measured = [(0.0, 0.0)], [(0.0, 0.0)], []
    for cycle, lead in enumerate(leads):
        reference = CHARGE_FIRST_EDGE + cycle * period
        edge = reference - lead
        divider += [(edge, 0.0), (edge + 100e-12, vdd), (edge + CHARGE_DIVIDER_HIGH, vdd),
                    (edge + CHARGE_DIVIDER_HIGH + 100e-12, 0.0)]
        opening = reference - CHARGE_WINDOW_LEAD
        if cycle == 0 or lead != leads[cycle - 1]:
            fixture += [(opening, fixture[-1][1]), (opening + 100e-12, down * lead / period - bleed)]
        settled = cycle - CHARGE_SETTLE_CYCLES
        if settled >= 0 and settled % CHARGE_CYCLES_PER_LEAD == CHARGE_CYCLES_PER_LEAD - 1:
            measured.append((opening, opening + period, reference, lead))
    stop = CHARGE_FIRST_EDGE + len(leads) * period - CHARGE_WINDOW_LEAD + 0.1e-9
    return divider, fixture, measured, stop


def lead_charges(time, wave, measured, level):
    """Lead, charge and up-pulse width of each measured cycle of a charge-law run.

    `measured` holds (opening, closing, reference edge, lead) for each cycle, and `wave` the
    pump current and the detector's up and down outputs.
    """
    leads, charges, resets = [], [], []
    for opening, closing, reference, lead in measured:
        up_width = pulse_width(time, wave["up"], level, reference - 1e-9, closing)
        down_width = pulse_width(time, wave["dn"], level, opening, closing)
        if abs(down_width - up_width - lead) > 0.15e-9:
            raise MeasurementError(f"at a lead of {lead * 1e9:.2f} ns the down pulse is "
                                   f"{(down_width - up_width) * 1e9:.3f} ns longer than the up pulse")
        leads.append(lead)
        charges.append(window_charge(time, wave["current"], opening, closing))
        resets.append(up_width)
    return np.array(leads), np.array(charges), np.array(resets)


def charge_law(leads, charges, up, down, bleed, reset, period):
    """Slope fraction and switching charge of the pump's affine charge law.

    Charge into node A per cycle is bleed*T + up*t_r - down*(t_r + slope*lead) + switching,
    with the lead positive when the divider is early.
    """
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if leads.shape != charges.shape or len(leads) < 3:
        raise MeasurementError("the charge law needs three leads or more, one charge each")
    if down <= 0:
        raise MeasurementError("down current is not positive")
    slope, intercept = np.polyfit(leads, charges, 1)
    fitted = intercept + slope * leads
    span = abs(slope) * (leads.max() - leads.min())
    return {
        "slope_fraction": float(-slope / down),
        "switching_charge_c": float(intercept - bleed * period - (up - down) * reset),
        "affine_error_pct": float(100 * np.max(np.abs(charges - fitted)) / span),
    }


# CHARGE LAW AT THE LOCK LEAD
# Node A is free on the filter and the vtune load. The divider lead follows C1, so it
# settles at the zero-charge lead within about 60 cycles from a guess 0.1 ns off, and the
# lock section lasts LOCK_CYCLES in all. The lead is then released and held at the guess
# plus each excursion for HOLD_CYCLES. The first cycle of a hold delivers 1 to 3 fC less
# than the ones after it, so the slope is fitted on the others.
LOCK_FIRST_EDGE = 4.5e-9         # the divider starts low, in the second half of its period
LOCK_LEAD_GUESS = 2.0e-9
LOCK_CYCLES = 110
LOCK_AVERAGED = 20               # last lock cycles that give the zero-charge lead
LOCK_EXCURSIONS = (0.5e-9, -0.5e-9, 1.0e-9, -1.0e-9)
HOLD_CYCLES = 3
LOCK_SETTLING = 0.15             # share of a lead error taken out each cycle
LOCK_CAPACITANCE = 42e-12        # C1, C2, C3 and the vtune load, nominal
LOCK_LEAD_SPREAD = 20e-12        # the lock cycles must agree on their lead within this
LOCK_DITHERED = 72               # longest dither, so that 38 lock cycles come before its last pass
UNIT_CURRENT = 2.8e-6
CHARGE_VECTORS = ("current", "up", "dn", "ref", "div", "a", "nz")


def lock_cycle_count():
    return LOCK_CYCLES + HOLD_CYCLES * len(LOCK_EXCURSIONS)


def lock_charge_fields(vdd, period, code, node_a_v, load_f, dither=()):
    """Fields of the lock charge deck other than PRELUDE, BIAS and TIES, and its stop time.

    `dither` holds lead offsets (s) that the lock section steps through in turn, one a cycle
    from the opening of its window, so that its last len(dither) cycles take them in order.
    """
    if not 1 <= code < CODE_COUNT:
        raise MeasurementError(f"pump code {code} is out of range")
    if not len(dither) <= LOCK_DITHERED:
        raise MeasurementError(f"{len(dither)} dither steps, at most {LOCK_DITHERED} fit the lock section")
    gain = LOCK_SETTLING * LOCK_CAPACITANCE / (code * UNIT_CURRENT)
    release = LOCK_FIRST_EDGE + LOCK_CYCLES * period - CHARGE_WINDOW_LEAD
    offsets = [(0.0, 0.0)]
    for cycle in range(LOCK_CYCLES if len(dither) else 0):
        opening = LOCK_FIRST_EDGE + cycle * period - CHARGE_WINDOW_LEAD
        step = dither[(cycle - LOCK_CYCLES) % len(dither)] * 1e9
        offsets += [(opening, offsets[-1][1]), (opening + 100e-12, step)]
    for index, excursion in enumerate(LOCK_EXCURSIONS):
        change = release + index * HOLD_CYCLES * period
        offsets += [(change, offsets[-1][1]), (change + 100e-12, excursion * 1e9)]
    stop = LOCK_FIRST_EDGE + lock_cycle_count() * period - CHARGE_WINDOW_LEAD + 0.1e-9
    fields = dict(VDD=vdd, FIRST_EDGE=f"{LOCK_FIRST_EDGE:.4e}", HIGH=f"{period / 2 - 100e-12:.6e}",
                  PERIOD=f"{period:.6e}", LEAD=f"{LOCK_LEAD_GUESS * 1e9:.4f}", GAIN=f"{gain * 1e9:.4f}",
                  NODE_A=f"{node_a_v:.4f}", LOAD=f"{load_f:.4e}", STOP=f"{stop:.6e}",
                  OFFSET=" ".join(f"{t:.6e} {v:.4f}" for t, v in offsets),
                  ENGAGE=f"0 0 1e-09 1 {release:.6e} 1 {release + 100e-12:.6e} 0")
    return fields, stop


def memory_current(time, node_a, memory):
    """Current g (v_a - x) of the pump's memory along a waveform of node A, with
    tau dx/dt = v_a - x and x starting at the first value of node A."""
    conductance, constant = memory
    node_a = np.asarray(node_a, dtype=float)
    if conductance == 0.0 or constant == 0.0:
        return np.zeros_like(node_a)
    follow = 1 - np.exp(-np.diff(time) / constant)
    middle = (node_a[1:] + node_a[:-1]) / 2
    state = np.empty_like(node_a)
    state[0] = node_a[0]
    for index in range(len(follow)):
        state[index + 1] = state[index] + follow[index] * (middle[index] - state[index])
    return conductance * (node_a - state)


def lock_charge_cycles(time, wave, level, period, memory=(0.0, 0.0), capacitance=0.0):
    """Lead, charge and up-pulse width of every cycle of a lock charge run.

    The lead is read at the detector's inputs, the reference edge less the divider edge. The
    charge is that of the pulses, the current of the pump's memory (conductance, time
    constant) driven by node A taken off, because the model adds the memory of its own. The
    ammeter sits at the pump's port, so the charge that each cycle leaves on the pump's own
    output `capacitance` is added as that capacitance times node A's change over the window.
    """
    cycles = lock_cycle_count()
    stop = LOCK_FIRST_EDGE + cycles * period - CHARGE_WINDOW_LEAD
    if time[-1] < stop:
        raise MeasurementError(f"the charge run ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    references = crossings(time, wave["ref"], level)
    dividers = crossings(time, wave["div"], level)
    pulses = wave["current"] - memory_current(time, wave["a"], memory)
    leads, charges, resets = [], [], []
    for cycle in range(cycles):
        opening = LOCK_FIRST_EDGE + cycle * period - CHARGE_WINDOW_LEAD
        closing = opening + period
        reference = references[(references >= opening) & (references < closing)]
        divider = dividers[(dividers >= opening) & (dividers < closing)]
        if len(reference) != 1 or len(divider) != 1:
            raise MeasurementError(f"cycle {cycle} holds {len(reference)} reference and "
                                   f"{len(divider)} divider edges")
        lead = reference[0] - divider[0]
        up_width = pulse_width(time, wave["up"], level, reference[0] - 0.2e-9, closing)
        down_width = pulse_width(time, wave["dn"], level, divider[0] - 0.2e-9, closing)
        if abs(down_width - up_width - lead) > 0.15e-9:
            raise MeasurementError(f"at a lead of {lead * 1e9:.3f} ns the down pulse is "
                                   f"{(down_width - up_width) * 1e9:.3f} ns longer than the up pulse")
        leads.append(lead)
        charges.append(window_charge(time, pulses, opening, closing)
                       + stored_charge(time, wave["a"], capacitance, opening, closing))
        resets.append(up_width)
    return np.array(leads), np.array(charges), np.array(resets)


def lock_charge_run(run, folder, fields, vdd, period, code, node_a_v, load_f, memory=(0.0, 0.0), capacitance=0.0):
    """Lead, pulse charge and up-pulse width of every cycle of the lock charge deck.

    `run(name, template, fields)` runs a deck of benches/model in `folder`, and `fields`
    holds its PRELUDE, BIAS and TIES. `memory` is the pump's (conductance, time constant)
    and `capacitance` its output capacitance.
    """
    time, wave = run_lock_charge_deck(run, folder, fields, vdd, period, code, node_a_v, load_f)
    return lock_charge_cycles(time, wave, vdd / 2, period, memory, capacitance)


def run_lock_charge_deck(run, folder, fields, vdd, period, code, node_a_v, load_f, dither=()):
    """Waveforms of the lock charge deck."""
    own, _ = lock_charge_fields(vdd, period, code, node_a_v, load_f, dither)
    run("charge", "charge.sp", dict(fields, **own))
    return read_wrdata(Path(folder) / "charge.txt", CHARGE_VECTORS)


def lock_levels(time, wave, period):
    """Mean voltage of C1 over each cycle's window of a lock charge run."""
    levels = []
    for cycle in range(lock_cycle_count()):
        opening = LOCK_FIRST_EDGE + cycle * period - CHARGE_WINDOW_LEAD
        levels.append(window_charge(time, wave["nz"], opening, opening + period) / period)
    return np.array(levels)


def dithered_charge_run(run, folder, fields, vdd, period, code, node_a_v, load_f, dither, memory=(0.0, 0.0),
                        capacitance=0.0):
    """Lead, pulse charge, up-pulse width and C1's level of every cycle of the lock charge
    deck with its lead stepped through `dither` during lock."""
    time, wave = run_lock_charge_deck(run, folder, fields, vdd, period, code, node_a_v, load_f, dither)
    return lock_charge_cycles(time, wave, vdd / 2, period, memory, capacitance) + (lock_levels(time, wave, period),)


def dithered_charge_law(leads, charges, resets, levels, dither, up, down, bleed, period):
    """Charge law whose zero-charge lead is the mean lead over one pass of the dither at lock.

    The slope is fitted over every cycle of a hold but its first. The zero-charge lead is the
    mean lead of the last len(dither) lock cycles, less the charge that C1's drift over them
    shows, over that slope. The ammeter's own mean is not used, because under Gear it read
    0.1 to 0.4 fC a cycle beside a C1 that stood still.
    """
    leads, charges, resets, levels = (np.asarray(x, dtype=float) for x in (leads, charges, resets, levels))
    count = lock_cycle_count()
    if not leads.shape == charges.shape == resets.shape == levels.shape == (count,):
        raise MeasurementError(f"the charge law needs {count} cycles of lead, charge, pulse width and level")
    if not 2 <= len(dither) <= LOCK_DITHERED:
        raise MeasurementError(f"{len(dither)} dither steps, 2 to {LOCK_DITHERED} are needed")
    if down <= 0 or up <= 0 or bleed < 0:
        raise MeasurementError("pump currents of the wrong sign")
    lock = np.arange(LOCK_CYCLES - len(dither), LOCK_CYCLES)
    servo = leads[lock] - np.asarray(dither, dtype=float)
    half = len(lock) // 2
    drift = abs(np.mean(servo[half:]) - np.mean(servo[:half]))
    if drift > LOCK_LEAD_SPREAD:
        raise MeasurementError(f"the lead has not settled at lock ({drift * 1e12:.1f} ps between the "
                               f"halves of the last {len(dither)} cycles)")
    held = np.arange(LOCK_CYCLES, count)
    fitted = held[(held - LOCK_CYCLES) % HOLD_CYCLES != 0]
    slope, intercept = np.polyfit(leads[fitted], charges[fitted], 1)
    if slope >= 0:
        raise MeasurementError("the charge does not fall as the divider leads further")
    stored = LOCK_CAPACITANCE * (levels[lock[-1]] - levels[lock[0]]) / (len(lock) - 1)
    zero = float(np.mean(leads[lock]) - stored / slope)
    return law_figures(leads[fitted], charges[fitted], slope, intercept, zero, float(np.mean(resets[lock])),
                       stored, drift, up, down, bleed, period)


def lock_charge_law(leads, charges, resets, up, down, bleed, period):
    """Charge law whose zero-charge lead is the one found at lock.

    The slope is fitted over the last lock cycles and every cycle of a hold but its first.
    The zero-charge lead is the mean lead of the last lock cycles, less their mean charge
    over that slope.
    """
    leads, charges, resets = (np.asarray(x, dtype=float) for x in (leads, charges, resets))
    count = lock_cycle_count()
    if not leads.shape == charges.shape == resets.shape == (count,):
        raise MeasurementError(f"the charge law needs {count} cycles of lead, charge and pulse width")
    if down <= 0 or up <= 0 or bleed < 0:
        raise MeasurementError("pump currents of the wrong sign")
    lock = np.arange(LOCK_CYCLES - LOCK_AVERAGED, LOCK_CYCLES)
    spread = np.ptp(leads[lock])
    if spread > LOCK_LEAD_SPREAD:
        raise MeasurementError(f"the lead has not settled at lock ({spread * 1e12:.1f} ps over "
                               f"the last {LOCK_AVERAGED} cycles)")
    held = np.arange(LOCK_CYCLES, count)
    fitted = np.concatenate([lock, held[(held - LOCK_CYCLES) % HOLD_CYCLES != 0]])
    slope, intercept = np.polyfit(leads[fitted], charges[fitted], 1)
    if slope >= 0:
        raise MeasurementError("the charge does not fall as the divider leads further")
    zero = float(np.mean(leads[lock]) - np.mean(charges[lock]) / slope)
    return law_figures(leads[fitted], charges[fitted], slope, intercept, zero, float(np.mean(resets[lock])),
                       float(np.mean(charges[lock])), spread, up, down, bleed, period)


def law_figures(leads, charges, slope, intercept, zero, reset, lock_charge, spread, up, down, bleed, period):
    """The law's entries from its fitted line, zero-charge lead and up-pulse width. The
    switching charge is what puts the law's zero there:
    bleed*T + up*t_r - down*(t_r + slope_fraction*lead) + switching = 0."""
    fraction = float(-slope / down)
    residual = charges - (intercept + slope * leads)
    return {
        "slope_fraction": fraction,
        "switching_charge_c": float(down * (reset + fraction * zero) - bleed * period - up * reset),
        "reset_overlap_s": reset,
        "zero_charge_lead_s": zero,
        "lock_charge_c": float(lock_charge),
        "lock_lead_spread_s": float(spread),
        "affine_error_pct": float(100 * np.max(np.abs(residual)) / (abs(slope) * np.ptp(leads))),
    }


# PUMP MEMORY
# The pump's output current against node A with the pump idle is -G0 + g s tau / (1 + s tau)
# - s C: its DC output conductance, a memory that follows node A's mean with time constant
# tau, and its capacitance. The real part alone carries G0 and the memory. It is fitted from
# MEMORY_LOW to MEMORY_HIGH, about three times the crossover. Above that the replica loop and
# the parking buffer put bumps of a few uS into the real part, which one state cannot follow
# and which the 47 uS of C2 at 5 MHz hides from the loop.
MEMORY_LOW, MEMORY_HIGH, MEMORY_POINTS = 1e4, 5e6, 10    # Hz, Hz, points a decade
MEMORY_TIMES = np.logspace(-9, -5, 801)                   # s, tried in turn
MEMORY_FLOOR = 1e-8              # S, 0.007 fC a reference cycle for 100 mV, taken as none


def memory_fit(frequency, real_part, imaginary_part=None):
    """Memory conductance g (S), its time constant tau (s), the DC output conductance G0 (S)
    and the rms misfit over the largest change, from the real part of the output admittance,
    and with the imaginary part the output capacitance C (F), the least-squares C of
    g w tau / (1 + (w tau)^2) - w C."""
    frequency = np.asarray(frequency, dtype=float)
    real_part = np.asarray(real_part, dtype=float)
    if frequency.ndim != 1 or frequency.shape != real_part.shape or len(frequency) < 10:
        raise MeasurementError("the memory fit needs ten points or more of frequency and admittance")
    finite = np.all(np.isfinite(frequency)) and np.all(np.isfinite(real_part))
    if not finite or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the admittance sweep is not a rising run of finite numbers")
    def fitted(time):
        shape = (2 * np.pi * frequency * time) ** 2
        basis = np.column_stack([np.ones_like(frequency), shape / (1 + shape)])
        (constant, conductance), *_ = np.linalg.lstsq(basis, real_part, rcond=None)
        misfit = float(np.sqrt(np.mean((basis @ [constant, conductance] - real_part) ** 2)))
        return misfit, conductance, time, constant

    best = min((fitted(time) for time in MEMORY_TIMES), key=lambda fit: fit[0])
    if best[2] not in (MEMORY_TIMES[0], MEMORY_TIMES[-1]):
        step = MEMORY_TIMES[1] / MEMORY_TIMES[0]
        best = min((fitted(best[2] * step ** x) for x in np.linspace(-1, 1, 201)), key=lambda fit: fit[0])
    misfit, conductance, time, constant = best
    if abs(conductance) < MEMORY_FLOOR:
        conductance, time = 0.0, 0.0
    elif time in (MEMORY_TIMES[0], MEMORY_TIMES[-1]):
        raise MeasurementError(f"the memory's time constant lies at the edge of the search ({time:.2e} s)")
    change = max(abs(conductance), np.ptp(real_part))
    fit = {"memory_conductance_s": float(conductance), "memory_time_s": float(time),
           "output_conductance_s": float(-constant),
           "memory_misfit": misfit / change if change > 0 else 0.0}
    if imaginary_part is not None:
        imaginary_part = np.asarray(imaginary_part, dtype=float)
        if imaginary_part.shape != frequency.shape or not np.all(np.isfinite(imaginary_part)):
            raise MeasurementError("the admittance's imaginary part is not a finite run beside its frequencies")
        omega = 2 * np.pi * frequency
        memory = conductance * omega * time / (1 + (omega * time) ** 2)
        capacitance = float(np.sum(omega * (memory - imaginary_part)) / np.sum(omega ** 2))
        if capacitance <= 0:
            raise MeasurementError(f"the pump's output capacitance reads {capacitance * 1e12:.3f} pF")
        fit["output_capacitance_f"] = capacitance
    return fit


def pump_memory_run(run, folder, fields, node_a_v):
    """The pump's memory from the memory deck, enabled and idle with node A at `node_a_v`.

    `run(name, template, fields)` runs a deck of benches/model in `folder`, and `fields`
    holds its PRELUDE, BIAS and TIES (the code, cp_en high, up and dn low, upb and dnb high).
    """
    run("memory", "memory.sp", dict(fields, NODE_A=f"{node_a_v:.4f}", POINTS=MEMORY_POINTS,
                                    LOW=MEMORY_LOW, HIGH=MEMORY_HIGH))
    frequency, (real_part, imaginary_part) = sweep_table(Path(folder) / "memory.txt", 2)
    return memory_fit(frequency, real_part, imaginary_part)


# FILTER

# BIAS AND FILTER DECKS
BIAS_OUTPUTS = ("ib_vco", "ib_pre", "ib_odiv", "ib_mmd0", "ib_mmd1", "ib_mmd2", "ib_mmd3", "ib_mmdx",
                "ib_c2c", "ib_cp", "ib_pst")
FILTER_LOW, FILTER_HIGH = 100.0, 10e6


def bias_lines(used):
    """Bandgap and bias cell, each output that the deck does not use ending in 60 kOhm.

    A floating mirror output leaves the matrix singular, so every operating point would
    start again with gmin stepping. 60 kOhm puts 0.6 V on it at 10 uA, near the diode
    of the block it feeds.
    """
    lines = ["xbandgap vdd_osc 0 vref bandgap",
             "xbias vdd 0 vref " + " ".join(BIAS_OUTPUTS) + " bias"]
    lines += [f"rterm_{net} {net} 0 60k" for net in BIAS_OUTPUTS if net not in used]
    return "\n".join(lines)


def printed_filter_parts(log):
    """Filter parts from the admittances that the filter deck prints at FILTER_LOW and FILTER_HIGH."""
    names = ["a_low_re", "a_low_im", "a_high_re", "a_high_im", "vtune_high_re", "vtune_high_im"]
    values = printed_values(log, names)
    return filter_parts(FILTER_LOW, complex(values["a_low_re"], values["a_low_im"]),
                        FILTER_HIGH, complex(values["a_high_re"], values["a_high_im"]),
                        complex(values["vtune_high_re"], values["vtune_high_im"]))


def filter_parts(low_frequency, admittance_a_low, high_frequency, admittance_a_high, admittance_vtune_high):
    """R1, C1, C2, R3 and C3 from the filter's port admittances.

    Node A is driven with vtune held at AC ground, and vtune with node A held. At vtune
    the admittance is jw C3 + 1/R3. At node A it is jw C2 + 1/R3 + jw C1 / (1 + jw R1 C1),
    whose capacitance at the low frequency is C1 + C2 and whose R1 branch is solved at the
    high frequency.
    """
    y_vtune = complex(admittance_vtune_high)
    if y_vtune.real <= 0 or y_vtune.imag <= 0:
        raise MeasurementError("vtune admittance is not a resistor beside a capacitor")
    r3 = 1 / y_vtune.real
    c3 = y_vtune.imag / (2 * np.pi * high_frequency)
    w_low, w_high = 2 * np.pi * low_frequency, 2 * np.pi * high_frequency
    y_low = complex(admittance_a_low) - 1 / r3
    y_high = complex(admittance_a_high) - 1 / r3
    if y_low.imag <= 0 or y_high.real <= 0:
        raise MeasurementError("node A admittance has no series R1 and C1")
    total = y_low.imag / w_low
    conductance, susceptance = y_high.real, y_high.imag

    # C2 is small against C1, so C1 starts at the whole capacitance and R1 follows from the
    # conductance (the root with w R1 C1 above 1) until C1 and C2 agree with both frequencies.
    c1 = total
    for _ in range(100):
        a = (w_high * c1) ** 2
        discriminant = a * a - 4 * conductance ** 2 * a
        if discriminant <= 0:
            raise MeasurementError("node A conductance is too high for a series R1 and C1")
        r1 = (a + np.sqrt(discriminant)) / (2 * conductance * a)
        c2 = (susceptance - w_high * c1 / (1 + (w_high * r1 * c1) ** 2)) / w_high
        c1 = (total - c2) * (1 + (w_low * r1 * c1) ** 2)
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasurementError("filter parts do not solve to positive values")
    return {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}


# PRESET

def tap_voltages(values):
    """The 17 preset taps, rising in steps that are all within a third of the mean step."""
    taps = np.asarray(values, dtype=float)
    if taps.shape != (TAP_COUNT,):
        raise MeasurementError(f"{taps.size} taps, {TAP_COUNT} expected")
    steps = np.diff(taps)
    mean = (taps[-1] - taps[0]) / (TAP_COUNT - 1)
    if mean <= 0 or np.any(np.abs(steps / mean - 1) > 1 / 3):
        raise MeasurementError("preset taps do not rise in even steps")
    return [float(tap) for tap in taps]


def comparator_trip(sweep, output, level):
    """Swept input at which the comparator output first rises through `level`."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if output[0] >= level:
        raise MeasurementError("comparator output is high at the start of its sweep")
    trips = crossings(sweep, output, level)
    if len(trips) == 0:
        raise MeasurementError("comparator output never rises")
    return float(trips[0])
