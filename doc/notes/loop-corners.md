# Loop bench by corner

The first runs of the loop bench at slow and fast failed in two ways: at slow the ten-cycle transistor run's divider miscounted (the dividers at the oscillator's own slow swing, R17 of the design review), and at fast the settling run wandered to 76 ppm (the trapezoidal rule across the pump's edges). With the dividers resized and the settling run on Gear, the CI run of 141beb6 locked at every corner.

## Results with the present cells

Each column is `signoff sim signoff/klavet.toml loop --corner CORNER`, schematic, on the pump with its bleed on its own reference, the oscillator with tap followers and the preset with its search offset, K = 21755. The charge law is measured at the lock voltage of the last 64 cycles with the lead stepped through the modulator's own phase (the static offset note), the settling run takes a 50 ps largest step, and the slow-state fit carries the previous cycle's difference and C1's level (the pump memory note). Up to two corners ran at once, at a load of 4 to 6.

| Figure | Run | typical | slow | fast |
|---|---|---|---|---|
| band, trim code | blocks | 16, 38 | 23, 38 | 7, 39 |
| gain 0.45 to 0.75 V | oscillator deck | 211.1 MHz/V | 208.4 MHz/V | 205.5 MHz/V |
| vtune load at lock | AC | 0.715 pF | 0.680 pF | 0.734 pF |
| gate pole, zero | tuning path AC | 24.9, 28.9 MHz | 20.8, 23.9 MHz | 30.5, 37.1 MHz |
| `lock_error_ppm` (signed) | settling run | 2.62 (-2.62) | 3.27 (-3.27) | 0.51 (+0.51) |
| static offset | settling run | -2.0113 ns | -2.0003 ns | -2.0206 ns |
| model's offset, miss (row `loop_static_offset`, 3 ps) | model against settling run | -2.0234 ns, 1.37 ps | -2.0034 ns, 7.76 ps | -2.0312 ns, 0.25 ps |
| `step_error_pct` (offset, response) | model against settling run | 7.58% (1.51, 7.44) | 6.76% (8.49, 6.81) | 6.76% (0.29, 6.76) |
| pump's slow state (row `loop_pump_slow_state`, 2%) | settling run | 4.04%, 20.3 cycles | 2.83%, 28.4 cycles | 4.90%, 18.0 cycles |
| fast slope over down current | settling run | 0.922 | 0.897 | 0.927 |
| `count_errors` | transistor run | 0 of 11 | 0 of 12 | 0 of 11 |
| `wrong_corrections` | transistor run | 0 of 12 | 0 of 12 | 0 of 12 |
| power | transistor run | 16.12 mW | 13.53 mW | 18.20 mW |

The static offset is the settling run's mean over the last 64 cycles. The model's offset is less its own modulator phase, and it is compared with the settling run's offset less that phase (-2.0221, -2.0112 and -2.0314 ns).

With K = 20294 (trim codes 35, 35 and 36), the charge law at a steady lead and the settling run at 200 ps, the agreement step read misses of 0.99, 7.27 and 9.49 ps and slow states of 8.92%, undecided and 9.59% with the earlier fit.

## What is not met

- `loop_static_offset` at slow, 7.76 ps. The static offset note shows that the settling run's static offset there moved by -6.1 ps from the 200 ps to the 50 ps step and by +7.3 ps from 50 to 25 ps (a miss of 0.44 ps against the same law), so the row is as fine as the numerical scatter of the decks that it compares.
- `loop_pump_slow_state` at every corner, 2.83 to 4.90%. The pump memory note shows where the state is not, and its cause in the pump is open.
