# The pump's slow state in the settling run

The `loop` bench fits the pump's charge of every cycle of the settling run with a fast slope and one slow state:

    q[n] = c + s * d[n] + x[n],    x[n] = r * x[n-1] + h * q[n-1],    x[0] = 0

Here q[n] is the charge that the pump's output current carries into node A over reference cycle n (a window of one period centred on the reference edge), d[n] the PFD time difference of that cycle (divider edge less reference edge), s the fast slope and x a state that follows the charge history with a time constant of -1/ln(r) cycles. For every time constant on a logarithmic grid from 1 cycle to a third of the run, c, s and h are solved by least squares, and the time constant with the least residual is kept. A state that takes a share G = h / (1 - r) of the charge at DC raises the slope that a slow change of d sees from s to s / (1 - G). The bench prints that rise, G / (1 - G), as `pump_slow_state_pct`, and the row `loop_pump_slow_state` holds it at 2% or less at every corner.

The charge is read from a 0 V probe between the pump and node A. Taken from the filter's capacitor voltages it missed the charge that settles on the pump's and the preset's own capacitance at node A, and a change of 10% in C2 moved the fitted state from 9.6% to 19.1% or 4.8% (typical, run base200 of the run-time note, with the filter parts measured at the corner).

## Results at typical

Settling runs at typical, schematic, 360 cycles after closing:

| Pump | Run | Fast slope over down current | Slow state | Time constant | Residual |
|---|---|---|---|---|---|
| replica compensation returned to `vbuf` | `signoff sim signoff/klavet.toml loop --corner typical` before the settling run's start was mended (it started from the transient fallback), charge from the nominal capacitors | 0.84 | 24.9% | 58 cycles | 1.30 fC rms |
| replica compensation returned to `out_mean` | run probe200 of the run-time note, charge from the probe | 0.88 | 8.3% | 14 cycles | 0.76 fC rms |
| bleed on its own reference, mean filter on `vbuf`, amplifier tails on `ntail` | the loop corners note, charge from the probe | 0.889 | 8.9% | 11 cycles | 1.00 fC rms |

The first row agrees with the fit that found the memory (a slope of 0.85 that rises by 0.2 over about 30 cycles). With the compensation on `out_mean` the state is a third as large and five times faster, and its time constant (94 ns) lies near the pump's 100 ns mean filter. It is still four times the row's 2%, so `loop_pump_slow_state` is not met at typical. The pump's own mean-path note finds the same part: the mean filter draws (v_a - v_mean) / 100 kOhm from node A, 6.7 fC a cycle for 100 mV above 1.6 MHz.

With the present pump the fast corner gives 9.6% at 9.9 cycles. At slow the best time constant lies at the longest one that the fit tries, and the bench prints the row's figure as undecided (the loop corners note).

The fit is tested on charges made from a known fast slope, state and time constant (`tests/test_measure.py`). With 0.1 fC of white noise on each cycle it finds the state within a tenth of its size, and it reads under 0.5% for a pump with no state. With 0.3 fC it scattered by 0.5% rms over eight seeds, and with 1 fC by 1.6% (time constants up to 120 cycles).
