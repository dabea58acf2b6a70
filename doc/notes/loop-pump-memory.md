# The pump's slow state in the settling run

The `loop` bench fits the pump's charge of every cycle of the settling run with a fast slope, the pump's output conductance and one slow state:

    q[n] = c + s0 * d[n] + s1 * d[n-1] + k * v[n] + x[n],    x[n] = r * x[n-1] + h * q[n-1]

Here q[n] is the charge that the pump's output current carries into node A over reference cycle n (a window of one period centred on the reference edge), d[n] the PFD time difference of that cycle (divider edge less reference edge), v[n] the mean voltage of C1 over the same window, and x a state that follows the charge history with a time constant of -1/ln(r) cycles. The fast slope is s = s0 + s1. For every time constant on a logarithmic grid from 1 cycle to a third of the run, c, s0, s1, k and h are solved by least squares, and the time constant with the least residual is kept. A state that takes a share G = h / (1 - r) of the charge at DC raises the slope that a slow change of d sees from s to s / (1 - G). The bench prints that rise, G / (1 - G), as `pump_slow_state_pct`, and the row `loop_pump_slow_state` holds it at 2% or less at every corner. A best time constant at the longest one tried leaves the figure without a value, and the bench says so on its error output.

The charge is read from a 0 V probe between the pump and node A, so the pump's and the preset's own capacitance at node A do not enter it.

## Why the fit has the two extra terms

The earlier fit had only c, s0 and the state. It read 8.9% at typical and 9.6% at fast, and at slow its best time constant lay at the longest one tried, with a state that grew with that limit (-2.1% at 40 cycles, -8.7% at 121, -21% at 360) while the residual moved only from 1.104 to 1.085 fC. Two things that are not a slow state were in it.

- Each pulse leaves a tail. Averaged over cycles 100 to 360 of the fast settling run, the current after a pulse stays 0.4 to 1.5 uA away from the bleed for 4 to 5 ns, and its size follows that pulse's width. Part of it falls beyond the window's end, 3.33 ns after the reference edge, and is counted in the next cycle. The previous cycle's difference takes 2.2 to 2.7% of the fast slope and halves the residual (1.0 to 0.52 fC at typical).
- Node A falls by about 90 mV over the run (0.72 to 0.63 V at slow), and the pump's output conductance moves its charge with it. The sum of the past charges is node A's level times the filter's capacitance, so a state at the longest time constant stood in for the conductance. The level term reads -24, -34 and -16 fC a cycle per volt at typical, slow and fast. Node A's own mean cannot serve as the level, because each pulse's ripple on C2 follows that cycle's difference.

The fit is tested on charges made from a known fast slope, tail, conductance, state and time constant (`tests/test_measure.py`), including a pump whose conductance on a falling level makes the fit without the level term run to its longest time constant.

## Old and new fit on the same runs

Fits on the same settling runs at a 200 ps largest step, schematic. Typical is the whole run of `signoff sim signoff/klavet.toml loop --corner typical` with K = 21755 (trim code 38), slow and fast the earlier runs of the loop corners note with K = 20294 (codes 35 and 36).

| Fit | typical | slow | fast |
|---|---|---|---|
| state only, as the bench printed it | 8.98% at 10.9 cycles | undecided (-8.75% at the 121-cycle limit) | 9.59% at 9.9 cycles |
| fast slope over down current, state only | 0.888 | 0.874 | 0.893 |
| with the tail and the level | 4.44% at 19.8 cycles | 3.13% (signed -3.13%) at 29.1 cycles | 4.46% at 18.0 cycles |
| fast slope over down current, with both | 0.925 | 0.906 | 0.932 |
| residual, with both | 0.55 fC rms | 0.72 fC rms | 0.44 fC rms |

With both terms the fast slope comes within 0.01 of the slope of the lock charge law (0.926 at typical, 0.914 at slow, 0.935 at fast), which the held excursions of the charge deck give. At fast the settling run with a 50 ps largest step gives 4.47% at 18.9 cycles with a residual of 0.31 fC, so the state does not come from the step control. The row is still not met at any corner.

## Whole runs

`signoff sim signoff/klavet.toml loop --corner C`, schematic, K = 21755, the settling run at its 50 ps largest step (the static offset note).

| Figure | typical | slow | fast |
|---|---|---|---|
| trim code | 38 | 38 | 39 |
| `pump_slow_state_pct` (row, 2%) | 4.04% at 20.3 cycles | 2.83% (signed -2.83%) at 28.4 cycles | 4.90% at 18.0 cycles |
| fast slope over down current | 0.922 | 0.897 | 0.927 |
| previous cycle's share of the fast slope | 2.64% | 2.07% | 2.83% |
| level term | -20.6 fC/V | -38.1 fC/V | -17.3 fC/V |
| residual | 0.48 fC rms | 0.42 fC rms | 0.32 fC rms |

The row is missed at every corner. The same fit on the 200 ps settling runs of the same trim codes read 4.44% at typical and -1.80% at slow, and on the slow deck rerun at 25 ps -2.23%. At slow the step alone moves the figure across the 2% limit, while at typical and fast it stays at twice the limit.

## The probe and the fit

The `pump_bias` bench drives node A with the pump idle and holds the pump's copies of node A's mean (`out_mean` and `pbias`). The difference is the path through the mean, and it reads 0.0225 fC (typical), 0.0246 fC (slow) and 0.0226 fC (fast) for 100 mV (`signoff sim signoff/klavet.toml pump_bias --corner C`, schematic). A state of 4.5% at about 19 cycles that came through node A, with about 45 pF on the filter, would be about 10 fC a cycle for 100 mV, some 450 times that. Both are right for what they measure. The probe's path is not where the state is, and the earlier 9% overstated the state by the tail and the conductance.

The lock charge deck at fast with `vbuf`, `out_mean`, `pbias` and C1 written out agrees with the probe. During the three-cycle holds node A moves by up to 85 mV and `out_mean` lags it by up to 78 mV, but `pbias` moves by 0.29 mV at most. The charge still moves within a hold in the way that the state does. In the hold at 3.046 ns it grows from -110.75 to -111.99 fC between the second and third cycle, while node A fell by 25 mV, which through the conductance alone gives +0.4 fC, the other way. The change follows the pump's pulses and not node A, and the idle probe cannot excite it. Which node of the pump holds it has not been found. A pulse tail that reached two cycles back would look the same in a three-cycle hold (a fit with two previous differences and no level term puts 0.3 to 1% of the slope on the second), so only a longer hold can tell the two apart.
