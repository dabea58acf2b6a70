"""The mmd_extend figures from synthetic waveforms with known periods."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mmd_extend_post.py"
TP = 1 / 1.8e9
VDD = 1.2
RAW_LEAD = 160e-12


def waveforms(folder, ratios, bits_of, stop=250e-9):
    """Write mmd_extend.txt: out rises after each period of ratios[i] prescaler periods.

    bits_of(i) reaches the bits 0.5 ns after edge i, as from the bench's register, and the
    divider uses it for the period that starts at edge i + 2.
    """
    step = 5e-12
    time = np.arange(0, stop, step)
    vin = np.sin(2 * np.pi * time / TP)
    edges = [10 * TP + 2e-12]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * TP)
    out = np.zeros_like(time)
    raw = np.zeros_like(time)
    retimed = -np.ones_like(time)
    bits = np.zeros((5, time.size))
    for i, edge in enumerate(edges):
        rise = (time >= edge) & (time < edge + 1e-9)
        out[rise] = VDD * np.clip((time[rise] - edge) / 80e-12, 0, 1)
        fall = (time >= edge + 1e-9) & (time < edge + 1e-9 + 80e-12)
        out[fall] = VDD * (1 - (time[fall] - edge - 1e-9) / 80e-12)
        raw_high = (time >= edge - RAW_LEAD) & (time < edge - RAW_LEAD + 1e-9)
        raw[raw_high] = VDD * np.clip((time[raw_high] - edge + RAW_LEAD) / 60e-12, 0, 1)
        retimed[(time >= edge - 0.3e-9) & (time < edge + 0.2e-9)] = 1
        value = bits_of(i)
        held = time >= edge + 0.5e-9
        for b in range(5):
            bits[b, held] = VDD * ((value >> b) & 1)
    table = np.column_stack([time, np.full_like(time, VDD), vin, out, *bits, retimed, raw])
    np.savetxt(folder / "mmd_extend.txt", table)
    return edges


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_counts_match_the_bits_written_two_edges_before(tmp_path):
    ratios = [12, 12, 16, 9, 31, 24, 16, 12, 20, 8, 8, 12]
    code, figures = run_with(tmp_path, ratios, lambda i: ratios[i + 2] if i + 2 < len(ratios) else 12)
    assert code == 0
    assert figures["miscounts"] == 0
    counted = [figures[f"count_{n}"] for n in range(1, 100) if f"count_{n}" in figures]
    assert counted and all(c in ratios for c in counted)
    assert abs(figures["out_high_min_ns"] - 1.0) < 0.01
    # outraw crosses vdd/2 30 ps into its 60 ps ramp, out 40 ps into its 80 ps ramp
    assert abs(figures["register_lead_ps"] - (1e12 * RAW_LEAD + 10)) < 2


def test_ratio_changes_against_the_edges_of_out(tmp_path):
    ratios = [12, 12, 9, 16, 9, 12, 8, 16, 8, 12, 12, 12]
    code, figures = run_with(tmp_path, ratios, lambda i: ratios[i + 2] if i + 2 < len(ratios) else 12)
    assert code == 0
    # bits step 0.5 ns after an edge of out, whose own crossing is 40 ps after the edge
    assert abs(figures["ratio_change_first_ns"] - 0.46) < 0.01
    assert abs(figures["ratio_change_last_ns"] - 0.46) < 0.01
    # the shortest period that follows a change is 8 prescaler periods
    assert abs(figures["ratio_change_ahead_ns"] - (8 * TP * 1e9 - 0.46)) < 0.01


def test_single_gap_periods_are_counted_apart(tmp_path):
    ratios = [12, 12, 9, 16, 9, 12, 31, 16, 12, 24, 12, 16, 9, 24, 12, 12]
    counted = list(ratios)
    counted[9] = 8                                   # the 24 after 16 12
    counted[4] = 10                                  # the 9 after 16
    code, figures = run_with(tmp_path, counted,
                             lambda i: ratios[i + 2] if i + 2 < len(ratios) else 12)
    assert code == 0
    assert figures["single_gap_miscounts"] == 1
    assert figures["miscounts"] == 1


def test_wrong_bits_are_miscounts(tmp_path):
    ratios = [12] * 14
    code, figures = run_with(tmp_path, ratios, lambda i: 13)
    assert code == 0
    counted = [n for n in range(1, 100) if f"count_{n}" in figures]
    assert figures["miscounts"] == len(counted) > 0
    assert figures["single_gap_miscounts"] == 0


def test_edges_while_disabled_are_counted_from_225_to_240_ns(tmp_path):
    ratios = [12] * 40
    edges = waveforms(tmp_path, ratios, lambda i: 12)
    code, figures = run(tmp_path)
    assert code == 0
    inside = [edge for edge in edges if 225e-9 < edge < 240e-9]
    assert len(inside) == 3
    assert figures["edges_while_disabled"] == len(inside)
    waveforms(tmp_path, [12] * 29, lambda i: 12)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["edges_while_disabled"] == 0


def test_a_run_that_ends_inside_the_disabled_window_is_refused(tmp_path):
    waveforms(tmp_path, [12] * 29, lambda i: 12, stop=235e-9)
    code, _ = run(tmp_path)
    assert code != 0


def test_a_short_file_is_refused(tmp_path):
    np.savetxt(tmp_path / "mmd_extend.txt", np.zeros((10, 11)))
    code, _ = run(tmp_path)
    assert code != 0


def test_a_file_without_outraw_is_refused(tmp_path):
    waveforms(tmp_path, [12] * 14, lambda i: 12)
    table = np.loadtxt(tmp_path / "mmd_extend.txt")
    np.savetxt(tmp_path / "mmd_extend.txt", table[:, :10])
    code, _ = run(tmp_path)
    assert code != 0


def test_a_flat_outraw_is_refused(tmp_path):
    waveforms(tmp_path, [12] * 14, lambda i: 12)
    table = np.loadtxt(tmp_path / "mmd_extend.txt")
    table[:, 10] = 0.0
    np.savetxt(tmp_path / "mmd_extend.txt", table)
    code, _ = run(tmp_path)
    assert code != 0


def run_with(folder, ratios, bits_of):
    waveforms(folder, ratios, bits_of)
    return run(folder)
