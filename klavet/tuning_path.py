import sys
from pathlib import Path

import numpy as np

try:
    from .measure import MeasurementError
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from klavet.measure import MeasurementError

GROUPS = 4
RUNS = ("low", "mid", "high")      # vtune 25 mV below, at and above the operating point

# FIT
# The pole and zero are fitted from 0.1 to 100 MHz, which holds the loop's crossover and its
# third pole. The group's high-frequency gain is read at SHARE_FREQUENCY, far above the gate
# pole and far below the tank.
FIT_LOW, FIT_HIGH = 1e5, 1e8
SHARE_FREQUENCY = 3e8
DC_HIGHEST = 1e3
FIT_TOLERANCE = 5e-3
FIT_PASSES = 8


def read_table(path):
    """Frequencies and the Vgs/vtune response of each run and group from the deck's wrdata table.

    The table holds twelve complex vectors, the three runs in order with groups 1 to 4 in each,
    every vector as frequency, real and imaginary columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    columns = 3 * GROUPS * len(RUNS)
    if table.shape[1] != columns or table.shape[0] < 20:
        raise MeasurementError(f"{path}: a table of {table.shape[0]} rows and {table.shape[1]} columns, "
                               f"{columns} columns expected")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not numbers")
    frequency = table[:, 0]
    if np.any(table[:, 0::3] != frequency[:, None]) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the vectors do not share one rising frequency scale")
    if frequency[0] > DC_HIGHEST or frequency[-1] < SHARE_FREQUENCY or frequency[0] > FIT_LOW:
        raise MeasurementError(f"{path}: {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not reach "
                               f"from {DC_HIGHEST:.0e} Hz to {SHARE_FREQUENCY:.0e} Hz")
    response = table[:, 1::3] + 1j * table[:, 2::3]
    runs = {run: response[:, GROUPS * k:GROUPS * (k + 1)].T for k, run in enumerate(RUNS)}
    return frequency, runs


def normalised(response):
    """Each group's response over its value at the lowest frequency.

    At DC each gate sits at its follower's output, so Vgs falls one for one with vtune. A
    first point far from -1 means a deck that does not measure that, and fails.
    """
    response = np.asarray(response, dtype=complex)
    direct = response[:, :1]
    if np.any(np.abs(direct + 1) > 0.05):
        raise MeasurementError(f"Vgs over vtune at DC is {np.round(direct.ravel().real, 3)}, -1 expected")
    return response / direct


def fit_pole_zero(frequency, response):
    """Time constants (pole, zero) of (1 + s tz) / (1 + s tp) fitted to a response of DC gain 1.

    The fit is linear in tp and tz once multiplied out, and is weighted by the last pass's
    denominator so that it converges on the true least-squares fit over FIT_LOW to FIT_HIGH.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if np.count_nonzero(inside) < 6:
        raise MeasurementError("fewer than six points between 0.1 and 100 MHz")
    s = 2j * np.pi * frequency[inside]
    measured = response[inside]
    weight = np.ones(len(s))
    for _ in range(FIT_PASSES):
        matrix = np.column_stack([s * measured, -s]) * weight[:, None]
        target = (1 - measured) * weight
        rows = np.vstack([matrix.real, matrix.imag])
        (pole, zero), *_ = np.linalg.lstsq(rows, np.concatenate([target.real, target.imag]), rcond=None)
        weight = 1 / np.abs(1 + s * pole)
    fitted = (1 + s * zero) / (1 + s * pole)
    if not (pole > 0 and zero > 0):
        raise MeasurementError(f"the fit gives time constants of {pole:.3g} and {zero:.3g} s")
    error = np.max(np.abs(fitted - measured))
    if error > FIT_TOLERANCE:
        raise MeasurementError(f"one pole and one zero miss the response by {error:.2e}")
    return float(pole), float(zero)


def high_frequency_gain(frequency, response):
    """Each group's gain at SHARE_FREQUENCY, which is its coupling capacitor over the coupling
    capacitor and the slice in series."""
    k = int(np.argmin(np.abs(np.asarray(frequency) - SHARE_FREQUENCY)))
    return np.abs(np.asarray(response)[:, k])


def shares(frequency, runs):
    """Each group's share of the oscillator gain at the middle run.

    A group adds Cc Cs / (Cc + Cs) to each side of the tank, and the coupling capacitor Cc is
    the same for every group, so the group's tank capacitance falls with vtune as Cc times the
    rise of its high-frequency gain Cc / (Cc + Cs). The share is that rise from the low to the
    high run over the sum of the four rises. A group whose slice turns towards accumulation
    takes a small negative share. A sum under half the sum of the magnitudes leaves the
    weights meaningless, and fails.
    """
    rise = (high_frequency_gain(frequency, normalised(runs["high"]))
            - high_frequency_gain(frequency, normalised(runs["low"])))
    total = rise.sum()
    if not total > 0.5 * np.abs(rise).sum():
        raise MeasurementError(f"the group gains do not rise together with vtune: {rise}")
    return rise / total


def group_pole_zero(frequency, runs):
    """Pole and zero in Hz of each group's tuning path at the middle run."""
    response = normalised(runs["mid"])
    return [tuple(1 / (2 * np.pi * tau) for tau in fit_pole_zero(frequency, row)) for row in response]


def effective(path):
    """The oscillator's tuning transfer at the deck's operating point as one pole and one zero.

    The frequency moves with each group's gate-source voltage in proportion to that group's
    share of the gain (see `shares`), so the oscillator follows vtune through the share-weighted
    sum of the four groups' measured responses at the middle run. One pole and one zero are
    fitted to that sum, and the frequency then follows vtune through
    (1 + s / (2 pi zero)) / (1 + s / (2 pi pole)).
    """
    frequency, runs = read_table(path)
    weights = shares(frequency, runs)
    combined = weights @ normalised(runs["mid"])
    pole, zero = fit_pole_zero(frequency, combined)
    return {"pole_hz": 1 / (2 * np.pi * pole), "zero_hz": 1 / (2 * np.pi * zero)}


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: tuning_path.py TABLE")
    try:
        frequency, runs = read_table(arguments[0])
        weights = shares(frequency, runs)
        groups = group_pole_zero(frequency, runs)
        result = effective(arguments[0])
    except MeasurementError as error:
        raise SystemExit(f"tuning_path: {error}") from None
    print(f"tuning_pole_mhz = {result['pole_hz'] / 1e6:.6g}")
    print(f"tuning_zero_mhz = {result['zero_hz'] / 1e6:.6g}")
    for group, (share, (pole, zero)) in enumerate(zip(weights, groups), start=1):
        print(f"tuning_share_group{group} = {share:.4g}")
        print(f"gate_pole_group{group}_mhz = {pole / 1e6:.6g}")
        print(f"gate_zero_group{group}_mhz = {zero / 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
