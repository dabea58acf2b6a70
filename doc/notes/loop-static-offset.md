# Static offset of the model against the settling run

The row `loop_static_offset` compares the static phase offset of the loop model with that of the settling run, each less its own modulator phase, as means over the last 64 reference cycles of the phase step. It allows 3 ps. The model's pump takes its whole DC behaviour from the charge law that the `loop` bench measures with the lock charge deck (Gear, node A free on the filter and the vtune load, the lead servoed on C1 until the mean charge is zero). With a slope near 100 fC/ns, 1 fC a cycle moves the lock lead by about 10 ps, so the row asks the law to match the settling run's pump within about 0.3 fC a cycle.

The first whole runs missed by 20.2 ps at slow and 13.7 ps at fast with the earlier trapezoidal deck. With the Gear deck at the run's starting lock voltage the agreement step, rerun on those settling runs, read 0.99 ps at typical, 7.27 ps at slow and 9.49 ps at fast.

## Attempt 1: the law at the compared lock voltage

The spread takes node A 12.0 mV down over the settling run (0.6548 to 0.6428 V at slow, 0.6421 to 0.6301 V at fast, as means over the last 64 cycles). The slow-state fit finds that the pump's charge falls by 16 to 38 fC a cycle per volt as node A rises (the pump memory note), so the law measured at the starting voltage was 0.2 to 0.5 fC short. The bench now measures the law at the lock voltage of the mean ratio that the modulator commands over the last 64 cycles.

## Attempt 2: the law under the modulator's steps

In the settling run the MASH moves the lead by 0.40 ns rms from cycle to cycle, while the lock charge deck held one lead. The pump's charge is close to affine in a steady lead (0.5 to 1 fC/ns² of curvature over 1 to 3 ns), so the steady zero should hold on average, but it did not. We stepped the deck's lead through the modulator's own phase of the settling run's last 64 cycles (0.40 ns rms, 1.35 ns peak to peak), from the start of the lock section, and took the zero-charge lead as the mean lead over the last full pass, less the charge that C1's drift over it shows. The ammeter's mean is not used, because under Gear it read +0.13 fC a cycle at a steady lead and -0.4 fC with the steps while C1 stood still. The slope still comes from the held excursions.

With the steps the zero-charge lead lies 9.8 ps further out at fast (2.0035 against 1.9937 ns) and 4.2 ps at slow (1.9745 against 1.9703 ns). Under the modulator the pump therefore delivers 0.3 to 1 fC a cycle more into node A than at the same mean lead held still.

## Attempt 3: the settling run's largest step

The settling run takes 200 ps as its largest step, and the charge deck 25 ps. A check of the charge balance over cycles 60 to 360 of the fast settling run found the pump's probe 0.43 fC a cycle more negative than the charge that the filter capacitors took (0.04 fC at slow). No DC path at node A explains it (at fast and 0.63 V the held preset draws 1.3 pA and the filter 13 fA), so it is the integration. We reran the fast settling deck with a 50 ps largest step.

## Results

Each figure is the agreement step of the bench run on the given settling run with the given law, schematic. The fast and slow settling runs are the earlier ones of the loop corners note (trim code 35 and 36 with K = 20294), and the typical one is the whole run of `signoff sim signoff/klavet.toml loop --corner typical` at K = 21755 (trim code 38).

| Law, settling run | typical | slow | fast |
|---|---|---|---|
| steady lead at the starting voltage, 200 ps | 0.99 ps | 7.27 ps | 9.49 ps |
| attempt 1, 200 ps | 0.23 ps | 2.92 ps | 8.66 ps |
| attempts 1 and 2, 200 ps | 0.31 ps | 1.32 ps | 0.03 ps |
| attempt 1, 50 ps | | 7.55 ps | 5.23 ps |
| attempts 1 and 2, 50 ps | | 3.31 ps | 3.45 ps |

At typical the steps move the zero-charge lead by only -0.1 ps (1.9910 against 1.9911 ns), so attempt 2 matters at slow and fast, where the 200 ps rows show it closing the gap.

The 50 ps runs moved the settling run's own static offset by +3.4 ps at fast and by -4.6 ps at slow, against the same law. A further run at fast with a 25 ps largest step moved it by 0.5 ps more (-2.0294 against -2.0300 and -2.0334 ns at 50 and 200 ps, each less its own modulator phase) and read 3.99 ps with attempts 1 and 2. At 200 ps the settling run therefore lies 3.4 to 4.6 ps from the 50 ps run, in either direction, while at fast the 50 ps run lies within 0.5 ps of the 25 ps one. The small misses of the 200 ps rows at slow and fast came partly from that error. The bench now runs the settling run at 50 ps (attempt 3), which costs 14 to 21% more CPU in that run at typical and slow (the run-time note).

## Whole runs with the three changes

`signoff sim signoff/klavet.toml loop --corner C`, schematic, K = 21755, one corner after another with up to two corners overlapping (load 4 to 6).

| Figure | typical | slow | fast |
|---|---|---|---|
| trim code | 38 | 38 | 39 |
| law at node A | 0.6020 V | 0.6429 V | 0.6301 V |
| zero-charge lead of the law | 1.9910 ns | 1.9661 ns | 2.0022 ns |
| settling run's static offset less its modulator phase | -2.0221 ns | -2.0112 ns | -2.0314 ns |
| model's | -2.0234 ns | -2.0034 ns | -2.0312 ns |
| `static_offset_miss_ps` (row, 3 ps) | 1.37 ps | 7.76 ps | 0.25 ps |
| `step_error_pct` (offset, response) | 7.58% (1.51, 7.44) | 6.76% (8.49, 6.81) | 6.76% (0.29, 6.76) |

The row is met at typical and fast and missed at slow. At slow the same law against the 200 ps settling run of the whole slow run with attempt 1 alone (same trim code, same deck but for the step) reads 1.67 ps, and against the same deck rerun at 25 ps (1285 CPU s) 0.44 ps. The settling run's static offset less its modulator phase was -2.0051, -2.0112 and -2.0038 ns at 200, 50 and 25 ps, so at slow it moved by -6.1 ps and then by +7.3 ps, and no step tried holds it within the row. The miss at slow is that movement. At slow and trim code 35 the steps moved the zero-charge lead by +4.2 ps, and at code 38 by -1.1 ps (1.9661 against 1.9672 ns at a steady lead). The stepped law moves by a few ps as well. Its lead follows C1 through the servo, which answers each step's charge (at slow and code 38 the servo's part of the lead sat 16 to 20 ps lower in the first quarter of the averaged pass than in the other three), and it averages one pass of 64 cycles.

## What is left

Both sides of the row move by several ps with choices that are not the circuit. The settling run moved by 3.4 to 7.3 ps from one largest step to the next at fast and slow. The stepped law's shift from the steady one went from +4.2 to -1.1 ps at slow between trim codes 35 and 38, and we know of no pump effect that turns over between those codes, so we take it as the spread of one 64-cycle pass under the servo. The row cannot be judged to 3 ps until both are within about 1 ps.

- For the settling run, a step study at every corner below 25 ps, or a tighter local error control, because at slow 25 ps did not settle the figure.
- For the law, a lock section with several passes of the steps, or its mean charge from a line through C1's level over the pass instead of the pass's two ends.

The three attempts are spent, so the row stays open at slow with 7.76 ps.
