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
