The replica amplifier holds the replica midpoint at the mean of `out`. Where the up path leaves saturation (slow corner, `out` near 0.9 V on 1.14 V), the up current depends on its own output voltage, so every millivolt between the replica midpoint and `out` becomes up/down mismatch in every slice alike.

## Failure

At slow one mismatch sample of 16 missed the 2% row (sample 16, 2.09%). Its worst point was code 2 with `out` at 0.9 V, but every slice and code 63 read +1.7 to +2.1% there and under 0.6% at 0.85 V, so the error was common to the pump and not a slice's own mismatch.

An operating point of that sample (code 63, up on) showed why:

| `out` | replica less `out_mean` (sample 16) | same, no mismatch | up current device, Vds against Vdsat | amplifier pair, Vds |
|---|---|---|---|---|
| 0.6 V | 4.3 mV | 1.3 mV | 0.229 against 0.233 V | 0.31 V |
| 0.85 V | 9.1 mV | 2.2 mV | 0.196 against 0.235 V | 0.10 V |
| 0.9 V | 14.6 mV | 4.0 mV | 0.168 against 0.240 V | 0.06 V |

The amplifier's NMOS pair, the only active half with its inputs at 0.9 V, sat in triode. Its W/L 2 PMOS diode loads held its drains at vdd - 0.55 V (0.59 V) while its common source sat at 0.53 V. With the pair's gain gone, the amplifier's own device mismatch appeared at its input almost in full, and the replica settled 14.6 mV above `out`.

## Fix

The NMOS pair went from 4 by 1 um to 16 by 1 um and every PMOS mirror of the amplifier from 4 by 2 um to 16 by 1 um (W/L 16). The pair then works in weak inversion with about 0.25 V of Vgs, its loads drop about 0.37 V, and at 0.9 V the pair keeps 0.12 V across it. The pump's slices, bleed and replica are unchanged, so the charge law at typical stays as it was. The parking buffer uses the same amplifier and follows the change.

The same sample with the fix gives 2.9 mV between the replica and `out` at 0.9 V, and 0.97% (code 1, `out` 0.45 V) in place of 2.09%.

## Results

Schematic, `signoff sim signoff/klavet.toml pump --corner slow -j 3` (16 samples). The run after the fix already used the split `pump` deck (the note on the pump's bench time), whose sweep is the same.

| Figure | before | after |
|---|---|---|
| `mismatch_pct`, 16 samples | 0.39 to 2.09 | 0.26 to 1.39 |
| worst sample | 16 (code 2, 0.9 V) | 13 (code 1, 0.9 V) |
| `bleed_ratio_min`, 16 samples (codes 24 and 55 before, 24 to 55 after) | 0.2482 to 0.2489 | 0.2479 to 0.2486 |

The up current device itself still leaves saturation above about 0.6 V at slow (W/L 2, 0.21 V of overdrive). We left it as it is, because a wider device raises gm/I and with it the mismatch of each unit, and it would also change the bleed copy and the charge law at typical.
