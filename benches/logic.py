#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klavet import model  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_typical.json"
BENCH_TB = ROOT / "tests" / "rtl" / "logic_bench_tb.sv"
RESET_TB = ROOT / "tests" / "rtl" / "logic_reset_tb.sv"

REF_FREQUENCY = 150e6
PRESCALE = 2
CAL_RATIO = 12
BAND_WINDOW = 2048
KVCO_WINDOW = 32768
SPREAD_CENTRE = 0.9975
TAP_LOW, TAP_CENTRE, TAP_HIGH = 4, 8, 12

# A band may lose to the nearest by two counts of its window, because each count can be off
# by one at either end of the window after synchronisation.
BAND_SLACK_COUNTS = 2
KVCO_SLACK_COUNTS = 3

LOCK_CHECKS = ["calibrated", "trim_formula", "locked", "lock_held", "phase_locked", "frequency"]
FAIL_CHECKS = ["cal_fail", "irq", "loop_open", "not_locked"]


class BenchError(Exception):
    pass


@dataclass
class Case:
    label: str
    name: str
    checks: list
    plusargs: list = field(default_factory=list)
    target_hz: float = 0.0
    spread: bool = False
    overridden: bool = False


def ratio_word(target_hz):
    return round(target_hz / (PRESCALE * REF_FREQUENCY) * (1 << 24))


def lock_cases():
    cases = []
    for target in (3.52e9, 3.60e9, 3.68e9):
        for spread in (False, True):
            label = f"lock_{target / 1e6:.0f}_{'on' if spread else 'off'}"
            checks = LOCK_CHECKS + ["spread_running" if spread else "spread_off"]
            plusargs = [f"ratio={ratio_word(target):08x}"] + (["spread"] if spread else [])
            cases.append(Case(label, "lock", checks, plusargs, target, spread))
    return cases


def failure_cases():
    return [
        # 4.5 GHz lies above every band
        Case("fail_band", "fail_band", FAIL_CHECKS, [f"ratio={15 << 24:08x}"]),
        Case("fail_floor", "fail_floor", FAIL_CHECKS + ["difference_below_floor"],
             [f"ratio={12 << 24:08x}"]),
        Case("registers", "registers",
             ["good_write_ctrl", "good_write_ratio", "unmapped_write", "unmapped_write_top",
              "unmapped_read", "status_write", "status_count_write", "ratio_above",
              "ratio_below", "fraction_too_high", "spread_on_at_16", "window_zero",
              "good_write_ratio_12", "good_write_spread_on", "fraction_too_low",
              "spread_too_deep"]),
    ]


def closed_cases(override, parameters):
    common = [f"ratio={12 << 24:08x}", "spread"]
    open_pump = [f"ratio={12 << 24:08x}", "pump_open"]
    if override is not None:
        common.append(f"override={override:08x}")
        # With the pump open the oscillator stays where the preset left it. Aiming halfway
        # between two bands makes that about half a band spacing off, so that the case does
        # not hang on how close the calibration happened to come.
        band = override & 0x1F
        taps = parameters["preset"]["taps_v"]
        curves = band_curves(parameters)
        upper = min(band + 1, len(curves) - 1)
        middle = (curves[band].frequency(taps[TAP_CENTRE]) + curves[upper].frequency(taps[TAP_CENTRE])) / 2
        open_pump = [f"ratio={ratio_word(float(middle)):08x}", "pump_open", f"override={override:08x}"]
    return [
        Case("standby", "standby",
             ["locked_first", "spread_running", "tap_nearest_vtune", "preset_holds",
              "locked_low", "divider_stopped", "oscillator_off", "modulator_kept", "pfd_held",
              "pfd_released_after_reference_edge", "pfd_clean_at_release", "spread_resumes",
              "relocked", "no_lost_lock"], common, overridden=override is not None),
        Case("search_nearest", "search_nearest",
             ["above_midpoint", "below_midpoint", "above_top_midpoint", "below_top_midpoint"],
             common, overridden=override is not None),
        Case("reference_loss", "reference_loss",
             ["locked_first", "locked_falls", "irq_rises", "divider_runs", "lost_lock_sticky",
              "irq_held"], common, overridden=override is not None),
        Case("rail_high", "rail_high", ["irq", "out_of_window", "never_locked"],
             common + ["rail_high"], overridden=override is not None),
        Case("auto_recal", "auto_recal", ["recalibrates"], common + ["rail_high"],
             overridden=override is not None),
        Case("pump_open", "pump_open", ["never_locked", "irq_or_slip"], open_pump,
             overridden=override is not None),
    ]


# BUILD AND RUN
def run(command, cwd, timeout=600):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not finish: {error}") from error
    return result


def compile_bench(workdir):
    sources = [str(s) for s in model.model_sources(with_logic=True)] + [str(BENCH_TB)]
    binary = workdir / "logic_bench.vvp"
    result = run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_bench_tb"] + sources, workdir)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the logic bench:\n{result.stderr[-3000:]}")
    return binary


def reset_test(workdir):
    """Unknown output bits of klavet_logic after reset, and the count with irq left open."""
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    counts = {}
    for undriven in (0, 1):
        binary = workdir / f"logic_reset_{undriven}.vvp"
        command = ["iverilog", "-g2012", "-o", str(binary), "-s", "logic_reset_tb",
                   f"-Plogic_reset_tb.UNDRIVEN={undriven}", str(RESET_TB)] + rtl
        result = run(command, workdir)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed on the reset test:\n{result.stderr[-3000:]}")
        result = run(["vvp", "-n", str(binary)], workdir)
        found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
        if result.returncode != 0 or len(found) != 1:
            raise BenchError(f"the reset test printed no count:\n{result.stdout[-2000:]}")
        counts[undriven] = int(found[0])
    return counts[0], counts[1]


def run_case(binary, workdir, params_file, case):
    command = ["vvp", "-n", str(binary), f"+params={params_file}", f"+case={case.name}",
               f"+label={case.label}"] + [f"+{p}" for p in case.plusargs]
    result = run(command, workdir)
    output = result.stdout + result.stderr
    (workdir / f"{case.label}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or f"CASE {case.label} DONE" not in output:
        raise BenchError(f"case {case.label} did not finish:\n{output[-2000:]}")
    return output


CHECK = re.compile(r"^CHECK (\w+)\.(\w+) (PASS|FAIL) ?(.*)$", re.M)
RESULT_CAL = re.compile(r"^RESULT (\w+) band (\d+) trim (\d+) difference (-?\d+) cal_done (\d) "
                        r"cal_fail (\d)", re.M)


def judge_case(case, output, parameters):
    """Check names with their verdicts; an expected check that did not print fails."""
    verdicts = {}
    for label, name, verdict, detail in CHECK.findall(output):
        if label == case.label:
            verdicts[name] = (verdict == "PASS", detail.strip())
    for name in case.checks:
        if name not in verdicts:
            verdicts[name] = (False, "did not run")

    try:
        model.check_assertions(output)
        verdicts["model_assertions"] = (True, "")
    except model.ModelError as error:
        verdicts["model_assertions"] = (False, str(error).splitlines()[0])

    if case.name == "lock":
        verdicts.update(judge_calibration(case, output, parameters))
    return verdicts


def band_curves(parameters):
    tune, freq = parameters["vco"]["tune_v"], parameters["vco"]["freq_hz"]
    return [model.TuningCurve(tune, freq[b]) for b in range(len(freq))]


def judge_calibration(case, output, parameters):
    """Band and count difference against the model's own tuning curves."""
    found = RESULT_CAL.search(output)
    if not found:
        return {"band_nearest": (False, "no result line"), "kvco_count": (False, "no result line")}
    band, difference = int(found.group(2)), int(found.group(4))
    taps = parameters["preset"]["taps_v"]
    curves = band_curves(parameters)

    target = case.target_hz * (SPREAD_CENTRE if case.spread else 1.0)
    distance = [abs(float(c.frequency(taps[TAP_CENTRE])) - target) for c in curves]
    count_hz = PRESCALE * CAL_RATIO * REF_FREQUENCY / BAND_WINDOW
    best = min(range(len(curves)), key=lambda b: distance[b])
    band_ok = distance[band] <= distance[best] + BAND_SLACK_COUNTS * count_hz

    gain = float(curves[band].frequency(taps[TAP_HIGH]) - curves[band].frequency(taps[TAP_LOW]))
    expected = KVCO_WINDOW * gain / (PRESCALE * CAL_RATIO * REF_FREQUENCY)
    kvco_ok = abs(difference - expected) <= KVCO_SLACK_COUNTS
    return {
        "band_nearest": (band_ok, f"band {band} at {distance[band] / 1e6:.2f} MHz from the target, "
                                  f"nearest {best} at {distance[best] / 1e6:.2f} MHz"),
        "kvco_count": (kvco_ok, f"difference {difference}, curves give {expected:.1f}"),
    }


def calibration_override(output):
    """CAL_OVERRIDE word with the band and trim that a lock case found."""
    found = RESULT_CAL.search(output)
    if not found or found.group(5) != "1":
        return None
    band, trim = int(found.group(2)), int(found.group(3))
    return (1 << 24) | (trim << 16) | (1 << 8) | band


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    arguments = parser.parse_args()

    start_cpu = children_cpu() + time.process_time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    parameters = model.load_parameters(arguments.parameters)
    params_file = workdir / "model_parameters.txt"
    params_file.write_text(model.model_text(parameters))

    unknown, unknown_open = reset_test(workdir)
    binary = compile_bench(workdir)
    jobs = int(os.environ.get("LOGIC_JOBS", "2"))

    verdicts = {"reset.counter_sees_undriven": (unknown_open > 0, f"count {unknown_open}")}
    outputs = {}
    first = lock_cases() + failure_cases()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for case, output in zip(first, pool.map(lambda c: run_case(binary, workdir, params_file, c),
                                                first)):
            outputs[case.label] = output
            for name, verdict in judge_case(case, output, parameters).items():
                verdicts[f"{case.label}.{name}"] = verdict

        # closed-loop cases start from the codes of the 3.60 GHz spread-on calibration
        override = calibration_override(outputs["lock_3600_on"])
        second = closed_cases(override, parameters)
        for case, output in zip(second, pool.map(lambda c: run_case(binary, workdir, params_file, c),
                                                 second)):
            for name, verdict in judge_case(case, output, parameters).items():
                verdicts[f"{case.label}.{name}"] = verdict

    for line in RESULT_CAL.finditer("\n".join(outputs.values())):
        print(f"calibration {line.group(1)}: band {line.group(2)}, trim {line.group(3)}, "
              f"count difference {line.group(4)}")
    failed = sorted(name for name, (ok, _) in verdicts.items() if not ok)
    print(f"checks run: {len(verdicts)}")
    print(f"failures = {len(failed)}")
    for name in failed:
        print(f"FAILED {name}: {verdicts[name][1]}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {children_cpu() + time.process_time() - start_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
