The pump follows node A's mean through two copies of it: the mean filter (100 kOhm into 1 pF, `out_mean`) and the replica loop, which moves `pbias` until the replica midpoint sits at `out_mean`. Any current that reaches `out` through these copies depends on the past of node A, so the pump has memory. The loop sees it between a tenth and ten times its 1.5 MHz crossover, where the model's static charge law does not.

With the pumps idle only the bleed and the output node itself reach `out`, so three things keep the copies away from it:

- The mean filter takes its input from `vbuf`, the parking buffer's output, which follows `out`. Node A carries only the buffer's input gate. Hung on `out`, the filter drew (v_a - v_mean) / 100 kOhm, 10 uS above 1.6 MHz or 6.7 fC a cycle for 100 mV.
- The bleed's current devices sit on `pbleed`, the gate of one up unit over one down unit, both built as in a slice. `pbleed` is what `pbias` would be with the replica midpoint near 0.6 V, but it does not move with node A's mean. On `pbias` the bleed followed the replica's correction of the output conductance, 0.39 to 0.47 fC a cycle for 100 mV at DC and far more where a cascode leaves saturation.
- The tails of the replica amplifier and of the parking buffer mirror their own diode (`ntail`) in place of `ib`. With `out` at 0.3 V the amplifier's NMOS pair is off, its tail device falls into triode, and its drain follows `out_mean`. Through that device's gate-drain capacitance `out_mean` moved `ib` (about 80 pF of gates and cmim), and `ib` set `pbleed`. That path peaked near 470 kHz.

The up current still moves with `pbias` while an up pulse is on. In lock the up pulses are only the PFD reset pulse, and the probe below does not cover them.

## Probe

The `pump_bias` bench holds `out` at 0.6 V, sets code 55 (the highest in use) with the pumps idle and the bleed flowing, and puts 1 V of AC on `out`. A second AC run holds `out_mean` and `pbias` with 1 F each. The current at `out` in the held run is what `out` drives at once (junctions, wires, the buffer's gate, the bleed cascode), and the difference of the two currents is the path through the mean. `vbuf` is not held, because it follows node A itself and not its mean. A filter hung on `out` still shows in full, as its conductance at low frequency, because the held run loads `out` with its resistor.

The row figure `mean_path_fc` is the worst magnitude from 15 Hz to 15 MHz, times 100 mV and the 6.667 ns reference period. The low end stands for DC and includes any static correction, since it reaches `out` late. The top end is a decade above the loop's crossover. The bench also prints:

| Figure | Meaning |
|---|---|
| `mean_path_dc_fc` | the path at 15 Hz |
| `mean_path_low_fc`, `mean_path_high_fc` | the row figure with node A at 0.3 and 0.9 V |
| `memory_conductance_s`, `memory_time_s` | g and tau of one state, output current = g (v_a - x) with tau dx/dt = v_a - x, fitted to the path less its DC value at 1.5 MHz |

For one state the inverse of the path less its DC value is 1/g + 1/(g j omega tau), so g and tau follow from a single frequency. We fit at the crossover, where the loop's bandwidth and margin are set.

Two known networks run in the same AC analyses. The first takes a 100 ns mean of its driven node through 1 MOhm into 100 fF and feeds 2 uS of the mean back into that node, so its path is a 3 uS low-pass (worst 2 fC at DC, g -3 uS). The second takes a high-pass mean (100 fF into 1 MOhm) from a copy of its driven node and feeds back 1.5 uS (worst 0.994418 fC at 15 MHz, g +1.5 uS). Both have tau of 100 ns. If the six figures are off by more than 0.1% in sum, the bench prints none of its mean path figures, so the row fails. Copies of the typical deck printed none with the path of the second network taken in reverse order, with the fit moved to 4.7 kHz, and with the worst taken at 15 MHz alone. The unchanged deck read 2 and 0.994408 fC, -2.99994 and 1.49996 uS, and 100.003 ns.

## Results

Schematic, `signoff sim signoff/klavet.toml pump_bias --corner CORNER` on the committed cell.

| Figure | typical | slow | fast |
|---|---|---|---|
| `mean_path_fc` (row `pump_mean_path`, 0.2) | 0.0225 | 0.0246 | 0.0226 |
| `mean_path_dc_fc` | -1.3e-6 | -3.4e-7 | 3.7e-6 |
| `mean_path_low_fc` (0.3 V) | 0.052 | 0.269 | 0.027 |
| `mean_path_high_fc` (0.9 V) | 0.089 | 0.498 | 0.041 |
| `memory_conductance_s` | -3.40e-8 | -5.32e-8 | -3.36e-8 |
| `memory_time_s` | -2.66e-7 | -8.5e-8 | 5.67e-7 |
| `replica_phase_margin_deg` (row 45) | 57.7 | 59.5 | 54.3 |
| `cpu_s` (load 5) | 18.0 | 14.2 | 16.7 |

The row is met at every corner, with under 0.4% of what the filter on `out` gave. What remains is not one state, and the fitted tau comes out with either sign. A state of 5e-8 S is 0.035 fC a cycle for 100 mV, so the model can take the pump as free of memory.

## Buffer offset

The replica now matches up and down at `vbuf` and not at `out`. At typical and fast a few millivolts cost little, because the output conductance is low. At slow with `out` near 0.9 V every millivolt is about 0.1% of mismatch, and there the buffer's NMOS pair is left with little headroom. An operating point of the nominal pump at slow (code 32 idle) gave `vbuf` 0.8 mV above `out` at 0.6 V, and 4.0 and 5.3 mV below it at 0.85 and 0.9 V. Over the 16 slow samples at 0.9 V it was -3.3 to -9.7 mV (mean -6.2 mV, sigma 2.0 mV).

We ran the 16 slow samples on the committed cell and on a copy with the filter on `out`, which keeps every device in the same order and so the same draws (`signoff sim signoff/klavet.toml pump --corner slow -j 2`).

| Figure | filter on `vbuf` | filter on `out` |
|---|---|---|
| `mismatch_pct`, 16 samples | 0.31 to 1.12 | 0.30 to 1.14 |
| mean of the 16 | 0.80 | 0.62 |
| nominal pump (row `pump_systematic`) | 0.42 | 0.17 |

Sample by sample the buffer moved the figure by -0.37 to +0.59 points. The worst sample is ruled by the code 1 slice's own mismatch and did not move. The cost is therefore about 0.25 points at slow near 0.9 V, on the nominal pump and on the average sample.

## Attempts

The first three rows come from the earlier deck, whose held run returned the filter's current through a 0 V source beside the hold. They were run by hand on copies of the deck that signoff wrote, code 55, node A at 0.6 V. The last four rows are `signoff sim signoff/klavet.toml pump_bias --corner CORNER` with the present deck, on copies of the tree whose cell differs from the committed one as stated.

| Change | typical | slow | fast | worst replica margin |
|---|---|---|---|---|
| compensation on `out_mean` (100 kOhm, 1 pF, hold on `out_mean`) | 7.15 | 7.02 | 8.32 | 55.8 deg |
| mean filter 3.3 MOhm, no 1 pF, no hold | 0.93 | 1.12 | 1.13 | 17.9 deg (slow, 0.9 V) |
| mean filter 1 MOhm, no 1 pF, no hold | 2.28 | 2.55 | 2.77 | 20.5 deg (slow, 0.9 V) |
| mean filter from `vbuf`, bleed on `pbias` | 1.36 | 1.45 | 1.71 | 56.8 deg |
| bleed on `pbleed`, mean filter from `out` | 6.62 | 6.67 | 7.58 | 55.1 deg |
| both, amplifier tails on `ib` | 0.048 | 0.039 | 0.060 | 55.1 deg |
| both, amplifier tails on `ntail` (committed) | 0.0225 | 0.0246 | 0.0226 | 54.3 deg |

Without the 1 pF (second and third rows) the compensation's current moved `out_mean` with the replica above a few kHz, and at slow with `out` at 0.9 V the replica loop crossed at 0.1 to 0.2 MHz with too little margin. The static correction of `pbias` set a floor under any filter on `out`. Longer cascodes and more headroom in the current devices brought its DC value only from 0.63 to 0.46 fC (code 63, typical). A slower mean filter would have flattened the `pbias` part but not the filter's own 10 uS, and the replica would have lagged the spread's ramp of node A.

With the filter from `vbuf` alone, the `pbias` part peaked at 1.4 to 1.7 fC in AC against 0.38 to 0.46 fC at DC. With the bleed on `pbleed` alone, the filter's 10 uS showed at DC (6.6 to 7.6 fC). With both, the path at 0.6 V was 0.04 to 0.06 fC, but with `out` at 0.3 V it rose to 1.10 to 1.23 fC, a band-pass near 470 kHz. Holding single nodes in both AC runs of the typical deck found it: holding the amplifier's NMOS tail node took it from 1.18 to 0.10 fC, holding `ib` to 0.06 fC, and holding `pbleed` to 0.07 fC, while `pcas`, `ncas` and the replica's down drain changed nothing. The own tail diode brought the 0.3 V figure to 0.027 to 0.27 fC.
