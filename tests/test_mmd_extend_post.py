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


def waveforms(folder, ratios, bits_of):
    """Write mmd_extend.txt: out rises after each period of ratios[i] prescaler periods.

    bits_of(i) reaches the bits 0.5 ns after edge i, as from the bench's register, and the
    divider uses it for the period that starts at edge i + 2.
    """
    step = 5e-12
    time = np.arange(0, 250e-9, step)
    vin = np.sin(2 * np.pi * time / TP)
    edges = [10 * TP + 2e-12]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * TP)
    out = np.zeros_like(time)
    retimed = -np.ones_like(time)
    bits = np.zeros((5, time.size))
    for i, edge in enumerate(edges):
        rise = (time >= edge) & (time < edge + 1e-9)
        out[rise] = VDD * np.clip((time[rise] - edge) / 80e-12, 0, 1)
        fall = (time >= edge + 1e-9) & (time < edge + 1e-9 + 80e-12)
        out[fall] = VDD * (1 - (time[fall] - edge - 1e-9) / 80e-12)
        retimed[(time >= edge - 0.3e-9) & (time < edge + 0.2e-9)] = 1
        value = bits_of(i)
        held = time >= edge + 0.5e-9
        for b in range(5):
            bits[b, held] = VDD * ((value >> b) & 1)
    table = np.column_stack([time, np.full_like(time, VDD), vin, out, *bits, retimed])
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


def test_wrong_bits_are_miscounts(tmp_path):
    ratios = [12] * 14
    code, figures = run_with(tmp_path, ratios, lambda i: 13)
    assert code == 0
    counted = [n for n in range(1, 100) if f"count_{n}" in figures]
    assert figures["miscounts"] == len(counted) > 0


def test_a_short_file_is_refused(tmp_path):
    np.savetxt(tmp_path / "mmd_extend.txt", np.zeros((10, 10)))
    code, _ = run(tmp_path)
    assert code != 0


def run_with(folder, ratios, bits_of):
    waveforms(folder, ratios, bits_of)
    return run(folder)
