The PFD is two kit flip-flops (`sg13g2_dfrbp_1`, D tied high) clocked by `ref` and `div`. A C-element on the two Q outputs, an RC (6 kOhm rppd, 14 fF cmim) and an inverter feed a `sg13g2_nor2_2` with `hold`, whose output is the common RESET_B. Each output is its Q gated by RESET_B in a `sg13g2_nand2_2`, then split into true and complement. The true side runs through an always-on pass gate and one inverter, and the complement through two inverters, so the two switch together.

## Results

Bench `benches/pfd.sp`, schematic, `signoff sim signoff/klavet.toml pfd --corner CORNER`. Each output is loaded by the pump's input, the A1 pin of its enable mux (`sg13g2_mux2_1`, selected), and 20 fF for 100 um of wire.

| figure | typical | slow | fast |
|---|---|---|---|
| reset pulse (in phase), ps | 288.7 | 382.6 | 216.3 |
| up width, div lags 0.5 ns, ps | 787.2 | 879.5 | 715.4 |
| dn width, div leads 0.5 ns, ps | 783.4 | 875.1 | 711.9 |
| up minus dn, ref leads 20 ps, ps | 24.5 | 25.8 | 23.2 |
| up minus dn, ref lags 20 ps, ps | -18.6 | -17.5 | -19.9 |
| worst up/upb or dn/dnb skew, ps | 4.4 | 4.0 | 2.5 |
| up rise / fall (20-80%), ps | 63 / 51 | 88 / 72 | 46 / 38 |
| power, div lags 0.5 ns, uW | 88 | 78 | 100 |

With `hold` high and both inputs running, up and dn stay below 4 uV. After `hold` falls 1 ns past a ref edge, up stays low until the next ref edge, and the first up pulse (divider 0.5 ns late) matches the running lag case.

The first runs loaded each output with 20 fF and a kit `sg13g2_inv_1`, from before the pump existed. The mux input has about the same gate width. Every width and skew above lies within 0.6 ps of those runs (which were rounded to 1 ps), the rise times are 2 to 4 ps shorter, and the power is within 1 uW.

### Mismatch

The project row `pfd_reset_pulse` holds the reset pulse within 200 to 400 ps in 16 mismatch samples at slow and at fast, where the pulse is longest and shortest. It runs on the short `pfd_reset` bench (below) with the same loads, `signoff sim signoff/klavet.toml pfd_reset --corner CORNER -j 1`.

| Corner | reset pulse over 16 samples, ps | least margin, ps | CPU s for 16 runs |
|---|---|---|---|
| slow | 367.2 to 389.6 | 10.4 (sample 3) | 129.7 (load 6) |
| fast | 207.8 to 222.0 | 7.8 (sample 8) | 116.0 (load 6 to 8) |

With the inverter loads the same samples gave 367.1 to 389.4 ps and 207.7 to 221.9 ps. The least margin is 7.8 ps at fast and 10.4 ps at slow, so the RC delay has little room for a change in the kit's corners or in the PFD's load.

## Failures and fixes

- The first cut (AND, `sg13g2_dlygate4sd1_1`, NOR, outputs taken from Q) gave a 541 ps reset pulse at typical. The flip-flop alone needs about 265 ps from RESET_B falling to Q falling, because the reset charges the master node through one 0.42 um pmos and then passes the slave and two inverters. Without the delay cell the pulse was still 440 ps, and the corners would have pushed it past 400 ps. We now end each output on RESET_B through the output NAND, so the flip-flop's reset-to-Q no longer counts, and the pulse is set by our own delay.
- Gating on RESET_B opens a glitch if reset is released while one flip-flop is still clearing (the flop whose clock is already low clears faster). The AND became a C-element, which holds reset until both Q outputs are low.
- An 8 kOhm / 20 fF RC placed after the inverter gave 457 ps. The NOR took 166 ps on the slow RC ramp, against 68 ps on a sharp edge. We moved the RC ahead of the inverter, stiffened the C-element and reduced the RC to 6 kOhm / 14 fF.
- Slow to fast spans 216 to 382 ps, so only about 16 ps of margin is left at each end of the 200 to 400 ps window. The mismatch runs above leave 7.8 and 10.4 ps.
- Bench: a `meas` result named like a node (`up_lag`) shadowed the node vector, so later measures on `v(up_lag)` failed. Results now carry an `m_` prefix. The run also ended before the last pulse at the slow corner, so it was extended to 44 ns.
- Bench run time: the transient's step limit was its 2 ps print step. A 5 ps limit gives the same figures within 0.3 ps and 1% (the reset pulse 288.68 against 288.63 ps) in 52 CPU s against 106 (`signoff sim signoff/klavet.toml pfd --corner typical`, both).

## Reset pulse under mismatch

The 16-sample row on the reset pulse runs at slow and fast, so its deck is the short
`pfd_reset` bench: one PFD with both inputs from one source, three reference cycles, the
pulse measured in the third. At slow it reads 382.48 ps without mismatch, against 382.49 ps
from the whole `pfd` bench, and it takes about 13 CPU s a run against 50 to 70 s
(`signoff sim signoff/klavet.toml pfd_reset --corner slow --samples 0`).
