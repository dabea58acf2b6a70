# Model against transistors on the phase step

The `loop` bench repeats the settling run's phase step in the loop model and prints `step_error_pct`, the rms difference of the two trajectories (each less its own modulator phase and less the settling run's static offset) over the rms of the transistor response. The specification asks for 20% or less. At typical the bench reads 32.1% (settling run on the schematic, `signoff sim signoff/klavet.toml loop --corner typical`), so the row is not met. The bench has not been run whole at slow and fast. Its agreement step alone, run on the slow and fast settling runs of the CI run of c5ae75d with charge and filter runs of its own at those corners, gives the following.

| Corner | `step_error_pct` | Static offset, model less transistor | Peak beyond the offset, transistor and model | Run |
|---|---|---|---|---|
| typical | 32.1% | +25.5 ps | 0.187 and 0.078 ns | whole `loop` bench |
| slow | 28.5% | +10.8 ps | 0.198 and 0.088 ns | agreement step on the CI settling run |
| fast | 30.0% | -5.1 ps | 0.184 and 0.119 ns | agreement step on the CI settling run |

## What the comparison needed

A first model run with the model bench's whole parameter set, started with node A alone at the lock voltage, read 102% against the settling run of the CI run of c5ae75d at typical. Three things in the set-up caused most of it.

- The model bench's tuning curve of band 16 lies 4.2 to 11.0 MHz below the three taps that the `loop` bench measures and feeds to the settling run's behavioural oscillator (7.4 MHz at the middle tap, about 14 ps of drift a cycle). The bench now builds a one-band set of its own from its taps, its pump currents at the trim code, a charge-law run at the trim code and lock voltage, a filter run and its vtune load.
- In the settling deck the pump is enabled one divider edge before the compared edge, so the bleed has lifted node A to about 0.69 V at that edge while C1 is still at 0.633 V. The model now loads C1, node A and vtune from the settling run at the instant its own pump is enabled.
- The settling run's compared edge is the fourth divider edge after the modulator's reset. The model's divider now runs the same number of edges before its compared one, with the detector held, so both see the same MASH sequence and their own phases have the same constant. Without it the model's settled phase, less its own phase, sits 50 ps further out.

With the one-band set alone the CI waveforms gave 43.6%, with the filter state 40.9%, and with the modulator history as well 29.9% (then with the CI model bench's charge law, scaled to code 35). The bench's own charge law at code 35 differs from it by 0.25 fC and 0.06% of slope, which moves the model's offset by 4 ps and the figure to 32.1%.

## Which charge law

The charge per cycle of the settling run, taken from the capacitor voltages, against the PFD difference fits 83.5 uA with zero charge at 2.015 ns of divider lead. The steady-lead charge run at code 35 gives 0.995 of the 98.4 uA DC current with zero charge at 1.998 ns. We find that both are right for what they measure, and that the steady-lead law is the one for the step.

- A charge run at code 35 with leads that move every cycle as the MASH moves them (72 cycles about 2.02 ns, from 1.25 to 2.94 ns, same deck and fixture) measures with its ammeter 85.1 uA (0.865 of DC), zero charge at 1.994 ns and 0.6 fC of residual. The low in-loop slope is therefore the pump's own and not an error of the estimate. The previous cycle's lead adds only 1.8 uA.
- The steady-lead run raises the lead in steps of 0.5 ns every two cycles, and the pump's bias lines follow its mean activity over many cycles (the review's R15). Its slope therefore includes that slow drift, and a lead that moves slowly sees it too.
- Split into a slow part (the trajectory less its own phase) and the modulator part, the settling run's charge fits 94.3 and 82.9 uA. The step is the slow part.
- In the model, the moving-lead law reads 38.1% and the steady-lead law 32.1% on the same waveforms. A slope of 0.93 with the steady-lead zero reads 33.5%.

The model's pump has one slope for every pulse, so it cannot hold both. The bench keeps the steady-lead law.

## What is left

The transistor loop rings more than the model at every corner, and at typical the static offset differs as well.

- The response's rms is only 95 to 114 ps, because the 0.58 ns step has decayed after about 60 of the 362 cycles. At typical the model settles 25.5 ps short of the settling run (raw PFD differences over the last 64 cycles, -2.020 against -2.046 ns), which is 24% on its own. At slow and fast the offsets differ by 5 to 11 ps, and the figure is 28.5 and 30.0% anyway.
- Against its own law fitted from cycle 100 on (82.8 uA, zero charge at 2.011 ns), the settling run's pump delivers 4.6 to 7.8 fC a cycle more during cycles 0 to 40, while the lead is short, and 3.5 fC less during cycles 60 to 100. Its gain for the slow part of the lead therefore builds up over tens of cycles, which adds phase lag near the crossover, and that fits the larger overshoot. The model's pump has no such memory.
- The DC currents at code 35 do not explain it. From 0.60 to 0.73 V at node A, up, down and bleed change by 0.15% and bleed over down by 0.02%. The switching charge falls from 31.2 to 29.7 fC between 0.60 and 0.70 V, which works the other way.
- Parts of the model do not explain it either. On the CI waveforms, scaling Kvco by 0.9 to 1.2, the pump current by 0.9 to 1.1, C2 by 0.8 to 1.2, R1 by 0.9 to 1.1 or the vtune load by 0.5 to 1.5 gives 27.6 to 34.9%. Even 2.5 pF more on C2 gives 21.5% with an overshoot of 0.135 ns.

The row stays in `signoff/pending`. The slow part of the pump's gain is the bias lines following the pump's activity, as in the review's R15, so the fix belongs to the pump (a stiffer bias at the slices) or to the model (a pump with a fast slope and a slow slope that settles with a measured time constant, fitted by a charge run with a slowly moving lead).

## After the settling run moved to Gear and the replica capacitor to vbuf

The settling deck now integrates with Gear and the pump's replica capacitor returns to `vbuf` (the loop wander note). The whole bench then reads the following (`signoff sim signoff/klavet.toml loop --corner C`, schematic).

| Corner | `step_error_pct` | Static offset, model less transistor | Peak beyond the offset, transistor and model |
|---|---|---|---|
| typical | 20.3% | +11.1 ps | 138 and 91 ps |
| slow | 25.6% | +18.9 ps | 138 and 85 ps |
| fast | 23.0% | +14.3 ps | 149 and 99 ps |

The two trajectories now agree over the first 36 cycles to within about 30 ps, and the difference is the transistor loop's deeper and slower overshoot and the model's offset. A fit of each cycle's charge in the typical run against the lead and a 30-cycle running mean of the lead gives 83.3 uA on the lead and 21.3 uA on its running mean, with 0.67 fC of residual, so part of the pump's gain still builds up over tens of cycles. The row stays open.
