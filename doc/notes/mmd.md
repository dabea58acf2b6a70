The divider is four identical CML 2/3 cells and `mmd_extend`, which holds the ratio register, the extension to 8..15, the cell 3 clock gate, the output retiming and the synchronous output gate. Every CML stage runs 80 uA from its block's own 10 uA `ib` (diode 1u/0.26u, tails 8x), except the output latch of each cell (160 uA) and the CML-to-CMOS converter in `mmd_extend`.

## Cell

Each cell has two flip-flops and one extra latch, all clocked by the cell input:

- `fo` toggles on each rising edge unless the swallow latch `x` is set (D = not (fo or x)).
- `mo` is `mi and fo`, so it is high for one input period, once per divider period.
- `x` is `mo and p`, latched in the half period after `mo` rises. The bit is therefore sampled at the start of the cell's modulus window and held through it.

Gates are two-level current switches (lower pair, upper pair, one tail), so no stack is deeper than a latch.

## Extension and ratio register

| Signal | Clock or source | Purpose |
|---|---|---|
| `q[4:0]` | kit flip-flops on the ungated output (`outraw`) | ratio for the period after next |
| `m4` | kit flip-flop on `outraw`, D = `q4` | mode of the running period |
| `mi2` | CML gate, `mo3 or not m4` | cell 2 acts as last cell in 8..15 |
| `p3` | `q3 and q4` | cell 3 never swallows before it parks |
| cell 3 clock | `fo2` through a CML latch and AND gate | edge passed when `q4 or m4 or mo3 or not fo3` |

`outraw` is the retimed `mo1`. The register outputs change about 0.13 ns before E, the input edge at which cell 0 acts on its swallow, which is 0.14 ns after cell 0 has latched its bit and about 0.3 ns before cell 3 can arm (typical, 1.8 GHz). By then every cell has sampled its bit, and the earliest sample for the next period (cell 3, 8 input periods before the next E) comes after it. In 8..15 cell 3 is parked with `fo3` high and `mo3` low, one edge before it arms, so the first 4-cell period after a 3-cell one starts in phase.

Latency: the value on r[4:0] at a rising edge of `out` sets the length of the period that starts at the following rising edge. In the logic's terms, bits written after edge m set the period that starts at edge m+2.

## Ratio window

The register is clocked by `outraw`, which leads `out` by 156 ps at typical, 214 ps at slow and 120 ps at fast. The kit flip-flop needs 0.19 to 0.23 ns of setup for data slews up to 0.1 ns, and at most 0.1 ns of hold for clock slews up to 0.5 ns, at 1.08 V and 125 C (its slow Liberty table). At the slow corner r[4:0] may therefore change inside this window after a rising edge of `out` (`div_clk`):

| Bound | Time after the edge | Ground |
|---|---|---|
| earliest | 0.1 ns | hold ends 0.1 ns before the edge of `out` |
| latest | 3.9 ns | 0.45 ns before the next edge of the shortest period (ratio 8 at 3.68 GHz, 4.35 ns) |

We ran both ends at slow in copies of the `mmd_extend` deck that `signoff sim` generated (schematic), with the tank at 0.18 V per side and the stand-in register's delay set to 1 ps and to 3.89 ns. The bits then crossed mid-supply 0.14 to 0.16 ns after an edge of `out` in one run and 4.03 to 4.05 ns after it in the other, which is 0.41 ns before the next edge of a ratio 8 period at 3.6 GHz. Both runs counted all 22 periods right (12, 9, 16, 9, 12, 8, 16, 8, 12, 11, 12, 13, 8, 9, 12, 31, 16, 16, 12, 12, 24, 24), in 500 and 506 CPU s.

## Ratio sequences

Over means of 11.67 to 12.27, with spread on or off, the modulator gives the divider these sequences (`tests/test_ratio_sequences.py`, steps of 0.005 and 40 random means on each side):

- every ratio lies between 8 and 16, so 16 is the only 4-cell ratio;
- every 16 stands alone as 9, 16, 9;
- two 4-cell periods never fall within two periods of each other.

A 16 first appears in our sweep at 12.09 without spread and at a mean of 12.11 with it. The first pair of 4-cell periods two periods apart appears at 12.45 in both cases. The single short period of the open problem below therefore cannot occur in the plan's range. The test checks its own sweep against known answers: 12 alone at 12.0 without spread, 9 to 15 at 12.0 with spread, the two ends of the range as realised means, and pairs that it must find at 12.55.

## Failures and fixes

- A single ratio register clocked by `out` with the bits used directly by the cells miscounted on most 3-cell to 4-cell changes in a behavioural model of the chain. The cells sample their bits at different times up to 7 input periods after E, so one period mixed old and new bits. We added the `x` latch (sample at the start of the window), moved the register clock ahead of E, and delayed the mode by one period (`m4`).
- Entering 24..31 from 8..15 lost the cell 3 swallow, because a free-running or frozen cell 3 is out of phase. We gate the cell 3 clock and park it one edge before its arming edge.
- With transistors, cell 1 did not divide and cell 2 free-ran near 2.3 GHz. The `fo` output carried about 80 fF of gates at 80 uA, so the next cell saw 0.3 ns clock edges and its latches rang while both were partly transparent. We gave the output latch 160 uA and 3.1 kOhm (0.5 V swing, the same levels as the prescaler output) and made every hold pair as wide as its track pair. A three-cell chain then divided by 2, 4 and 8.
- The first 4-cell period after power-up counted 8 instead of 16 (mmd_extend typical), because cell 3 started in a random state. The `not fo3` term in the clock gate lets cell 3 step into its parked state on its own.
- The first CML-to-CMOS converter (followers into a pair with a PMOS mirror load) took 550 ps from the retimed edge to `outraw`, because the mirror turns off slowly. The register then updated 0.25 ns after E, later than the arming edge of cell 3 when the 3-cell period before a 4-cell one has p0 = p1 = 0. We first tried 7 kOhm loads on the NMOS pair, but the followers leave only 0.61 V on its gates, the tail collapsed to 30 mV and `outraw` never switched (mmd_extend typical, no output edge). The pair is now PMOS with 7 kOhm loads to vss at 120 uA, and one kit inverter drives `outraw`. The retimed edge reaches `outraw` in 121 ps and `out` 156 ps later.

- The `mmd_extend` bench ran out of its 30-minute limit at typical on a loaded machine (1794 CPU s and not finished), because the default step limit of a transient is its print step, 5.5 ps. With a 15 ps limit the same deck printed the same counts (22 edges, 0 miscounts), power (4.528 mW), rise (79.8 ps), delay (0.348 ns) and narrowest high pulse (1.883 ns) in about 17.5 CPU minutes, in a run of a copy of the deck that `signoff sim` generated at typical (schematic). A 30 ps limit took 20 minutes, because more steps were rejected.
- In two copies of that deck run side by side at typical on a loaded machine, one that stops after the transient took 548 CPU s and the whole deck 941 s. The rest went to loops over every time point in the control language. `benches/mmd_extend_post.py` now reads the written waveforms and prints the same figures to every printed digit, and the deck took 492 CPU s (`signoff sim signoff/klavet.toml mmd_extend --corner typical`, schematic, loaded machine).
- The `mmd_cell` bench found its crossings by the same kind of loop. Comparisons of whole shifted vectors give the same figures (ratios 2 and 3, 3.5 GHz, 0.87102 mW) in 447 CPU s against 572 (`signoff sim signoff/klavet.toml mmd_cell --corner typical`, both).

- The earlier stand-in stepped the wanted ratio at fixed times, and the register took it at the next edge of `out`. The periods it gave depended on the corner's edge times. Its typical run counted 31, 31, 31, 31, 16, 24 with no 12 at all, and its slow run gave a single 12 between 16 and 24, the only miscount. A shift register clocked by `out` now plays one value a period at every corner.

## Bench time

The plan gives `mmd_extend` 300 CPU s a corner, and the last CI run took 507, 494 and 540 s under a load of 9 to 12. The transient runs 250 ns and sits at its 15 ps step limit at almost every point (16775 points and 58634 Newton iterations at typical). Its cost is therefore the deck's 617 MOS, 523 of them in the divider under test, times the points. The stimulus, the 25 periods and the disabled window stay as they are.

We made three attempts at typical, each a full-length run of a copy of the deck that `signoff sim signoff/klavet.toml mmd_extend --corner typical` generated (schematic), at loads of 4 to 11:

| Run | CPU s | Counts and power | Timing figures against the baseline |
|---|---|---|---|
| baseline, three runs | 179.6, 187.6, 190.8 | 25 periods, 0 miscounts, 4.5544 mW | |
| 1. KLU, `xtrtol=7`, both | 190.4, 180.8, 184.2 | unchanged (26 periods with KLU, the extra one counted right) | within 0.52 ps rise, 0.003 ps delay, 7.6 ps narrowest high pulse, 0.02 ps register lead |
| 2. run to 234 ns, en back at 226 ns, only the written vectors saved | 193.5 (6.3% fewer iterations) | unchanged | rise 81.2 to 80.7 ps |
| 3. 20 or 25 ps step limit, `xtrtol=7`, run to 226 ns | 139.6, 110.0 | unchanged | delay +0.5, +1.1 ps; narrowest high pulse +9, +11 ps; register lead +0.3, +0.7 ps; latest ratio change +6, +11 ps |

A reference run at a 5.5 ps step limit (494.9 s) puts the baseline's own error at 2.1 ps of rise, 0.6 ps of delay, 4 ps of narrowest high pulse, 0.4 ps of register lead and 9.5 ps of latest ratio change. The third attempt puts those figures two to four times as far from the reference, beyond the scatter of the first attempt, so it was not adopted. CPU seconds at this load scatter by about 5% between identical runs, which hides the second attempt's gain. The bench keeps its 15 ps step. In the CI run of 2ca9f6a, where `mmd_extend` ran after the loop and model corners had eased the load, it took 199, 206 and 215 s at typical, slow and fast, inside its budget, so the earlier 494 to 540 s came from the load more than from the deck.

## Open problem

A single 3-cell period between two 4-cell periods miscounts the second of them as 8, because cell 3 would have to finish its window and arm again on the same edge. The `mmd_extend` bench runs three such periods (the 24 of 16, 12, 24, the 16 of 24, 12, 16 and the 24 of 16, 9, 24) and counts all three as 8 at typical, slow and fast, so the swallow bits of the 3-cell period (p0 = 0 in 12, p0 = 1 in 9) play no part. The same bench counts 12, 12, 24, 24 and 8, 16, 8 right at every corner, and so does the earlier stimulus with 16, 16, 12, 12, 24, 24 at slow. Runs of two or more periods in each range are counted exactly, as in the behavioural model for every pair of ratios and every power-up state of cell 3. The modulator never gives a single gap over the plan's range of means (see Ratio sequences), so the loop does not meet it. The bench prints these periods apart as `single_gap_miscounts`, and the project's row judges `miscounts` over the others.

## Results

Benches `mmd_cell` (prescaler-driven cell, and a copy on a swept CML clock for speed) and `mmd_extend` (whole chain behind the prescaler at 3.6 GHz, periods 12, 12, 9, 16, 9, 12, 8, 16, 8, 12, 11, 12, 13, 8, 9, 31, 16, 12, 24, 12, 16, 9, 24, 12, 12, then en low). The tank drives the prescaler with 0.14 V per side in `mmd_extend` and 0.18 V in `mmd_cell`. Figures come from `signoff sim signoff/klavet.toml mmd_cell` and `mmd_extend` at each corner (schematic).

| Figure | typical | slow | fast |
|---|---|---|---|
| cell ratio, p = 0 / p = 1 | 2 / 3 | 2 / 3 | 2 / 3 |
| highest clock for divide by 3 (0.5 GHz steps) | 3.5 GHz | 3.5 GHz | 4.0 GHz |
| cell power | 0.87 mW | 0.78 mW | 0.97 mW |
| chain periods counted | 25 | 25 | 26 |
| `miscounts` | 0 | 0 | 0 |
| `single_gap_miscounts` (of 3) | 3 | 3 | 3 |
| divider power from vdd | 4.55 mW | 4.06 mW | 5.07 mW |
| out rise, 10 to 90% | 81 ps | 111 ps | 61 ps |
| retiming input edge to out | 0.34 ns | 0.44 ns | 0.25 ns |
| narrowest out high pulse | 1.78 ns | 1.81 ns | 1.94 ns |
| out edges while disabled | 0 | 0 | 0 |
| `outraw` ahead of out | 156 ps | 214 ps | 120 ps |
| bench CPU time, `mmd_extend` / `mmd_cell` | 512 / 487 s | 467 / 536 s | 476 / 537 s |

The power is over the 4.2 mW budget, mostly from the 160 uA output latch in all four cells.
