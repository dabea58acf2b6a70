The pump's DC figures are split over two decks, because the mismatch row runs its deck for 16 samples at each of three corners and the other figures need one run a corner.

| Deck | Figures | Rows | Runs in a sign-off |
|---|---|---|---|
| `benches/pump.sp` | mismatch, worst code and output voltage, Icp by code, bleed ratios, sum check | `pump_mismatch`, `pump_bleed` | 48 (16 samples, three corners) |
| `benches/pump_bias.sp` | replica loop gain, margin and crossover, idle power, leakage with `en` low | `pump_replica_margin` | 3 |

The `pump` deck keeps the one nested DC sweep (21 selector steps, 13 output voltages) and its arithmetic. The AC runs, the power point and the leakage sweep moved to `pump_bias`, and `.options itl2=200` stays in both.

## Results

CPU seconds a run as each deck prints them (`cpu_s`), schematic. The machine ran at a load of 12 to 15 on 8 hardware threads throughout, which inflates every figure here.

| Deck | Run | CPU s a run |
|---|---|---|
| `pump`, before the split | `signoff sim signoff/klavet.toml pump --corner slow` (16 samples) | 141 to 192 |
| `pump`, after the split | same command at slow, typical and fast | 84 to 132, 80 to 162, 86 to 119 |
| `pump_bias` | `signoff sim signoff/klavet.toml pump_bias --corner CORNER` at typical, slow and fast | 67, 55, 54 |

The aim of 25 CPU s a run is not met. The 48 runs of the mismatch row took 87 CPU minutes in these three commands. The 16 slow runs took 28 CPU minutes after the split and 43 before it.

## What the time goes into

Each selector step starts a new operating point, and most of them go through ngspice's dynamic gmin stepping (13 of 21 at typical, sample 3). Those operating points take most of the run, while the 13 output voltages of each step cost little. We tried the following on copies of the deck and kept none of them:

- A sweep over 7 output voltages and 18 selector steps in place of 13 and 21 took 77 CPU s against 92 s for the full sweep, side by side (typical, sample 3). The operating points, not the points of the sweep, set the time.
- One flat sweep that ran the output voltage up and down in turn, so that each point starts next to the last, ended in gmin stepping at most selector changes (slow, sample 16, 22 steppings before it was stopped).
- The same flat sweep with three intermediate points on each change of logic levels took 527 CPU s with 63 gmin steppings (typical, sample 3), with the same mismatch as the nested sweep. Partial logic levels do not help Newton either.
- `klu` took 96 against 92 CPU s for the sweep. `abstol=1e-10`, and `abstol=1e-10` with `vntol=1e-5`, took 94 and 97 against 97 s with the same 13 steppings and the same mismatch to 0.001%. Runs with `rshunt` of 1e9 and 1e11 Ohm and with `gmin=1e-10` had gone through 9 or 10 gmin steppings when they were stopped part way, so they were not followed further.
