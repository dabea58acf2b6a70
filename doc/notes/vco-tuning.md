The varactor is split into four groups. Each group is one `sg13_lv_nmos` slice per side (`rfmode=1`, l = 0.5 um) in its own isolated p-well on vtune, AC-coupled to the tank through 384 fF and biased through 20 kOhm from one tap of a gate ladder. The ladder carries a 10 uA copy of the core's `ib`, which the bias block makes as vref over an rppd resistor. It stands on an lv NMOS replica of the slice. Each tap therefore sits at the replica's gate-source voltage plus a fixed fraction of vref, and the taps step by 0.25 V. The outer groups have 13 fingers and the inner ones 11.

## Why the bias moved

The first core biased every gate at 0.7 of `vdd_osc` from a divider. One varactor transition with a 0.2 to 0.3 V scale then set the whole curve, and its centre moved with the supply, the threshold and the temperature.

- At the fast corner the local gain over 0.3 to 0.6 V was 57, 88 and 149 MHz/V in bands 0, 15 and 31, against 278 to 335 MHz/V over 0.6 to 0.9 V.
- At typical the 0.45 to 0.75 V secant of band 15 fell from 292 to 189 MHz/V between -40 and 125 C.
- A single transition cannot hold the local gain within 6% of the 0.45 to 0.75 V secant over 0.41 to 0.79 V, which the pump trim assumes.

With four groups a quarter volt apart, the sum of the transitions is flat over the middle of the window. The replica tracks the slice threshold over process and temperature, and the tap steps follow vref and not the supply.

Two ladders were compared in band 15 at typical, one run per point:

| Taps | Slices | Secant (MHz/V) | Largest departure |
|---|---|---|---|
| 0.2 V steps | 4 x 12 fingers | 246 | 20% at 0.7875 V |
| 0.25 V steps | 4 x 12 fingers | 205 | 4.6% at 0.4125 V |

The 0.25 V ladder with 12-finger slices left band 31 at 5.1% (typical) and 6.4% (fast), both at the ends of the window. Moving one finger from each inner slice to each outer one brought every band under 6% at typical and fast.

The top tap sits at 1.27 V at the slow corner, which leaves the ladder's PMOS source 0.16 V on a 1.425 V supply. The PMOS pair is 32 um wide to keep it saturated there.

## Measuring the local gain

The gain is taken from separate runs at nine tuning voltages, 75 mV apart, each from its own DC operating point. We first swept vtune as a ramp at 12.5 mV/ns, one transient per band. The gates then lag vtune by the slice current through their 20 kOhm (about 30 mV per group), and up and down ramps gave curves 14 MHz apart with local gains that differed by up to 10%. A ramp slow enough to avoid this costs more than the separate runs.

Each point starts from a 0.4 pC kick across the tank. An initial condition on the tank nodes also starts the core, but it leaves the coupling capacitors charged off their DC values. The frequency over 3 to 6 ns then agrees with the value at 38 ns within 0.4 MHz (band 15, typical, 0.2 V ladder).

With the p-well diodes in place, a ramp that started at exactly 0.2 V failed on its first time step in one of our variants (timestep too small at a varactor gate), while 0.21 V ran. The fixed-point runs have not shown this.

## Isolated p-well

Each slice's well is the kit's `isolbox` with isosub on vtune, the n-well ring on `vdd_osc` and the substrate on vss. The sizes (4 um by 16 um for 13 fingers, 4 um by 14 um for 11) are estimates of a layout that does not exist yet. `dpwdnw` alone would describe only the p-well junction, but signoff does not know it as a kit device.

## Results

Testbench `benches/vco.sp` on the schematic with estimated wires. Each band is run at nine tuning voltages from 0.3 to 0.9 V. The local gain is the chord between neighbouring points, so the six chords centred from 0.4125 to 0.7875 V are held against the 0.45 to 0.75 V secant. The step gains are the chords over 0.15 V. Overlap is taken between bands 15 and 16 only, where the bank's largest bit changes.

| Figure | typical | slow | fast |
|---|---|---|---|
| Lowest step gain, bands 0, 15, 31 (MHz/V) | 164.9 | 142.2 | 184.2 |
| Highest step gain (MHz/V) | 265.1 | 237.6 | 295.2 |
| Largest departure from the secant (%) | 4.63 | 4.80 | 5.57 |
| Band 0 at 0.3 V (GHz) | 3.275 | 3.150 | 3.422 |
| Band 31 at 0.9 V (GHz) | 3.954 | 3.810 | 4.115 |
| Overlap of bands 15 and 16 (%) | 79.6 | 78.2 | 81.0 |
| Lowest swing per side (V) | 0.289 | 0.141 | 0.306 |
| vtune input capacitance at 0.3, 0.6, 0.9 V (fF) | 827, 688, 569 | 816, 678, 569 | 849, 705, 581 |
| vtune leakage, largest of 0.3, 0.6, 0.9 V (nA) | 3.1 | 1.1 | 8.2 |
| Prescaler count errors | 0 | 0 | 0 |

The lowest swing is always band 0 at 0.3 V. The prescaler counts 12 edges in 24 cycles there and in band 31 at both ends. At the slow corner the bands that reach 3.52 to 3.68 GHz lie between 16 and 31, where the swing per side runs from 0.24 V (band 16 at 0.3 V) to 0.42 V (band 31 at 0.9 V).

`benches/vco_temperature.sp` runs band 15 at -40 and 125 C with the typical process and supplies. The 0.45 to 0.75 V secant goes from 208.6 to 193.7 MHz/V (0.93 of the cold value) and the frequency at 0.6 V moves by -6.3 MHz.

## Open points

- vtune now loads the loop filter with 0.57 to 0.85 pF, against the 0.3 to 0.55 pF that the filter's phase margin was worked out with. The slices and their wells are larger than before, and every group's slice keeps about a fifth of its inversion capacitance in depletion.
- The swing is about 7% lower than with the single divider-biased varactor (band 0 at typical, 0.289 against 0.312 V per side). The tail was left at 3.3 mA.
- The well sizes and the wire loads are estimates until a layout exists.
