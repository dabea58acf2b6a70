The pump follows node A's mean through two copies of it: the mean filter (`out` through 100 kOhm into 1 pF, `out_mean`) and the replica loop, which moves `pbias` until the replica midpoint sits at `out_mean`. Any current that reaches `out` through these copies depends on the past of node A, so the pump has memory. The loop sees it between a tenth and ten times its 1.5 MHz crossover, where the model's static charge law does not.

Two parts remain with the replica's compensation on `out_mean`:

- The mean filter itself. Node A charges the 1 pF (and the amplifier's input) through 100 kOhm, a current of (v_a - v_mean) / 100 kOhm. Above about 1.6 MHz this is 10 uS, or 6.7 fC a cycle for 100 mV.
- The replica's tracking of the output conductance. When `out_mean` moves, the replica's up and down currents change by the sum of their output conductances, and the loop moves `pbias` and with it the bleed. At 0.6 V and code 55 this static correction is 0.39 to 0.47 fC a cycle for 100 mV, and it arrives late by the mean filter and the replica loop. Where a cascode leaves saturation (0.3 and 0.9 V) the correction is many times larger.

## Probe

The `pump_bias` bench holds `out` at 0.6 V, sets code 55 (the highest in use) with the pumps idle and the bleed flowing, and puts 1 V of AC on `out`. The second AC run holds `out_mean` and `pbias` with 1 F each. In that run the mean filter still draws its current from `out` into the held node, and a 0 V source beside the hold returns it. The difference of the two currents is the path through the mean, with the filter's own RC counted in full. `vbuf` is not held, because it follows node A itself and not its mean.

The row figure `mean_path_fc` is the worst magnitude from 15 Hz to 15 MHz, times 100 mV and the 6.667 ns reference period. The low end stands for DC and includes the static correction, since it reaches `out` late. The top end is a decade above the loop's crossover. The bench also prints:

| Figure | Meaning |
|---|---|
| `mean_path_dc_fc` | the path at 15 Hz, the static correction alone |
| `mean_path_low_fc`, `mean_path_high_fc` | the row figure with node A at 0.3 and 0.9 V |
| `memory_conductance_s`, `memory_time_s` | g and tau of one state, output current = g (v_a - x) with tau dx/dt = v_a - x, fitted to the path less its DC value at 1.5 MHz |

For one state the inverse of the path less its DC value is 1/g + 1/(g j omega tau), so g and tau follow from a single frequency. We fit at the crossover, where the loop's bandwidth and margin are set. The path is not one state (see the results), so tau from 1.5 MHz does not describe the tail below 300 kHz.

Two known networks run in the same AC analyses: a 1 MOhm, 100 fF mean filter whose held node feeds back 2 uS or 0.5 uS of its voltage into the driven node. Their worst values lie at opposite ends of the band (1.33333 fC at DC and 0.663878 fC at 15 MHz) and their g and tau are -3 and -1.5 uS and 100 ns. If any of the six figures is off by more than 0.1% in sum, the bench prints none of its mean path figures, so the row fails. A copy of the deck with the sign of one hold current reversed, and one with the fit moved to 4.7 kHz, printed none.

## Results

Schematic, `signoff sim signoff/klavet.toml pump_bias --corner CORNER` on the cell with the compensation on `out_mean` and the wire estimates.

| Figure | typical | slow | fast |
|---|---|---|---|
| `mean_path_fc` (row `pump_mean_path`, 0.2) | 7.15 | 7.02 | 8.31 |
| `mean_path_dc_fc` | 0.41 | 0.47 | 0.39 |
| `mean_path_low_fc` (0.3 V) | 7.85 | 11.34 | 9.01 |
| `mean_path_high_fc` (0.9 V) | 8.81 | 45.81 | 8.44 |
| `memory_conductance_s` | -12.9e-6 | -14.7e-6 | -15.9e-6 |
| `memory_time_s` | 66e-9 | 73e-9 | 45e-9 |
| `cpu_s` (load 6) | 21.8 | 17.9 | 23.0 |

The row is not met. At 0.6 V the path is the mean filter's -10 uS above 1.6 MHz plus the static correction. The fitted g is close to minus the sum of both. The simplest lines that give g and tau for another deck are those of the bench. With the pump idle at its code, `out` held by `vout` (dc at node A's level, ac 1), the hold `cmean_hold xpump.out_mean mean_hold 1e-18` with `vmean_hold mean_hold 0 0`, and `cbias_hold xpump.pbias 0 1e-18`:

```
ac dec 10 15 15meg
set free_run = $curplot
alter cmean_hold = 1
alter cbias_hold = 1
ac dec 10 15 15meg
let path = {$free_run}.i(vout) - i(vout) - i(vmean_hold)
let inverse = 1 / (path[50] - path[0])
let g = 1 / real(inverse)
let tau = -1 / (2 * pi * 1.5e6 * g * imag(inverse))
```

Point 50 of that grid is 1.5 MHz. The same lines on a 1 MOhm, 100 fF filter alone give -0.99998 uS and 100.003 ns.

On the cell with the 6 pF on `vbuf` the same path peaked at 24 fC near 4.7 MHz with the pbias part alone (code 63, typical, a hand-run copy of the deck), against 1.9 fC for that part now.

## Attempts

The first row is the bench on the cell before the wire estimates. The others were run by hand on copies of the deck that signoff wrote, with the cell edited, code 55, node A at 0.6 V, from 10 Hz to 15 MHz.

| Change | typical | slow | fast | worst replica margin |
|---|---|---|---|---|
| compensation on `out_mean` (100 kOhm, 1 pF, hold on `out_mean`) | 7.15 | 7.02 | 8.32 | 55.8 deg |
| mean filter 3.3 MOhm, no 1 pF, no hold | 0.93 | 1.12 | 1.13 | 17.9 deg (slow, 0.9 V) |
| mean filter 1 MOhm, no 1 pF, no hold | 2.28 | 2.55 | 2.77 | 20.5 deg (slow, 0.9 V) |

Without the 1 pF the compensation's current moves `out_mean` with the replica above a few kHz, and at slow with `out` at 0.9 V the replica loop crosses at 0.1 to 0.2 MHz with too little margin. At slow and 0.9 V the path was also 108 to 110 fC against 46 fC now. A buffer that drives the compensation's return from `out_mean` would keep the loop and let the filter resistor grow, but it was not built.

The static correction sets a floor under any filter. With the pbias part alone (code 63, typical, 0.6 V), the DC value was 0.63 fC. Down cascodes of 2 um in place of 1 um gave 0.56 fC, up and bleed cascodes of 1 um as well 0.46 fC, and cascode biases raised so that the current devices see 0.36 V in place of 0.20 V gave 0.47 fC. The down current device keeps an output resistance of about 4 V over its current even with that headroom, so 0.2 fC needs about twice the output resistance on both sides of every slice and the replica. A slower mean filter (10 pF) flattened the pbias part to its DC value, but the filter's own 10 uS stays, and the replica would lag the spread's ramp of node A (3.6 to 8.7 mV/us) by ten times as much, where at slow and 0.9 V each millivolt is about 0.1% of mismatch.
