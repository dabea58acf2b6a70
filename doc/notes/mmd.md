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

Latency: the value on r[4:0] at a rising edge of `out` sets the length of the period that starts at the following rising edge. In the logic's terms, bits written after edge m set the period that starts at edge m+2. The register is clocked by `outraw`, 156 ps ahead of `out`, so r may change from the rising edge of `out` until about 0.3 ns before the next one (kit flip-flop setup included as an estimate).

## Failures and fixes

- A single ratio register clocked by `out` with the bits used directly by the cells miscounted on most 3-cell to 4-cell changes in a behavioural model of the chain. The cells sample their bits at different times up to 7 input periods after E, so one period mixed old and new bits. We added the `x` latch (sample at the start of the window), moved the register clock ahead of E, and delayed the mode by one period (`m4`).
- Entering 24..31 from 8..15 lost the cell 3 swallow, because a free-running or frozen cell 3 is out of phase. We gate the cell 3 clock and park it one edge before its arming edge.
- With transistors, cell 1 did not divide and cell 2 free-ran near 2.3 GHz. The `fo` output carried about 80 fF of gates at 80 uA, so the next cell saw 0.3 ns clock edges and its latches rang while both were partly transparent. We gave the output latch 160 uA and 3.1 kOhm (0.5 V swing, the same levels as the prescaler output) and made every hold pair as wide as its track pair. A three-cell chain then divided by 2, 4 and 8.
- The first 4-cell period after power-up counted 8 instead of 16 (mmd_extend typical), because cell 3 started in a random state. The `not fo3` term in the clock gate lets cell 3 step into its parked state on its own.
- The first CML-to-CMOS converter (followers into a pair with a PMOS mirror load) took 550 ps from the retimed edge to `outraw`, because the mirror turns off slowly. The register then updated 0.25 ns after E, later than the arming edge of cell 3 when the 3-cell period before a 4-cell one has p0 = p1 = 0. We first tried 7 kOhm loads on the NMOS pair, but the followers leave only 0.61 V on its gates, the tail collapsed to 30 mV and `outraw` never switched (mmd_extend typical, no output edge). The pair is now PMOS with 7 kOhm loads to vss at 120 uA, and one kit inverter drives `outraw`. The retimed edge reaches `outraw` in 121 ps and `out` 156 ps later.

- The `mmd_extend` bench ran out of its 30-minute limit at typical on a loaded machine (1794 CPU s and not finished), because the default step limit of a transient is its print step, 5.5 ps. With a 15 ps limit the same deck printed the same counts (22 edges, 0 miscounts), power (4.528 mW), rise (79.8 ps), delay (0.348 ns) and narrowest high pulse (1.883 ns) in about 17.5 CPU minutes, in a run of a copy of the deck that `signoff sim` generated at typical (schematic). A 30 ps limit took 20 minutes, because more steps were rejected.
- In two copies of that deck run side by side at typical on a loaded machine, one that stops after the transient took 548 CPU s and the whole deck 941 s. The rest went to loops over every time point in the control language. `benches/mmd_extend_post.py` now reads the written waveforms and prints the same figures to every printed digit, and the deck took 492 CPU s (`signoff sim signoff/klavet.toml mmd_extend --corner typical`, schematic, loaded machine).
- The `mmd_cell` bench found its crossings by the same kind of loop. Comparisons of whole shifted vectors give the same figures (ratios 2 and 3, 3.5 GHz, 0.87102 mW) in 447 CPU s against 572 (`signoff sim signoff/klavet.toml mmd_cell --corner typical`, both).

## Open problem

A single 8..15 period between two 16..31 periods miscounts the second of them. Cell 3 would have to finish its window and arm again on the same edge. Runs of two or more periods in each range are counted exactly in the behavioural model for every pair of ratios and every power-up state of cell 3. The loop uses 9..16, so a MASH sequence such as 16, 12, 16 will hit this.

## Results

Benches `mmd_cell` (prescaler-driven cell, and a copy on a swept CML clock for speed) and `mmd_extend` (whole chain behind the prescaler at 3.6 GHz, ratios 12, 11, 12, 13, 16, 8, 9, 31, 16, 12, 24, then en low).

| Figure | typical | slow | fast |
|---|---|---|---|
| cell ratio, p = 0 / p = 1 | 2 / 3 | 2 / 3 | 2 / 3 |
| highest clock for divide by 3 (0.5 GHz steps) | 3.5 GHz | 3.5 GHz | 4.0 GHz |
| cell power | 0.87 mW | 0.77 mW | 0.96 mW |
| chain periods counted / miscounted | 17 / 0 | 18 / 1 | 17 / 0 |
| divider power from vdd | 4.53 mW | 4.03 mW | 5.04 mW |
| out rise, 10 to 90% | 80 ps | 108 ps | 59 ps |
| retiming input edge to out | 0.35 ns | 0.45 ns | 0.26 ns |
| narrowest out high pulse | 1.88 ns | 1.88 ns | 2.11 ns |
| out edges while disabled | 0 | 0 | 0 |

The slow miscount is the open problem below: the stimulus gave a single 12 between 16 and 24, and the 24 counted 8. The power is over the 4.2 mW budget, mostly from the 160 uA output latch in all four cells.
