#!/usr/bin/env python3
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klavet import blocks, measure, model  # noqa: E402


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load_model_bench()
BenchError = model_bench.BenchError

# Pump, filter, preset and divider of the typical corner, written by make model-parameters
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.json"

EXTREMES = model_bench.EXTREMES
DIRECTIONS = (("cold", "hot"), ("hot", "cold"))
TUNE_VOLTAGES = model_bench.TUNE_VOLTAGES
SEARCH_TAP = TUNE_VOLTAGES.index(model_bench.CENTRE_TAP_VOLTAGE)
TARGETS = model.TARGETS_HZ

# BAND SEARCH OF THE LOGIC
# Counts of 2048 reference cycles at ratio 12 against the spread centre (399/400 of the
# ratio). A count is good to about one, so a probe within MARGIN counts of its target may go
# either way, and the bench follows both.
SEARCH_WINDOW = 2048
SEARCH_RATIO = 12
SPREAD_CENTRE = 399 / 400
MARGIN = 2.0
BANDS = model.BANDS

# About the largest move of a band's search-tap frequency from 27 C to either extreme
PLAN_SHIFT = 5e6

# Vectors that the tuning runs and probes read
KEPT = ".save v(tp) v(tn) v(vtune)"


# SEARCH PATHS

def search_outcomes(frequency, target, scale, margin=MARGIN):
    """Bands that the logic's search may probe and bands it may pick for one target.

    frequency(band) gives the band's frequency at the search tap, target is the spread
    centre and scale the counts per hertz. Decisions within `margin` counts of a tie take
    both ways. A search that can only fail raises.
    """
    probed, chosen = set(), set()

    def below(band):
        probed.add(band)
        offset = (frequency(band) - target) * scale
        if offset < -margin:
            return (True,)
        if offset >= margin:
            return (False,)
        return (True, False)

    def final(code):
        for low in below(code):
            if not low:
                if code > 0:
                    chosen.add(code)
                continue
            if code == BANDS - 1:
                continue
            for high_below in below(code + 1):
                if high_below:
                    chosen.add(code)
                    continue
                # nearer of the two, ties to the lower
                balance = ((frequency(code + 1) - target) - (target - frequency(code))) * scale
                if balance >= -margin:
                    chosen.add(code)
                if balance < margin:
                    chosen.add(code + 1)

    def step(band, mask):
        for low in below(band):
            kept = band if low else band & ~mask
            if mask == 1:
                final(kept)
            else:
                step(kept | (mask >> 1), mask >> 1)

    step(BANDS // 2, BANDS // 2)
    if not chosen:
        raise BenchError(f"no band reaches {target / 1e9:.4f} GHz at the search tap")
    return probed, chosen


def search_scale(reference_hz, prescale):
    return SEARCH_WINDOW / (prescale * SEARCH_RATIO * reference_hz)


def centre_targets():
    return [target * SPREAD_CENTRE for target in TARGETS]


# TUNING MEASUREMENTS

class Extreme:
    """Tuning measurements of one temperature extreme, made as the search asks for them."""

    def __init__(self, corner, kit, name, planned):
        self.corner, self.kit, self.name = corner, kit, name
        self.header = kept_header(model_bench.header_at(corner, EXTREMES[name]))
        self.planned = set(planned)
        self.curves = {}
        self.probes = {}
        self.candidates = set()
        self.drift = 0.0

    def frequency(self, band):
        """Frequency at the search tap, from the band's curve or its probe."""
        if band in self.curves:
            return self.curves[band][SEARCH_TAP]
        if band not in self.probes:
            if band in self.planned:
                return self.curve(band)[SEARCH_TAP]
            self.probes[band] = probe(self.corner, self.kit, band, self.header, self.name)
        return self.probes[band][-1]

    def curve(self, band):
        if band not in self.curves:
            frequencies, drift = model_bench.tuning_curve(self.corner, self.kit, band, self.header,
                                                          f"_{self.name}")
            if band in self.probes:
                apart = abs(self.probes[band][-1] - frequencies[SEARCH_TAP])
                if apart > 1e3:
                    raise BenchError(f"band {band} at {self.name}: the probe and the curve differ by "
                                     f"{apart:.0f} Hz at the search tap")
            self.curves[band] = list(frequencies)
            self.drift = max(self.drift, drift)
        return self.curves[band]

    def table(self):
        """Curves of all bands for the model file."""
        return curve_table({**{band: standin(levels) for band, levels in self.probes.items()},
                            **self.curves})


def kept_header(header):
    """A copy of a header that saves only the vectors a tuning run reads.

    Every wave file of a whole bench run was the same to the last digit as with every vector
    kept. One deck ran 0.5 to 3% faster.
    """
    path = header.with_name(header.stem + "_kept.spice")
    path.write_text(header.read_text().rstrip("\n") + f"\n{KEPT}\n")
    return path


def probe_schedule():
    """The tuning run's schedule up to and including the search tap's level."""
    points, windows, _ = model_bench.tuning_schedule()
    levels = SEARCH_TAP + 1
    points = points[:2 * levels - 1]
    return points, windows[:levels], windows[levels - 1][1]


def probe(corner, kit, band, header, label):
    """The first levels of a tuning run, up to the search tap, in the same deck and schedule.

    The run is the first part of the band's whole tuning run, so its reading at the search tap
    is the one the whole run would give.
    """
    points, windows, stop = probe_schedule()
    name = f"probe_{label}_{band:02d}"
    fields = dict(PRELUDE=model_bench.prelude(corner, kit, header),
                  OSCILLATOR=model_bench.oscillator_instance(),
                  BIAS=blocks.bias_lines(("ib_vco", "ib_pre")),
                  TIES=model_bench.ties(model_bench.bits("k", band, 5) | {"osc_en": 1}),
                  C3=model_bench.C3, TUNE=" ".join(f"{t:.4e} {v}" for t, v in points),
                  VTUNE=TUNE_VOLTAGES[0], KICK=model_bench.kick(corner), STEP=model_bench.TUNE_STEP,
                  STOP=f"{stop:.4e}")
    model_bench.run_deck(corner, f"probe_{label}", name, "tuning.sp", fields)
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["tp", "tn", "vtune"])
    if time[-1] < stop * 0.999:
        raise BenchError(f"{name}: the run ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    differential = wave["tp"] - wave["tn"]
    return [blocks.window_frequency(time, differential, start, end) for start, end in windows]


def standin(levels):
    """A whole curve for a band measured only up to the search tap.

    The search reads such a band at its search tap alone, so the levels above it continue the
    last measured slope. They keep the curve rising for the model file and are never read.
    """
    levels = [float(value) for value in levels]
    if len(levels) != SEARCH_TAP + 1 or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise BenchError("a probe must rise through the levels up to the search tap")
    slope = (levels[-1] - levels[-2]) / (TUNE_VOLTAGES[SEARCH_TAP] - TUNE_VOLTAGES[SEARCH_TAP - 1])
    return levels + [levels[-1] + slope * (voltage - TUNE_VOLTAGES[SEARCH_TAP])
                     for voltage in TUNE_VOLTAGES[SEARCH_TAP + 1:]]


def curve_table(measured):
    """All 32 bands, each band not measured copied from its nearest measured band and moved
    by the mean spacing at the search tap. Only the search reads those, and it never reaches
    them."""
    if len(measured) < 2:
        raise BenchError("the table needs two measured bands or more")
    known = sorted(measured)
    curves = {band: np.asarray(measured[band], dtype=float) for band in known}
    for band in known:
        curve = curves[band]
        if (curve.shape != (len(TUNE_VOLTAGES),) or not np.all(np.isfinite(curve))
                or np.any(np.diff(curve) <= 0)):
            raise BenchError(f"band {band}: a curve must hold one rising frequency a tuning voltage")
    centres = np.array([curves[band][SEARCH_TAP] for band in known])
    spacing = np.polyfit(known, centres, 1)[0]
    if spacing <= 0:
        raise BenchError("frequency does not rise with the band code")
    table = []
    for band in range(BANDS):
        nearest = min(known, key=lambda k: (abs(k - band), k))
        table.append(curves[nearest] + (band - nearest) * spacing)
    return np.array(table)


def plan(parameters, shift=PLAN_SHIFT):
    """Bands that the search may pick on the typical curves moved by up to `shift` either way.

    These are measured whole when the search first reaches them, and the others as probes.
    A band planned wrongly costs time only, because a picked band is measured whole anyway.
    """
    vco = parameters["vco"]
    if model_bench.CENTRE_TAP_VOLTAGE not in vco["tune_v"]:
        raise BenchError("the parameter set has no curve point at the search tap")
    column = list(vco["tune_v"]).index(model_bench.CENTRE_TAP_VOLTAGE)
    frequencies = np.asarray(vco["freq_hz"], dtype=float)[:, column]
    scale = search_scale(float(parameters["reference_hz"]), int(parameters["prescale"]))
    planned = set()
    for target in centre_targets():
        for move in (-shift, 0.0, shift):
            planned |= search_outcomes(lambda band: frequencies[band] + move, target, scale)[1]
    return planned


def measure_extremes(corner, kit, parameters):
    """Each extreme's probes, and the curves of the bands that its search may pick."""
    scale = search_scale(float(parameters["reference_hz"]), int(parameters["prescale"]))
    planned = plan(parameters)
    extremes = {}
    for name in EXTREMES:
        extreme = Extreme(corner, kit, name, planned)
        candidates = set()
        for target in centre_targets():
            candidates |= search_outcomes(extreme.frequency, target, scale)[1]
        for band in sorted(candidates):
            extreme.curve(band)
        extreme.candidates = candidates
        planned |= candidates
        extremes[name] = extreme
    return extremes


# MODEL RUNS

def model_parameters(base, extremes):
    """The typical set with each extreme's curves as its main curves."""
    sets = {}
    for name, extreme in extremes.items():
        parameters = json.loads(json.dumps(base))
        parameters["vco"] = {"tune_v": list(TUNE_VOLTAGES), "freq_hz": extreme.table().tolist()}
        sets[name] = parameters
    return sets


def runners(base, extremes, folder, label):
    return {name: model.Model(parameters, folder / f"model_{label}_{name}")
            for name, parameters in model_parameters(base, extremes).items()}


def searches(base, extremes, folder):
    """The band that the logic's own search picks for every target, on each extreme's curves.

    A band it picks outside the bench's own search paths means that the probes left out a band
    the search reads, so the bench stops.
    """
    cases = [(target, True) for target in TARGETS]
    picked, cpu = {}, {}
    for name, runner in runners(base, extremes, folder, "search").items():
        picked[name] = model.search_bands(runner, cases)
        cpu[f"search_{name}"] = runner.cpu
        outside = sorted(set(picked[name]) - extremes[name].candidates)
        if outside:
            raise BenchError(f"at {name} the model's search picked bands {outside}, which the "
                             f"bench's search paths do not reach")
    return picked, cpu


def trims(runner, targets, bands):
    """Trim of the logic's whole calibration for the first target of each band.

    The gain counts can differ by one with the history before them, which moves the trim by a
    code near a rounding edge, so the trim comes from a whole calibration as in lock and not
    from a gain measurement with the band overridden.
    """
    first = {}
    for target, band in zip(targets, bands):
        first.setdefault(band, target)
    lines = ["reset 4"]
    for band, target in first.items():
        lines += ["write 0 00000000", f"write {model.RATIO} {model.ratio_word(runner.ratio(target)):08x}",
                  f"write {model.CTRL} {model.CTRL_ENABLE | model.CTRL_SPREAD:08x}",
                  f"until_status {model.STATUS_CAL_DONE:x} {model.LOCK_LIMIT}", f"report band_{band}"]
    output, _ = runner.run("calibration", lines, lock=False)
    reports = model.parse_reports(output)
    return {band: calibrated_trim(reports.get(f"band_{band}"), band) for band in first}


def calibrated_trim(report, band):
    """The trim of one calibration's report, which must be done, not failed, in `band`."""
    if report is None:
        raise BenchError(f"the calibration printed no report for band {band}")
    try:
        status, found, trim = int(report["status"], 16), int(report["band"]), int(report["trim"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"unreadable report of band {band}: {error}") from None
    if status & 0x4 or not status & model.STATUS_CAL_DONE:
        raise BenchError(f"the calibration in band {band} did not finish (status {status:08x})")
    if found != band:
        raise BenchError(f"the whole calibration picked band {found} where the search alone picked {band}")
    if not 1 <= trim < model.CODES:
        raise BenchError(f"band {band}: trim {trim} outside 1 to 63")
    return trim


def drift_cases(calibration, running, bands):
    """Every target locked on one extreme's curves with the band and trim of the calibration on
    the other's. Each case gives node A over the spread and the bandwidth at its top and floor."""
    codes = trims(calibration, TARGETS, bands)
    results = []
    for target, band in zip(TARGETS, bands):
        case = model.locked_case(running, target, True, trim=codes[band], band=band)
        top = model.loop_point(running.parameters, band, codes[band], target)
        results.append({"target": target, "band": band, "trim": codes[band],
                        "node_a_min": case["node_a_min"], "node_a_max": case["node_a_max"],
                        "bandwidth_floor": case["bandwidth"], "bandwidth_top": top["bandwidth"],
                        "margin": min(case["margin"], top["margin"]),
                        "extrapolations": case["extrapolations"]})
    return results


def worst(cases):
    """Extremes of node A and bandwidth over the cases."""
    if not cases:
        raise BenchError("no drift case ran")
    bandwidths = [case[key] for case in cases for key in ("bandwidth_floor", "bandwidth_top")]
    return {"node_a_low_v": min(case["node_a_min"] for case in cases),
            "node_a_high_v": max(case["node_a_max"] for case in cases),
            "bandwidth_low_mhz": min(bandwidths) / 1e6,
            "bandwidth_high_mhz": max(bandwidths) / 1e6,
            "phase_margin_low_deg": min(case["margin"] for case in cases),
            "extrapolations": sum(case["extrapolations"] for case in cases)}


# FIGURES

def secant(curve):
    """Gain between the 0.45 and 0.75 V levels."""
    low, high = TUNE_VOLTAGES.index(0.45), TUNE_VOLTAGES.index(0.75)
    return (curve[high] - curve[low]) / (TUNE_VOLTAGES[high] - TUNE_VOLTAGES[low])


def temperature_figures(extremes):
    """Gain and search-tap frequency, hot against cold, over the bands measured at both."""
    common = sorted(set(extremes["cold"].curves) & set(extremes["hot"].curves))
    if not common:
        raise BenchError("no band has a curve at both extremes")
    ratios = [secant(extremes["hot"].curves[band]) / secant(extremes["cold"].curves[band]) for band in common]
    shifts = [extremes["hot"].curves[band][SEARCH_TAP] - extremes["cold"].curves[band][SEARCH_TAP]
              for band in common]
    return {"gain_hot_over_cold_min": min(ratios), "gain_hot_over_cold_max": max(ratios),
            "centre_shift_min_mhz": min(shifts) / 1e6, "centre_shift_max_mhz": max(shifts) / 1e6}


def main():
    corner = model_bench.Corner()
    model_bench.write_spiceinit(corner)
    kit = model_bench.write_kit_cells(corner)
    base = model.load_parameters(PARAMETERS)

    # probes and curves, then the searches
    extremes = measure_extremes(corner, kit, base)
    picked, search_cpu = searches(base, extremes, corner.folder)

    # curves of the picked bands at the other extreme
    for calibrated, run in DIRECTIONS:
        for band in sorted(set(picked[calibrated])):
            extremes[run].curve(band)

    # calibrated at one extreme, run at the other
    final = runners(base, extremes, corner.folder, "drift")
    figures, everything = {}, []
    for calibrated, run in DIRECTIONS:
        cases = drift_cases(final[calibrated], final[run], picked[calibrated])
        everything += cases
        prefix = f"{calibrated}_to_{run}"
        figures.update({f"{prefix}_{key}": value for key, value in worst(cases).items()})
        figures[f"{prefix}_band_low"] = min(picked[calibrated])
        figures[f"{prefix}_band_high"] = max(picked[calibrated])
        (corner.folder / f"{prefix}.json").write_text(json.dumps(cases, indent=1) + "\n")
    figures.update(worst(everything))
    figures.update(temperature_figures(extremes))
    figures.update(curves_measured=sum(len(e.curves) for e in extremes.values()),
                   probes_measured=sum(len(set(e.probes) - set(e.curves)) for e in extremes.values()),
                   tuning_drift_mhz_per_ns=max(e.drift for e in extremes.values()) / 1e6 * 1e-9)
    for key, value in corner.cpu_seconds.items():
        figures[f"cpu_{key}_s"] = value
    for name, runner in final.items():
        search_cpu.update({f"{name}_{run}": cpu for run, cpu in runner.run_cpu.items()})
    (corner.folder / "model_cpu.json").write_text(json.dumps(search_cpu, indent=1) + "\n")
    figures["cpu_model_s"] = sum(search_cpu.values())
    figures["cpu_s"] = model_bench.cpu_now()
    model_bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError, ImportError, KeyError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
