import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))

# Straight-line curves of logic_tb: band b at 0.60 V is 3.40 GHz + b * 10 MHz, 200 MHz/V
F0, STEP, KVCO = 3.40e9, 10e6, 200e6
REFERENCE = 150e6
CYCLE_US = 1 / REFERENCE * 1e6
OVERRIDE_20_36 = (1 << 24) | (36 << 16) | (1 << 8) | 20


def build(tmp_path, top, source, parameters=()):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    subprocess.run(command + [str(ROOT / "tests" / "rtl" / source)] + RTL, check=True)
    return binary


@pytest.fixture(scope="module")
def logic_tb(tmp_path_factory):
    return build(tmp_path_factory.mktemp("logic"), "logic_tb", "logic_tb.sv")


def simulate(binary, case, writes, **plusargs):
    command = ["vvp", "-n", str(binary), f"+case={case}"]
    command += [f"+w{address}={value:08x}" for address, value in writes.items()]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    return subprocess.run(command, check=True, capture_output=True, text=True).stdout


def statuses(output):
    lines = re.findall(r"^STATUS (.*) at ([\d.]+) us$", output, re.M)
    assert lines, output[-2000:]
    return [dict({k: int(v) for k, v in zip(fields.split()[::2], fields.split()[1::2])}, time=float(t))
            for fields, t in lines]


def events(output, name):
    return [float(t) for t in re.findall(rf"^EVENT {name} at ([\d.]+) us$", output, re.M)]


def ratio_word(target_hz):
    return round(target_hz / 300e6 * (1 << 24))


def count(frequency, window):
    return window * frequency / (24 * REFERENCE)


# RESET
def test_reset_leaves_no_output_unknown(tmp_path):
    binary = build(tmp_path, "logic_reset_tb", "logic_reset_tb.sv")
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    assert re.findall(r"^unknown_outputs = (\d+)$", output, re.M) == ["0"]


def test_reset_count_sees_an_undriven_output(tmp_path):
    binary = build(tmp_path, "logic_reset_tb", "logic_reset_tb.sv", [("UNDRIVEN", 1)])
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    assert re.findall(r"^unknown_outputs = (\d+)$", output, re.M) == ["2"]


# CALIBRATION
@pytest.mark.parametrize("target, spread, band", [
    (3.603e9, False, 20),      # 3 MHz above band 20, 7 MHz below band 21
    (3.608e9, False, 21),      # the band above wins
    (3.609e9, True, 20),       # the spread centre is 3.600 GHz
])
def test_band_search_picks_the_nearest_band_and_trims(logic_tb, target, spread, band):
    output = simulate(logic_tb, "calibrate", {0: 0x5 if spread else 0x1, 1: ratio_word(target)})
    status = statuses(output)[-1]
    assert status["cal_done"] == 1 and status["cal_fail"] == 0
    assert status["band"] == band
    expected = count(KVCO * 0.30, 32768)
    assert abs(status["difference"] - expected) <= 2
    assert status["trim"] == round(21755 / status["difference"])


def test_recalibration_takes_a_ratio_written_after_it(logic_tb):
    # recal from a loop locked at 3.60 GHz, then the ratio for 3.66 GHz (spread centre 3.651 GHz)
    output = simulate(logic_tb, "chain", {0: 0x5, 1: 12 << 24}, ratio2=f"{ratio_word(3.66e9):08x}",
                      ctrl2="0000000d")
    first, second = statuses(output)
    assert first["band"] == 19 and second["band"] == 25 and second["cal_done"] == 1


def test_trim_uses_the_constant_and_clamps_at_63(logic_tb):
    # an 8192-cycle window gives a difference near 137, so K = 5000 gives 37 and the default 145
    windows = (8192 << 16) | 1024
    output = simulate(logic_tb, "calibrate", {0: 0x1, 1: ratio_word(3.603e9), 3: 5000, 4: windows})
    status = statuses(output)[-1]
    assert abs(status["difference"] - count(KVCO * 0.30, 8192)) <= 2
    assert status["trim"] == round(5000 / status["difference"]) == 37
    output = simulate(logic_tb, "calibrate", {0: 0x1, 1: ratio_word(3.603e9), 4: windows})
    assert statuses(output)[-1]["trim"] == 63


@pytest.mark.parametrize("writes", [
    {0: 0x1, 1: 15 << 24},                       # 4.5 GHz, above every band
    {0: 0x1, 1: 9 << 24},                        # 2.7 GHz, below every band
    {0: 0x1, 1: 12 << 24, 5: (750 << 16) | 1000},  # difference 546 under a floor of 1000
])
def test_calibration_that_cannot_succeed_leaves_the_loop_open(logic_tb, writes):
    output = simulate(logic_tb, "calibrate", writes)
    status = statuses(output)[-1]
    assert status["cal_fail"] == 1 and status["cal_done"] == 0 and status["irq"] == 1
    assert events(output, "closed") == []



# NEAREST BAND
# Band 20 counts 3 below the 2048-count target in sequencer_band_tb, and the recount of band
# 21 is set per case.
@pytest.fixture(scope="module")
def sequencer_band_tb(tmp_path_factory):
    return build(tmp_path_factory.mktemp("sequencer"), "sequencer_band_tb", "sequencer_band_tb.sv")


def band_search(binary, **plusargs):
    command = ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()]
    output = subprocess.run(command, check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^SEARCH band (\d+) windows (\d+) cal_fail (\d+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return tuple(int(v) for v in found[0])


@pytest.mark.parametrize("upper, band", [
    (2047, 21),    # below the target and nearer
    (2044, 20),    # below the target and farther
    (2050, 21),    # above and nearer
    (2052, 20),    # above and farther
    (2048, 21),    # on the target
    (2045, 20),    # as far below as band 20, the tie keeps the lower band
    (2051, 20),    # as far above
])
def test_band_search_keeps_the_nearer_of_the_last_two(sequencer_band_tb, upper, band):
    assert band_search(sequencer_band_tb, upper=upper) == (band, 7, 0)


def test_band_search_ends_when_the_recount_reaches_the_target(sequencer_band_tb):
    assert band_search(sequencer_band_tb, low_recount=2048, upper=2047) == (20, 6, 0)


# LOCK DETECTION
def test_lock_after_4096_quiet_cycles(logic_tb):
    output = simulate(logic_tb, "lock", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36}, hold_us=40)
    closed, locked = events(output, "closed")[0], events(output, "locked 1")[0]
    assert locked - closed == pytest.approx((4096 + 16) * CYCLE_US, abs=3 * CYCLE_US)
    assert statuses(output)[-1]["irq"] == 0


def test_fast_drift_never_locks(logic_tb):
    # 1000 ppm drifts two cycles in 2000, well inside the lock count
    output = simulate(logic_tb, "lock", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36},
                      offset_ppm=1000, hold_us=60)
    assert events(output, "locked 1") == []
    status = statuses(output)[-1]
    assert status["lost_lock"] == 1 and status["irq"] == 1


def test_slow_drift_locks_then_slips(logic_tb):
    # 100 ppm locks first and slips after 20000 cycles (133 us)
    output = simulate(logic_tb, "lock", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36},
                      offset_ppm=100, hold_us=160)
    closed = events(output, "closed")[0]
    assert len(events(output, "locked 1")) >= 1
    lost = events(output, "locked 0")
    assert lost and 100 < lost[0] - closed < 150
    assert statuses(output)[-1]["lost_lock"] == 1


@pytest.mark.parametrize("volts", [0.95, 0.25])
def test_tuning_outside_the_window(logic_tb, volts):
    output = simulate(logic_tb, "lock", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36},
                      closed_v=volts, hold_us=10)
    status = statuses(output)[-1]
    assert status["out_of_window"] == 1 and status["irq"] == 1 and status["locked"] == 0


def test_reference_loss(logic_tb):
    output = simulate(logic_tb, "reference_loss", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36})
    assert "STOPPED locked 0 irq 1" in output
    assert statuses(output)[-1]["lost_lock"] == 1


def test_clear_and_recalibrate(logic_tb):
    output = simulate(logic_tb, "recover", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36})
    lost, cleared, relocked = statuses(output)
    assert lost["lost_lock"] == 1 and lost["irq"] == 1 and lost["locked"] == 1
    assert cleared["lost_lock"] == 0 and cleared["irq"] == 0
    assert "RESTARTED state 2" in output
    assert relocked["locked"] == 1 and relocked["cal_done"] == 1


# STANDBY
# Taps lie at 0.30 V + k * 37.5 mV, midpoints 18.75 mV above each.
@pytest.mark.parametrize("volts, tap", [
    (0.62, 9), (0.80, 13), (0.44, 4),
    (0.5822, 8), (0.5803, 7),      # either side of the 0.58125 V midpoint
    (0.885, 16), (0.880, 15),      # the fifth comparison, at tap 16
    (0.320, 1), (0.310, 0),
])
def test_standby_parks_on_the_nearest_tap(logic_tb, volts, tap):
    output = simulate(logic_tb, "standby", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36}, closed_v=volts)
    parked = re.search(r"^PARKED tap (\d+) preset_en (\d) pump_en (\d) pfd_hold (\d) osc_en (\d) "
                       r"div_en (\d)$", output, re.M)
    assert parked and [int(v) for v in parked.groups()] == [tap, 1, 0, 1, 0, 0]
    releases = re.findall(r"^EVENT pfd_release at ([\d.]+) ns div_en 1$", output, re.M)
    reference = re.search(r"^RELEASED last reference edge ([\d.]+) ns$", output, re.M)
    assert float(releases[-1]) == float(reference.group(1))
    status = statuses(output)[-1]
    assert status["locked"] == 1 and status["lost_lock"] == 0


def test_search_offset_only_while_searching(logic_tb):
    output = simulate(logic_tb, "standby", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36}, closed_v=0.62)
    changes = re.findall(r"^SEARCH (\d) preset_en (\d) state (\d+)$", output, re.M)
    assert changes == [("1", "0", "9"), ("0", "1", "10")]
    output = simulate(logic_tb, "lock", {0: 0x1, 1: 12 << 24, 6: OVERRIDE_20_36}, closed_v=0.95, hold_us=10)
    assert "SEARCH" not in output


# REGISTERS
def test_register_map_and_reset_values(logic_tb):
    output = simulate(logic_tb, "registers", {})
    reads = {int(a): (int(v, 16), int(e)) for a, v, e in
             re.findall(r"^READ (\d+) ([0-9a-f]+) error (\d)$", output, re.M)}
    assert len(reads) == 64
    mapped = {0: 0x5, 1: 12 << 24, 2: (2400 << 16) | 419, 3: 21755, 4: (32768 << 16) | 2048,
              5: (750 << 16) | 64, 6: (32 << 16) | 16}
    for address, value in mapped.items():
        assert reads[address] == (value, 0), address
    assert reads[8][1] == 0 and reads[9][1] == 0
    assert all(reads[a][1] == 1 for a in range(64) if a not in mapped and a not in (8, 9))
