The reference buffer is a six-transistor Schmitt trigger (2 um nmos and 4 um pmos stacks, feedback devices at half width) followed by one inverter (2 um / 3.5 um). The output is in phase with the input. The thresholds sit near 0.77 V and 0.43 V, about symmetric around mid-supply, so the duty cycle of a sine input stays near 50%.

## Results

Bench `benches/ref_buffer.sp`, load of 10 fF, a kit `sg13g2_buf_1` input and a `sg13g2_dfrbp_1` clock pin. Source impedance 50 Ohm. Delays of the sine are taken from its 0.6 V crossing, so they include the time the sine takes to reach the threshold.

| figure | typical | slow | fast |
|---|---|---|---|
| square delay rise / fall, ps | 182 / 191 | 218 / 231 | 156 / 158 |
| square output rise / fall (20-80%), ps | 35 / 32 | 49 / 46 | 27 / 25 |
| sine delay rise / fall, ps | 589 / 606 | 588 / 726 | 589 / 471 |
| sine output rise / fall, ps | 48 / 44 | 63 / 60 | 38 / 35 |
| duty cycle square / sine, % | 50.1 / 50.2 | 50.2 / 52.1 | 50.0 / 48.2 |
| threshold up / down, mV | 773 / 426 | 743 / 394 | 797 / 468 |
| power (sine input), uW | 31 | 23 | 43 |

The added jitter has not been estimated yet.

## Failures and fixes

- Bench: the sine crosses 0.6 V rising exactly at the start of the measurement window (20 ns), so the first rising delay came out at -6.1 ns. The sine measures now open at 19.5 ns.
- Bench run time: the transient's step limit was its 2 ps print step. A 5 ps limit gives the same figures within 0.2 ps and 0.01 mV (square rise 35.42 against 35.30 ps, hysteresis 347.56 mV in both) in 35 CPU s against 77 (`signoff sim signoff/klavet.toml ref_buffer --corner typical`, both).
