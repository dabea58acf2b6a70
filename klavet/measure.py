"""Measurements on simulated waveforms: edges, phase error, lock error, counts, charge."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, one (time, value) pair per name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which `value` crosses `level`, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_edges(ref_edges, div_edges, start=0.0, offset=0.0):
    """Reference and divider edges paired in order from the first reference edge after `start`.

    A divider edge belongs to the reference edge nearest to it once the loop's static
    phase offset (divider edge less reference edge in lock) is taken off, so a pairing
    that skips a cycle (a slip) is refused rather than measured.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    ref = ref[ref >= start]
    if len(ref) < 2 or len(div) < 2:
        raise MeasurementError("too few edges to pair")
    period = np.median(np.diff(ref))
    first = np.searchsorted(div, ref[0] + offset - period / 2)
    div = div[first:]
    count = min(len(ref), len(div))
    ref, div = ref[:count], div[:count]
    if np.any(np.abs(div - ref - offset) > period / 2):
        raise MeasurementError("divider and reference edges are more than half a period "
                               "from the static phase offset")
    return ref, div


def modulator_phase(ratios, commanded, prescaler_period):
    """Divider-edge time offset that the ratio sequence itself puts at each edge.

    Element n sums, over the periods before edge n, the realised ratio less the
    commanded one times the prescaler period of that period (a scalar or one
    value a period).
    """
    ratios = np.asarray(ratios, dtype=float)
    commanded = np.asarray(commanded, dtype=float)
    if ratios.shape != commanded.shape:
        raise MeasurementError("ratio and commanded sequences differ in length")
    period = np.broadcast_to(np.asarray(prescaler_period, dtype=float), ratios.shape)
    return np.concatenate(([0.0], np.cumsum((ratios - commanded) * period)))


def least_squares_slope(values):
    """Slope per sample of the least-squares line through `values`."""
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise MeasurementError("too few samples for a slope")
    index = np.arange(len(values), dtype=float)
    index -= index.mean()
    return float(np.dot(index, values - values.mean()) / np.dot(index, index))


def lock_error_ppm(phase_error, ref_period, window=64):
    """Oscillator frequency error over the last `window` cycles, in ppm.

    `phase_error` is the divider edge time less the reference edge time, less the
    modulator's own phase. A divider that falls further behind each cycle is a slow
    oscillator, so the error is negative then.
    """
    phase_error = np.asarray(phase_error, dtype=float)
    if len(phase_error) < window:
        raise MeasurementError(f"{len(phase_error)} cycles, {window} needed")
    slope = least_squares_slope(phase_error[-window:])
    return -slope / ref_period * 1e6


def step_error_pct(transistor, model, transistor_own, model_own, offset=0.0):
    """Disagreement of two phase-step trajectories, in percent of the transistor one.

    Each trajectory is the PFD phase error at every reference cycle of its run, less the
    modulator's own phase of that run and less `offset`, the transistor run's static phase
    offset. What is left is the response to the step, so a model that settles at another
    offset differs by that much in every cycle. The result is the rms of the difference over
    the rms of the transistor response.
    """
    series = [np.asarray(a, dtype=float) for a in (transistor, model, transistor_own, model_own)]
    if any(a.ndim != 1 for a in series) or len({len(a) for a in series}) != 1:
        raise MeasurementError("phase trajectories and modulator phases differ in length")
    if len(series[0]) < 2:
        raise MeasurementError("too few cycles to compare")
    if not all(np.all(np.isfinite(a)) for a in series) or not np.isfinite(offset):
        raise MeasurementError("phase trajectory or offset with values that are not numbers")
    transistor, model, transistor_own, model_own = series
    reference = transistor - transistor_own - offset
    difference = (model - model_own - offset) - reference
    scale = np.sqrt(np.mean(reference ** 2))
    if scale == 0:
        raise MeasurementError("the transistor response is zero")
    return float(100 * np.sqrt(np.mean(difference ** 2)) / scale)


def step_error_parts(transistor, model, transistor_own, model_own, offset=0.0, window=64):
    """`step_error_pct` split into the model's static miss and the rest of the response.

    The miss is the mean difference of the two responses over the last `window` cycles. The
    offset part is that miss over the rms of the transistor response, and the response part
    the rms of the difference with the miss taken off, over the same. Both are in percent;
    they add in quadrature to the whole figure only when the rest has no mean.
    """
    total = step_error_pct(transistor, model, transistor_own, model_own, offset)
    transistor, model, transistor_own, model_own = (np.asarray(a, dtype=float)
                                                    for a in (transistor, model, transistor_own, model_own))
    if len(transistor) < window:
        raise MeasurementError(f"{len(transistor)} cycles, {window} needed for the static miss")
    reference = transistor - transistor_own - offset
    difference = (model - model_own - offset) - reference
    miss = float(np.mean(difference[-window:]))
    scale = np.sqrt(np.mean(reference ** 2))
    return {
        "total_pct": total,
        "offset_pct": float(100 * abs(miss) / scale),
        "response_pct": float(100 * np.sqrt(np.mean((difference - miss) ** 2)) / scale),
        "miss_s": miss,
    }


# PUMP MEMORY

def pump_slow_state(differences, charges, levels, longest=None, points=200):
    """Fast slope and one slow state of the pump's charge, fitted cycle by cycle.

    The charge of cycle n is fitted as

        q[n] = c + s0 * d[n] + s1 * d[n-1] + k * v[n] + x[n],
        x[n] = r * x[n-1] + h * q[n-1],    x[1] = 0,

    where d is the PFD time difference of the cycle (divider edge less reference edge), v the
    level of node A without the ripple of each pulse (the voltage of C1), and x a state that
    follows the measured charge history with the time constant -1 / ln(r) cycles. The fast
    slope s = s0 + s1 is the charge of one pulse, part of which is delivered in the next
    cycle's window. k is the pump's output conductance as charge per cycle and volt. For every
    r on a logarithmic grid from 1 cycle to `longest` (a third of the run when not given),
    c, s0, s1, k and h are solved by least squares, and the r with the least residual is kept.
    A state that takes a fraction G = h / (1 - r) of the charge at DC raises the slope seen by
    a slow change of d from s to s / (1 - G); the result gives that rise, G / (1 - G), in
    percent of s. A best time constant at `longest` is flagged, because the run then cannot
    tell the state from a drift, and its size follows the limit.
    """
    difference = np.asarray(differences, dtype=float)
    charge = np.asarray(charges, dtype=float)
    level = np.asarray(levels, dtype=float)
    if difference.ndim != 1 or not difference.shape == charge.shape == level.shape:
        raise MeasurementError("time differences, charges and node A levels differ in shape")
    if len(charge) < 32:
        raise MeasurementError(f"{len(charge)} cycles, 32 or more needed for the slow state")
    if not all(np.all(np.isfinite(x)) for x in (difference, charge, level)):
        raise MeasurementError("time differences, charges or levels that are not numbers")
    if np.ptp(difference) == 0:
        raise MeasurementError("the time difference never moves")
    longest = len(charge) / 3 if longest is None else longest
    if longest <= 1:
        raise MeasurementError("the longest time constant must exceed one cycle")

    # cycle 0 has no previous difference, so it only feeds the state
    fixed = np.column_stack([np.ones(len(charge) - 1), difference[1:], difference[:-1], level[1:]])
    best = None
    grid = np.geomspace(1.0, longest, points)
    for cycles in grid:
        r = np.exp(-1 / cycles)
        history = np.zeros_like(charge)
        for n in range(2, len(charge)):
            history[n] = r * history[n - 1] + charge[n - 1]
        columns = np.column_stack([fixed, history[1:]])
        solution, *_ = np.linalg.lstsq(columns, charge[1:], rcond=None)
        residual = float(np.sum((columns @ solution - charge[1:]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, cycles, r, solution)
    residual, cycles, r, (intercept, slope_now, slope_next, conductance, gain) = best
    slope = slope_now + slope_next
    if slope <= 0:
        raise MeasurementError("the fitted charge does not rise with the time difference")
    share = gain / (1 - r)
    if share >= 1:
        raise MeasurementError("the fitted slow state would not settle")
    return {
        "fast_slope_a": float(slope),
        "next_cycle_share": float(slope_next / slope),
        "intercept_c": float(intercept),
        "level_c_per_v": float(conductance),
        "state_gain": float(gain),
        "time_constant_cycles": float(cycles),
        "at_longest": bool(cycles == grid[-1]),
        "slow_state_pct": float(100 * share / (1 - share)),
        "residual_rms_c": float(np.sqrt(residual / (len(charge) - 1))),
    }


def cycle_counts(fast_edges, div_edges):
    """Number of fast-clock rising edges in each divider period."""
    fast = np.asarray(fast_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(div) < 2:
        raise MeasurementError("fewer than two divider edges")
    if len(fast) == 0 or fast[0] > div[0] or fast[-1] < div[-1]:
        raise MeasurementError("fast clock does not span the divider edges")
    positions = np.searchsorted(fast, div)
    return np.diff(positions)


def count_errors(fast_edges, div_edges, ratios, prescale=2):
    """Divider periods whose fast-clock count differs from `prescale` times the ratio."""
    counts = cycle_counts(fast_edges, div_edges)
    ratios = np.asarray(ratios, dtype=float)
    if np.any(ratios != np.round(ratios)):
        raise MeasurementError("divider ratios must be whole numbers")
    if len(ratios) != len(counts):
        raise MeasurementError(f"{len(counts)} periods against {len(ratios)} ratios")
    return int(np.count_nonzero(counts != prescale * ratios))


def wrong_corrections(time_differences, charges, offset=0.0, threshold=20e-12):
    """Cycles whose pump charge does not oppose a departure of the PFD time difference
    from the loop's static phase offset by more than `threshold`.

    A time difference is the divider edge less the reference edge. The bleed makes the
    loop settle with the divider early, at a difference of `offset` (negative). A
    difference later than that must be answered with positive charge into node A,
    because the oscillator speeds up with vtune.
    """
    difference = np.asarray(time_differences, dtype=float)
    charge = np.asarray(charges, dtype=float)
    if difference.shape != charge.shape:
        raise MeasurementError("time differences and charges differ in length")
    departure = difference - offset
    judged = np.abs(departure) > threshold
    wrong = judged & (np.sign(charge) != np.sign(departure))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def frequency_from_edges(edges, cycles_per_edge=1):
    """Mean frequency from the first and last of a run of edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges")
    return cycles_per_edge * (len(edges) - 1) / (edges[-1] - edges[0])


def sample_at(time, value, instants):
    """Values of a waveform at the given instants, by linear interpolation."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("instant outside the waveform")
    return np.interp(instants, time, value)


def mean_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply of fixed voltage between two instants."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window outside the waveform")
    grid = np.linspace(start, stop, 4001)
    return float(voltage * np.mean(np.interp(grid, time, current)))
