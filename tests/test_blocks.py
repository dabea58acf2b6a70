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
        points += [idle + unit_up * weight, idle - unit_down * weight, idle]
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

def test_charge_schedule_puts_the_divider_ahead_by_each_lead():
    import model as bench

    divider, fixture, measured, stop = bench.charge_schedule(1.2)
    assert [lead for *_, lead in measured] == list(bench.LEADS)
    rising = [start for (start, low), (_, high) in zip(divider[:-1], divider[1:]) if high > low]
    for opening, closing, reference, lead in measured:
        edge = min(rising, key=lambda time: abs(time - (reference - lead)))
        assert edge == pytest.approx(reference - lead, abs=1e-15)
        assert opening < edge < reference < closing <= stop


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
