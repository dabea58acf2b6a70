Each slice sources a bleed current into `out` from a quarter-size copy of its up path: a code switch on `tb`, a current device (2.32 um by 5 um a unit against 10 by 5 um), a steering pair on `en` that copies the up steering drop, and its own cascode on the slice's `pcas_local` with a dummy cascode into vss beside it. The bleed therefore scales with the code, turns off with the slice and is steered away from `out` while `en` is low. An unselected slice parks the bleed cascode's source and the current device's drain at `vbuf`, as it does for the up and down cells.

The current devices sit on `pbleed`. One up unit (code switch, current device, steering switch and cascode, as in a slice) has its gate on its cascode drain and carries one down unit, also built as in a slice, on `ib`. `pbleed` is then close to the `pbias` that the replica loop sets with `out` near 0.6 V, and a 1.35 pF cmim holds it. It does not move with node A's mean, so only the bleed cascode's own output conductance reaches `out` (the mean path note). The price is that the bleed no longer follows the up current where the up path leaves saturation, at slow with `out` near 0.9 V.

In lock the bleed is balanced by the down pulses, so the divider leads the reference and every variable pulse is a down pulse longer than the handover. The lead at which the charge of a cycle is zero (`pump_transient`, code 33, node A at 0.6 V) is 1.99 ns at typical, 1.97 ns at slow and 2.02 ns at fast, and at slow 1.70 and 1.54 ns with node A at 0.85 and 0.9 V. It exceeds the bleed fraction of a period (1.68 ns at typical) because the pump delivers more than the bleed where both pulses are short. At zero lead, where the up and down pulses are both the PFD reset pulse, the cycle's charge is 169.4 fC at typical.

## Results

Bench `pump`, schematic, nominal pump of `signoff sim signoff/klavet.toml pump --corner CORNER -j 2`. Bleed over the pump current of the same code, the mean of up and down, at the same output voltage.

| Code, `out` | typical | slow | fast |
|---|---|---|---|
| 24, 0.3 V | 0.2531 | 0.2521 | 0.2582 |
| 24, 0.9 V | 0.2497 | 0.2357 | 0.2559 |
| 33, 0.6 V | 0.2517 | 0.2485 | 0.2570 |
| 55, 0.3 V | 0.2531 | 0.2521 | 0.2582 |
| 55, 0.9 V | 0.2497 | 0.2358 | 0.2558 |

The project row `pump_bleed` holds the least bleed ratio at 0.22 or more. The `pump` bench takes it over every code from 24 to 55 and every output voltage from 0.3 to 0.9 V (`bleed_ratio_min`), in every mismatch sample at each corner. Over the 16 samples of the same runs it reads 0.2476 to 0.2520 at typical, 0.2340 to 0.2372 at slow and 0.2532 to 0.2588 at fast. The largest ratio over the same codes and voltages is 0.2562 at typical, 0.2550 at slow and 0.2621 at fast, under the 0.30 that the ripple and relock budgets allow. With `pbias` on the bleed the least ratio was 0.2479 at slow, and the ratio moved by under 0.002 from 0.3 to 0.9 V at every corner.

With en low, `out` draws 0.086, 24.45 and 0.137 nA at typical, slow and fast (`pump_bias`).

## Failures and fixes

- The first copy used the up device's width over four (2.5 um a unit) and gave 0.269 at typical, since the narrower devices do not scale exactly. 2.32 um gives 0.252.
- To save the extra cascode and its leakage we first returned the bleed into the up output cascode's source, so that the output cascode always carried the bleed. The slow en-low leakage stayed at 9.95 nA, but the mismatch rose to 1.33% (code 32, typical), because that cascode carried up plus bleed while up was on, its source fell, and the slice's up current device then saw another drain voltage than the replica's. The bleed has its own cascode again.
- The separate bleed cascodes raised the slow en-low leakage from 9.95 to 14.4 nA, which is the drain leakage of a quarter more PMOS cascode width on `out`. Parking the bleed cascode's source at `vbuf` brings it to 12.4 nA.
- On `pbias` the bleed carried the replica's correction of the output conductance to `out` a loop delay late, 0.39 to 0.47 fC a cycle for 100 mV of node A's mean at DC, and 1.4 to 1.7 fC in AC once the mean filter was off node A. The bleed now sits on `pbleed` (the mean path note).
