The divide-by-2 (`div2`) is a CML master-slave pair of latches on 1.2 V. Each latch has a 1 mA tail mirrored 1:100 from `ib`, a clock pair at L = 0.26 um, a data pair of 8 um, a hold pair of 32 um and 730 Ohm rppd loads. The input is AC-coupled through 63 fF of cap_cmim into the clock gates, which are biased through 35 kOhm of rhigh from a replica point (a clock-density diode plus 0.2 V of tail headroom). The same cell serves as the prescaler and as the output divider. `cml_to_cmos` AC-couples each side of the CML input into a self-biased inverter, restores the swing through two cross-coupled inverter stages and drives `clk_out` from one side, with a matching unloaded driver on the other side. Its `ib` only ends in a diode.

## Ports

| cell | ports |
|---|---|
| `div2` | vdd vss inp inn ib outp outn |
| `cml_to_cmos` | vdd vss inp inn ib out |

`outp` and `out` follow `inp`. The div2 output common mode is 0.82 V with 0.65 V peak-to-peak on each side at typical (3.6 GHz, 0.9 V tank swing).

## Results

The testbench `benches/div2.sp` drives the prescaler from a 50 Ohm differential sine around `vdd_osc`, loads it with the output divider, 15 fF per side for the mmd input and the output path (`cml_to_cmos`, `sg13g2_buf_8`, 100 fF). Ratios count input cycles over whole output cycles from 5 to 20 ns. Delay runs from the last input zero crossing to the first output rise. `benches/cml_to_cmos.sp` runs the whole chain from the tank at 3.6 GHz and measures at the `buf_8` input.

| figure | typical | slow | fast |
|---|---|---|---|
| prescaler ratio, 3.6 GHz, 0.9 V | 2 | 2 | 2 |
| prescaler ratio, 4.0 GHz, 0.6 V | 2 | 2 | 2 |
| output divider ratio, 4.0 GHz, 0.6 V | 2 | 2 | 2 |
| largest clock gate voltage, 3.68 GHz, 1.2 V (V) | 1.277 | 1.293 | 1.257 |
| prescaler output swing per side, 3.6 GHz (V) | 0.647 | 0.546 | 0.675 |
| prescaler output swing per side, 4.0 GHz (V) | 0.558 | 0.434 | 0.597 |
| delay, 3.6 GHz (ps) | 96 | 111 | 86 |
| prescaler power, 3.6 GHz (mW) | 2.53 | 1.96 | 2.91 |
| output divider power (mW) | 2.51 | 1.97 | 2.84 |
| free-running output with no input (GHz) | 1.36 | 1.21 | 1.56 |
| `clk_out` duty cycle (%) | 50.7 | 50.8 | 50.4 |
| `clk_out` rise, fall (ps) | 81, 72 | 112, 103 | 58, 55 |
| `cml_to_cmos` power (mW) | 0.45 | 0.40 | 0.52 |

The `ib` diodes sit at 0.44 to 0.48 V in every corner run.

## Failures and fixes

- The first cut (0.8 mA tails, every device at L = 0.13 um) did not divide at typical, with 39 mV of output swing. The lv NMOS at 0.13 um needs 0.7 V of Vgs for 40 uA/um, where 0.26 um needs 0.6 V, so the three-high stack left the tail at 85 mV. We widened the devices, moved the clock pair to L = 0.26 um and set the clock bias from a replica.
- The output divider then free-ran near 4.6 GHz instead of dividing. The coupling that protects the clock gates at a 1.2 V tank swing passes only about 0.42 of the input, so the CML input reached the clock pair with about 0.13 V per side, and with equal data and hold pairs the two latches formed a ring oscillator. A hold pair four times the data pair fixed this at typical.
- At the slow corner the output divider still failed with a 4.0 GHz, 0.6 V tank (ratio 1.87), because the prescaler swing falls to 0.43 V there. Loads of 730 instead of 660 Ohm and 63 instead of 54 fF of coupling fixed it. A stronger hold pair (40 or 48 um) also fixed it, but then the prescaler failed at 4.0 GHz at the slow corner, so the hold-to-data ratio stays at four.

## Open points

- At the slow corner the tails have only about 0.1 V across them, which is below saturation at 125 C. The prescaler draws 1.72 mA there against 2.11 mA at typical, and the output swing and the output divider's input margin shrink with it.
- The largest clock gate voltage is 1.293 V at the slow corner with a 1.2 V tank swing, which leaves 27 mV below the 1.32 V limit. A larger tank swing needs less coupling, which in turn costs output divider margin.
- The mmd input is a 15 fF load per side until `mmd_cell` exists.
