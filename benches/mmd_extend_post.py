"""Figures of the mmd_extend bench from the waveforms that its deck writes.

The deck writes mmd_extend.txt (wrdata, one time column, then the supply, the prescaler
output difference, out, the five ratio bits, the retimed clock difference and outraw) into
$SIGNOFF_DIR.
This script prints, as "name = number":

- edges: rising crossings of out through vdd/2;
- count_N and ratio_N: for each period that starts after 15 ns and ends before the enable
  falls (207.2 ns), the prescaler periods counted and the ratio that the bits held at the
  rising edge of out before it (the divider's latency of one period);
- miscounts: periods whose count differs from that ratio, except single-gap periods;
- single_gap_miscounts: the same over single-gap periods, 4-cell periods (16 or more) that
  follow a single 3-cell period after another 4-cell one, which the modulator never gives
  over the plan's range of means;
- rise_10_90_ps: mean 10-90% rise of out, taken at the first sample past each level;
- delay_in_to_out_ns: mean delay from the prescaler edge that the retimed clock took after
  20 ns to the next rising edge of out;
- out_high_min_ns: shortest time out stays above vdd/2, from its crossing to the first sample
  below;
- edges_while_disabled: rising edges of out from 225 to 240 ns, while en is low; a run that
  ends before 240 ns fails;
- register_lead_ps: mean time from a rising edge of outraw, which clocks the ratio register,
  to the rising edge of out that follows it;
- ratio_change_first_ns and ratio_change_last_ns: earliest and latest crossing of vdd/2 by
  any ratio bit after the rising edge of out before it, and ratio_change_ahead_ns: the least
  time from such a crossing to the next rising edge of out.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klavet.measure import crossings  # noqa: E402

PRESCALER_PERIOD = 1 / 1.8e9
FIRST_COUNTED = 15e-9
ENABLE_FALLS = 207.2e-9
DELAY_FROM = 20e-9
DISABLED = (225e-9, 240e-9)


def rising_index(value, level):
    """Indices k of the samples at which value first reaches level from below."""
    return np.nonzero((value[:-1] < level) & (value[1:] >= level))[0] + 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "mmd_extend.txt", ndmin=2)
    if table.shape[1] != 11 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        print(f"mmd_extend_post: unexpected table of shape {table.shape}", file=sys.stderr)
        sys.exit(1)
    time, vdd, vin, out, r0, r1, r2, r3, r4, retimed, raw = table.T
    if time[-1] < DISABLED[1]:
        print(f"mmd_extend_post: the run ends at {time[-1] * 1e9:.1f} ns, before the disabled window closes",
              file=sys.stderr)
        sys.exit(1)
    supply = vdd.mean()
    half = supply / 2

    # rising edges of out, and the ratio bits at the first sample past each
    edges = crossings(time, out, half)
    edge_index = rising_index(out, half)
    bits = np.stack([r0, r1, r2, r3, r4])[:, edge_index] > half
    ratios = (bits * (2 ** np.arange(5))[:, None]).sum(axis=0)
    print(f"edges = {len(edges)}")

    # counts of every whole period inside the window against the bits before it
    miscounts = 0
    single_gap_miscounts = 0
    number = 0
    for j in range(2, len(edges) - 1):
        if edges[j] > FIRST_COUNTED and edges[j + 1] < ENABLE_FALLS:
            count = int(np.floor((edges[j + 1] - edges[j]) / PRESCALER_PERIOD + 0.5))
            wanted = int(ratios[j - 1])
            number += 1
            print(f"count_{number} = {count}")
            print(f"ratio_{number} = {wanted}")
            single_gap = j >= 3 and wanted >= 16 and ratios[j - 2] < 16 and ratios[j - 3] >= 16
            if single_gap:
                single_gap_miscounts += count != wanted
            else:
                miscounts += count != wanted
    print(f"miscounts = {miscounts}")
    print(f"single_gap_miscounts = {single_gap_miscounts}")

    # 10-90% rise, each 90% sample paired with the latest 10% sample at or before it
    low = rising_index(out, 0.1 * supply)
    high = rising_index(out, 0.9 * supply)
    latest = np.searchsorted(low, high, side="right") - 1
    paired = latest >= 0
    rise = time[high[paired]] - time[low[latest[paired]]]

    # prescaler edge that the retimed clock took, to the next edge of out
    inputs = crossings(time, vin, 0.0)
    input_index = rising_index(vin, 0.0)
    retimed_index = rising_index(retimed, 0.0)
    events = sorted([(k, 0, t) for k, t in zip(input_index, inputs)]
                    + [(k, 1, None) for k in retimed_index if time[k] > DELAY_FROM]
                    + [(k, 2, t) for k, t in zip(edge_index, edges)])
    delays, last_input, taken = [], 0.0, None
    for _, kind, moment in events:
        if kind == 0:
            last_input = moment
        elif kind == 1:
            taken = last_input
        elif taken is not None:
            delays.append(moment - taken)
            taken = None

    # shortest high time of out
    falls = np.nonzero((out[:-1] - half >= 0) & (out[1:] - half < 0))[0] + 1
    before = np.searchsorted(edges, time[falls], side="right") - 1
    high_times = time[falls[before >= 0]] - edges[before[before >= 0]]

    # register clock ahead of out, each outraw edge paired with the next edge of out
    raw_edges = crossings(time, raw, half)
    following = np.searchsorted(edges, raw_edges, side="left")
    paired = following < len(edges)
    leads = edges[following[paired]] - raw_edges[paired]
    leads = leads[leads < 1e-9]

    # ratio bit changes against the edges of out around them
    changes = np.concatenate([np.concatenate([crossings(time, bit, half),
                                              crossings(time, bit, half, rising=False)])
                              for bit in (r0, r1, r2, r3, r4)])
    previous = np.searchsorted(edges, changes, side="right") - 1
    inside = (previous >= 0) & (previous + 1 < len(edges))
    since = changes[inside] - edges[previous[inside]]
    ahead = edges[previous[inside] + 1] - changes[inside]

    disabled = int(np.count_nonzero((edges > DISABLED[0]) & (edges < DISABLED[1])))
    if not (len(rise) and len(delays) and len(high_times) and len(leads) and len(since)):
        print("mmd_extend_post: no rise, delay, high time, register lead or ratio change was found",
              file=sys.stderr)
        sys.exit(1)
    print(f"rise_10_90_ps = {1e12 * rise.mean():.6g}")
    print(f"delay_in_to_out_ns = {1e9 * np.mean(delays):.6g}")
    print(f"out_high_min_ns = {1e9 * high_times.min():.6g}")
    print(f"edges_while_disabled = {disabled}")
    print(f"register_lead_ps = {1e12 * leads.mean():.6g}")
    print(f"ratio_change_first_ns = {1e9 * since.min():.6g}")
    print(f"ratio_change_last_ns = {1e9 * since.max():.6g}")
    print(f"ratio_change_ahead_ns = {1e9 * ahead.min():.6g}")


if __name__ == "__main__":
    main()
