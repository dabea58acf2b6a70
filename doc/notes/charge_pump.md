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
- Each slice has a bleed source, a quarter-size copy of its up path (code switch, current device on `pbias`, a steering pair on `en` and a cascode on each side). It is selected with the slice and so scales with the code, and it tracks the up current, replica correction included, at every output voltage. In lock the divider leads the reference by about 2 ns, so every variable pulse is a down pulse longer than the handover.
- The cascode gates of each slice reach the shared `pcas` and `ncas` through pass gates. A local cmim of five times the cascode gate capacitance (50 fF a unit on the up side, 100 fF on the down side) holds each gate while the steered sources swing.
- A replica of eight units, always on and built exactly as a slice, feeds a rail-to-rail amplifier (complementary input pairs, mirror-summed output). The amplifier moves `pbias` until the replica midpoint equals the mean of `out` (through 100 kOhm and 1 pF), so up and down match at the present output voltage, including where a cascode leaves saturation. `pbias` carries about 35 pF of gates and is the dominant pole of this loop. 49 kOhm in series with 6 pF on the replica midpoint sets the second pole near 10 MHz and leaves the midpoint nearly unloaded at DC. The amplifier output reaches `pbias` through a small rppd link that carries no current, across which the pump bench injects to measure the loop.
- A second amplifier of the same kind, in unity gain, drives `vbuf`, which holds the internal nodes of disabled slices.
- A slice whose bit is low has its cascode gates at the rails, and its cascode sources and current-device drains parked at `vbuf`. `en` changes only the steering (the note on the pump's enable).

## Results

Bench `pump`. The control block runs one nested DC sweep: `out` from 0.3 to 0.9 V in 13 points, inside a selector that enables each slice in turn in three states (up on, dn on, both off). The bleed flows in all three states, so the idle current is taken from the other two. The currents and the bleed of every code 1 to 63 are the sums of their slices, which holds at DC because the slices share only gate nodes. The last selector pass is code 63 itself, which checks the sums (`sum_error_pct`). The replica loop gain comes from two AC runs at code 63 with the pumps idle, a voltage across the link and then a current into `pbias`, with `out` at 0.3, 0.6 and 0.9 V. The figures are the worst of the three.

Schematic, `signoff sim signoff/klavet.toml pump --corner CORNER --samples 0` for the nominal columns, and the same without `--samples 0` for the 16 mismatch samples.

| Figure | typical | slow | fast | typical, 16 samples | slow, 16 samples | fast, 16 samples |
|---|---|---|---|---|---|---|
| `mismatch_pct` (worst code, 0.3 to 0.9 V, limit 2) | 0.09 | 0.54 | 0.06 | 0.34 to 1.27 | 0.39 to 2.09 | 0.28 to 1.62 |
| worst code | 1 | 1 | 2 | | | |
| `icp_code1_ua` | 2.81 | 2.83 | 2.82 | | | |
| `icp_code24_ua` | 67.4 | 67.9 | 67.7 | | | |
| `icp_code32_ua` | 89.9 | 90.6 | 90.2 | | | |
| `icp_code55_ua` | 154.6 | 155.7 | 155.0 | | | |
| `icp_code63_ua` | 177.0 | 178.4 | 177.6 | | | |
| `bleed_ratio_min` (codes 24 and 55, `out` 0.3 to 0.9 V) | 0.2514 | 0.2486 | 0.2564 | 0.2510 to 0.2519 | 0.2482 to 0.2489 | 0.2558 to 0.2570 |
| `bleed_ratio_max` | 0.2517 | 0.2498 | 0.2566 | | | |
| `bleed_ratio_code33` (`out` 0.6 V) | 0.2515 | 0.2486 | 0.2565 | | | |
| `replica_loop_gain_db` | 68.8 | 41.0 | 79.6 | 67.6 to 69.9 | 38.3 to 43.4 | 79.3 to 79.9 |
| `replica_phase_margin_deg` | 59.5 | 61.8 | 56.4 | 59.0 to 59.9 | 61.6 to 62.0 | 55.7 to 56.8 |
| `replica_crossover_mhz` | 4.21 | 2.59 | 5.43 | | | |
| `leak_na` (en low, 0.3 to 0.9 V) | 0.09 | 24.46 | 0.15 | | | |
| `power_uw` (idle, code 40, ib and bleed included) | 416.5 | 391.8 | 445.0 | | | |
| `sum_error_pct` | 0.012 | 0.14 | 0.022 | | | |

The bleed at each code and voltage is in the note on the bleed. One slow sample of 16 (sample 16, 2.09%) misses the mismatch row. With `en` still gating the code switches the worst slow sample was sample 5 (2.66%, code 1, `out` at 0.9 V, where the up path is in triode), and the design before the bleed missed by 2.62% (sample 11). The 16-sample columns come from `signoff sim signoff/klavet.toml pump --corner CORNER`; the nominal columns from the same with `--samples 0`. The bench took 43 to 54 CPU seconds a run before the enable change. With it the CI run of commit 4af58f3 took 2033, 2274 and 2182 CPU s for the 16 samples at typical, slow and fast, and that of a6903d0 2918, 2764 and 2688 s, 130 to 180 s a run; a copy of one typical sample took 118 s without `itl2` and 181 s with it, side by side on a quiet machine.

## Failures and fixes

- The first bench ran a DC sweep for every code and took about 3 CPU minutes, because every sweep restarts the operating point with gmin stepping. We now sweep each slice once and sum. With the bleed, three states a slice and the loop runs, the first version took 118 s, and several operating points converged only through ngspice's transient fallback. Most of that came from a filter in the replica loop (the replica loop note). One nested sweep, a `.csparam` for the logic high in place of an extra operating point, and node guesses for the replica loop do the rest. Without the guesses, the first point of a selector step sometimes found no Newton solution and ended in the transient fallback, which left the replica midpoint unsettled: 5.2% of mismatch at slow (code 4) and 11.1% in one typical sample (code 8). `noopiter` made that more frequent and is not used.
- The unit came out at 2.2 uA instead of 2.8 uA, because the plain reference diode sat at 0.47 V while the slice devices sat at 0.15 V, close to saturation. The low-voltage cascode reference and a higher cascode bias (0.21 V at the slice drain) fixed it.
- The replica first had single switches, which dropped 0.8 mV less than the slice pair and gave 0.72% of mismatch at every voltage. Copying the switches brought it to 0.02%.
- Disabled slices with floating sources leaked up to 200 nA into `out` at 0.3 V, which gave 14% at code 1. Cascode gates at the rails for disabled slices fixed it.
- At the slow corner (125 C) `out` drew 30 nA with en low. The current scaled with the PMOS cascode width, did not change when two fingers shared each drain, and fell as `out` rose, so we take it to be drain leakage (GIDL) of the off cascodes rather than junction leakage. Narrowing the cascode from 6 um to 2 um a unit brought it to 10 nA. Parking the cascode gates at `vbuf` instead of the rails made it 25 nA.
- The replica loop had no margin, the down current device sat in triode, and the bleed first went through the up output cascode. Each has its own note (replica loop, bias lines, bleed).
- One point of the nested DC sweep (fast, sample 15, `out` at 0.7 V, slice 4 idle) found no Newton solution in ngspice's 50 iterations once `en` stopped gating the code switches, and gmin and source stepping did not recover it. The bench now allows 200 iterations a point (`itl2`), which gives 0.61% for that sample. 1 TOhm from every node to ground (`rshunt`) also converged that sample, and over all 48 samples it gave the same mismatch figures in a quarter less CPU time, but four operating points then needed ngspice's transient fallback and one fast sample read 10.46 nA of en-low leakage against 0.14 to 0.15 nA in the others, so `itl2` stays. With it one operating point (slow, sample 5) still needs the fallback.

## Open problems

- At the slow corner the en-low leakage is 24.5 nA (12.4 nA before the enable change, 9.95 nA before the bleed). No row of the specification covers it.
- The mismatch row still misses at slow, by one sample of 16 (2.09%).
- The bench's time a run, times 48 runs for the mismatch row, is a large part of a full sign-off run. A copy of one typical sample with the mux inputs on the rails in place of the two tie cells took 87.5 CPU s against 118 s (both without `itl2`; the sample's mismatch draw differs, because the device list changed). Not adopted yet: it needs the 48 samples and the loop run again.
