The pump's DC figures are split over two decks, because the mismatch row runs its deck for 16 samples at each of three corners and the other figures need one run a corner.

| Deck | Figures | Rows | Runs in a sign-off |
|---|---|---|---|
| `benches/pump.sp` | mismatch, worst code and output voltage, Icp by code, bleed ratios, sum check | `pump_mismatch`, `pump_bleed` | 48 (16 samples, three corners) |
| `benches/pump_bias.sp` | replica loop gain, margin and crossover, idle power, leakage with `en` low | `pump_replica_margin` | 3 |

The `pump` deck keeps the one nested DC sweep (21 selector steps, 13 output voltages) and its arithmetic. The AC runs, the power point and the leakage sweep moved to `pump_bias`. Both decks now run with `.options itl2=50 noopiter`, for the reasons below.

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

## Newton at the selector steps

We counted Newton iterations with `rusage totiter` at the end of the control block. The decks were the ones that signoff wrote for the run, started again by hand with the same start-up file. The committed `pump` deck took 22929 iterations for the typical run without mismatch, and 13 of its 21 selector steps went through dynamic gmin stepping.

Newton does not converge from the previous point once any logic input of the pump changes. With `out` held at 0.6 V, a sweep of the selector alone sent all 21 points through gmin stepping (35230 iterations). Selecting slice 0, deselecting it and toggling `up` with no slice selected each failed on their own. A chain of kit cells driven in the same way (inverter, inverter, mux, buf_4) switched with a full step and no gmin stepping, so the cells alone are not the cause.

Two changes cut the iterations to 40% and keep the figures:

- Dynamic gmin stepping allows up to `itl2` iterations at each gmin value, so `itl2=200` mostly made every failed step dearer. The deck now runs with ngspice's 50 and with `noopiter`, which skips the plain attempt from the junction guess. At fast sample 15 the run without `noopiter` went through the same 13 gmin steppings, so that attempt only cost time.
- The selector now runs each slice up on, idle, then dn on. Which steps converge without gmin stepping depends on the order of the states. On the typical deck without mismatch, the six orders needed gmin stepping at 9 to 14 of the 21 steps, and the order up, idle, dn needed the fewest iterations. A snake order, with every other slice reversed so that the slice changes with the state held, needed 11.

| Deck | Run | Iterations | Gmin steppings | CPU s |
|---|---|---|---|---|
| committed (`itl2=200`, up, dn, idle) | typical, no mismatch | 22929 | 13 | 108.9 |
| `itl2=50 noopiter`, up, dn, idle | typical, no mismatch | 13080 | 14 | 45.2 |
| `itl2=50 noopiter`, up, idle, dn | typical, no mismatch | 9119 | 9 | 30.7 |
| committed | fast, sample 15 | 24694 | 13 | 96.3 |
| `itl2=50`, up, dn, idle | fast, sample 15 | 14302 | 13 | 66.2 |
| `itl2=50 noopiter`, up, dn, idle | fast, sample 15 | 12945 | 13 | 55.4 |
| `itl2=50 noopiter`, up, idle, dn | fast, sample 15 | 7728 | 7 | 28.4 |

The other state orders with `itl2=50 noopiter` gave 9401 iterations (idle, up, dn), 10448 (dn, up, idle), 10528 (dn, idle, up) and 13456 (idle, dn, up). In both runs the new deck prints every figure of the committed one to the printed digits, except for changes of at most 1e-6 in `mismatch_pct` (0.0678858 against 0.0678866 at typical), `sum_error_pct` and one bleed ratio. Fast sample 15 was chosen because one of its points once found no solution with `itl2=50`. It now converges with and without `noopiter`.

The `pump_bias` deck starts an operating point afresh for each of its eight analyses and now runs with the same options. On the committed cell at typical it took 11900 iterations and 52.0 CPU s against 15196 and 58.6 s, with the same loop gain (71.3832 dB), margin (54.2737 deg), crossover, power and leakage (0.0945145 against 0.0945152 nA). On the present cell, whose replica capacitor returns to `vbuf`, both decks were run with `signoff sim signoff/klavet.toml pump_bias`:

| Corner | Deck | CPU s | `replica_phase_margin_deg` | `replica_crossover_mhz` | `leak_na` |
|---|---|---|---|---|---|
| typical | committed | 54.5 | 48.001 | 5.7784 | 0.094515 |
| typical | `itl2=50 noopiter` | 27.0 | 48.001 | 5.7784 | 0.094515 |
| fast | committed | 51.8 | 44.436 | 7.4361 | 0.15258 |
| fast | `itl2=50 noopiter` | 20.2 | 44.436 | 7.4361 | 0.15257 |
| slow | `itl2=50 noopiter` | 17.6 | 54.113 | 3.7345 | 24.457 |

The margin of 44.436 deg at fast misses `pump_replica_margin` (45 deg) with either deck, so it comes from the cell and not from the options.

A point that reaches ngspice's transient fallback is not settled (the note on the replica loop), and `noopiter` once made the fallback more frequent (the charge pump note). No log of the runs below contains "Transient op" or "source stepping".

## Row runs

The runs were made with `signoff sim signoff/klavet.toml pump --corner CORNER -j 1`. The committed deck was run the same way on a copy of the tree.

| Corner | Deck | Samples | `mismatch_pct` | `bleed_ratio_min` | CPU s a run, mean | Gmin steppings a run |
|---|---|---|---|---|---|---|
| typical | committed | 1 to 3 | 0.411 to 0.704 | 0.2507 | 85.0 to 147.6, 109.0 | 17.0 |
| typical | `itl2=50 noopiter` | 16 | 0.299 to 1.299 | 0.2507 | 43.6 to 74.6, 60.6 | 16.5 |
| typical | final | 16 | 0.299 to 1.299 | 0.2507 | 22.3 to 61.0, 35.9 | 11.2 |
| slow | committed | 1 to 5 | 0.397 to 0.918 | 0.2479 | 89.2 to 125.8, 103.2 | 19.0 |
| slow | `itl2=50 noopiter` | 16 | 0.264 to 1.392 | 0.2479 | 39.4 to 65.7, 51.7 | 18.6 |
| slow | final | 16 | 0.264 to 1.392 | 0.2479 | 40.2 to 55.9, 47.5 | 18.4 |
| fast | `itl2=50 noopiter` | 16 | 0.297 to 1.646 | 0.2556 | 37.8 to 76.1, 50.8 | 13.9 |
| fast | final | 16 | 0.297 to 1.646 | 0.2556 | 20.0 to 38.3, 27.2 | 7.8 |

The final deck has `itl2=50 noopiter` and the order up, idle, dn. Its 48 runs took 29.6 CPU minutes. On the same machine the committed deck averaged 103.2 CPU s a run over slow samples 1 to 5, against 47.5 s for the final deck over all 16. The state order helps at typical and fast, while at slow nearly every selector step goes through gmin stepping in any order.

On slow samples 1 to 5 the final deck prints `mismatch_pct` within 1e-6 of the committed deck, the same `bleed_ratio_min`, worst code and worst output voltage, and `sum_error_pct` within 0.04% of its value. On typical samples 1 to 3 the deck with `itl2=50 noopiter` alone agrees with the committed deck to the printed digits in `mismatch_pct`, and the state order then moves it by up to 6.6e-5 (sample 2, 0.411164 against 0.411098) with the same worst code, output voltage and bleed. Between the two new decks, which reach the same points by different paths, `mismatch_pct` differs by up to 8e-5 at typical and 5e-5 at fast. That is below 1e-6 of the currents whose difference it takes, and we read it as the numerical noise of the sweep.

With the planted fault `pump_replica_units` on a copy of the tree, the final deck gives 11.384 to 12.316% at typical (16 samples), so `pump_mismatch` fails as before. The deck with `itl2=50 noopiter` alone gave 11.384 to 12.316% there.

The CPU times were taken at a machine load of 6 to 10 on 8 hardware threads, so they spread widely. The iteration counts above do not depend on the load.

## Attempts on the pump deck that were not kept

Each was run on the typical deck without mismatch, with `itl2=50 noopiter` and the old state order unless stated.

| Change | Result |
|---|---|
| `gminfactor=100` | 12718 iterations against 13080, same figures. Too small a gain to carry another option. |
| `itl2=1000`, no `noopiter` | 10 gmin steppings by the time it was stopped. Newton does not converge slowly at the selector steps, it does not converge at all. |
| `gminsteps=0`, so that source stepping follows a failed step | 6 source steppings, 5 of them ended in the transient fallback. |
| `gminsteps=5` (fixed gmin ladder) | the ladder failed at 5 of 6 steppings, and 3 of those ended in the transient fallback before the run was stopped. |
| `rshunt=1e11` | 14 gmin steppings, 12765 iterations, and `mismatch_pct` moved to 0.0681766 against 0.0678858 without it. |
| inner sweep of `out` from 0.9 down to 0.3 V | 18 gmin steppings by the time it was stopped. |
| one fresh `dc` sweep for each selector step, `itl2=200` | every sweep began with gmin stepping, about 1500 iterations each. |

`rshunt` of 1e9 or 1e11 Ohm on the whole circuit lets the `up` toggle with no slice selected converge at once, while 1e12 Ohm does not. We therefore tried a homotopy that keeps the measured circuit exact. A flat sweep ran the output voltage up and down in turn, and B sources put a conductance from pump nodes to ground of 1e-9, 1e-10, 1e-11 and 1e-12 S at four helper points before each selector step and exactly zero at the 13 points used. With the conductance on the 14 internal nodes of every slice, 16 gmin steppings had been needed when the run was stopped. With it on all 176 nodes of the pump, the step from slice 0 with `up` on to `dn` on still needed one gmin stepping. This points to nodes inside the devices, which a deck cannot reach. The kit's resistor models warn of internal voltages beyond `vmax` during those iterations.

## Transient deck

`pump_transient` is unchanged. Its `tran 20p` sets a 20 ps largest step, and ngspice takes nearly every step at that limit (21497 time points with 48 rejected in the run of 59 cycles below), so the run time follows the simulated time and the step. The charge per cycle moves with the step by more than the fit can bear.

| Change | CPU s | `affine_error_pct` | Largest change of a `q_lead` figure |
|---|---|---|---|
| committed deck | 624.1 | 0.4126 | |
| largest step 100 ps | 230.6 | 3.544 | 16.0 fC |
| largest step 100 ps, `trtol=1` | 488.8 | 1.019 | 2.5 fC |
| largest step 40 ps | 367.7 | 1.545 | 5.7 fC |
| one cycle a lead in place of two | 417.3 | 0.5904 | 3.6 fC |

All five are typical runs of the deck as signoff wrote it (`signoff sim signoff/klavet.toml pump_transient --corner typical`), the first from that command and the others by hand on edited copies. With one cycle a lead the charges move smoothly with the lead (up to 3.6 fC), so the measured cycle still carries the previous lead, and the second cycle stays. A run at 10 ps, which would give the numerical error of the committed deck itself, was not made.

## Budgets

The plan's verification table allows `pump` 600 CPU s a corner for its 16 samples, `pump_transient` 400 s a run (five runs), `pfd_reset` 220 s a corner with 16 samples and `pump_bias` about 40 s a corner. The CI run of 141beb6 measured `pump` at 713, 900 and 590 s and `pump_transient` at 589 to 654 s a run, at a machine load of 9 to 12. On the present cell, which has the replica's compensation on `out_mean` and the wire estimates, the same commands gave:

| Bench | Command | typical | slow | fast |
|---|---|---|---|---|
| `pump`, 16 samples and the nominal run | `signoff sim signoff/klavet.toml pump --corner C -j 1` | 308.9 (load 5 to 6) | 396.6 (load 6 to 10) | 242.3 (load 5 to 7) |
| `pump_transient`, a run | `signoff sim signoff/klavet.toml pump_transient --corner C -j 1` | 214.2 | 224.5, 223.4 and 225.4 at 0.6, 0.85 and 0.9 V | 224.1 |
| `pfd_reset`, 16 samples | `signoff sim signoff/klavet.toml pfd_reset --corner C -j 1` | | 129.7 (load 6) | 116.0 (load 6 to 8) |
| `pump_bias` | `signoff sim signoff/klavet.toml pump_bias --corner C` | 21.8 | 17.9 | 23.0 |

The `pump_transient` runs were made at a load of 6 to 11. Every figure is within its budget here.

With the bleed on `pbleed`, the mean filter on `vbuf` and the amplifier tails on `ntail`, at a load of 4 to 5, `pump` (`-j 2`) took 321, 394 and 204 CPU s at typical, slow and fast, `pump_transient` 211, 214 to 224 and 201 s a run, and `pump_bias` 18.0, 14.2 and 16.7 s. `pfd_reset` does not instance the pump and was not rerun. The deck and cell of 6441149, the state of that CI run, took 231.6 CPU s at typical on this machine at a load of 10 to 11 (`affine_error_pct` 0.3116%, as in the CI run), against 597 s in CI. The CPU seconds of one deck therefore differ by more than two times between CI and these runs at a similar load, and the budgets should be judged on the CI run itself.

## Attempts on the transient deck

Each cut was run on a copy of the committed deck with the present cell, and compared with the committed deck at the same corner and node A level.

| Change | Run | CPU s | Largest change of a fitted `q_lead` | `affine_error_pct` |
|---|---|---|---|---|
| leads 0.5 to 2.75 ns only, 40 settling cycles | typical | 168.5 against 214.2 | 0.66 fC (0.5 ns) | 0.830 against 1.027 |
| leads 0 to 2.75 ns, 30 settling cycles | typical | 154.7 | 0.15 fC | 1.002 against 1.027 |
| same | slow, 0.9 V | 156.1 against 225.4 | 1.54 fC (0.5 ns) | 0.703 against 1.280 |
| 30 settling cycles, every lead | typical | 208.6 | 0.12 fC | 1.039 against 1.027 |
| same | slow, 0.6, 0.85 and 0.9 V | 207.0, 212.4, 213.2 | 0.09, 0.11, 0.15 fC | 1.097, 1.026, 1.281 against 1.097, 1.026, 1.280 |
| same | fast | 204.6 against 224.1 | 1.04 fC (0.75 ns) | 1.704 against 1.565 |

None was kept. Dropping the leads below the fitted range changes the history of the first fitted leads, and at slow with node A at 0.9 V node A then sits 20 mV higher during the sweep (0.887 against 0.868 V least), which moves the charges by up to 1.5 fC. With 30 settling cycles every lead but one stays within 0.15 fC at every corner, while the 0.75 ns lead at fast moves by 1.04 fC. The same deck at fast with node A at 0.6001 V in place of 0.6 V moved no charge by more than 0.002 fC, so this is not the simulator's scatter. The cycle count falls by 13% with 30 settling cycles, but the CPU seconds above, read at a load of 5 to 11, fell by only 2 to 9%.

