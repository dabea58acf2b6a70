# Loop bench by corner

The first runs of the loop bench at slow and fast failed in two ways: at slow the ten-cycle transistor run's divider miscounted (the dividers at the oscillator's own slow swing, R17 of the design review), and at fast the settling run wandered to 76 ppm (the trapezoidal rule across the pump's edges). With the dividers resized and the settling run on Gear, the CI run of 141beb6 locked at every corner.

## Results with the present cells

Each column is `signoff sim signoff/klavet.toml loop --corner CORNER`, schematic, one corner at a time, on the pump with its bleed on its own reference, the oscillator with tap followers and the preset with its search offset, K = 20294. The machine's load was 2 to 5 throughout. The agreement figures come from the bench's agreement step run afterwards on the same settling run, with the charge law at the lock lead (Gear, node A free, 110 cycles at the lock lead, the switching charge from the zero-charge lead) and the model with the pump's memory and the gate network. That charge-law deck needed KLU at typical, where it started from the transient fallback.

| Figure | Run | typical | slow | fast |
|---|---|---|---|---|
| band, trim code | blocks | 16, 35 | 23, 35 | 7, 36 |
| gain 0.45 to 0.75 V | oscillator deck | 211.1 MHz/V | 208.4 MHz/V | 205.5 MHz/V |
| vtune load at lock | AC | 0.715 pF | 0.680 pF | 0.734 pF |
| gate pole, zero | tuning path AC | 24.9, 28.9 MHz | 20.8, 23.9 MHz | 30.5, 37.1 MHz |
| `lock_error_ppm` (signed) | settling run | 3.75 (-3.75) | 1.34 (+1.34) | 3.94 (+3.94) |
| static offset | settling run | -2.0174 ns | -2.0015 ns | -2.0226 ns |
| model's offset, miss (row `loop_static_offset`, 3 ps) | model against settling run | -2.0272 ns, 0.99 ps | -2.0050 ns, 7.27 ps | -2.0239 ns, 9.49 ps |
| `step_error_pct` (offset, response) | model against settling run | 7.68% (1.04, 7.58) | 7.17% (7.68, 7.78) | 13.06% (10.60, 7.43) |
| pump's slow state (row `loop_pump_slow_state`, 2%) | settling run | 8.92%, 11 cycles | undecided (-8.75% at the 121-cycle limit) | 9.59%, 9.9 cycles |
| fast slope over down current | settling run | 0.889 | 0.874 | 0.893 |
| `count_errors` | transistor run | 0 of 11 | 0 of 12 | 0 of 11 |
| `wrong_corrections` | transistor run | 0 of 12 | 0 of 12 | 0 of 12 |
| power | transistor run | 16.10 mW | 13.51 mW | 18.17 mW |

## What is not met

- `loop_static_offset`: the model settles 7.3 ps from the settling run at slow and 9.5 ps at fast. At typical it is within 1 ps.
- The bench as run used the earlier charge deck (trapezoidal, node A held, two cycles a lead). At typical that deck started from the transient fallback and the bench stopped there. At slow and fast it gave 18.10% (offset 21.34, response 8.16) and 16.07% (offset 15.33, response 4.38), with misses of 20.2 and 13.7 ps.
- `loop_pump_slow_state`: the pump's charge follows its own history with 8.9% of its fast slope and a time constant of 11 cycles at typical, which lies near the pump's 100 ns mean filter. At slow the best time constant lies at the longest one the fit tries (a third of the run), and the state grows with that limit (-2.1% at 40 cycles, -8.7% at 121, -21% at 360) while the residual moves only from 1.104 to 1.085 fC. The run cannot tell that state from a drift, so the bench prints the row's figure as undecided.
