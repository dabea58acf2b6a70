The `lock_typical` row (10 ppm over the last 64 reference cycles of the settling run) took three designs of the pump. Each run below is `signoff sim signoff/klavet.toml loop --corner typical`, schematic.

| Pump | Lock error | Static offset | What limited it |
|---|---|---|---|
| current steering, no bleed | 14.0 ppm | not recorded | the charge was not affine in the phase error near zero |
| quarter-size bleed, mended bias lines and replica loop, trim from counts | 30.5 ppm | -2.02 ns | each enable of the pump kicked the bias lines |
| the same, with `en` steering only | 9.29 ppm, met | -2.05 ns | |

## Failures and fixes

- Current steering without a bleed: after about 0.8 us vtune kept oscillating by about 20 mV at about 2.7 MHz, and the phase less the modulator's own phase wiggled by 20 to 30 ps at the same rate; the 64-cycle estimate swung between about -40 and +40 ppm from one window to the next. The behavioural loop with an ideal pump settled within 3 ppm in the same number of cycles. `pump_transient` of that time gave +9.7 fC in phase, +45.9 fC for the divider 0.5 ns late and -23.7 fC for 0.5 ns early. Near zero lead both pulses are short, and each short pulse gets less than its share of charge, so the gain depended on the sign and size of the error while the MASH moves the error by several hundred ps each cycle. The bleed (the pump's bleed note) moves lock to a lead of about 2 ns, where only the down pulse varies and the charge is affine within 0.34% (typical) over the leads that the MASH sweeps.
- With the bleed the lock error first rose to 30.5 ppm. The charge of each cycle against its PFD difference showed a residual of -65 fC in the first cycle after the pump was enabled, decaying over about 90 cycles: enabling the slices drew their gate charge from `ib` and `pbias` (the pump's enable note). With `en` steering only, the residual is gone after about three cycles and the run gives 9.29 ppm, with 4 of 349 judged cycles whose charge does not oppose the departure from the static offset.
- The earlier pump that switched its current devices at their sources locked with a static offset of about 1 ns and an estimate of -122 ppm, because its up charge was far too small.

## Open problem

9.29 ppm leaves little margin under the 10 ppm row. The estimate over a 64-cycle window still moves with the MASH's residual phase; it has not been run over other windows or start phases. The same deck with a 1 ns maximum step instead of 200 ps reads -20.40 ppm (the run time note), so the figure is not settled numerically either.

## The wander with the replica-biased oscillator

With the new oscillator the typical settling run read 40.4 ppm (CI run of c5ae75d). We reran that corner's settling deck alone, one change at a time, and fitted each cycle's charge into the filter (C1, C2 and C3 with the vtune load, sampled 2 ns after each reference edge) against the PFD time difference of that cycle.

| Settling deck, typical | Lock error | Windows starting at cycles 100 to 292 | Charge residual | CPU |
|---|---|---|---|---|
| trapezoidal, 200 ps maximum step (CI) | -40.4 ppm | -52.2 to +66.6 ppm | 2.23 fC rms | 1613 s |
| trapezoidal, 50 ps | -12.6 ppm | -35.7 to +70.3 ppm | 1.55 fC rms, lag-1 correlation 0.73 | 2239 s |
| Gear, 200 ps | -0.8 ppm | -27.8 to +54.7 ppm, within 5 ppm from cycle 212 | 1.52 fC rms | 2452 s |
| Gear, 500 ps | -3.3 ppm | -30.8 to +57.0 ppm | | 2298 s |
| trapezoidal, 200 ps, replica capacitor to `vbuf` | -13.5 ppm | -98.8 to +22.6 ppm | 2.04 fC rms, no correlation | 1805 s |
| Gear, 200 ps, replica capacitor to `vbuf` | +4.3 ppm | -85.6 at first, falling steadily, within 7 ppm from cycle 164 | | 2461 s |

The charge law itself is affine (83.0 uA a ns and 166.5 fC at zero, no trend with the lead), so the estimate was moved by two things that the fit leaves over.

- Cause 1: the trapezoidal rule rings across the pump's switching edges, which left a charge error of about 2 fC in each cycle. A cycle model of the loop with a white charge error of 2.2 fC a cycle reads 22 ppm rms over 64-cycle windows, so this alone explains most of the wander. Tighter `chgtol` or `reltol` made the deck three to six times slower, and those runs were stopped.
- Cause 2: the residual of the 50 ps run was mostly slow, -3.9 fC a cycle after closing and decaying over about 100 cycles. The replica's 6 pF compensation capacitor was returned to vss, so each movement of node A's mean drew its charge through the replica node, and the replica loop moved `pbias` and with it the bleed, a quarter-size copy of the up path. This is the memory of review finding R15 in a new place.
- Fix: the settling deck runs with Gear (it holds no transistor oscillator for Gear to damp), and the capacitor returns to `vbuf`, which follows `out`, so a slow movement of node A moves both of its plates. At DC nothing changes, because the capacitor carries no current there.

Gear alone still left a wander of tens of ppm at slow (-12.0 ppm, windows from -47.2 to +120.7) and fast (+2.1 ppm, windows from -34.3 to +38.0), with the old pump. The model's phase step agreed with the typical run to 32.1% with the trapezoidal deck, 23.9% with Gear and 17.8% with both changes (the `loop` bench's agreement step run on each settling run).

With both changes the CI run of commit 141beb6 reads 0.35, 0.64 and 2.67 ppm at typical, slow and fast (settling runs, schematic), with no wrong correction and no count error in the ten-cycle transistor runs.
