#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    table = np.genfromtxt(source, delimiter=",", names=True)
    if table.size < 64:
        sys.exit(f"{source}: {table.size} cycles, too few to plot")
    time_us = table["time_s"] * 1e6

    figure, (phase, tune) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    phase.plot(time_us, table["edge_difference_s"] * 1e12, lw=0.6, color="0.6",
               label="divider edge less reference edge")
    phase.plot(time_us, table["less_modulator_s"] * 1e12, lw=1.0, color="C0",
               label="less the modulator's own phase")
    phase.set_ylabel("divider late by (ps)")
    phase.legend(fontsize=8, loc="upper right")
    phase.grid(alpha=0.3)
    tune.plot(time_us, table["vtune_v"] * 1e3, lw=1.0, color="C1")
    tune.set_ylabel("vtune (mV)")
    tune.set_xlabel("time after the loop closes (us)")
    tune.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py PHASE_CSV PNG")
    main(sys.argv[1], sys.argv[2])
