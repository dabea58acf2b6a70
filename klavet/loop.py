"""Loop gain of the charge-pump PLL and the pump trim that sets its bandwidth."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError


@dataclass
class LoopFilter:
    r1: float = 12e3
    c1: float = 40e-12
    c2: float = 1.5e-12
    r3: float = 6e3
    c3: float = 0.5e-12
    load: float = 0.3e-12          # oscillator's vtune input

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

# Charge per unit of lead over code times UNIT_CURRENT at code 33, from pump_transient at
# typical (91.62 fC/ns against 92.4, schematic)
CHARGE_SLOPE = 0.992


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
