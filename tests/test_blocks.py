import numpy as np
import pytest

from klavet import blocks
from klavet.measure import MeasurementError


# PRINTED VALUES AND SWEEPS

def test_printed_values_read_each_name_once():
    log = "Doing analysis\na_low_re = 1.5e-4\nvtune_load = 3.2E-13\n"
    assert blocks.printed_values(log, ["a_low_re", "vtune_load"]) == {"a_low_re": 1.5e-4, "vtune_load": 3.2e-13}


@pytest.mark.parametrize("log", ["other = 1\n", "vtune_load = 1\nvtune_load = 2\n", "vtune_load = nan\n",
                                 "vtune_load = 3.2e-13x\n"])
def test_printed_values_refuse_a_missing_repeated_or_garbled_line(log):
    with pytest.raises(MeasurementError):
        blocks.printed_values(log, ["vtune_load"])


def test_sweep_table_checks_rows_and_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([np.arange(3), [1.0, 2.0, 3.0]]))
    sweep, (values,) = blocks.sweep_table(path, 1, rows=3)
    assert list(values) == [1.0, 2.0, 3.0]
    with pytest.raises(MeasurementError):
        blocks.sweep_table(path, 1, rows=4)
    with pytest.raises(MeasurementError):
        blocks.sweep_table(path, 2)
    path.write_text("0 1\n1 garbled\n")
    with pytest.raises(MeasurementError):
        blocks.sweep_table(path, 1)
    with pytest.raises(MeasurementError):
        blocks.sweep_table(tmp_path / "missing.txt", 1)


# OSCILLATOR

def test_window_frequency_from_edge_times():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 3.6e9 * time) + np.where(time > 5e-9, np.sin(2 * np.pi * 3.7e9 * (time - 5e-9)) -
                                                       np.sin(2 * np.pi * 3.6e9 * time), 0)
    assert blocks.window_frequency(time, wave, 1e-9, 4.5e-9) == pytest.approx(3.6e9, rel=1e-5)
    assert blocks.window_frequency(time, wave, 6e-9, 9.5e-9) == pytest.approx(3.7e9, rel=1e-5)
    with pytest.raises(MeasurementError):
        blocks.window_frequency(time, wave, 9e-9, 11e-9)
    with pytest.raises(MeasurementError):
        blocks.window_frequency(time, np.zeros_like(time), 1e-9, 4e-9)


def test_pair_overlap_with_a_known_pair_in_both_orders():
    low = [3.50e9, 3.52e9, 3.54e9, 3.56e9, 3.58e9]         # width 80 MHz
    high = [3.56e9, 3.575e9, 3.59e9, 3.605e9, 3.62e9]      # width 60 MHz, overlap 20 MHz
    assert blocks.pair_overlap(low, high) == pytest.approx(20 / 60)
    assert blocks.pair_overlap(high, low) == pytest.approx(20 / 60)
    with pytest.raises(MeasurementError):
        blocks.pair_overlap(low[::-1], high)


def test_band_overlap_picks_the_worst_pair_wherever_it_is():
    def curve(low, width):
        return list(np.linspace(low, low + width, 5))

    narrow_first = [curve(3.40e9, 100e6), curve(3.49e9, 100e6), curve(3.55e9, 100e6)]
    narrow_last = [curve(3.40e9, 100e6), curve(3.46e9, 100e6), curve(3.55e9, 100e6)]
    assert blocks.band_overlap(narrow_first) == (pytest.approx(0.10), 0)
    assert blocks.band_overlap(narrow_last) == (pytest.approx(0.10), 1)
    assert blocks.band_direction(narrow_first) == 1
    assert blocks.band_direction(narrow_first[::-1]) == -1
    with pytest.raises(MeasurementError):
        blocks.band_direction([narrow_first[0], narrow_first[2], narrow_first[1]])


def test_band_search_and_lock_voltage():
    centres = 3.40e9 + 10e6 * np.arange(32)
    assert blocks.band_search(centres, 3.591e9) == 19
    assert blocks.band_search(centres, 3.596e9) == 20
    voltages = [0.30, 0.45, 0.60, 0.75, 0.90]
    frequencies = [3.50e9, 3.53e9, 3.56e9, 3.59e9, 3.62e9]
    assert blocks.lock_voltage(voltages, frequencies, 3.575e9) == pytest.approx(0.675)
    with pytest.raises(MeasurementError):
        blocks.lock_voltage(voltages, frequencies, 3.63e9)


# PUMP

def pump_sweep(unit_up, unit_down, unit_bleed, error=0.0):
    """The sweep of six binary slices and all six together, three states each."""
    points = []
    for k in list(range(6)) + [None]:
        weight = 63 * (1 + error) if k is None else 2 ** k
        idle = unit_bleed * weight
        points += [idle + unit_up * weight, idle, idle - unit_down * weight]
    return points


def test_pump_currents_from_a_log_of_slices():
    up, down, bleed = blocks.pump_currents(pump_sweep(2.8e-6, 2.7e-6, 0.7e-6))
    assert up[33] == pytest.approx(33 * 2.8e-6)
    assert down[33] == pytest.approx(33 * 2.7e-6)
    assert bleed[33] == pytest.approx(33 * 0.7e-6)
    assert up[0] == down[0] == bleed[0] == 0


def test_pump_currents_refuse_a_sum_that_does_not_hold_or_a_swapped_sign():
    with pytest.raises(MeasurementError):
        blocks.pump_currents(pump_sweep(2.8e-6, 2.8e-6, 0.7e-6, error=0.03))
    with pytest.raises(MeasurementError):
        blocks.pump_currents(pump_sweep(2.8e-6, -2.8e-6, 0.7e-6))
    with pytest.raises(MeasurementError):
        blocks.pump_currents(pump_sweep(2.8e-6, 2.8e-6, 0.7e-6)[:-1])


def test_charge_law_recovers_slope_and_switching_charge():
    period, up, down, bleed, reset = 1 / 150e6, 93e-6, 92e-6, 23e-6, 0.3e-9
    leads = np.array([0.75, 1.25, 1.75, 2.25, 2.75]) * 1e-9
    charges = bleed * period + up * reset - down * (reset + 0.97 * leads) + 4e-15
    law = blocks.charge_law(leads, charges, up, down, bleed, reset, period)
    assert law["slope_fraction"] == pytest.approx(0.97)
    assert law["switching_charge_c"] == pytest.approx(4e-15, abs=1e-19)
    assert law["affine_error_pct"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasurementError):
        blocks.charge_law(leads[:2], charges[:2], up, down, bleed, reset, period)


def test_pulse_width_and_window_charge():
    time = np.linspace(0, 10e-9, 10001)
    wave = ((time > 2e-9) & (time < 2.3e-9)).astype(float)
    assert blocks.pulse_width(time, wave, 0.5, 1e-9, 5e-9) == pytest.approx(0.3e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        blocks.pulse_width(time, wave, 0.5, 3e-9, 5e-9)
    current = np.where((time > 4e-9) & (time < 5e-9), 100e-6, 0.0)
    assert blocks.window_charge(time, current, 3e-9, 6e-9) == pytest.approx(100e-15, rel=1e-3)


# CHARGE LAW AT THE LOCK LEAD

PERIOD = 1 / 150e6
LOCK_PUMP = dict(up=93e-6, down=92e-6, bleed=23e-6)


def law_zero(slope_fraction, switching, reset, up, down, bleed):
    return (bleed * PERIOD + (up - down) * reset + switching) / (slope_fraction * down)


def lock_waves(slope_fraction, switching, reset=0.28e-9, swap=False, jitter=2e-12, up=93e-6, down=92e-6,
               bleed=23e-6, memory=(0.0, 0.0), dither=(), off=0.0):
    """Reference, divider, up, dn, node A, C1 and pump current of a lock charge run for a pump
    with a known affine law, the lock cycles at its zero-charge lead (stepped through `dither`
    and `off` away from it) and the excursions after them. Node A steps by 20 mV at each
    excursion, a memory adds its current to the pump's, and C1 takes the lock cycles' charge."""
    zero = law_zero(slope_fraction, switching, reset, up, down, bleed)
    wobble = jitter * np.sin(np.arange(blocks.LOCK_CYCLES))
    if len(dither):
        wobble = wobble + off + np.array([dither[(n - blocks.LOCK_CYCLES) % len(dither)]
                                          for n in range(blocks.LOCK_CYCLES)])
    leads = list(zero + wobble) + [blocks.LOCK_LEAD_GUESS + excursion for excursion in blocks.LOCK_EXCURSIONS
                                   for _ in range(blocks.HOLD_CYCLES)]
    count = len(leads)
    stop = blocks.LOCK_FIRST_EDGE + count * PERIOD
    time = np.arange(0, stop, 2e-12)
    level = np.zeros((4, len(time)))
    current = np.full(len(time), bleed)
    for cycle, lead in enumerate(leads):
        reference = blocks.LOCK_FIRST_EDGE + cycle * PERIOD
        divider = reference - lead
        for row, begin, end in ((0, reference, reference + 1e-9), (1, divider, divider + 1e-9),
                                (2, reference, reference + reset), (3, divider, reference + reset)):
            level[row, (time >= begin) & (time < end)] = 1.2
        current[(time >= reference) & (time < reference + reset)] += up
        current[(time >= divider) & (time < reference + reset)] -= down
        # switching charge and the slope's shortfall as a 0.2 ns pulse after the reset
        extra = switching + down * (1 - slope_fraction) * lead
        current[(time >= reference + 0.5e-9) & (time < reference + 0.7e-9)] += extra / 0.2e-9
    excursion = np.floor((time - blocks.LOCK_FIRST_EDGE + blocks.CHARGE_WINDOW_LEAD) / PERIOD) - blocks.LOCK_CYCLES
    node_a = 0.6 + 0.02 * np.clip(excursion + 1, 0, None) % 3
    current = current + blocks.memory_current(time, node_a, memory)
    names = ("div", "ref") if swap else ("ref", "div")
    rate = -slope_fraction * down * off / (blocks.LOCK_CAPACITANCE * PERIOD)
    wave = {names[0]: level[0], names[1]: level[1], "up": level[2], "dn": level[3], "current": current,
            "a": node_a, "nz": 0.6 + rate * time}
    return time, wave, zero


@pytest.mark.parametrize("slope_fraction, switching", [(0.9, 20e-15), (1.0, -5e-15)])
def test_lock_charge_law_of_a_known_pump(slope_fraction, switching):
    time, wave, zero = lock_waves(slope_fraction, switching)
    leads, charges, resets = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    assert len(leads) == blocks.LOCK_CYCLES + blocks.HOLD_CYCLES * len(blocks.LOCK_EXCURSIONS)
    law = blocks.lock_charge_law(leads, charges, resets, LOCK_PUMP["up"], LOCK_PUMP["down"],
                                 LOCK_PUMP["bleed"], PERIOD)
    assert law["slope_fraction"] == pytest.approx(slope_fraction, rel=2e-3)
    assert law["switching_charge_c"] == pytest.approx(switching, abs=0.3e-15)
    assert law["zero_charge_lead_s"] == pytest.approx(zero, abs=0.5e-12)
    assert law["reset_overlap_s"] == pytest.approx(0.28e-9, abs=3e-12)
    assert law["affine_error_pct"] < 0.5


def test_lock_charge_law_takes_the_memory_off_the_pulses():
    memory = (-10e-6, 100e-9)
    time, wave, zero = lock_waves(0.9, 20e-15, memory=memory)
    cycles = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD, memory)
    law = blocks.lock_charge_law(*cycles, **LOCK_PUMP, period=PERIOD)
    assert law["slope_fraction"] == pytest.approx(0.9, rel=2e-3)
    assert law["zero_charge_lead_s"] == pytest.approx(zero, abs=0.5e-12)
    blind = blocks.lock_charge_law(*blocks.lock_charge_cycles(time, wave, 0.6, PERIOD), **LOCK_PUMP, period=PERIOD)
    assert abs(blind["slope_fraction"] - 0.9) > 0.01


def test_lock_charge_cycles_add_the_charge_left_on_the_pump_s_own_capacitance():
    time, wave, _ = lock_waves(0.9, 20e-15)
    plain = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    stepped = dict(wave, a=wave["a"] + 1e5 * time)     # node A rising 0.1 mV a ns
    own = blocks.lock_charge_cycles(time, stepped, 0.6, PERIOD, capacitance=0.8e-12)
    assert own[1] - plain[1] == pytest.approx(0.8e-12 * 1e5 * PERIOD, rel=1e-6)
    assert np.array_equal(own[0], plain[0]) and np.array_equal(own[2], plain[2])


def test_memory_current_after_a_step_of_node_a():
    time = np.linspace(0, 1e-6, 20001)
    node_a = np.where(time >= 0.2e-6, 0.65, 0.6)
    current = blocks.memory_current(time, node_a, (-8e-6, 120e-9))
    after = time >= 0.2e-6 + 1e-9
    expected = -8e-6 * 0.05 * np.exp(-(time[after] - 0.2e-6) / 120e-9)
    assert current[after] == pytest.approx(expected, rel=2e-3, abs=1e-12)
    assert np.all(current[time < 0.2e-6] == 0)
    assert np.all(blocks.memory_current(time, node_a, (0.0, 0.0)) == 0)


def test_lock_charge_law_moves_with_the_currents_given():
    time, wave, zero = lock_waves(0.9, 20e-15)
    cycles = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    law = blocks.lock_charge_law(*cycles, LOCK_PUMP["up"], 2 * LOCK_PUMP["down"], LOCK_PUMP["bleed"], PERIOD)
    assert law["slope_fraction"] == pytest.approx(0.45, rel=2e-3)
    assert law["zero_charge_lead_s"] == pytest.approx(zero, abs=0.5e-12)


def test_lock_charge_run_refuses_swapped_edges_a_short_run_and_a_missing_edge():
    time, wave, _ = lock_waves(0.9, 20e-15, swap=True)
    with pytest.raises(MeasurementError):
        blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    time, wave, _ = lock_waves(0.9, 20e-15)
    cut = time < time[-1] - 5e-9
    with pytest.raises(MeasurementError):
        blocks.lock_charge_cycles(time[cut], {k: v[cut] for k, v in wave.items()}, 0.6, PERIOD)
    gap = (time > blocks.LOCK_FIRST_EDGE + 40 * PERIOD - 3e-9) & (time < blocks.LOCK_FIRST_EDGE + 40 * PERIOD)
    wave["div"][gap] = 0.0
    with pytest.raises(MeasurementError):
        blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)


def test_lock_charge_law_refuses_an_unsettled_lead_a_rising_charge_and_a_short_record():
    time, wave, _ = lock_waves(0.9, 20e-15, jitter=15e-12)
    cycles = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    with pytest.raises(MeasurementError, match="settled"):
        blocks.lock_charge_law(*cycles, **LOCK_PUMP, period=PERIOD)
    time, wave, _ = lock_waves(0.9, 20e-15)
    leads, charges, resets = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    with pytest.raises(MeasurementError, match="fall"):
        blocks.lock_charge_law(leads, -charges, resets, **LOCK_PUMP, period=PERIOD)
    with pytest.raises(MeasurementError):
        blocks.lock_charge_law(leads[:-1], charges[:-1], resets[:-1], **LOCK_PUMP, period=PERIOD)


def test_lock_charge_fields_release_the_lead_and_hold_each_excursion():
    fields, stop = blocks.lock_charge_fields(1.2, PERIOD, 33, 0.6, 0.7e-12)
    values = [float(v) for v in fields["OFFSET"].split()]
    times, offsets = values[0::2], values[1::2]
    first = blocks.LOCK_FIRST_EDGE + blocks.LOCK_CYCLES * PERIOD - blocks.CHARGE_WINDOW_LEAD
    assert offsets[0] == 0.0 and offsets[2] == pytest.approx(blocks.LOCK_EXCURSIONS[0] * 1e9)
    assert offsets[-1] == pytest.approx(blocks.LOCK_EXCURSIONS[-1] * 1e9)
    assert times[1] == pytest.approx(first) and times[3] == pytest.approx(first + blocks.HOLD_CYCLES * PERIOD)
    engage = [float(v) for v in fields["ENGAGE"].split()]
    assert engage[1::2] == [0, 1, 1, 0] and engage[4] == pytest.approx(first)
    assert float(fields["GAIN"]) == pytest.approx(blocks.LOCK_SETTLING * 42e-12 / (33 * 2.8e-6) * 1e9, rel=1e-3)
    assert stop > first + blocks.HOLD_CYCLES * len(blocks.LOCK_EXCURSIONS) * PERIOD - 0.2e-9
    with pytest.raises(MeasurementError):
        blocks.lock_charge_fields(1.2, PERIOD, 0, 0.6, 0.7e-12)


MASH_LIKE = 1e-9 * np.array([-0.58, -0.05, 0.49, 0.07, -0.52, 0.61, -0.42, 0.4, 0.0, -0.2, 0.3, -0.1])


def test_dithered_charge_law_of_a_known_pump():
    time, wave, zero = lock_waves(0.9, 20e-15, dither=MASH_LIKE)
    cycles = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    levels = blocks.lock_levels(time, wave, PERIOD)
    law = blocks.dithered_charge_law(*cycles, levels, MASH_LIKE, **LOCK_PUMP, period=PERIOD)
    assert law["slope_fraction"] == pytest.approx(0.9, rel=2e-3)
    assert law["zero_charge_lead_s"] == pytest.approx(zero + np.mean(MASH_LIKE), abs=0.5e-12)
    assert law["switching_charge_c"] == pytest.approx(20e-15, abs=0.3e-15)


def test_dithered_charge_law_takes_c1_drift_off_the_mean_lead():
    time, wave, zero = lock_waves(0.9, 20e-15, dither=MASH_LIKE, off=15e-12)
    cycles = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    levels = blocks.lock_levels(time, wave, PERIOD)
    law = blocks.dithered_charge_law(*cycles, levels, MASH_LIKE, **LOCK_PUMP, period=PERIOD)
    assert law["zero_charge_lead_s"] == pytest.approx(zero + np.mean(MASH_LIKE), abs=0.5e-12)
    still = blocks.dithered_charge_law(*cycles, np.full_like(levels, 0.6), MASH_LIKE, **LOCK_PUMP, period=PERIOD)
    assert still["zero_charge_lead_s"] == pytest.approx(zero + np.mean(MASH_LIKE) + 15e-12, abs=0.5e-12)


def test_dithered_charge_law_refuses_an_unsettled_servo_a_rising_charge_and_a_short_record():
    time, wave, _ = lock_waves(0.9, 20e-15, dither=MASH_LIKE)
    cycles = blocks.lock_charge_cycles(time, wave, 0.6, PERIOD)
    levels = blocks.lock_levels(time, wave, PERIOD)
    leads, charges, resets = cycles
    drifting = leads.copy()
    drifting[blocks.LOCK_CYCLES - 6:blocks.LOCK_CYCLES] += 60e-12
    with pytest.raises(MeasurementError, match="settled"):
        blocks.dithered_charge_law(drifting, charges, resets, levels, MASH_LIKE, **LOCK_PUMP, period=PERIOD)
    with pytest.raises(MeasurementError, match="fall"):
        blocks.dithered_charge_law(leads, -charges, resets, levels, MASH_LIKE, **LOCK_PUMP, period=PERIOD)
    with pytest.raises(MeasurementError):
        blocks.dithered_charge_law(leads, charges, resets, levels[:-1], MASH_LIKE, **LOCK_PUMP, period=PERIOD)
    with pytest.raises(MeasurementError):
        blocks.dithered_charge_law(leads, charges, resets, levels, MASH_LIKE[:1], **LOCK_PUMP, period=PERIOD)


def test_lock_charge_fields_step_the_dither_in_order_at_the_end_of_lock():
    fields, _ = blocks.lock_charge_fields(1.2, PERIOD, 33, 0.6, 0.7e-12, MASH_LIKE)
    values = [float(v) for v in fields["OFFSET"].split()]
    times, offsets = np.array(values[0::2]), np.array(values[1::2])
    release = blocks.LOCK_FIRST_EDGE + blocks.LOCK_CYCLES * PERIOD - blocks.CHARGE_WINDOW_LEAD
    # each cycle's value holds from 100 ps after its window opens until the next one opens
    openings = blocks.LOCK_FIRST_EDGE + np.arange(blocks.LOCK_CYCLES) * PERIOD - blocks.CHARGE_WINDOW_LEAD
    held = np.interp(openings + 1e-9, times, offsets)
    assert held[-len(MASH_LIKE):] == pytest.approx(MASH_LIKE * 1e9, abs=1e-4)
    assert held[-len(MASH_LIKE) - 1] == pytest.approx(MASH_LIKE[-1] * 1e9, abs=1e-4)
    assert np.interp(release + 1e-9, times, offsets) == pytest.approx(blocks.LOCK_EXCURSIONS[0] * 1e9)
    with pytest.raises(MeasurementError):
        blocks.lock_charge_fields(1.2, PERIOD, 33, 0.6, 0.7e-12, np.zeros(blocks.LOCK_CYCLES))


# PUMP MEMORY

def memory_admittance(frequency, conductance, time, output=0.3e-6, capacitance=100e-15):
    s = 2j * np.pi * frequency
    return -output + conductance * s * time / (1 + s * time) - s * capacitance


@pytest.mark.parametrize("conductance, time", [(2e-6, 150e-9), (-0.5e-6, 40e-9)])
def test_memory_fit_of_a_known_pump(conductance, time):
    frequency = np.logspace(4, np.log10(3e7), 35)
    fit = blocks.memory_fit(frequency, memory_admittance(frequency, conductance, time).real)
    assert fit["memory_conductance_s"] == pytest.approx(conductance, rel=1e-3)
    assert fit["memory_time_s"] == pytest.approx(time, rel=0.01)
    assert fit["output_conductance_s"] == pytest.approx(0.3e-6, rel=1e-3)
    assert fit["memory_misfit"] < 1e-3
    doubled = blocks.memory_fit(frequency, memory_admittance(frequency, 2 * conductance, time).real)
    assert doubled["memory_conductance_s"] == pytest.approx(2 * conductance, rel=1e-3)


@pytest.mark.parametrize("conductance, time", [(2e-6, 150e-9), (-1e-6, 300e-9), (0.0, 100e-9)])
def test_memory_fit_reads_the_output_capacitance_from_the_imaginary_part(conductance, time):
    frequency = np.logspace(5, np.log10(5e6), 18)
    admittance = memory_admittance(frequency, conductance, time, capacitance=0.76e-12)
    fit = blocks.memory_fit(frequency, admittance.real, admittance.imag)
    assert fit["output_capacitance_f"] == pytest.approx(0.76e-12, rel=1e-3)
    assert "output_capacitance_f" not in blocks.memory_fit(frequency, admittance.real)
    with pytest.raises(MeasurementError):
        blocks.memory_fit(frequency, admittance.real, -admittance.imag)
    with pytest.raises(MeasurementError):
        blocks.memory_fit(frequency, admittance.real, admittance.imag[:-1])


def test_memory_fit_of_a_pump_without_memory_and_of_garbled_sweeps():
    frequency = np.logspace(4, np.log10(3e7), 35)
    fit = blocks.memory_fit(frequency, memory_admittance(frequency, 0.0, 100e-9).real)
    assert fit["memory_conductance_s"] == 0.0 and fit["memory_time_s"] == 0.0
    with pytest.raises(MeasurementError):
        blocks.memory_fit(frequency[:5], memory_admittance(frequency[:5], 1e-6, 1e-7).real)
    with pytest.raises(MeasurementError):
        blocks.memory_fit(frequency[::-1], memory_admittance(frequency, 1e-6, 1e-7).real)
    broken = memory_admittance(frequency, 1e-6, 1e-7).real
    broken[4] = np.nan
    with pytest.raises(MeasurementError):
        blocks.memory_fit(frequency, broken)


# FILTER

def test_filter_parts_from_admittances_of_a_known_network():
    r1, c1, c2, r3, c3 = 12e3, 40e-12, 1.5e-12, 6e3, 0.5e-12

    def node_a(frequency):
        s = 2j * np.pi * frequency
        return s * c2 + s * c1 / (1 + s * r1 * c1) + 1 / r3

    s_high = 2j * np.pi * 10e6
    parts = blocks.filter_parts(100.0, node_a(100.0), 10e6, node_a(10e6), s_high * c3 + 1 / r3)
    assert parts["r1_ohm"] == pytest.approx(r1, rel=1e-6)
    assert parts["c1_f"] == pytest.approx(c1, rel=1e-6)
    assert parts["c2_f"] == pytest.approx(c2, rel=1e-4)
    assert parts["r3_ohm"] == pytest.approx(r3, rel=1e-9)
    assert parts["c3_f"] == pytest.approx(c3, rel=1e-9)
    with pytest.raises(MeasurementError):
        blocks.filter_parts(100.0, node_a(100.0), 10e6, node_a(10e6), -(s_high * c3 + 1 / r3))


# PRESET

def test_tap_voltages_and_comparator_trip():
    taps = 0.30 + 0.0375 * np.arange(17)
    assert blocks.tap_voltages(taps) == pytest.approx(list(taps))
    with pytest.raises(MeasurementError):
        blocks.tap_voltages(taps[:16])
    with pytest.raises(MeasurementError):
        blocks.tap_voltages(np.concatenate((taps[:8], taps[9:10], taps[8:9], taps[10:])))
    sweep = np.linspace(0.57, 0.63, 241)
    output = np.where(sweep > 0.6012, 1.2, 0.0)
    assert blocks.comparator_trip(sweep, output, 0.6) == pytest.approx(0.6012, abs=0.25e-3)
    with pytest.raises(MeasurementError):
        blocks.comparator_trip(sweep, np.zeros_like(sweep), 0.6)
    with pytest.raises(MeasurementError):
        blocks.comparator_trip(sweep, 1.2 - output, 0.6)


# BENCH SCHEDULES AND PORTS

def test_oscillator_ports_are_read_from_the_wrapper(tmp_path, monkeypatch):
    import model as bench

    (tmp_path / "top").mkdir()
    wrapper = tmp_path / "top" / "oscillator.sp"
    wrapper.write_text(".subckt oscillator vdd vdd_osc vss vtune vref en k0 k1 k2 k3 k4\n+ ib tp tn\n.ends\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.oscillator_instance() == ("xoscillator vdd vdd_osc 0 vtune vref osc_en k0 k1 k2 k3 k4 "
                                           "ib_vco tp tn oscillator")
    wrapper.write_text(".subckt oscillator vdd vdd_osc vss vtune trim en k0 k1 k2 k3 k4 ib tp tn\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.oscillator_instance()


def test_a_template_field_left_unfilled_stops_the_bench():
    import model as bench

    with pytest.raises(bench.BenchError):
        bench.fill("filter.sp", {"PRELUDE": "", "LOW": 100})


def test_lead_charges_reads_each_cycle_and_refuses_a_wrong_pulse():
    time = np.linspace(0, 10e-9, 10001)
    up = np.where((time >= 5e-9) & (time < 5.3e-9), 1.2, 0.0)
    down = np.where((time >= 3e-9) & (time < 5.3e-9), 1.2, 0.0)
    current = np.where((time >= 3e-9) & (time < 5e-9), -100e-6, 0.0)
    wave = {"up": up, "dn": down, "current": current}
    leads, charges, resets = blocks.lead_charges(time, wave, [(2e-9, 8e-9, 5e-9, 2e-9)], 0.6)
    assert leads[0] == 2e-9
    assert charges[0] == pytest.approx(-200e-15, rel=0.01)
    assert resets[0] == pytest.approx(0.3e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        blocks.lead_charges(time, wave, [(2e-9, 8e-9, 5e-9, 1e-9)], 0.6)


def test_pump_sources_step_through_the_states_in_the_order_the_reader_takes():
    import model as bench

    lines = {line.split()[0]: line.split(" v = ")[1] for line in bench.pump_sources().splitlines()
             if line.startswith("b")}
    for state, name in enumerate(blocks.PUMP_STATES):
        level = {source: eval(lines[source].replace("{vdd}", "1.0").replace("v(state)", str(state)))
                 for source in ("bup", "bdn")}
        assert level == {"bup": name == "up", "bdn": name == "down"}


def test_charge_and_memory_decks_take_every_field_they_are_given():
    import model as bench

    common = dict(PRELUDE="", BIAS="", TIES="", ROOT="/", OUT="out.txt")
    fields, _ = blocks.lock_charge_fields(1.2, PERIOD, 33, 0.6, 0.7e-12)
    text = bench.fill("charge.sp", dict(common, **fields))
    assert "v(engage)" in text and ".tran 5p" in text
    bench.fill("memory.sp", dict(common, NODE_A="0.6000", POINTS=blocks.MEMORY_POINTS, LOW=blocks.MEMORY_LOW,
                                 HIGH=blocks.MEMORY_HIGH))
    with pytest.raises(bench.BenchError):
        bench.fill("charge.sp", dict(common, **{k: v for k, v in fields.items() if k != "GAIN"}))
