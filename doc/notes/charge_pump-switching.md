# Charge pump switching

## Design

Each slice now steers its current instead of cutting it. The current device and its code switch stay on while the slice is enabled, and a PMOS (up) or NMOS (down) pair at the current-device drain sends the current either to the output cascode or to a dummy cascode of the same size. The up dummy dumps into vss and the down dummy into vdd. Both cascodes hold the current-device drain at the same voltage (about vdd - 0.23 V for up, 0.21 V for down), so neither the gate-source nor the drain-source voltage of the large device moves when up or dn switches. The output still sees only cascode drains, and the replica and the reference mirror copy the new switch order device for device.

The idle dump costs one Icp from each side whenever the slice is enabled (supply current 313 uA against 125 uA at code 33 in the transient bench operating point). We dump into the rails and not into `vbuf`, because the parking buffer is a class-A amplifier with 5.6 uA tails and cannot take the Icp that flows whenever only one side is pulsing.

## Testbench

`benches/pump_transient.sp` runs bandgap, bias (`ib_cp`), PFD, pump at code 33 and the loop filter with 0.44 pF extra on vtune. Ref and div are 150 MHz square waves through `sg13g2_buf_1` (1 kOhm, 100 ps edges), `hold` is high for the first 3 ns and node A starts at 0.58 V. Each case runs 12 reference cycles, and the charge into node A (a 0 V ammeter between `out` and `a`) is averaged over the last 8. An ideal pump gives 0, +46 fC and -46 fC (92 uA for 0.5 ns).

## Results

Typical corner, nominal devices.

| Figure | source switches (before) | steering (now) |
|---|---|---|
| `q_zero_fc` | -96.3 | 9.7 |
| `q_late_fc` (div 0.5 ns late) | -69.9 | 45.9 |
| `q_early_fc` (div 0.5 ns early) | -118.2 | -23.7 |
| `mismatch_pct`, 16 samples | 0.45 to 1.28 | 0.37 to 1.75 |

The 16-sample range before the change is the one in `charge_pump.md`. The bench takes about 2.5 minutes a case.

## Failures and fixes

- With the switches at the source, the pump delivered net negative charge in every case, even with the divider 0.5 ns late. Every pulse moved the source of the selected current devices by about 0.6 V and turned their channels on and off, so the gate charge of several pF at code 33 was drawn from `pbias` (the replica amplifier) and `ib` (the reference diode). Both lines recovered slowly and the currents were wrong for most of the pulse. Steering the current removed the offset of about -96 fC.
- With steering the charge rises only about 35 fC per 0.5 ns of phase error instead of 46 fC, and the in-phase charge is +9.7 fC. We suspected the replica loop following the 30 mV step that each pulse puts on node A (C2 is 1.5 pF). A 10 pF cmim from `pbias` to vdd gave 9.8, 44.5 and -23.1 fC, no real change, so it was removed and the cause is still open.

## Open problems

- `q_zero_fc` (+9.7 fC, limit 5 fC) and `q_early_fc` (-23.7 fC against -46 fC) still fail. Against the in-phase case, 0.5 ns of phase error adds +36.2 fC (late) and -33.4 fC (early), about 76% of 46 fC on both sides, and the +9.7 fC offset is what puts `q_late_fc` inside its window. Candidates are charge injection of the steering pair into the cascode sources (the PMOS pair is twice as wide as the NMOS pair), the kick of the down drain on `ib`, which has no decoupling of its own, and the time the down cascode source takes to recover after a short pulse. Probing `ib`, `pbias` and the cascode sources over one cycle is the next step.
- The 16-sample `mismatch_pct` rose from 1.28% to 1.75% worst case (limit 2%), at codes 1 to 8. The slow and fast corners have not been rerun with the new slices.
- The stability of the replica loop has not been simulated.
