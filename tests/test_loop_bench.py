import types

import numpy as np
import pytest

import loop as bench
from klavet import blocks, measure, model, modulator

PERIOD = bench.REF_PERIOD


def test_closing_lead_puts_the_reference_midpoint_after_the_divider():
    assert bench.closing_lead(-1.7e-9) == pytest.approx(1.537e-9)
    assert bench.closing_lead(-0.5e-9) == pytest.approx(0.337e-9)
    # the divider reaches the detector after the start output
    assert bench.closing_lead(-1.7e-9, -0.084e-9) == pytest.approx(1.621e-9)
    # where the cosim sees the divider edge, its start output follows by the cosim delay
    assert bench.closing_lead(-1.7e-9, 1e-9) == pytest.approx(0.537e-9)
    with pytest.raises(bench.BenchError):
        bench.closing_lead(0.1e-9)
    with pytest.raises(bench.BenchError):
        bench.closing_lead(-0.15e-9)
    with pytest.raises(bench.BenchError):
        bench.closing_lead(-1.1e-9, 1e-9)


def test_closing_stop_covers_the_run():
    stop = bench.closing_stop(12e-9, -1.8e-9, 10)
    latest_pair = 12e-9 + 2 * bench.LONGEST_DIVIDER_PERIOD
    assert stop > latest_pair + 1.8e-9 + 10 * PERIOD
    assert stop < latest_pair + 1.8e-9 + 11 * PERIOD


def test_period_ratios_follow_the_latency():
    ratios = [11, 14, 10, 13]
    assert list(bench.period_ratios(0, 4, ratios, 1)) == [12, 11, 14, 10]
    assert list(bench.period_ratios(2, 2, ratios, 2)) == [11, 14]
    assert list(bench.period_ratios(1, 3, ratios, 0)) == [14, 10, 13]


def test_fitted_table_is_the_prescaler_frequency_and_extends_linearly():
    control, frequency = bench.fitted_table([0.45, 0.6, 0.75], [3.56e9, 3.59e9, 3.63e9])
    volts = [float(v) for v in control.strip("[]").split()]
    hertz = [float(f) for f in frequency.strip("[]").split()]
    assert volts[0] == 0.0 and volts[-1] == pytest.approx(1.3)
    assert hertz[1:4] == pytest.approx([1.78e9, 1.795e9, 1.815e9])
    assert hertz[0] == pytest.approx(1.78e9 - 0.1e9 * 0.45)
    assert hertz[-1] == pytest.approx(1.815e9 + (0.02e9 / 0.15) * 0.55)


def test_static_levels_split_codes_into_bits():
    levels = bench.static_levels(band=17, trim=36, tap=8, pump_enable=1, preset_enable=0)
    assert [levels[f"k{k}"] for k in range(5)] == [1, 0, 0, 0, 1]
    assert [levels[f"t{k}"] for k in range(6)] == [0, 0, 1, 0, 0, 1]
    assert [levels[f"s{k}"] for k in range(5)] == [0, 0, 0, 1, 0]
    assert levels["cp_en"] == 1 and levels["pst_en"] == 0
    assert "xtie_k0 k0 vdd_logic 0 sg13g2_tiehi" in bench.ties(levels).splitlines()
    assert "xtie_k1 k1 vdd_logic 0 sg13g2_tielo" in bench.ties(levels).splitlines()


@pytest.mark.parametrize("line, fails", [
    ("Error: no such vector v(xcore.ref_clk)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("Error on line 4 or its substitute:", True),
    ("Warning: singular matrix:  check node n.x1", False),
    ("Note: Dynamic gmin stepping completed", False),
])
def test_failure_lines(line, fails):
    assert bool(bench.FAILURE.search(line)) == fails


def test_a_run_from_the_transient_fallback_fails():
    converged = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    bench.check_start("settle", converged)
    fallback = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(bench.BenchError, match="transient fallback"):
        bench.check_start("settle", fallback)
    with pytest.raises(bench.BenchError):
        bench.check_start("settle", "Note: Transient op finished successfully\n")


def test_held_deck_holds_node_a_and_only_finds_the_operating_point():
    deck = "\n".join(["title", ".ic v(a)=0.6 v(vtune)=0.6", ".tran 5p 2.4u 0 200p", ".control",
                       "set xtrtol=7", "run", "wrdata out v(a)", "quit", ".endc", ".end"])
    held = bench.held_deck(deck, 0.61).splitlines()
    assert "vop_hold a 0 0.61" in held
    assert not any(line.startswith((".ic", ".tran")) or "wrdata" in line for line in held)
    assert held[held.index(".control") + 1:held.index(".endc")] == ["op", "print all", "quit"]
    with pytest.raises(bench.BenchError):
        bench.held_deck(deck.replace(".ic", "* ic"), 0.61)


CELLS = """\
.subckt bias vdd vss vref ib_cp ib_pst
xamp pg vref vdd vss amp
xm_ib_cp s_cp pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xmc_ib_cp ib_cp vcp s_cp s_cp sg13_lv_pmos w=80u l=2u ng=8
xm_ib_pst s_pst pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xmc_ib_pst ib_pst vcp s_pst s_pst sg13_lv_pmos w=80u l=2u ng=8
xns vcp nd vss vss sg13_lv_nmos w=1u l=2u
.ends bias
.subckt vtune_preset vdd vss vref s0 en search a vtune cmp ib
xbias_in ib ib vss vss sg13_lv_nmos w=1u l=2u
xreg_pass tap16 reg_g vdd vdd sg13_lv_pmos w=4u l=0.5u
xlad_00 tap0 tap1 vss rppd w=1u l=14u b=0
xinv_s0 s0b s0 vdd vss sg13g2_inv_1
xinv_en enb en vdd vss sg13g2_inv_1
xinv_search searchb search vdd vss sg13g2_inv_1
xm1_0n m1_0 s0b tap0 vss sg13_lv_nmos w=0.5u l=0.13u
xm2_0n m2_0 s1b m1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xm3_0n m3_0 s2b m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xm4_0n m4 s3b m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
xm5_0n tsel s4b m4 vss sg13_lv_nmos w=0.5u l=0.13u
cw_tsel tsel vss 30f
xbuf_ota vdd vss buf_out tsel buf_o2 vbn vbp ib vbpc vtune_preset_ota
cw_buf buf_out vss 20f
xsw_n a en buf_out vss sg13_lv_nmos w=4u l=0.13u
xsw_p a enb buf_out vdd sg13_lv_pmos w=4u l=0.13u
cw_a a vss 20f
xsh_off sh_g searchb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsh_r buf_out tsh vss rppd w=1u l=7.45u b=0
xcmp_ota vdd vss vtune tsh cmp_o2 vbn vbp ib vbpc vtune_preset_ota
xcmp_inv cmp cmp_o3 vdd vss sg13g2_inv_1
.ends vtune_preset
"""

CORE = """\
.subckt klavet_core vdd vdd_osc vss ref_in
+ a vtune
xbandgap vdd_osc vss vref bandgap
xbias vdd vss vref ib_cp ib_pst bias
xpump vdd vss ib_cp a charge_pump
xpreset vdd vss vref s0 pst_en pst_search a vtune cmp ib_pst vtune_preset
.ends klavet_core
"""

HELD = {"vref": 0.6, "pg": 0.8, "vcp": 0.66, "tsel": 0.599, "buf_out": 0.5992}


def test_settle_core_keeps_what_the_loop_nodes_see():
    text = bench.settle_core(CELLS, CORE, HELD)
    bias = text.split(".ends bias_held")[0]
    assert bias.startswith(".subckt bias_held vdd vss vref ib_cp ib_pst")
    assert [line.split()[0] for line in bias.splitlines()[1:]] == \
        ["xm_ib_cp", "xmc_ib_cp", "xm_ib_pst", "xmc_ib_pst", "vhold_pg", "vhold_vcp"]
    assert "vhold_pg pg vss 0.800000" in bias
    preset = text.split(".subckt vtune_preset_held")[1].split(".ends")[0]
    names = [line.split()[0] for line in preset.splitlines()[1:]]
    assert names == ["xbias_in", "xinv_en", "xinv_search", "xsw_n", "xsw_p", "cw_a", "xsh_off", "xsh_r",
                     "xcmp_ota", "xcmp_inv", "vhold_buf_out"]
    assert "vhold_buf_out buf_out vss 0.599200" in preset
    # a comparator that reads the mux output directly gets it held as well
    older = bench.settle_core(CELLS.replace("vtune tsh cmp_o2", "vtune tsel cmp_o2"), CORE, HELD)
    assert "vhold_tsel tsel vss 0.599000" in older
    core = text.split(".subckt settle_core")[1]
    assert "xbandgap" not in core and "vhold_vref vref vss 0.600000" in core
    assert "xbias vdd vss vref ib_cp ib_pst bias_held" in core
    assert core.rstrip().endswith(".ends settle_core")
    assert "vtune_preset_held" in core
    # the pump reaches node A through the probe that its charge is read from
    assert "xpump vdd vss ib_cp pump_out charge_pump\nvpump pump_out a 0" in core


@pytest.mark.parametrize("edit", [
    lambda cells, core: (cells.replace("xsw_n", "xswitch_n"), core),
    lambda cells, core: (cells.replace("xmc_ib_pst", "xmc_pst"), core),
    lambda cells, core: (cells.replace("xlad_00", "xladder"), core),
    lambda cells, core: (cells.replace(" buf_out", " sw_in"), core),
    lambda cells, core: (cells, core.replace("xbandgap vdd_osc vss vref bandgap\n", "")),
    lambda cells, core: (cells.replace(".subckt vtune_preset ", ".subckt preset "), core),
])
def test_settle_core_refuses_cells_it_does_not_know(edit):
    cells, core = edit(CELLS, CORE)
    with pytest.raises(bench.BenchError):
        bench.settle_core(cells, core, HELD)


def test_pump_charges_integrate_each_cycle_about_its_reference_edge():
    time = np.arange(0, 12 * PERIOD, 1e-12)
    ref = (np.arange(1, 11) + 0.25) * PERIOD
    widths = 1.5e-9 + 0.1e-9 * np.arange(10)
    current = np.full_like(time, 25e-6)
    for edge, width in zip(ref, widths):
        current[(time >= edge - width) & (time < edge)] -= 98e-6
    flat = np.full_like(time, 0.6)
    charges, inside = bench.pump_charges(time, current, flat, ref, 0.8e-12)
    assert inside.all()
    assert charges == pytest.approx(25e-6 * PERIOD - 98e-6 * widths, abs=0.15e-15)
    # the charge left on the pump's own capacitance is C times node A's change over the window
    rising = 0.6 + 2e5 * time
    charges, _ = bench.pump_charges(time, current, rising, ref, 0.8e-12)
    assert charges == pytest.approx(25e-6 * PERIOD - 98e-6 * widths + 0.8e-12 * 2e5 * PERIOD, abs=0.15e-15)
    # a cycle whose window leaves the run is not counted
    charges, inside = bench.pump_charges(time, current, flat, np.concatenate(([0.2 * PERIOD], ref)), 0.8e-12)
    assert not inside[0] and inside[1:].all() and len(charges) == 10


def test_cycle_levels_average_each_window_about_its_reference_edge():
    time = np.arange(0, 12 * PERIOD, 1e-12)
    ref = (np.arange(1, 11) + 0.25) * PERIOD
    # a ramp averages to its value at the window's centre, a square wave of one period to its mean
    ramp = 0.7 - 2e6 * time
    assert bench.cycle_levels(time, ramp, ref) == pytest.approx(0.7 - 2e6 * ref, abs=1e-9)
    square = 0.65 + 0.03 * np.sign(np.sin(2 * np.pi * time / PERIOD))
    assert bench.cycle_levels(time, square, ref) == pytest.approx(np.full(10, 0.65), abs=1e-5)
    with pytest.raises(measure.MeasurementError):
        bench.cycle_levels(time, ramp, np.array([0.2 * PERIOD]))


def test_held_values_are_read_from_the_pump_deck():
    log = "\n".join(f"hold_{name} = {value:.6e}" for name, value in HELD.items())
    assert bench.held_values(log) == pytest.approx(HELD)
    with pytest.raises(bench.BenchError):
        bench.held_values(log.replace("hold_vcp = 6.6", "hold_vcp = x6.6"))
    with pytest.raises(bench.BenchError):
        bench.held_values(log.replace("hold_pg", "held_pg"))
    with pytest.raises(bench.BenchError):
        bench.held_values(log.replace("hold_tsel = 5.99", "hold_tsel = -5.99"))


def test_charges_follow_the_capacitor_voltages():
    time = np.linspace(0, 10 * PERIOD, 10001)
    ref = (np.arange(2, 8) + 0.5) * PERIOD
    step = np.where(time > 4.5 * PERIOD, 0.01, 0.0)
    wave = {"nz": 0.6 + step, "a": 0.6 + step, "vtune": 0.6 + step}
    charge, inside = bench.cycle_charges(time, wave, ref, 0.44e-12, 2.3e-12)
    assert inside.all()
    expected = np.where(np.abs(ref - 4.5 * PERIOD) < PERIOD / 2, 0.01 * (bench.C1 + 2.3e-12 + bench.C3 + 0.44e-12), 0)
    assert charge == pytest.approx(expected, abs=1e-18)


def test_charges_ignore_the_oscillator_ripple_on_vtune():
    time = np.linspace(0, 10 * PERIOD, 200001)
    ref = (np.arange(2, 8) + 0.5) * PERIOD
    ripple = 0.02 * np.sin(2 * np.pi * 3.6e9 * time)
    wave = {"nz": np.full_like(time, 0.6), "a": np.full_like(time, 0.6), "vtune": 0.6 + ripple}
    charge, inside = bench.cycle_charges(time, wave, ref, 0.44e-12, bench.C2)
    assert inside.all()
    assert np.max(np.abs(charge)) < 0.5e-15


def test_pump_table_takes_the_bleed_off_both_sides():
    lines = []
    for code in range(1, 64):
        up, down, bleed = 2.8e-6 * code, 2.7e-6 * code, 0.7e-6 * code
        # vout sinks what the pump sources into node A
        lines += [f"up_{code} = {up + bleed:.6e}", f"dn_{code} = {bleed - down:.6e}",
                  f"idle_{code} = {bleed:.6e}"]
    up, down, bleed = bench.pump_table("\n".join(lines), [1, 33])
    assert up[33] == pytest.approx(2.8e-6 * 33)
    assert down[33] == pytest.approx(2.7e-6 * 33)
    assert bleed[33] == pytest.approx(0.7e-6 * 33)
    assert down[1] == pytest.approx(2.7e-6)
    with pytest.raises(bench.BenchError):
        bench.pump_table("\n".join(lines[:-1]), [63])
    with pytest.raises(bench.BenchError):
        bench.pump_table("\n".join(lines).replace("dn_7 = -", "dn_7 = "), [7])
    with pytest.raises(bench.BenchError):
        bench.pump_table("\n".join(lines).replace("up_33 = 1", "up_33 = x1"), [33])


def test_lock_voltage_refuses_to_extrapolate():
    frequencies, voltages = np.array([3.55e9, 3.59e9, 3.62e9]), np.array([0.45, 0.6, 0.75])
    assert bench.lock_voltage(3.59e9, frequencies, voltages) == pytest.approx(0.6)
    assert bench.lock_voltage(3.605e9, frequencies, voltages) == pytest.approx(0.675)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.63e9, frequencies, voltages)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.54e9, frequencies, voltages)


def test_charge_law_voltage_is_where_the_spread_has_taken_the_last_window():
    frequencies, voltages = np.array([3.56e9, 3.59e9, 3.62e9]), np.array([0.45, 0.6, 0.75])
    start = modulator.commanded_ratios(bench.RATIO_INT, 0, bench.SPREAD, 1)[0]
    at_start = bench.lock_voltage(bench.PRESCALE * start * bench.REF_FREQUENCY, frequencies, voltages)
    compared = bench.compared_lock_voltage(frequencies, voltages)
    # down-spread from count 1200: the last 64 of 360 cycles command about 0.07% less, 2.6 MHz
    commanded = modulator.commanded_ratios(bench.RATIO_INT, 0, bench.SPREAD, bench.SETTLE_CYCLES)
    drop = bench.PRESCALE * bench.REF_FREQUENCY * (start - np.mean(commanded[-bench.WINDOW:]))
    assert 2.0e6 < drop < 3.2e6
    assert at_start - compared == pytest.approx(drop / 200e6, rel=1e-6)


def synthetic_run(error_ppm, edges=220, lead=1.0e-9, latency=bench.MMD_LATENCY, step=None):
    """Waveforms of a loop whose oscillator follows the commanded ratio at a known error.

    The divider realises the MASH sequence with `latency`, the ratio bits change 1.2 ns
    after each divider edge, and the reference is a fixed 150 MHz clock. `step`, a function
    of the edge index, moves each divider edge by that much more.
    """
    ratios = modulator.mash_ratios(bench.RATIO_INT, 0, bench.SPREAD, edges)
    commanded = modulator.commanded_ratios(bench.RATIO_INT, 0, bench.SPREAD, edges)
    realised = bench.period_ratios(0, edges - 1, ratios, latency)
    wanted = np.asarray([commanded[max(i - latency - 2, 0)] for i in range(edges - 1)])
    periods = realised * PERIOD / (wanted * (1 + error_ppm * 1e-6))
    div = 5e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    ref = div[10] + lead + PERIOD * np.arange(edges - 20)
    if step is not None:
        div = div + step(np.arange(len(div)))

    time = np.arange(0, div[-1] + 2e-9, 5e-12)
    ramp = 20e-12

    def clock(rising):
        points_t, points_v = [0.0], [0.0]
        for edge in rising:
            points_t += [edge - ramp / 2, edge + ramp / 2, edge + 2e-9, edge + 2e-9 + ramp]
            points_v += [0.0, 1.2, 1.2, 0.0]
        return np.interp(time, points_t, points_v)

    wave = {"ref": clock(ref), "div": clock(div)}
    for k in range(5):
        level = np.zeros_like(time)
        for j, edge in enumerate(div):
            level[time >= edge + 1.2e-9] = 1.2 * ((ratios[j] >> k) & 1)
        wave[f"r{k}"] = level
    for net in ("nz", "a", "vtune"):
        wave[net] = np.full_like(time, 0.6)
    return time, wave


@pytest.mark.parametrize("error_ppm", [15.0, -15.0, 0.0])
def test_settle_figures_recover_a_known_error_from_waveforms(tmp_path, error_ppm):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2)
    time, wave = synthetic_run(error_ppm)
    figures = bench.settle_figures(corner, time, wave, load=0.44e-12, estimate=-1.0e-9, sources=("ref", "div"))
    assert figures["lock_error_signed_ppm"] == pytest.approx(error_ppm, abs=0.5)
    own = figures["static_offset_ns"]
    assert -2.5 < own < -0.5
    assert figures["initial_phase_error_ns"] == pytest.approx(-1.0 - own, abs=1e-3)
    assert (tmp_path / "phase.csv").is_file()


def test_settle_figures_catch_a_wrong_latency(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2)
    time, wave = synthetic_run(0.0, latency=bench.MMD_LATENCY - 1)
    figures = bench.settle_figures(corner, time, wave, load=0.44e-12, estimate=-1.0e-9, sources=("ref", "div"))
    assert abs(figures["lock_error_signed_ppm"]) > 20


def test_settle_figures_refuse_ratio_bits_that_differ_from_the_modulator(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2)
    time, wave = synthetic_run(0.0)
    wave["r0"] = 1.2 - wave["r0"]
    with pytest.raises(bench.BenchError):
        bench.settle_figures(corner, time, wave, load=0.44e-12, estimate=-1.0e-9, sources=("ref", "div"))


def synthetic_transistor_run(latency=bench.MMD_LATENCY, edges=16, lead=1.0e-9):
    """Waveforms of the ten-cycle run: a 3.6 GHz tank, a divider that counts it with
    `latency`, ratio bits 1.2 ns after each divider edge and a fixed reference."""
    oscillator = 1 / 3.6e9
    ratios = modulator.mash_ratios(bench.RATIO_INT, 0, bench.SPREAD, edges)
    realised = bench.period_ratios(0, edges - 1, ratios, latency)
    first = 6e-9
    div = first + oscillator * np.concatenate(([0], np.cumsum(bench.PRESCALE * realised)))
    ref = div[3] + lead + PERIOD * np.arange(10)
    time = np.arange(0, div[-1] + 1e-9, 2e-12)
    ramp = 20e-12

    def clock(rising):
        points_t, points_v = [0.0], [0.0]
        for edge in rising:
            points_t += [edge - ramp / 2, edge + ramp / 2, edge + 2e-9, edge + 2e-9 + ramp]
            points_v += [0.0, 1.2, 1.2, 0.0]
        return np.interp(time, points_t, points_v)

    # the divider edge follows its tank edge by 20 ps
    tank = 0.3 * np.sin(2 * np.pi * (time - first + 20e-12) / oscillator)
    wave = {"ref": clock(ref), "div": clock(div), "tp": 1.2 + tank / 2, "tn": 1.2 - tank / 2,
            "i_vdd": np.full_like(time, -10e-3), "i_osc": np.full_like(time, -4e-3)}
    for k in range(5):
        level = np.zeros_like(time)
        for j, edge in enumerate(div):
            level[time >= edge + 1.2e-9] = 1.2 * ((ratios[j] >> k) & 1)
        wave[f"r{k}"] = level
    for net in ("nz", "a", "vtune"):
        wave[net] = np.full_like(time, 0.6)
    return time, wave


def test_transistor_figures_count_the_divider_against_the_latency(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, vdd_osc=1.5)
    time, wave = synthetic_transistor_run()
    figures = bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.0e-9)
    assert figures["count_errors"] == 0
    assert figures["counted_periods"] == 9
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 1.5 * 4, rel=1e-6)
    assert figures["transistor_initial_phase_error_ns"] == pytest.approx(0.0, abs=1e-3)
    late = bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.3e-9)
    assert late["transistor_initial_phase_error_ns"] == pytest.approx(0.3, abs=1e-3)

    time, wave = synthetic_transistor_run(latency=bench.MMD_LATENCY - 1)
    figures = bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.0e-9)
    assert figures["count_errors"] >= 5


def test_transistor_figures_refuse_a_missing_tank(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, vdd_osc=1.5)
    time, wave = synthetic_transistor_run()
    wave["tp"] = wave["tn"].copy()
    with pytest.raises(measure.MeasurementError):
        bench.transistor_figures(corner, time, wave, 0.44e-12, -1.0e-9, -1.0e-9)


def test_vtune_load_is_read_once_from_the_log():
    assert bench.load_from_log("Note: ok\nvtune_load = 4.476498e-13\n") == pytest.approx(0.4476498e-12)
    for log in ("vtune_load = garbled\n", "no load here\n", "vtune_load = 4e-13\nvtune_load = 4e-13\n",
                "vtune_load = 4e-11\n", "vtune_load = -4e-13\n"):
        with pytest.raises(bench.BenchError):
            bench.load_from_log(log)


def test_lock_voltage_refuses_a_curve_that_does_not_rise():
    voltages = np.array([0.45, 0.6, 0.75])
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.58e9, np.array([3.55e9, 3.62e9, 3.59e9]), voltages)
    with pytest.raises(bench.BenchError):
        bench.lock_voltage(3.58e9, np.array([3.55e9, 3.59e9]), voltages)


def test_tuning_span_stays_on_the_measured_curve():
    voltages = np.array([0.4516, 0.6069, 0.7602])
    assert bench.tuning_span(np.array([0.58, 0.57, 0.59]), voltages) == (0.57, 0.59)
    with pytest.raises(bench.BenchError):
        bench.tuning_span(np.array([0.58, 0.77]), voltages)
    with pytest.raises(bench.BenchError):
        bench.tuning_span(np.array([0.44, 0.58]), voltages)


def test_ratio_bits_are_read_mid_period():
    time = np.arange(0, 30e-9, 5e-12)
    div = np.array([2e-9, 8e-9, 14e-9, 20e-9, 26e-9])
    written = [12, 9, 15, 10]
    wave = {}
    for k in range(5):
        level = np.zeros_like(time)
        for edge, value in zip(div, written):
            level[time >= edge + 1.4e-9] = 1.2 * ((value >> k) & 1)
        wave[f"r{k}"] = level
    assert list(bench.realised_ratios(time, wave, div, 0.6)) == written
    # bits that settle after mid-period are read as the previous value
    late = {net: np.interp(time - 2.0e-9, time, values, left=0.0) for net, values in wave.items()}
    assert list(bench.realised_ratios(time, late, div, 0.6)) != written


def test_band_search_counts_the_oscillator_at_the_centre_tap(monkeypatch):
    measured = []

    def frequency(corner, kit, band, tap):
        measured.append((band, tap))
        return 3.4e9 + band * 11.5e6

    monkeypatch.setattr(bench, "oscillator_frequency", frequency)
    band, counts = bench.band_search(None, None, bench.RATIO_INT)
    # the spread centre, 3.591 GHz, lies 0.6 of a band above band 16
    assert band == 17
    assert counts[17] == 2045 and counts[16] == 2038
    assert [tap for _, tap in measured] == [8] * len(measured)
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, kit, band, tap: 3.3e9 + band * 5e6)
    with pytest.raises(bench.BenchError):
        bench.band_search(None, None, bench.RATIO_INT)


def test_nodeset_lines_from_a_printed_operating_point():
    nodes = "\n".join(f"xanalog.xcore.node{k} = {0.01 * k:.6e}" for k in range(120))
    internal = "n.xbias.xm0.nsg13_lv_pmos#gp = 7.6e-01\nvdd#branch = -1.4e-03\n"
    lines = bench.nodeset_lines(nodes + "\n" + internal).splitlines()
    assert lines[0] == ".nodeset"
    assert len(lines) == 121
    assert lines[5] == "+ v(xanalog.xcore.node4)=0.04"
    assert not any("#" in line or "n.xbias" in line for line in lines)
    with pytest.raises(bench.BenchError):
        bench.nodeset_lines("error: no convergence\n" + internal)


# MODEL AGREEMENT

def test_model_blocks_pass_the_trim_code_and_the_memory_to_the_charge_law(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(folder=tmp_path, vdd=1.2, cpu_seconds={}, header=tmp_path / "header.spice",
                                   netlist=tmp_path / "cells.spice")
    asked = {}

    def memory_run(run, folder, fields, node_a_v):
        asked["memory"] = (fields["TIES"], node_a_v)
        return {"memory_conductance_s": -3e-6, "memory_time_s": 70e-9, "output_capacitance_f": 0.3e-12}

    def charge_run(run, folder, fields, vdd, period, code, node_a_v, load_f, dither, memory=(0.0, 0.0),
                   capacitance=0.0):
        asked["charge"] = (fields["TIES"], code, node_a_v, load_f, memory, capacitance)
        asked["dither"] = dither
        return "leads", "charges", "resets", "levels"

    def charge_law(leads, charges, resets, levels, dither, up, down, bleed, period):
        asked["law"] = (leads, levels, up, down, bleed)
        assert dither is asked["dither"]
        return {"slope_fraction": 0.92}

    monkeypatch.setattr(bench.blocks, "pump_memory_run", memory_run, raising=False)
    monkeypatch.setattr(bench.blocks, "dithered_charge_run", charge_run, raising=False)
    monkeypatch.setattr(bench.blocks, "dithered_charge_law", charge_law, raising=False)
    monkeypatch.setattr(bench, "filter_parts", lambda corner, kit: {"c1_f": 40e-12, "c2_f": 1.5e-12})
    law, memory, parts = bench.model_blocks(corner, tmp_path / "kit.sp", 35, 0.61, 0.71e-12, 99e-6, 98e-6, 24e-6)
    # C2 takes the pump's output capacitance beside it at node A
    assert law == {"slope_fraction": 0.92} and parts == {"c1_f": 40e-12, "c2_f": pytest.approx(1.8e-12)}
    assert memory["memory_time_s"] == 70e-9
    ties, code, node_a, load, held, capacitance = asked["charge"]
    assert (code, node_a, load, held, capacitance) == (35, 0.61, 0.71e-12, (-3e-6, 70e-9), 0.3e-12)
    assert "xtie_t0 t0 vdd_logic 0 sg13g2_tiehi" in ties and "xtie_t2 t2 vdd_logic 0 sg13g2_tielo" in ties
    assert "xtie_cp_en cp_en vdd_logic 0 sg13g2_tiehi" in ties
    idle, node_a = asked["memory"]
    assert node_a == 0.61 and "xtie_up up vdd_logic 0 sg13g2_tielo" in idle and "xtie_upb upb vdd_logic 0 sg13g2_tiehi" in idle
    assert asked["law"] == ("leads", "levels", 99e-6, 98e-6, 24e-6)
    assert len(asked["dither"]) == bench.WINDOW


def test_settling_dither_is_the_modulator_phase_of_the_last_window():
    dither = bench.settling_dither()
    own = bench.modulator_own_phase(bench.SETTLE_FIRST_EDGE, bench.SETTLE_CYCLES + 2, bench.MMD_LATENCY)
    assert len(dither) == bench.WINDOW and np.mean(dither) == pytest.approx(0, abs=1e-15)
    # a lead is the divider edge ahead of the reference, against the phase's sign
    assert dither == pytest.approx(-(own[-bench.WINDOW:] - np.mean(own[-bench.WINDOW:])), abs=1e-15)
    # the MASH moves the lead over about three prescaler periods (0.56 ns each)
    assert 0.2e-9 < np.std(dither) < 0.6e-9 and 1.0e-9 < np.ptp(dither) < 1.7e-9
    bench.check_first_edge(bench.SETTLE_FIRST_EDGE)
    with pytest.raises(bench.BenchError):
        bench.check_first_edge(bench.SETTLE_FIRST_EDGE + 1)


def test_step_parameters_keep_the_settling_run_straight_segments():
    voltages = [0.455, 0.605, 0.755]
    frequencies = [3.5535e9, 3.5853e9, 3.6162e9]
    law = {"slope_fraction": 0.99, "switching_charge_c": 30e-15, "reset_overlap_s": 0.28e-9}
    memory = {"memory_conductance_s": 2e-7, "memory_time_s": 95e-9}
    parts = {"r1_ohm": 12e3, "c1_f": 40e-12, "c2_f": 1.5e-12, "r3_ohm": 6e3, "c3_f": 0.5e-12}
    path = {"pole_hz": 30e6, "zero_hz": 60e6}
    parameters = bench.step_parameters(16, 35, voltages, frequencies, (98e-6, 97e-6, 24e-6), law,
                                       memory, parts, 0.68e-12, path)
    vco = parameters["vco"]
    assert vco["band"] == 16 and parameters["pump"]["code"] == 35
    assert parameters["pump"]["down_a"] == 97e-6 and parameters["pump"]["bleed_a"] == 24e-6
    assert parameters["pump"]["memory_conductance_s"] == 2e-7 and parameters["pump"]["memory_time_s"] == 95e-9
    assert (vco["gate_pole_hz"], vco["gate_zero_hz"]) == (30e6, 60e6)
    assert parameters["filter"]["load_f"] == 0.68e-12
    curve = model.TuningCurve(vco["tune_v"], vco["freq_hz"])
    for volts in (0.40, 0.50, 0.59, 0.62, 0.70, 0.80):
        expected = np.interp(volts, voltages, frequencies)
        if volts < voltages[0] or volts > voltages[-1]:
            side = 0 if volts < voltages[0] else -2
            slope = (frequencies[side + 1] - frequencies[side]) / (voltages[side + 1] - voltages[side])
            expected = frequencies[side] + slope * (volts - voltages[side])
        assert curve.frequency(volts) == pytest.approx(expected, rel=1e-9)
    assert model.step_text(parameters, 16, 35, 0.6).count("\nband ") == 1


@pytest.mark.parametrize("pole, zero", [(35e6, 70e6), (35e6, 20e6)])
def test_gate_network_has_the_measured_pole_and_zero(pole, zero):
    fields = bench.gate_fields({"pole_hz": pole, "zero_hz": zero})
    resistance, capacitance, mix = (float(fields[key]) for key in ("GATE_R", "GATE_C", "GATE_MIX"))
    for frequency in (1e5, 1.5e6, 20e6, 35e6, 200e6):
        s = 2j * np.pi * frequency
        network = mix + (1 - mix) / (1 + s * resistance * capacitance)
        assert network == pytest.approx((1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole)), rel=1e-6)
    swapped = bench.gate_fields({"pole_hz": zero, "zero_hz": pole})
    assert float(swapped["GATE_MIX"]) == pytest.approx(1 / mix)


@pytest.mark.parametrize("path", [{"pole_hz": 0.0, "zero_hz": 70e6}, {"pole_hz": 35e6, "zero_hz": -1.0},
                                  {"pole_hz": float("nan"), "zero_hz": 70e6}])
def test_gate_network_refuses_a_bad_path(path):
    with pytest.raises(bench.BenchError):
        bench.gate_fields(path)


def test_filter_state_averages_the_ripple():
    time = np.arange(0, 20e-9, 1e-12)
    ripple = 0.02 * np.sin(2 * np.pi * 3.6e9 * time)
    wave = {"nz": np.full_like(time, 0.63), "a": 0.69 + ripple, "vtune": 0.65 + 1e6 * (time - 10e-9) + ripple}
    c1, node_a, vtune = bench.filter_state(time, wave, 10e-9)
    assert (c1, node_a, vtune) == pytest.approx((0.63, 0.69, 0.65), abs=1e-3)
    with pytest.raises(bench.BenchError):
        bench.filter_state(time, wave, 0.2e-9)


def stepped_run():
    """A settling run whose divider edges approach the reference by 0.6 ns, ringing."""
    def step(index):
        return 0.6e-9 * (1 - np.exp(-index / 30) * np.cos(2 * np.pi * index / 120))
    return synthetic_run(0.0, edges=300, lead=1.9e-9, step=step)


def agreement_case(folder):
    corner = types.SimpleNamespace(folder=folder, vdd=1.2, cpu_seconds={})
    time, wave = stepped_run()
    cycles = bench.compared_cycles(corner, time, wave, bench.MMD_LATENCY, 0.44e-12, -1.0e-9)
    own = cycles["own_phase"][:len(cycles["difference"])]
    static = float(np.mean(cycles["difference"][-bench.WINDOW:]))
    return corner, time, wave, cycles, static, cycles["difference"] - own - static


@pytest.mark.parametrize("scale", [1.2, 0.9])
def test_agreement_of_a_model_with_a_scaled_response(tmp_path, monkeypatch, scale):
    corner, time, wave, cycles, static, response = agreement_case(tmp_path)
    asked = {}

    def phase_step(parameters, band, trim, start, phase_error, count, spread, workdir=None,
                   with_ratios=False, lead_edges=0):
        asked.update(start=start, phase_error=phase_error, count=count, lead=lead_edges, spread=spread)
        logged = model.expected_ratios(bench.RATIO_INT, 0, bench.SPREAD, lead_edges + count, bench.MMD_LATENCY)
        model_own = model.step_own_phase(logged, lead_edges, bench.RATIO_INT, bench.SPREAD, PERIOD,
                                         bench.MMD_LATENCY)[:count]
        return static + scale * response + model_own, np.asarray(logged)

    monkeypatch.setattr(bench.model, "phase_step", phase_step)
    parameters = {"vco": {"band": 16}, "pump": {"code": 35}}
    figures = bench.agreement_figures(corner, time, wave, 0.44e-12, -1.0e-9, static, parameters)
    assert figures["step_error_pct"] == pytest.approx(100 * abs(scale - 1), rel=1e-6)
    assert asked["lead"] == cycles["first"] == 10
    assert asked["phase_error"] == cycles["difference"][0]
    assert asked["count"] == len(cycles["difference"])
    assert asked["spread"] == (bench.SPREAD.start_count, bench.SPREAD.start_down)
    assert asked["start"] == pytest.approx((0.6, 0.6, 0.6))
    table = np.loadtxt(tmp_path / "model_phase.csv", delimiter=",", skiprows=1)
    assert table.shape == (len(cycles["difference"]), 5)


def test_agreement_counts_a_model_that_settles_elsewhere(tmp_path, monkeypatch):
    corner, time, wave, cycles, static, response = agreement_case(tmp_path)
    shift = 0.1e-9

    def phase_step(parameters, band, trim, start, phase_error, count, spread, workdir=None,
                   with_ratios=False, lead_edges=0):
        logged = model.expected_ratios(bench.RATIO_INT, 0, bench.SPREAD, lead_edges + count, bench.MMD_LATENCY)
        model_own = model.step_own_phase(logged, lead_edges, bench.RATIO_INT, bench.SPREAD, PERIOD,
                                         bench.MMD_LATENCY)[:count]
        return static + shift + response + model_own, np.asarray(logged)

    monkeypatch.setattr(bench.model, "phase_step", phase_step)
    parameters = {"vco": {"band": 16}, "pump": {"code": 35}}
    figures = bench.agreement_figures(corner, time, wave, 0.44e-12, -1.0e-9, static, parameters)
    expected = 100 * shift / np.sqrt(np.mean(response ** 2))
    assert figures["step_error_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["model_static_offset_ns"] - figures["transistor_static_less_modulator_ns"] == \
        pytest.approx(shift * 1e9, abs=1e-6)
