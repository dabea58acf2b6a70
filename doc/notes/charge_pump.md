## Design

The pump is six binary slices of a 2.8 uA unit (1, 2, 4, 8, 16 and 32 units, each a wider device with ng equal to its unit count). Every slice has a cascoded PMOS up cell and a cascoded NMOS down cell. The first cut had two switches in series at the source of each current device, one driven by up or dn through a kit buffer and one by the slice enable (code bit and en). The up and dn switching now steers the current at the drain instead, as the note on the pump's switching describes, and the code switch stays at the source. The output sees only the cascode drains.

- The 10 uA `ib` enters a low-voltage cascode mirror whose bottom device is diode-connected through the cascode, so the mirror device sees the same drain voltage (about 0.21 V) as a slice. Its source carries copies of the two slice switches.
- A replica of eight units, always on and built exactly as a slice, feeds a rail-to-rail amplifier (complementary input pairs, mirror-summed output). The amplifier moves `pbias` until the replica midpoint equals `out`, so up and down match at the present output voltage, including where a cascode leaves saturation. A 1 pF Miller capacitor from the replica midpoint to `pbias` compensates the loop.
- A second amplifier of the same kind, in unity gain, drives `vbuf`, which holds the internal nodes of disabled slices.
- A disabled slice (bit low or en low) has its cascode gates at the rails and its cascode sources parked at `vbuf`. With en low, every slice is disabled, so the pump is tristated.

## Results

Bench `pump`, one DC sweep of `out` from 0.3 to 0.9 V in 13 points for each slice and direction (up on and dn off, then dn on and up off). The currents of every code 1 to 63 are the sums of their slices, which is exact at DC because the slices share only gate nodes. A direct run at code 63 checks the sum (`sum_error_pct`).

| Figure | typical | slow | fast | typical, 16 samples |
|---|---|---|---|---|
| `mismatch_pct` (worst code, 0.3 to 0.9 V) | 0.18 | 1.63 | 0.075 | 0.45 to 1.28 |
| worst code | 1 | 1 | 32 | 1 to 16 |
| `icp_code1_ua` | 2.82 | 2.81 | 2.83 | 2.80 to 2.85 |
| `icp_code24_ua` | 67.7 | 67.4 | 67.9 | 67.4 to 68.1 |
| `icp_code32_ua` | 90.3 | 89.9 | 90.6 | 89.7 to 90.8 |
| `icp_code55_ua` | 155.2 | 154.4 | 155.7 | 154.3 to 156.1 |
| `icp_code63_ua` | 177.7 | 176.9 | 178.3 | 176.8 to 178.8 |
| `leak_na` (en low, 0.3 to 0.9 V) | 0.08 | 9.95 | 0.16 | 0.08 |
| `power_uw` (idle, code 40, ib included) | 113.5 | 101.0 | 124.0 | 112.6 to 114.5 |
| `sum_error_pct` | 0.03 | 0.25 | 0.05 | 0.03 |

The bench takes 21 to 25 CPU seconds a run. The small-signal capacitance at `out` (a separate AC run at 1 MHz, typical, code 63, pulses off) is 0.23 pF at 0.6 V and 0.24 pF with en low. Through the held idle sources it rises to 1.3 pF at 0.9 V and 4.6 pF at 0.3 V.

## Failures and fixes

- The first bench ran a DC sweep for every code and took about 3 CPU minutes, because every sweep restarts the operating point with gmin stepping. We now sweep each slice once and sum.
- The unit came out at 2.2 uA instead of 2.8 uA, because the plain reference diode sat at 0.47 V while the slice devices sat at 0.15 V, close to saturation. The low-voltage cascode reference and a higher cascode bias (0.21 V at the slice drain) fixed it.
- The replica first had single switches, which dropped 0.8 mV less than the slice pair and gave 0.72% of mismatch at every voltage. Copying the switches brought it to 0.02%.
- Disabled slices with floating sources leaked up to 200 nA into `out` at 0.3 V, which gave 14% at code 1. Cascode gates at the rails for disabled slices fixed it.
- At the slow corner (125 C) `out` drew 30 nA with en low. The current scaled with the PMOS cascode width, did not change when two fingers shared each drain, and fell as `out` rose, so we take it to be drain leakage (GIDL) of the off cascodes rather than junction leakage. Narrowing the cascode from 6 um to 2 um a unit brought it to 10 nA. Parking the cascode gates at `vbuf` instead of the rails made it 25 nA.

## Open problems

- At the slow corner the en-low leakage is 9.95 nA, at the 10 nA limit, and the 62 disabled units add the same leakage to a code-1 measurement, which sets the 1.63% nominal mismatch. The slow and fast runs with 16 samples were not made. A gate-off level for the PMOS cascodes between the rail and `vbuf`, or a shorter cascode, is the next step.
- Not simulated: the transient with 150 MHz pulses into the loop filter, the stability of the replica loop, and the kick that the large current-device gates (about 0.3 pF a unit) give `ib` and `pbias` when the sources swing. The buffer error is 5 to 10 mV at the ends of the range.
- The PFD drives only the four input buffers (sg13g2_buf_4).
