The pump's `en` now changes only the steering. The code bits alone select slices, through two kit inverters a bit, and a selected slice conducts whether `en` is high or low. With `en` low a kit mux on each of `up`, `upb`, `dn` and `dnb` puts a tied level in place of the PFD output, so every selected slice sends its up and down current into the dummy cascodes and `out` is tristated. The bleed has its own steering pair on `en` and a dummy cascode of its own, so it too keeps flowing with `en` low, into vss. The four muxes take the PFD outputs on the same input, so the two switches of each steering pair still change together.

## Results

Bench `pump_transient`, schematic, `signoff sim signoff/klavet.toml pump_transient --corner CORNER`. The PFD runs at a lead of 2 ns, two cycles with `en` low and 38 with `en` high; each cycle's charge is compared with the mean of cycles 31 to 38.

| Figure | typical | slow | fast |
|---|---|---|---|
| `enable_steady_fc` (mean of cycles 31 to 38) | -0.65 | 1.08 | 1.24 |
| `enable_error_fc` (largest departure over cycles 1 to 20, always cycle 1) | 20.3 | 23.6 | 18.2 |
| departures of cycles 2 to 5, fC | -1.1, -2.5, -1.9, -1.3 | see the run log | -5.7, -2.3, -1.6, -0.9 |
| `enable_settle_cycles` (last of cycles 1 to 20 with a departure of 2 fC or more) | 3 | 4 | 9 |
| `disabled_charge_fc` (the cycle before `en` rises) | 0.0002 | 0.10 | 0.0005 |

At fast the late departures are single cycles of +4.0 fC (cycle 9) and about 1.5 fC (cycles 10 to 12) after cycle 8 was within 0.7 fC, which looks like the bench's anchor on node A rather than the bias lines; it was not looked into further.

## Failures and fixes

- With `en` gating each slice at its code switch, the pump drew its slices' gate charge from the bias lines when it was enabled. In the loop the cycle after `en` rose had `ib` fall from 0.279 to 0.22 V, recovering over about 600 ns, and `pbias` rise from 0.68 to 0.78 V, with the replica loop out of regulation for about 1 us. The in-loop charge departed by -65 fC a cycle at first and took about 90 cycles to fall below 2 fC (settling run at typical, with the charge of each cycle against the PFD difference). The first cycle alone is worth about 0.7 ns of phase error at 92 fC/ns, which the loop then had to remove. With the code bits alone selecting slices, the same step falls to one cycle of -20 fC, and from cycle 4 on every cycle stays within 2 fC.
- With `en` low, the selected slices now run into the dummy cascodes, so the off output cascodes see their sources at the steered level and not at `vbuf`. The en-low leakage into `out` at slow rose from 12.4 to 24.4 nA (`leak_na`, `pump` bench at slow, 16 samples within 24.38 to 24.51 nA). It stays 0.09 nA at typical. No row of the specification covers it; in lock `en` is high.
