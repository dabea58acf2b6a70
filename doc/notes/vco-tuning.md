The varactor is split into four groups. Each group is one `sg13_lv_nmos` slice per side (`rfmode=1`, l = 0.5 um) in its own isolated p-well on vtune, AC-coupled to the tank through 384 fF and fed through a resistor from its own gate bias. The outer groups have 13 fingers and the inner ones 11.

The gate biases come from a ladder that carries a 40 uA copy of the core's `ib`, which the bias block makes as vref over an rppd resistor. The ladder stands on an lv NMOS replica of the slice, so each tap sits at the replica's gate-source voltage plus a fixed fraction of vref, and the taps step by about 0.26 V. A follower drives each group's feed from its tap, so the varactors' own charge cannot move the bias inside the loop bandwidth.

## Tap followers

Each follower is matched by a diode-connected device of the same type and current density, which takes the ladder tap down by one threshold (up for tap 1). The follower then puts its source back at the ladder voltage, whatever the threshold does over process and temperature.

| Tap | Follower | Current | Level shift | Feed resistor |
|---|---|---|---|---|
| 1 | lv NMOS, 16 fingers of 2 um | 40 uA | lv NMOS, one finger, 2.5 uA into the ladder | 20 kOhm |
| 2 | lv PMOS, 32 fingers of 4 um, well on its source | 80 uA | lv PMOS, one finger, 2.5 uA out of the ladder | 14 kOhm |
| 3 | as tap 2 | 80 uA | as tap 2 | 12 kOhm |
| 4 | as tap 2 | 80 uA | as tap 2 | 10 kOhm |

- Tap 1 sits near 0.53 V, too low to take a PMOS threshold (0.43 V) off. An NMOS follower on tap 2 ran out of drain voltage at the slow corner (drain 60 mV above source), so tap 1 alone is NMOS.
- The level shifts draw 2.5 uA each against the ladder's 40 uA, so a few percent of error in their mirrors moves a step by well under a millivolt. With 10 uA shifts on the same ladder the upper biases sat 14 to 19 mV off at the slow and fast corners after a trim at typical, because the bottom step then carried the difference of mirror currents.
- Each follower gate is filtered by 100 kOhm and 2 pF (0.8 MHz). In a variant without the filter the ladder, diode and sink noise reached the gates up to the gate pole. The noise at group 4's gate-source voltage at 1 MHz was then 351 nV/rtHz, against 148 nV/rtHz with the first ladder and 129 nV/rtHz as built (typical, `.noise` from the vtune source).
- The follower drains of tap 1 and of taps 2 to 4 sit one diode from `vdd_osc` and from vss, which keeps every lv device under 1.32 V between its terminals (tap 4 reaches 1.35 V at the fast corner).
- The ladder lengths were trimmed at typical so that the four gate biases sit where the first ladder put them. They are within 2 mV of it at typical, 9 mV at slow and 5 mV at fast (vtune at 0.6 V).

## Why the taps got followers

The first ladder ran 10 uA through three 26.8 kOhm steps above a 14.4 kOhm offset, with 1 pF on each tap. The taps drained only through the ladder, so the slices' own charge, which flows through the 20 kOhm feeds, moved them with vtune. AC from vtune at the operating point gave this, band 15 at 0.6 V, typical (first ladder):

| Group | Gain at 316 kHz | Gain at 1.5 MHz | Phase at 1.5 MHz | Gain at 35 MHz |
|---|---|---|---|---|
| 1 | 0.991 | 0.976 | -0.46 deg | 0.949 |
| 2 | 0.981 | 0.950 | -0.45 deg | 0.956 |
| 3 | 0.974 | 0.925 | -1.68 deg | 0.870 |
| 4 | 0.971 | 0.912 | -2.47 deg | 0.832 |

Over 0.3 to 0.9 V the worst was 0.883 and -2.94 deg (group 4 at the fast corner). The pump trim measures the DC gain, so the loop crossed over where the gain was 2 to 9% lower.

- Cause: a shared ladder of 21 to 84 kOhm at DC, and 14 to 28 kOhm at 1.5 MHz with the tap capacitors (typical).
- Fix: a follower on each tap. The tap impedance at 1.5 MHz is now 0.84 to 1.25 kOhm at typical, 1.09 to 1.75 kOhm at slow and 0.65 to 0.93 kOhm at fast, tap 1 the highest.

The feed resistors then set the phase. With ideal sources on the taps, the 20 kOhm feeds alone gave -1.23, -1.30 and -1.16 deg at 1.5 MHz (group 4 at 0.3 V, typical, slow and fast), because the lag is the feed resistance times the slice's inversion capacitance (about 115 fF). The groups that reach strong inversion inside the window therefore got less. Uniform 10 kOhm feeds cost 6.4% of the swing of band 16 at 0.3 V at the slow corner (0.467 to 0.437 V differential at 40 ns), while the feeds as built cost 2.8% (0.454 V). Group 1 keeps 20 kOhm, because its tap is only 0.23 V above the lowest vtune.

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

The top tap sits at 1.26 V at the slow corner, which leaves the ladder's PMOS source 0.16 V on a 1.425 V supply. The PMOS sources are 8 um fingers at 2.5 uA each to keep them saturated there.

## Measuring the local gain

The gain is taken from separate runs at nine tuning voltages, 75 mV apart, each from its own DC operating point. We first swept vtune as a ramp at 12.5 mV/ns, one transient per band. The gates then lag vtune by the slice current through their feed (about 30 mV per group at 20 kOhm), and up and down ramps gave curves 14 MHz apart with local gains that differed by up to 10%. A ramp slow enough to avoid this costs more than the separate runs.

Each point starts from a 0.4 pC kick across the tank. An initial condition on the tank nodes also starts the core, but it leaves the coupling capacitors charged off their DC values. The frequency over 3 to 6 ns then agrees with the value at 38 ns within 0.4 MHz (band 15, typical, 0.2 V ladder).

With the p-well diodes in place, a ramp that started at exactly 0.2 V failed on its first time step in one of our variants (timestep too small at a varactor gate), while 0.21 V ran. The fixed-point runs have not shown this.

## Measuring the tuning path

The `vco` bench takes each group's gate-source voltage over vtune from an AC run at the DC operating point, for bands 0, 15 and 31 at 0.3 to 0.9 V in 0.15 V steps, and compares 1.5 MHz with 10 Hz. The rows `vco_tuning_gain` and `vco_tuning_phase` hold the worst group within 2% and 1 deg.

The same bench and the deck `benches/model/tuning_path.sp` write the response from 10 Hz to 1 GHz at an operating point and 25 mV either side. `klavet/tuning_path.py` fits one pole and one zero to each group from 0.1 to 100 MHz, and to the sum of the groups weighted by their share of the gain. A group's share is the rise of its high-frequency gain Cc / (Cc + Cs) over the 50 mV, read at 300 MHz. A fit that misses the measured path by more than 0.5% of its DC gain fails. For group 4 at typical it is within 0.01 deg at 1.26 MHz. The model bench and the loop bench are to run the deck at their own corner, band and lock voltage, so that the model's oscillator and the settling run's behavioural one carry that pole and zero. Neither bench runs it yet.

Note that the AC run sees the slices at their DC bias, without the tank swing. Under the swing each slice's capacitance is an average over the cycle, so the shares and the gate poles of the running oscillator differ somewhat from these.

## Isolated p-well

Each slice's well is the kit's `isolbox` with isosub on vtune, the n-well ring on `vdd_osc` and the substrate on vss. The sizes (4 um by 16 um for 13 fingers, 4 um by 14 um for 11) are estimates of a layout that does not exist yet. `dpwdnw` alone would describe only the p-well junction, but signoff does not know it as a kit device.

## Results

Testbench `benches/vco.sp` on the schematic with estimated wires (`signoff sim signoff/klavet.toml vco` at each corner). Each band is run at nine tuning voltages from 0.3 to 0.9 V. The local gain is the chord between neighbouring points, so the six chords centred from 0.4125 to 0.7875 V are held against the 0.45 to 0.75 V secant. The step gains are the chords over 0.15 V. Overlap is taken between bands 15 and 16 only, where the bank's largest bit changes.

| Figure | typical | slow | fast |
|---|---|---|---|
| Lowest step gain, bands 0, 15, 31 (MHz/V) | 167.1 | 144.9 | 186.2 |
| Highest step gain (MHz/V) | 267.8 | 241.2 | 299.2 |
| Secant, bands 0, 15, 31 (MHz/V) | 167.1, 206.4, 266.9 | 147.7, 182.1, 239.5 | 187.5, 228.2, 294.6 |
| Largest departure from the secant (%) | 3.89 | 4.93 | 5.32 |
| Band 0 at 0.3 V (GHz) | 3.278 | 3.153 | 3.424 |
| Band 31 at 0.9 V (GHz) | 3.960 | 3.817 | 4.121 |
| Overlap of bands 15 and 16 (%) | 79.8 | 78.5 | 81.3 |
| Lowest swing per side (V) | 0.284 | 0.137 | 0.301 |
| Tuning gain at 1.5 MHz, worst group, off DC (%) | 0.076 | 0.115 | 0.055 |
| Tuning phase at 1.5 MHz, worst group (deg) | 0.73 | 0.78 | 0.69 |
| Oscillator's pole and zero, band 15 at 0.6 V (MHz) | 24.8, 28.3 | 20.3, 22.8 | 30.2, 34.3 |
| Gate poles of groups 1 to 4 (MHz) | 16.6, 23.8, 24.3, 26.8 | 13.2, 19.1, 20.0, 22.1 | 20.8, 29.7, 29.5, 32.5 |
| vtune input capacitance at 0.3, 0.45, 0.6, 0.75, 0.9 V (fF) | 879, 812, 720, 654, 583 | 854, 780, 700, 636, 576 | 913, 854, 746, 693, 600 |
| vtune leakage, largest of the five (nA) | 3.1 | 1.1 | 8.3 |
| Power, band 15 at 0.6 V (mW) | 5.68 | 5.17 | 5.49 |
| Prescaler count errors | 0 | 0 | 0 |

The worst phase is at 0.3 V, where the upper slices are deepest in inversion (group 4 at typical and slow, group 2 at fast). The lowest swing is always band 0 at 0.3 V. The prescaler counts 12 edges in 24 cycles there and in band 31 at both ends. At the slow corner the bands that reach 3.52 to 3.68 GHz lie between 16 and 31, and band 16 at 0.3 V holds 0.227 V per side over a 40 ns run.

`benches/vco_temperature.sp` runs band 15 at -40 and 125 C with the typical process and supplies (`signoff sim signoff/klavet.toml vco_temperature --corner typical`). The 0.45 to 0.75 V secant goes from 209.9 to 198.5 MHz/V (0.95 of the cold value, 0.93 with the first ladder) and the frequency at 0.6 V moves by -5.3 MHz.

## Bench time

The plan gives the `vco` bench 350 CPU s a corner, and the last CI run took 308, 309 and 337 s. The followers add 20 MOS, four rppd and four capacitors to every transient, and the AC rows add about 4 s. We ran the old and the new deck at typical one after the other on the same load (4 to 7), copies of the decks that `signoff sim` generated:

| Deck | CPU s |
|---|---|
| first ladder, old bench | 99.5, 102.0, 97.0, 104.3 |
| followers, new bench | 117.2, 112.0 |
| the same with KLU and only the read vectors saved | 102.0, 104.3 |

KLU moved the figures by at most 10 kHz and 0.02 points of linearity in a full-length pair at typical. Saving only the vectors that the control block reads leaves every figure as it was. Together they bring the bench to 1.03 times the old one.

## Open points

- vtune loads the loop filter with 0.58 to 0.91 pF over 0.3 to 0.9 V, more than before the followers, because the slices now see a stiff bias and their whole capacitance appears at vtune. The loop's trim constant follows from the load at 0.45 to 0.75 V.
- The followers and the 40 uA ladder add about 0.45 mW at typical.
- Band 0 at 0.3 V at the slow corner does not hold its swing. Over a 40 ns run its differential swing falls from 0.27 V at 5 ns to 0.14 V at 40 ns with the first ladder, and from 0.26 to 0.12 V with the feeds as built. The bench reads the swing 3 to 6 ns after the kick, and no target at the slow corner uses band 0.
- The well sizes and the wire loads are estimates until a layout exists.
