The divide-by-2 (`div2`) is a CML master-slave pair of latches on 1.2 V. Each latch has a 1 mA tail mirrored 1:100 from `ib`, a clock pair of 10u/0.13u, a data pair of 8 um, a hold pair of 24 um and 730 Ohm rppd loads. The input is AC-coupled through 96 fF of cap_cmim into the clock gates, which are biased through 35 kOhm of rhigh from a replica point (a 1u/0.13u diode plus 0.2 V of tail headroom). The same cell serves as the prescaler and as the output divider. `cml_to_cmos` AC-couples each side of the CML input into a self-biased inverter, restores the swing through two cross-coupled inverter stages and drives `clk_out` from one side, with a matching unloaded driver on the other side. Its `ib` only ends in a diode.

## Ports

| cell | ports |
|---|---|
| `div2` | vdd vss inp inn ib outp outn |
| `cml_to_cmos` | vdd vss inp inn ib out |

`outp` and `out` follow `inp`. About 0.75 of the input swing reaches the clock gates, so each side presents about 23 fF to the tank (96 fF in series with about 30 fF of gates and wire).

## Drive level

The `vco` bench prints `swing_end_min_v`, the lowest swing per side over its bands and tuning points. At the slow corner it gives 0.141 V (band 0 at 0.3 V), and its largest swing there is 0.42 V per side (`signoff sim signoff/klavet.toml vco --corner slow`, schematic, with this cell as the prescaler). The `div2` and `cml_to_cmos` benches drive the tank at 0.14 V per side. A second `div2` case at 0.6 V per side checks the clock gate's highest voltage.

## Results

`benches/div2.sp` drives the prescaler from a 50 Ohm differential sine of 0.14 V per side around `vdd_osc` for 12 ns at 3.52, 3.68 and 4.0 GHz. The prescaler carries cell 0 of the mmd, 13 fF per side for the extension's retiming clock gates and wire, and the output divider, which drives `cml_to_cmos`, a `sg13g2_buf_8` and 100 fF. After 4 ns, windows of one expected output period are centred on the first output rise, and a window that does not hold exactly one rise is a count error. The input is counted the same way against its own period, so that a broken window adds errors. `benches/cml_to_cmos.sp` runs the same chain at 3.52 and 3.68 GHz for 14 ns and measures `clk_out` at mid-supply. The figures below come from `signoff sim signoff/klavet.toml div2` and `cml_to_cmos` at each corner (schematic).

| figure | typical | slow | fast |
|---|---|---|---|
| count errors, every case | 0 | 0 | 0 |
| prescaler output swing per side, 3.52 / 3.68 / 4.0 GHz (V) | 0.439 / 0.430 / 0.415 | 0.368 / 0.358 / 0.338 | 0.453 / 0.445 / 0.431 |
| largest clock gate voltage, 0.6 V per side at 3.68 GHz (V) | 1.270 | 1.256 | 1.275 |
| tail node, 3.68 GHz (V) | 0.108 | 0.083 | 0.146 |
| prescaler power, 3.68 GHz (mW) | 2.24 | 1.71 | 2.62 |
| output divider power, 3.68 GHz (mW) | 2.28 | 1.72 | 2.67 |
| `div2` bench CPU time (s) | 38.8 | 40.6 | 39.9 |
| `clk_out` count errors | 0 | 0 | 0 |
| `clk_out` duty cycle, 3.52 / 3.68 GHz (%) | 50.50 / 50.50 | 50.50 / 50.59 | 50.22 / 50.44 |
| `clk_out` rise, fall (ps) | 81, 72 | 112, 103 | 58, 55 |
| `cml_to_cmos` power (mW) | 0.45 | 0.40 | 0.52 |
| `cml_to_cmos` bench CPU time (s) | 21.3 | 22.7 | 20.6 |

The two dividers draw 4.52 mW together at typical against 6.0 mW in the plan. The same benches at 0.18 V per side gave the same counts and duty cycles within 0.5 points (earlier runs of both decks at every corner). The `ib` diodes sit at 0.45 to 0.48 V. In a copy of the `div2` deck at slow and 0.18 V per side with the earlier cell (63 fF coupling, 16u/0.26u clock pairs, four-times hold) the same windows counted 21 errors, so the check sees the failure it guards. At slow the final cell still divides correctly at 0.10 V per side at 3.52 and 4.0 GHz (private sweep deck, 20 ns, cell 0 and 8 fF per side on the prescaler).

## Failures and fixes

- The first cut (0.8 mA tails, every device at L = 0.13 um) did not divide at typical, with 39 mV of output swing. The lv NMOS at 0.13 um needs 0.7 V of Vgs for 40 uA/um, where 0.26 um needs 0.6 V, so the three-high stack left the tail at 85 mV. We widened the devices and set the clock bias from a replica.
- With equal data and hold pairs the output divider free-ran near 4.6 GHz instead of dividing, because the two latches formed a ring oscillator. A hold pair four times the data pair fixed this at typical.
- The prescaler and output divider failed at slow at the oscillator's own swing. The 63 fF coupling passed only about 0.42 of the tank swing to 16u/0.26u clock pairs, so 0.18 V per side left about 80 mV at the clock gates, and the four-times hold made the latch too slow to follow it at 3.5 to 4 GHz. Sweeps at slow and 0.18 V per side gave these results:
  - 216 fF of coupling with the four-times hold still miscounted in the prescaler.
  - A two-times hold made the prescaler right, but the output divider then followed its 1.8 GHz clock and divided by 1.
  - A three-times hold with 216 fF kept the output divider right but failed the prescaler at 4.0 GHz.
  - Clock pairs of 10u/0.13u cut the gate load to about 30 fF, so 96 to 150 fF of coupling passes about 0.75 to 0.83 of the swing. With a 2.5 or 3 times hold every case divided correctly, and we kept three times for the output divider's sake.
- The replica moved to L = 0.13 um with the clock pair. At 0.26 um it set the gates 30 mV lower and the prescaler drew 0.12 mW less at slow.
- 150 fF of coupling took the clock gate to 1.325 V at fast with 0.6 V per side, above the 1.32 V limit of the lv gate. With 96 fF it reaches 1.275 V and the cell still divides at 0.10 V per side at slow.

## Open points

- At the slow corner the tail nodes sit at 0.085 V, below saturation at 125 C. A drop resistor of 10.4 or 12.5 instead of 7.8 kOhm left them at 0.086 and 0.091 V, because the data and clock pairs take the rest of the 1.14 V supply.
- The largest oscillator swing at fast is not known yet. A swing above about 0.65 V per side would take the clock gates over 1.32 V.
- The lower input load (about 23 instead of 31 fF per side) raises the oscillator's frequencies slightly, and the oscillator's own bench measures it with this cell.
