Each slice sources a bleed current into `out` from a quarter-size copy of its up path: a code switch on `tb`, a current device on `pbias` (2.32 um by 5 um a unit against 10 by 5 um), a steering pair on `en` that copies the up steering drop, and its own cascode on the slice's `pcas_local` with a dummy cascode into vss beside it. The bleed therefore scales with the code, turns off with the slice, is steered away from `out` while `en` is low, and follows the up current wherever the replica loop moves `pbias`, including where the up cascodes leave saturation at slow with `out` at 0.9 V. An unselected slice parks the bleed cascode's source and the current device's drain at `vbuf`, as it does for the up and down cells.

In lock the bleed is balanced by the down pulses, so the divider leads the reference and every variable pulse is a down pulse longer than the handover. The lead at which the charge of a cycle is zero is 1.99 ns at typical, 1.99 ns at slow and 2.01 ns at fast (the sweep is in the switching note). It exceeds the bleed fraction of a period (1.68 ns at typical) because the pump delivers more than the bleed where both pulses are short: at zero lead, where the up and down pulses are both the PFD reset pulse, the cycle's charge is 171.4 fC against 155.5 fC of bleed (0.2515 of 92.7 uA over 6.67 ns, typical).

## Results

Bench `pump`, schematic, `signoff sim signoff/klavet.toml pump --corner CORNER --samples 0`. Bleed over the pump current of the same code, the mean of up and down, at the same output voltage.

| Code, `out` | typical | slow | fast |
|---|---|---|---|
| 24, 0.3 V | 0.2514 | 0.2487 | 0.2564 |
| 24, 0.9 V | 0.2517 | 0.2498 | 0.2566 |
| 33, 0.6 V | 0.2515 | 0.2486 | 0.2565 |
| 55, 0.3 V | 0.2514 | 0.2487 | 0.2564 |
| 55, 0.9 V | 0.2517 | 0.2498 | 0.2566 |

Every value lies within 0.22 to 0.30, and over 16 mismatch samples the range is 0.2510 to 0.2526 at typical, 0.2482 to 0.2516 at slow and 0.2558 to 0.2576 at fast. With en low, `out` draws 0.09, 24.5 and 0.15 nA at typical, slow and fast (12.4 nA at slow before the enable change, the note on the pump's enable).

The project row `pump_bleed` holds the least bleed ratio at 0.22 or more. The `pump` bench takes it over every code from 24 to 55 and every output voltage from 0.3 to 0.9 V (`bleed_ratio_min`), in every mismatch sample at each corner. With the wide replica amplifier (`signoff sim signoff/klavet.toml pump --corner CORNER`, 16 samples) it reads 0.2507 to 0.2516 at typical, 0.2479 to 0.2486 at slow and 0.2556 to 0.2567 at fast. The largest ratio over the same codes and voltages is 0.2526 at typical, 0.2505 at slow and 0.2576 at fast, under the 0.30 that the ripple and relock budgets allow.

## Failures and fixes

- The first copy used the up device's width over four (2.5 um a unit) and gave 0.269 at typical, since the narrower devices do not scale exactly. 2.32 um gives 0.252.
- To save the extra cascode and its leakage we first returned the bleed into the up output cascode's source, so that the output cascode always carried the bleed. The slow en-low leakage stayed at 9.95 nA, but the mismatch rose to 1.33% (code 32, typical), because that cascode carried up plus bleed while up was on, its source fell, and the slice's up current device then saw another drain voltage than the replica's. The bleed has its own cascode again.
- The separate bleed cascodes raised the slow en-low leakage from 9.95 to 14.4 nA, which is the drain leakage of a quarter more PMOS cascode width on `out`. Parking the bleed cascode's source at `vbuf` brings it to 12.4 nA.
