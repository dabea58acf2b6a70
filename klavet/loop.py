"""Loop gain of the charge-pump PLL and the pump trim that sets its bandwidth."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError


@dataclass
class LoopFilter:
    r1: float = 12e3
    c1: float = 40e-12
    c2: float = 1.5e-12            # node A to ground: the filter's 0.9 pF C2 and the pump's own 0.73 to 0.80 pF (extracted)
    r3: float = 6e3
    c3: float = 0.5e-12
    load: float = 0.737e-12        # oscillator's vtune input at lock, 0.720 to 0.758 pF over corners

    def transimpedance(self, frequency):
        """vtune per unit of pump current into node A."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        c_out = self.c3 + self.load
        branch_zero = self.r1 + 1 / (s * self.c1)
        branch_pole = self.r3 + 1 / (s * c_out)
        admittance = 1 / branch_zero + s * self.c2 + 1 / branch_pole
        node_a = 1 / admittance
        return node_a / (1 + s * self.r3 * c_out)


def open_loop_gain(frequency, pump_current, kvco, total_ratio, loop_filter, delay=0.0):
    """Icp/(2 pi) Z(s) 2 pi Kvco / s / N, Kvco in Hz/V, with an optional loop delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    transimpedance = loop_filter.transimpedance(frequency)
    return pump_current * transimpedance * kvco / (s * total_ratio) * np.exp(-s * delay)


def crossover(pump_current, kvco, total_ratio, loop_filter, low=1e4, high=1e8):
    """Open-loop unity-gain frequency by bisection on a log scale."""
    def magnitude(frequency):
        return abs(open_loop_gain(frequency, pump_current, kvco, total_ratio, loop_filter))
    if magnitude(low) < 1 or magnitude(high) > 1:
        raise MeasurementError("no crossover between the search limits")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def phase_margin(pump_current, kvco, total_ratio, loop_filter, delay=0.0):
    """Phase margin in degrees at the crossover."""
    frequency = crossover(pump_current, kvco, total_ratio, loop_filter)
    gain = open_loop_gain(frequency, pump_current, kvco, total_ratio, loop_filter, delay)
    return float(180 + np.degrees(np.angle(gain)))


def pump_current_for(bandwidth, kvco, total_ratio, loop_filter):
    """Pump current whose loop crosses over at `bandwidth`."""
    if kvco <= 0:
        raise MeasurementError(f"oscillator gain {kvco} Hz/V is not positive")
    unit = abs(open_loop_gain(bandwidth, 1.0, kvco, total_ratio, loop_filter))
    return 1.0 / unit


# PUMP TRIM
# The logic counts the divider over CAL_WINDOW reference cycles at the 0.45 and 0.75 V
# taps and sets trim = round(K / (count_high - count_low)). K is a design constant, so
# the pump current keeps the bias's V/R tracking of R1 at every corner.
CAL_WINDOW = 32768
TAP_SPAN = 0.30                 # 0.45 to 0.75 V
UNIT_CURRENT = 2.8e-6
REF_FREQUENCY = 150e6
PRESCALE = 2

# Charge per unit of lead over the DC down current at code 33, from the model bench's charge
# law at the lock lead (0.918, 0.927 and 0.936 at slow, typical and fast, schematic)
CHARGE_SLOPE = 0.927


# Default K of the logic's CAL register, which trim_constant() gives for ratio 12 and the nominal
# filter with the vtune load measured at lock
LOGIC_TRIM_CONSTANT = 21755

# BAND SEARCH
# The divider is held at ratio 12 and counted over SEARCH_WINDOW reference cycles for each
# trial band. Counts rise with the band code.
SEARCH_WINDOW = 2048
SEARCH_RATIO = 12
SPREAD_CENTRE = 0.9975


def calibration_count(frequency, ratio, window=CAL_WINDOW):
    """Divider edges that the logic counts over `window` reference cycles."""
    return int(np.floor(window * frequency / (PRESCALE * ratio * REF_FREQUENCY)))


def trim_constant(bandwidth, ratio, loop_filter, charge_slope=CHARGE_SLOPE, kvco=200e6):
    """K for a crossover at `bandwidth` with the nominal filter and unit current.

    The crossover depends on Icp times Kvco alone, so K does not depend on the gain at
    which it is worked out.
    """
    current = pump_current_for(bandwidth, kvco, PRESCALE * ratio, loop_filter) / charge_slope
    difference = CAL_WINDOW * kvco * TAP_SPAN / (PRESCALE * ratio * REF_FREQUENCY)
    return int(round(current / UNIT_CURRENT * difference))


def trim_code(constant, count_high, count_low):
    """The logic's trim code, round(K / (count_high - count_low)), clamped to 1..63."""
    difference = count_high - count_low
    if difference <= 0:
        raise MeasurementError(f"count difference {difference} is not positive")
    return int(min(max(round(constant / difference), 1), 63))


def search_target(ratio, spread=True):
    """Divider count over SEARCH_WINDOW cycles at ratio 12 that puts the band at `ratio`.

    With spread on, the target is the centre of the spread.
    """
    scale = SPREAD_CENTRE if spread else 1.0
    return SEARCH_WINDOW * ratio / SEARCH_RATIO * scale


def band_search(count_of, target):
    """Band code from a binary search over the five bank bits on divider counts.

    `count_of(band)` is the count over SEARCH_WINDOW cycles at ratio 12. A bit is kept while
    the count stays below the target. The band above the result is then counted as well,
    and taken if its count lies nearer the target, a tie keeping the lower band.
    """
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = count_of(band)
        return counts[band]

    band = 0
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        if count(trial) < target:
            band = trial
    if count(band) >= target:
        if band == 0:
            raise MeasurementError(f"band 0 already counts {count(0)} against {target:.2f}")
    elif band == 31:
        raise MeasurementError(f"band 31 counts {count(31)}, below the target of {target:.2f}")
    elif count(band + 1) - target < target - count(band):
        band += 1
    return band, counts
