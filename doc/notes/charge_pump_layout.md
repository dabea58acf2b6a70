# Charge pump layout

`layout/charge_pump.py` (`make layout`) draws the whole pump of `cells/charge_pump.sp` from the kit's PCells and standard cells, with every wire and via at explicit coordinates. `signoff/charge_pump.toml` signs it off: the kit's DRC deck, LVS against the schematic, Magic's capacitance extraction, and the row `pump_systematic` on that extraction at every corner. `signoff/klavet.toml` lists the same drawing, so every bench of the IP that holds the pump (`pump` with its 16 samples, `pump_bias`, `pump_transient`, `model`, `loop`) simulates the extraction, and the schematic has lost its wire estimates.

## Floorplan

- The up (sg13_lv_pmos 10/5 um) and down (sg13_lv_nmos 12/12 um) current devices of the six slices sit in two 8 x 8 arrays, with a dummy column at each end. Slices 1 to 5 take pairs of places reflected through the array's centre; slice 0 and a spare take the pair nearest it. The dummies have gate, source and drain on their rail.
- Column A holds the replica rows at the bottom, then the switches, cascodes and bleed of slices 0 to 5. Every slice device is built from the replica's unit fingers, so code k is k units in the drawing as in the schematic. Column B holds the replica amplifier, the hold resistor's row, the parking buffer, the reference and cascode bias, and the switch-drive row of kit cells.
- Each device row has a tap strip below and a channel of second-metal tracks above. Analog nets come first, then the row's rail as a screen, then the switch drive. `pbleed`, `vbuf` and `out` each take a track of their own between rail screens. Third-metal spines join the rows of each column, and fourth-metal joins cross between the columns at the bottom.
- The MIM decoupling capacitors of the cascode locals, bias lines, `vbuf` and the mean filter stand beside the spines that they decouple, not under them. The 300 um hold resistor (rhigh) runs along the bottom.
- No guard ring is drawn between the analog core and the switch drivers. The drivers are in column B, away from the arrays, and every row has its own tap strip.

## Results

From `signoff run signoff/charge_pump.toml` (SIGNOFF PASS) on the drawing of this commit. The schematic figures are from `signoff sim signoff/klavet.toml pump --corner C --samples 0`, schematic with its wire estimates.

| Figure | Schematic | Extracted layout |
|---|---|---|
| `pump_systematic`, typical, slow, fast | 0.0342, 0.4196, 0.0221% | 0.0342, 0.4197, 0.0221% |
| Area | | 291,051 um² (571 x 510 um) |
| Wiring capacitance, whole pump | | 14.4 pF |
| `pump` nominal run, CPU s, typical, slow, fast | 19.2, 25.6, 13.1 | 24.2, 28.4, 28.2 |

DRC had no errors (density rules are run only on cells marked for them, antennas not at all). LVS matched. The layout fault (`tests/faults/layout_strip_count.patch`, every row device drawn one source or drain strip short) failed LVS as it must.

The extracted runs cost 26% more than the schematic at typical, 11% at slow and 115% at fast. The fast schematic run is the outlier (13.1 s against 19 to 26 s elsewhere), because the pump deck's operating points go through gmin stepping at a varying number of its selector steps (pump bench-time note). The 20% aim is missed at typical and fast on these single runs, and the three runs add up to 81 CPU s.

### Extracted capacitance against the wire estimates

The wire estimates of R41 assumed 200 um lines at 17.5 fF per 100 um. Wiring capacitance from the extraction, to ground and neighbours together (`scripts/net_caps.py`):

| Net | Estimate | Extracted |
|---|---|---|
| `out` (node A) | 20 fF | 600 fF |
| `up_drive`, `upb_drive`, `dn_drive`, `dnb_drive` | 35 fF each | 266, 213, 258, 207 fF |
| `bleed_on`, `bleed_off` | 35 fF each | 217, 226 fF |
| `ib` | 50 fF | 1697 fF |
| `pbias` | 35 fF | 718 fF |
| `pcas`, `ncas` | 35 fF each | 425, 437 fF |
| `pbleed` | 35 fF | 411 fF |
| `vbuf` | 35 fF | 539 fF |
| `replica` | 5 fF | 127 fF |

The drawn lines are longer than 200 um, because column A stands about 470 um tall and every row's tracks add their own length. The estimates are gone from the schematic; the benches take these capacitances from the extraction.

### Node A's capacitance

The pump's output capacitance, read from the imaginary part of the memory deck's admittance with the pump idle at code 33 to 36 and node A at 0.6 V, is 0.15 to 0.34 pF on the schematic at typical and 0.75 to 1.09 pF on the extraction at the three corners (0.1 to 5 MHz). The extraction puts about 0.6 pF at node A, 40% of C2.

The loop bench at typical on the extraction (`signoff sim signoff/klavet.toml loop --corner typical`, the klavet configuration then listing the drawn pump) missed `lock_typical` (11.7 ppm), `correction_sign` (1) and `model_agreement` (68%). Its charge law's slope fell to 0.739 of the down current, and the crossover from the trim to 1.24 MHz. The loop's lock charge deck from that run, run again on its own with the schematic pump in place of the extraction, gave slope 0.928 and affine error 0.63%, against 0.739 and 2.98% on the extraction. Dropping the wiring capacitors of one group of nets at a time gave slopes of 0.857 for `out`, 0.802 for the slices' steered, dumped, drain and source nodes, 0.745 for the drive lines, 0.751 for the replica loop's nets, 0.750 for the cascode lines and 0.742 for the bleed and reference bias.

The deck's ammeter sits at the pump's port, so the charge that a pulse leaves on the pump's own output capacitance is not counted in that cycle. It reaches the filter later, as node A relaxes through R1 (about 18 ns with C2), and looks like a slow state. With C times node A's change added to the ammeter's charge, the extracted slope came back to 0.875 at 0.6 pF, 0.921 at 0.8 pF and 0.950 at 0.93 pF, with affine errors of 1.05, 0.60 and 0.42%. The zero-charge lead stays at 1.557 ns against 1.999 ns on the schematic, mostly from the drive lines (2.259 ns without their capacitance).

`pump_transient` measures through the same kind of ammeter. On the extraction it gave `pump_affine` 1.94, 2.54 and 1.67% at typical, slow and fast, and `pump_affine_top` 4.19 and 3.91% at slow with node A at 0.85 and 0.9 V. Dropping the drive lines' wiring brought slow to 1.96, 1.84 and 2.08%, and dropping the slices' internal nodes brought it to 2.01, 2.55 and 2.75%.

A loop designer takes the pump's output capacitance into C2. That is what was built:

- The memory fit reads the output capacitance from the imaginary part of the same admittance, as the least-squares C of `g w tau / (1 + (w tau)^2) - w C` from 0.1 to 5 MHz (`klavet/blocks.py`, `memory_fit`). With node A at 0.6 V it gives 0.756, 0.802 and 0.734 pF on the extraction at typical, slow and fast (model bench, code 33) against 0.230 pF on the schematic at typical; at the loop's trim code 38 it gave 0.758 pF on the extraction and 0.233 pF on the schematic at typical.
- The charge law (model and loop benches) and the settling run's pump charges add that capacitance times node A's change over each window. `pump_transient` reads the capacitance in its own AC analysis before the transient, with the pump enabled and idle, and adds it the same way.
- The model's C2 is the filter's measured C2 plus the pump's output capacitance, and the loop bench judges its correction signs with the same sum at node A.
- C2 in `cells/loop_filter.sp` is drawn 0.9 pF instead of 1.5 pF, so that node A keeps about the capacitance it had with the schematic pump: 0.9 + 0.76 pF against 1.5 + 0.23 pF at typical.
- The settling run starts 0.5 ns late against the charge law's zero-charge lead instead of 0.2 ns against the DC offset of bleed over down current. The drawn pump's drive lines moved the zero-charge lead from 2.00 to 1.56 ns at typical, so the old start gave a step of only 0.1 ns.

Runs of these steps, each `signoff sim signoff/klavet.toml BENCH --corner C` on the extraction unless named schematic:

| Step | typical | slow | fast |
|---|---|---|---|
| Ammeter only, C2 1.5 pF (previous drawing of this note) | lock 11.7 ppm, correction_sign 1, model_agreement 68%, slope 0.739 | | |
| Output capacitance counted, C2 1.5 pF | lock 11.68 ppm, correction_sign 0, model_agreement 41.1%, slope 0.909 | | |
| Output capacitance counted, C2 0.9 pF | lock 7.92 ppm, correction_sign 0, model_agreement 40.3% (step 0.10 ns) | | |
| As above, start 0.6 ns against the DC offset | lock 7.93 ppm, model_agreement 8.37% | lock 1.84 ppm, model_agreement 25.4% (step 0.27 ns) | stopped: vtune reached 0.755 V, past the measured 0.751 V (step about 0.8 ns) |
| `pump_transient`, output capacitance counted, C2 1.5 pF: `pump_affine` (node A 0.85 and 0.9 V) | 1.38% (1.51, 1.50%) | | |
| `pump_transient`, output capacitance counted, C2 0.9 pF: `pump_affine`, `pump_affine_top` | 1.42% (CI run of ba70e09) | 0.89%; 0.49, 0.44% | 2.16%, not met (node A 0.85 and 0.9 V: 1.77, 1.78%) |
| Same deck on the schematic, C2 1.5 pF | 0.89%; 0.68, 0.73% | | |

`pump_affine` on the extraction read 1.94, 2.54 and 1.67% at typical, slow and fast through the ammeter alone, and 1.42, 0.89 and 2.16% with the output capacitance counted and C2 at 0.9 pF. At fast the charge of the locked leads bows by about 5 fC against its line; the cause is not found, and the row stands in `signoff/pending`.

The model bench on the extraction with C2 0.9 pF met every row at every corner (bandwidth 1.44 to 1.54, 1.40 to 1.45 and 1.49 to 1.60 MHz, margin 54.3, 53.8 and 54.2 deg, relock 2.39, 2.77 and 2.08 us). On the schematic with C2 1.5 pF and the capacitance counted, the model bench at typical read bandwidth 1.52 to 1.62 MHz and the charge slope 0.986 of the down current against 0.927 before, and the loop bench at typical model_agreement 3.08%, static offset miss 0.47 ps and the pump's slow state 4.37% (against 7.58%, 1.37 ps and 4.04% in the CI run of f41449d). Those schematic runs are the only ones of that combination; the IP is now signed off on the extraction. The `pump` bench on the extraction met its rows (`pump_mismatch` 0.26 to 1.47, 0.45 to 1.68 and 0.32 to 1.85% against 0.25 to 0.92, 0.31 to 1.12 and 0.31 to 1.09% on the schematic), and `pump_bias` gave a replica margin of 52.0, 54.3 and 48.6 deg (schematic 57.7, 59.5 and 54.3) and a mean path of 0.144, 0.130 and 0.162 fC per 100 mV (schematic 0.023 to 0.025).

The loop bench on the extraction with all of the above (`signoff sim signoff/klavet.toml loop --corner C`, one run a corner):

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| `lock_error_ppm` | 8.58 | 0.38 | 9.67 | 10 |
| `wrong_corrections` | 0 of 12 | 0 of 12 | 0 of 10 | 0 |
| `step_error_pct` (offset, response parts) | 8.27 (2.32, 9.63) | 13.19 (6.14, 8.94) | 13.12 (15.76, 7.62) | 20 |
| `static_offset_miss_ps` | 2.17 | 5.61 | 14.97 | 3 (project row, pending) |
| `pump_slow_state_pct` | 6.79 | 7.56 | 5.15 | 2 (project row, pending) |
| Settling run's step against the loop's offset | 0.519 ns | 0.500 ns | 0.536 ns | |
| Charge slope, zero-charge lead | 0.909, 1.557 ns | 0.907, 1.323 ns | 0.932, 1.850 ns | |
| Pump's output capacitance at the trim code | 0.758 pF | 0.867 pF | 0.731 pF | |
| Crossover, margin from the trim | 1.48 MHz, 55.0 deg | 1.44 MHz, 54.0 deg | 1.54 MHz, 54.9 deg | |
| CPU s of the bench (settling, transistor, charge law) | 2329 (807, 991, 347) | 1997 (685, 768, 362) | 2521 (880, 1097, 355) | 3300 |

These three ran together with a drift and a logic run on the eight cores. The CI run of ba70e09 gave the same figures. The lock error at fast lies 3% under its limit. The static offset miss and the slow state stand in `signoff/pending` with these figures.

## Failures met and their fixes

- Every array landed on top of the other: `pya.DTrans(x, y)` with two numbers is not a displacement. Fix: `pya.DTrans(pya.DVector(x, y))`.
- pSD.b (0.26 um between the PMOS units' pSD): unit pitch 6.3 to 6.4 um.
- LU.a and LU.b: devices beyond the latch-up distance from a tap with only a ring round the array. Fix: a tap strip beside every row.
- M2.d and M3.d: lone pads of via stacks below the least area. Fix: 0.29 x 0.6 um pads.
- Off-grid vertices at the standard cells' pins, where the half-widths of the via pads fell on 2.5 nm. Fix: every box snapped to the 5 nm grid.
- LVS kept the dummies as devices while their gates sat on `pbias`. Fix: each dummy's gate tied to its rail with source and drain, so the extraction drops it as shorted.
- Folding slice devices into wider fingers gave 1.51% untrimmed mismatch at fast and a bleed ratio of 0.23, because a folded device no longer matched the replica's unit. Fix: no folding, every slice built from unit fingers.
- The first full drawing moved the replica loop's bumps in the pump's output admittance into the band of the memory fit, and the loop bench stopped with the memory's time constant at the edge of its search. The bleed gate `pbleed` ran between its devices' drain and source tracks and picked up node A, and `out` ran beside `vbuf`. Dropping their couplings from the netlist showed both. Fix: `pbleed`, `vbuf` and `out` each between rail screens, which cut the pump's real admittance at 1.6 MHz from -2.22 to -1.64 uS (schematic -0.94 uS) and at 10 MHz from 5.62 to 2.48 uS (schematic 0.66 uS). The fit then held in the memory deck, run on its own at code 36 with node A at 0.45, 0.6 and 0.75 V at typical and slow, and 0.45 and 0.6 V at fast.
- The extraction put 0.6 pF more at node A than the schematic, which the ammeters at the pump's port did not count: the charge law's slope fell to 0.739 and the loop missed `lock`, `correction_sign` and `model_agreement` at typical. Fix: the pump's output capacitance measured and counted, and C2 drawn 0.9 pF (above).
- With the drawn pump the loop's own offset moved against the DC estimate by -0.1 to +0.3 ns over the corners, so the settling run's step shrank to 0.1 ns at typical and grew to 0.8 ns at fast, where vtune left the measured curve. Fix: the run starts against the charge law's zero-charge lead.
- The replica loop's margin fell from 57.9 deg (schematic) to 50.9 deg with the replica far from its amplifier. Moving the replica and amplifier rows to the bottom, next to the joins, gave 52.0 deg (`pump_bias` at typical, first drawing).
- With switch-drive tracks beside analog tracks, `pump_affine` read 3.95% at typical on the first drawing. Putting the rail's track between them as a screen and ordering the drive nets gave 2.22%.

## Extraction for the benches

Magic writes one MOS a finger, 1663 in all. `scripts/merge_fingers.py` joins parallel fingers into 380 devices with summed width and drops fully shorted dummies, and the bench simulates that netlist. At typical, the nominal `pump` run gave 0.034197% on the schematic (39.9 CPU s), 0.034220% on Magic's netlist (211.3 CPU s) and 0.034198% on the merged netlist (44.9 CPU s), each from `signoff sim ... pump --corner typical`.
