## Design

Each slice steers its current instead of cutting it. The current device and its code switch stay on while the slice is enabled, and a PMOS (up) or NMOS (down) pair at the current-device drain sends the current either to the output cascode or to a dummy cascode of the same size. The up dummy dumps into vss and the down dummy into vdd. Both cascodes hold the current-device drain at the same voltage (about vdd - 0.23 V for up, 0.21 V for down), so the gate-source voltage of the large device does not move when up or dn switches. The output still sees only cascode drains, and the replica and the reference mirror copy the switch order device for device.

The idle dump costs one Icp from each side whenever the slice is enabled. We dump into the rails and not into `vbuf`, because the parking buffer is a class-A amplifier with 5.6 uA tails and cannot take the Icp that flows whenever only one side is pulsing.

The bleed makes the pump work away from zero phase. In lock the divider leads the reference by about 2 ns, the up pulse is the PFD reset pulse every cycle, and only the down pulse changes width (0.6 to 2.8 ns of lead with the MASH). The charge must be affine in the lead over that range, so the bench sweeps the lead and fits a line there.

## Testbench

`benches/pump_transient.sp` runs bandgap, bias (`ib_cp`), PFD, pump at code 33 and the loop filter with 0.44 pF extra on vtune, so that node A ripples as in the loop. The reference is a 150 MHz square wave and the divider a 0.55 ns pulse (one prescaler period, as the divider's own output), both through `sg13g2_buf_1` from 1 kOhm with 100 ps edges. `hold` is high for the first 3 ns.

- One transient steps the lead (reference edge time less divider edge time) from -1.5 to +3 ns in 0.25 ns steps. The first lead is held for 40 reference cycles while the bias lines settle, then each lead runs two cycles and the second is measured, from 3.5 ns before a reference edge for one period. The control block writes the divider's PWL from this schedule.
- The charge is the integral of a 0 V ammeter between `out` and node A.
- A bench-only fixture keeps the mean of node A near the deck parameter `node_a` (0.6 V unless a row sets it). A PWL current source beyond the ammeter takes out the ideal mean current of each lead (bleed 0.25 of 92.4 uA, less 92.4 uA times the lead over the period), and a 2 kOhm anchor to `node_a` through 100 uH takes the rest. The anchor is 94 kOhm at 150 MHz, so the ripple is untouched.
- The locked range is the static offset, a bleed of 0.25 of the down current times the 6.67 ns period (1.67 ns), plus and minus the modulator's 1.08 ns, which gives 0.59 to 2.75 ns. The fit is a least-squares line over the sweep leads that just cover that range (0.5 to 2.75 ns, ten points). The slope is given in fC/ns and as a fraction of 92.4 fC/ns (33 units of 2.8 uA), and the departure (`affine_error_pct`) as the largest distance from the line over the charge that the fitted slope spans across the 2.16 ns of the locked range. The bench prints the fitted leads (`fit_low_ns`, `fit_high_ns`, `fit_points`). The tables below that come before the amplifier change used a fit over 0.75 to 2.75 ns and a span of 2.2 ns.
- The bench prints its own CPU time (`cpu_s`, read from /proc by `scripts/cpu_seconds.py`), since ngspice keeps it out of reach of vectors.

## Results

Schematic, `signoff sim signoff/klavet.toml pump_transient --corner CORNER`. Charge per cycle in fC.

| Lead, ns | typical | slow | fast |
|---|---|---|---|
| -1.50 | 287.65 | 262.08 | 321.05 |
| -1.25 | 263.77 | 240.27 | 295.62 |
| -1.00 | 242.06 | 219.41 | 269.74 |
| -0.75 | 220.10 | 199.17 | 246.88 |
| -0.50 | 200.75 | 181.74 | 225.43 |
| -0.25 | 184.58 | 166.24 | 207.00 |
| 0 | 171.39 | 152.76 | 192.75 |
| 0.25 | 153.71 | 136.25 | 175.28 |
| 0.50 | 135.10 | 119.00 | 153.38 |
| 0.75 | 113.38 | 100.85 | 131.16 |
| 1.00 | 89.88 | 81.21 | 106.08 |
| 1.25 | 67.39 | 61.37 | 79.63 |
| 1.50 | 45.35 | 41.03 | 53.54 |
| 1.75 | 22.24 | 20.48 | 27.14 |
| 2.00 | -1.07 | -0.22 | 0.90 |
| 2.25 | -24.34 | -21.04 | -25.25 |
| 2.50 | -46.89 | -41.91 | -51.61 |
| 2.75 | -70.17 | -62.79 | -77.71 |
| 3.00 | -94.08 | -83.73 | -103.79 |

| Figure | typical | slow | fast |
|---|---|---|---|
| `slope_fc_per_ns` | 91.62 | 82.00 | 104.73 |
| `slope_fraction` (of 92.4 fC/ns) | 0.992 | 0.887 | 1.133 |
| `intercept_fc` (fit at zero lead) | 182.09 | 163.39 | 210.37 |
| `zero_lead_ns` (static offset) | 1.987 | 1.992 | 2.009 |
| `affine_error_pct` (limit 2) | 0.34 | 0.57 | 0.29 |
| `node_a_min_v`, `node_a_max_v` | 0.582, 0.612 | 0.568, 0.612 | 0.601, 0.617 |
| `cpu_s` | 454 | 525 | 473 |

The slope follows the bias block's `ib_cp`, which is vref over an rppd resistor and so moves with the resistor corner (low at fast, high at slow), as the loop filter's R1 does. The loop model should take the down slope and the bleed of its own corner: at typical 91.62 fC/ns and a bleed of 0.2515 of the pump current (code 33, `out` 0.6 V, from the main pump note).

### After the amplifier change

The replica amplifier was widened (its own note), and the fit now covers 0.5 to 2.75 ns. Schematic, `signoff sim signoff/klavet.toml pump_transient --corner CORNER --at node_a=LEVEL -j 1`.

| Figure | typical, 0.6 V | slow, 0.6 V | slow, 0.85 V | slow, 0.9 V | fast, 0.6 V |
|---|---|---|---|---|---|
| `slope_fc_per_ns` | 91.52 | 81.21 | 81.17 | 81.41 | 103.81 |
| `slope_fraction` | 0.990 | 0.879 | 0.878 | 0.881 | 1.124 |
| `zero_lead_ns` | 1.987 | 1.993 | 1.750 | 1.620 | 2.007 |
| `affine_error_pct` (row 2) | 0.41 | 1.35 | 1.08 | 1.33 | 1.35 |
| `node_a_min_v`, `node_a_max_v` | 0.582, 0.613 | 0.568, 0.612 | 0.820, 0.857 | 0.867, 0.904 | 0.600, 0.617 |
| `enable_error_fc`, `enable_settle_cycles` | 20.5, 3 | 23.7, 3 | 5.7, 3 | 9.3, 1 | 18.5, 7 |
| `cpu_s` | 638 | 529 | 485 | 600 | 529 |

At typical the charge of every lead from 0.25 to 3 ns lies within 0.22 fC of the run before the change (2.75 ns: -70.24 against -70.17 fC), and of every lead below within 0.9 fC (-1 ns: 241.17 against 242.06 fC), so the charge law that the typical loop depends on is unchanged. Over the old fit range and span the departure is 0.33% (0.34% before). The extra point at 0.5 ns, where the down pulse is still short, raises it to 0.41%. At fast the charge of every lead lies within 0.2 fC of the run before the change, and the departure is 0.26% over the old range, but the 0.5 ns point sits 3.0 fC off the new line, which gives 1.35%. At slow with node A at 0.6 V every lead lies within 0.42 fC of the run before, the departure over the old range is 0.63% (0.57% before), and the 0.5 ns point again raises it, to 1.35%.

At slow with node A at 0.9 V the charge stays affine within 1.33%, but the zero-charge lead falls from 1.99 ns (node A at 0.6 V) through 1.75 ns (0.85 V) to 1.62 ns. The DC bleed ratio there is still 0.2485 to 0.2504 at codes 24 and 55 (`pump` bench, 16 samples), so the difference comes from the pulses. Which part of them was not measured further. In lock at the window top the shortest lead is then about 0.54 ns, near the 0.6 ns handover that the bleed was sized to clear.

The previous designs at typical, from the bench of that time (three 12-cycle runs, node A starting at 0.58 V):

| Figure | source switches | steering |
|---|---|---|
| `q_zero_fc` | -96.3 | 9.7 |
| `q_late_fc` (div 0.5 ns late) | -69.9 | 45.9 |
| `q_early_fc` (div 0.5 ns early) | -118.2 | -23.7 |

### Wire estimates

The four drive lines, the code lines, the bleed's gate lines and the bias lines of the cell now carry 35 fF each, an estimate for 200 um along the slices at 17.5 fF per 100 um. On the drive lines that is about a third more load on `dn_drive` and `dnb_drive` and a sixth more on `up_drive` and `upb_drive`, whose switches are twice as wide. Schematic, `signoff sim signoff/klavet.toml pump_transient --corner CORNER -j 1` (fast with `--at node_a=0.6`), with the replica's compensation on `out_mean` in both columns.

| Figure | typical, no wires | typical | slow, 0.6 V | slow, 0.85 V | slow, 0.9 V | fast |
|---|---|---|---|---|---|---|
| `slope_fc_per_ns` | 91.58 | 91.36 | 81.92 | 81.74 | 81.74 | 102.39 |
| `slope_fraction` | 0.991 | 0.989 | 0.887 | 0.885 | 0.885 | 1.108 |
| `intercept_fc` | 181.52 | 181.77 | 161.53 | 141.52 | 131.96 | 206.93 |
| `zero_lead_ns` | 1.982 | 1.990 | 1.972 | 1.731 | 1.615 | 2.021 |
| `affine_error_pct` (rows 2) | 0.34 | 1.03 | 1.10 | 1.03 | 1.28 | 1.57 |
| `node_a_min_v`, `node_a_max_v` | 0.582, 0.612 | 0.582, 0.612 | 0.568, 0.612 | 0.820, 0.856 | 0.868, 0.903 | 0.600, 0.616 |
| `enable_error_fc`, `enable_settle_cycles` | 19.7, 1 | 22.9, 2 | 25.7, 2 | 8.2, 1 | 12.3, 1 | 22.1, 2 |
| `cpu_s` | 217 | 214 | 225 | 223 | 225 | 224 |

The CPU times were read at a machine load of 6 to 11.

The charges from the fitted line over 0.5 to 2.75 ns show where the departure comes from (fC, leads in steps of 0.25 ns):

| Run | 0.5 | 0.75 | 1.0 | 1.25 | 1.5 | 1.75 | 2.0 | 2.25 | 2.5 | 2.75 |
|---|---|---|---|---|---|---|---|---|---|---|
| typical, no wires | -0.55 | +0.41 | -0.37 | -0.10 | +0.68 | +0.45 | +0.05 | -0.30 | +0.05 | -0.32 |
| typical | -2.03 | -0.15 | +0.82 | +0.97 | +0.84 | +0.83 | +0.46 | -0.18 | -0.60 | -0.95 |
| slow, 0.6 V | -1.94 | -0.18 | +0.57 | +1.02 | +0.99 | +0.82 | +0.47 | -0.08 | -0.58 | -1.07 |
| fast | -3.46 | +0.30 | +1.68 | +1.55 | +1.21 | +0.59 | +0.14 | -0.20 | -0.73 | -1.08 |

With the wires the shortest down pulse (0.5 ns lead) delivers 1.5 to 3.5 fC less than the line, and the rest bends in the same way at every corner, so this is the slower edge of the down switches and not the step of the simulator. Every row still holds, with the least room at fast (1.57% against 2%).

### Bleed on its own reference

The bleed now sits on `pbleed` in place of `pbias`, the mean filter takes `vbuf`, and the amplifier tails mirror `ntail` (the mean path note). Schematic, `signoff sim signoff/klavet.toml pump_transient --corner CORNER` (typical and fast with `--at node_a=0.6`, slow with `-j 2`), at a load of 4 to 5.

| Figure | typical | slow, 0.6 V | slow, 0.85 V | slow, 0.9 V | fast |
|---|---|---|---|---|---|
| `slope_fc_per_ns` | 91.57 | 82.06 | 81.62 | 81.45 | 102.64 |
| `slope_fraction` | 0.991 | 0.888 | 0.883 | 0.881 | 1.111 |
| `intercept_fc` | 182.16 | 162.02 | 138.82 | 125.03 | 207.41 |
| `zero_lead_ns` | 1.989 | 1.975 | 1.701 | 1.535 | 2.021 |
| `affine_error_pct` (rows 2) | 0.90 | 1.06 | 1.00 | 1.22 | 1.21 |
| `node_a_min_v`, `node_a_max_v` | 0.581, 0.612 | 0.567, 0.612 | 0.818, 0.855 | 0.865, 0.902 | 0.600, 0.617 |
| `enable_error_fc`, `enable_settle_cycles` | 22.4, 2 | 24.7, 1 | 5.6, 1 | 7.0, 1 | 22.0, 2 |
| `cpu_s` | 211 | 214 | 217 | 224 | 201 |

Every row holds with more room than before. No log contains "Transient op". At slow the zero-charge lead falls further toward the top of the window (1.54 ns at 0.9 V against 1.62 ns), because the bleed no longer follows the replica's correction there (0.234 of the pump current at 0.9 V, the bleed note). In lock at the window top the shortest lead is then about 0.46 ns, a little below the 0.5 ns where the fit starts, and the shortest down pulse is that lead plus the reset pulse.

## Failures and fixes

- With the switches at the source, the pump delivered net negative charge in every case, even with the divider 0.5 ns late. Every pulse moved the source of the selected current devices by about 0.6 V and turned their channels on and off, so the gate charge of several pF at code 33 was drawn from `pbias` (the replica amplifier) and `ib` (the reference diode). Steering the current removed the offset of about -96 fC.
- With steering alone the charge rose about 35 fC per 0.5 ns of phase error instead of 46 fC, with +9.7 fC in phase. The lead sweep showed three causes: the replica loop rang (the replica loop note), the down current devices sat in triode and tied `ib` to their drains, and the cascode gates followed their sources (the bias lines note). A 10 pF cmim on `pbias` had made no difference, because the loop itself was at fault.
- The short bench recorded the settling of the bias lines as pump behaviour. Its successor measures only after 40 cycles, and a cycle measured right after a step differs from the next by under 0.3 fC in the locked range.
- The divider pulse of the first sweeps was 1.6 ns wide, so its falling edge landed inside the longer down pulses. The PFD's flip-flop then disturbed that pulse by about 1 fC at one lead (departure 0.59% against 0.33% with a 3 ns pulse, typical). The bench now uses the divider's own 0.55 ns pulse, whose falling edge sits at a fixed place in every down pulse.
- Without the anchor, node A sat at 0.59 to 0.65 V at typical but 0.77 to 0.79 V at slow, because the pump's extra 28 to 61 fC a cycle at zero lead is not in the ideal fixture. The anchor holds every corner within 0.58 to 0.62 V.
- The ammeter current rings from one time point to the next after each edge, which is trapezoidal integration of the 0 V source in series with C2. Node voltages do not ring, and the integral of the ammeter current equals the charge change of the filter, so the figures stand. A 50 ps step limit in place of 20 ps moved the old bench's in-phase charge from 9.74 to 12.39 fC, so the bench keeps 20 ps.

## Open problems

- The bench holds node A at 0.6 V. A copy of the deck with the anchor and the start at 0.45 V, run at slow (node A 0.44 to 0.46 V), gives a departure of 0.73% and a slope of 84.3 fC/ns. With 0.85 V (node A 0.85 to 0.86 V, the up side of the design review's R24) it is 0.71%, 86.1 fC/ns and a zero-charge lead of 2.14 ns. Neither end is a figure of the bench, and 0.41 and 0.9 V have not been run.
- The sweep has not been run with mismatch samples.
