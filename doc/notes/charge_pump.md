## Design

The pump is six binary slices of a 2.8 uA unit (1, 2, 4, 8, 16 and 32 units, each a wider device with ng equal to its unit count). Every slice has a cascoded PMOS up cell, a cascoded NMOS down cell and a bleed source. The up and dn switching steers the current at the drain of each current device, as the switching note describes, and the code switch stays at the source. The output sees only cascode drains.

| Port | Function |
|---|---|
| `up`, `upb`, `dn`, `dnb` | PFD outputs, each through a kit `sg13g2_buf_4` to its steering switches |
| `t0` to `t5` | trim code, binary; each bit alone selects its slice |
| `en` | low steers every selected slice, bleed included, into its dummy cascodes, so the pump is tristated while its currents keep flowing |
| `ib` | 10 uA from the bias block into the reference diode |
| `out` | node A |

- The 10 uA `ib` enters a low-voltage cascode mirror whose bottom device is diode-connected through the cascode, so the mirror device sees the same drain voltage (about 0.21 V) as a slice. Its source carries copies of the two slice switches.
- The down current device runs at W/L 1 (12 um by 12 um a unit). It saturates at 0.16 V with 0.21 V across it at typical, and at 0.21 V with 0.28 V across it at slow. Its gate line (`ib`) carries about 75 pF of slice gates and a 5.4 pF cmim.
- Each slice has a bleed source, a quarter-size copy of its up path (code switch, current device, a steering pair on `en` and a cascode on each side). It is selected with the slice and so scales with the code. Its current devices sit on `pbleed`, the gate of one up unit over one down unit built as in a slice, and not on `pbias`, so the bleed does not follow the replica's correction (the mean path note). In lock the divider leads the reference by about 2 ns, so every variable pulse is a down pulse longer than the handover.
- The cascode gates of each slice reach the shared `pcas` and `ncas` through pass gates. A local cmim of five times the cascode gate capacitance (50 fF a unit on the up side, 100 fF on the down side) holds each gate while the steered sources swing.
- A replica of eight units, always on and built exactly as a slice, feeds a rail-to-rail amplifier (complementary input pairs, mirror-summed output). The amplifier moves `pbias` until the replica midpoint equals the mean of `out` (`vbuf` through 100 kOhm into 1 pF), so up and down match at the present output voltage, including where a cascode leaves saturation. `pbias` carries about 35 pF of gates and is the dominant pole of this loop. 33 kOhm in series with 6 pF loads the replica midpoint, and the capacitor and its 1 MOhm hold return to the mean of `out` (`out_mean`), so a move of node A's mean pushes no charge through the replica (the replica loop note). The amplifier output reaches `pbias` through a small rppd link that carries no current, across which the pump bench injects to measure the loop.
- A second amplifier of the same kind, in unity gain, drives `vbuf`, which holds the internal nodes of disabled slices and feeds the mean filter, so that node A carries only this amplifier's input gate. The tails of both amplifiers mirror their own diode (`ntail`) rather than `ib`.
- A slice whose bit is low has its cascode gates at the rails, and its cascode sources and current-device drains parked at `vbuf`. `en` changes only the steering (the note on the pump's enable).
- The drive, code, bleed and bias lines carried a wire estimate of 35 fF each (about 200 um along the six slices at 17.5 fF per 100 um). The drawn pump replaced them: the benches simulate its extraction, which gives 207 to 1697 fF on these lines (charge pump layout note). The results below are on the schematic with the estimates, as their runs name.

## Results

Bench `pump`. The control block runs one nested DC sweep: `out` from 0.3 to 0.9 V in 13 points, inside a selector that enables each slice in turn in three states (up on, dn on, both off). The bleed flows in all three states, so the idle current is taken from the other two. The currents and the bleed of every code 1 to 63 are the sums of their slices, which holds at DC because the slices share only gate nodes. The last selector pass is code 63 itself, which checks the sums (`sum_error_pct`). The bench also prints the output voltage of the worst point (`worst_out_v`). Bench `pump_bias` holds the replica loop gain, the idle power and the leakage with `en` low (the note on the pump's bench time).

Schematic, committed cell. The 16-sample columns come from `signoff sim signoff/klavet.toml pump --corner CORNER -j 2`, which also runs the nominal pump for `pump_systematic`, and the `pump_bias` rows from `signoff sim signoff/klavet.toml pump_bias --corner CORNER`. The machine ran at a load of 4 to 5.

| Figure | typical, 16 samples | slow, 16 samples | fast, 16 samples |
|---|---|---|---|
| `mismatch_pct` (worst code, 0.3 to 0.9 V, row 2) | 0.25 to 0.92 | 0.31 to 1.12 | 0.31 to 1.09 |
| worst sample, code, `out` | 12, code 1, 0.3 V | 12, code 4, 0.9 V | 12, code 1, 0.3 V |
| `mismatch_pct`, nominal pump (row `pump_systematic`, 1) | 0.034 | 0.420 | 0.022 |
| `icp_code1_ua` | 2.79 to 2.82 | 2.82 to 2.84 | 2.80 to 2.84 |
| `icp_code24_ua` | 67.2 to 67.8 | 67.7 to 68.2 | 67.3 to 68.1 |
| `icp_code32_ua` | 89.5 to 90.4 | 90.3 to 90.9 | 89.8 to 90.8 |
| `icp_code55_ua` | 153.9 to 155.4 | 155.1 to 156.3 | 154.3 to 156.1 |
| `icp_code63_ua` | 176.3 to 178.0 | 177.7 to 179.0 | 176.7 to 178.8 |
| `bleed_ratio_min` (codes 24 to 55, `out` 0.3 to 0.9 V, row 0.22) | 0.2476 to 0.2520 | 0.2340 to 0.2372 | 0.2532 to 0.2588 |
| `bleed_ratio_max` | 0.2512 to 0.2562 | 0.2508 to 0.2550 | 0.2558 to 0.2621 |
| `sum_error_pct` | 0.032 | 0.153 to 0.156 | 0.050 |
| `cpu_s`, a run | 12.3 to 30.6 | 17.3 to 29.4 | 10.8 to 18.9 |
| `cpu_s`, 17 runs together | 321 | 394 | 204 |

| Figure (`pump_bias`, no mismatch) | typical | slow | fast |
|---|---|---|---|
| `replica_loop_gain_db` (worst of `out` 0.3, 0.6, 0.9 V) | 71.6 | 50.4 | 80.5 |
| `replica_phase_margin_deg` (row 45) | 57.7 | 59.5 | 54.3 |
| `replica_crossover_mhz` | 4.36 | 2.67 | 5.81 |
| `mean_path_fc` (row `pump_mean_path`, 0.2) | 0.0225 | 0.0246 | 0.0226 |
| `leak_na` (en low, 0.3 to 0.9 V) | 0.086 | 24.45 | 0.137 |
| `power_uw` (idle, code 40, ib and bleed included) | 427.8 | 401.6 | 458.8 |
| `cpu_s` | 18.0 | 14.2 | 16.7 |

The mean path has its own note, which also gives the cost of the buffer's offset. The nominal mismatch at slow rose from 0.18 to 0.42%, because the replica now matches at `vbuf`, which sits 5.3 mV below `out` at 0.9 V there. The spread of the 16 samples did not widen, but the mismatch models draw each device in netlist order, so the new bias devices give every sample other draws than before. The hold's current no longer reaches `out`, so the en-low leakage at typical and fast is back to that of the output cascodes. The idle power rose by about 7 uW for the two new unit branches (`pbleed` and `ntail`).

Before these changes the same runs gave 0.28 to 1.28% at typical, 0.25 to 1.43% at slow and 0.26 to 1.62% at fast, 0.049, 0.176 and 0.023% on the nominal pump, a least bleed ratio of 0.2507, 0.2479 and 0.2556, and replica margins of 59.2, 55.8 and 56.8 deg.

## Planted fault

`tests/faults/pump_replica_units.patch` draws the replica's down current device with nine units where the replica has eight, so the replica loop sets every up current 9/8 of its down current. It is aimed at `pump_systematic`, which reads one nominal run a corner, in place of the 48 mismatch runs of `pump_mismatch`. On a patched copy of the committed tree (`signoff sim signoff/klavet.toml pump --corner CORNER --samples 0`) the nominal pump reads 11.23, 11.28 and 11.20% at typical, slow and fast, against 0.034, 0.420 and 0.022% for the clean cell, so the row fails at every corner. Those runs took 19.7, 29.3 and 12.3 CPU s.

## Failures and fixes

- The first bench ran a DC sweep for every code and took about 3 CPU minutes, because every sweep restarts the operating point with gmin stepping. We now sweep each slice once and sum. With the bleed, three states a slice and the loop runs, the first version took 118 s, and several operating points converged only through ngspice's transient fallback. Most of that came from a filter in the replica loop (the replica loop note). One nested sweep, a `.csparam` for the logic high in place of an extra operating point, and node guesses for the replica loop do the rest. Without the guesses, the first point of a selector step sometimes found no Newton solution and ended in the transient fallback, which left the replica midpoint unsettled: 5.2% of mismatch at slow (code 4) and 11.1% in one typical sample (code 8). `noopiter` made that more frequent and is not used.
- The unit came out at 2.2 uA instead of 2.8 uA, because the plain reference diode sat at 0.47 V while the slice devices sat at 0.15 V, close to saturation. The low-voltage cascode reference and a higher cascode bias (0.21 V at the slice drain) fixed it.
- The replica first had single switches, which dropped 0.8 mV less than the slice pair and gave 0.72% of mismatch at every voltage. Copying the switches brought it to 0.02%.
- Disabled slices with floating sources leaked up to 200 nA into `out` at 0.3 V, which gave 14% at code 1. Cascode gates at the rails for disabled slices fixed it.
- At the slow corner (125 C) `out` drew 30 nA with en low. The current scaled with the PMOS cascode width, did not change when two fingers shared each drain, and fell as `out` rose, so we take it to be drain leakage (GIDL) of the off cascodes rather than junction leakage. Narrowing the cascode from 6 um to 2 um a unit brought it to 10 nA. Parking the cascode gates at `vbuf` instead of the rails made it 25 nA.
- The replica loop had no margin, the down current device sat in triode, the bleed first went through the up output cascode, and the replica amplifier's NMOS pair sat in triode with its inputs at 0.9 V at slow. Each has its own note (replica loop, bias lines, bleed, replica amplifier headroom).
- One point of the nested DC sweep (fast, sample 15, `out` at 0.7 V, slice 4 idle) found no Newton solution in ngspice's 50 iterations once `en` stopped gating the code switches, and gmin and source stepping did not recover it. The bench now allows 200 iterations a point (`itl2`), which gives 0.61% for that sample. 1 TOhm from every node to ground (`rshunt`) also converged that sample, and over all 48 samples it gave the same mismatch figures in a quarter less CPU time, but four operating points then needed ngspice's transient fallback and one fast sample read 10.46 nA of en-low leakage against 0.14 to 0.15 nA in the others, so `itl2` stays. With it one operating point (slow, sample 5) still needs the fallback.
- The `pump` bench now runs with `itl2=50` and `noopiter`, and each slice's states run up, idle, down, so that fewer selector steps end in gmin stepping. Every printed figure matched the earlier deck within 1e-6 in the runs recorded in the bench time note, and no run needed the transient fallback.

## Open problems

- At the slow corner the en-low leakage is 24.5 nA (12.4 nA before the enable change, 9.95 nA before the bleed). No row of the specification covers it.
- The parking buffer's offset, -5.3 mV on the nominal pump at slow with `out` at 0.9 V, now sets the point where the replica matches and costs about 0.25 points of mismatch there (the mean path note). A buffer with more headroom in its NMOS pair would recover it.
- The bleed no longer follows the replica's correction, so at slow it falls to 0.234 of the pump current with `out` at 0.9 V (the bleed note).
- The up current device leaves saturation above about 0.6 V at slow (the replica amplifier note). The replica loop covers it for DC matching, and `pump_transient` at slow with node A at 0.85 and 0.9 V checks the charge law there.
