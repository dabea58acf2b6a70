The preset ladder is 24 equal rppd units (w = 1 um, l = 14 um, about 3.7 kOhm) from vss to a PMOS pass device. A 5-transistor amplifier forces the unit-16 node (tap 8) onto vref, so tap k sits at (8 + k)/16 of vref and vref sees only a gate. A binary tree of transmission gates picks the tap. A rail-to-rail folded cascode with a class-A output stage buffers it, and a transmission gate connects the buffer to node a. The comparator uses a second copy of the folded cascode, a gain stage and a kit inverter. All bias currents are mirrored from the 10 uA `ib` diode, whose gate also biases the NMOS cascodes.

## Search offset

The comparator does not look at the mux output. Its reference is the buffer output through a 1.98 kOhm rppd resistor (`tsh`), and with `search` high a copy of `ib` is drawn through that resistor. The reference then sits half a step below the tap, so a search that keeps the largest tap vtune passes ends on the nearest tap.

- The drop is `ib` times an rppd resistor, and `ib` is vref over the bias cell's 60 kOhm rppd resistor. The drop therefore follows vref and the sheet resistance as the ladder step does. It is 19.8 mV at 10 uA, which is half a step plus the comparator's own offset of about 1 mV. The sink's drain follows the tap, so the drop runs about 5% lower at tap 1 and higher at tap 16 than at tap 8.
- The current comes from the buffer. Drawn through the mux it would move the selected tap by several mV through the switches and the ladder.
- The sink's gate is switched between the `ib` diode and vss, so `ib` carries no extra load and no current flows with `search` low. With `search` low the comparator's reference is the buffer output itself, which is the voltage that node a gets with en = 1.
- `search` only matters with en = 0. The logic raises it for the standby search alone, so the lock window keeps its thresholds at taps 16 and 0.

## Results

Testbench `benches/vtune_preset.sp`, with `ib` from the bias cell and vref from a 0.6 V source behind 10 kOhm. Taps come from operating points at every code with en = 1. Settling is a transient from code 0 to 16 into the loop filter and 0.7 pF of vtune load. Leakage is a DC sweep of vtune over 0.3 to 0.9 V with en = 0 at codes 0 and 16. Comparator trips come from DC sweeps of vtune (through 6 kOhm, 0.2 mV steps, 5 mV either side of the expected trip) with en = 0. The search decision time is a transient in which the tap goes from 16 or 0 to 8 with `search` rising on the same edge and vtune 2 mV past the trip.

| Figure | typical | slow | fast |
|---|---|---|---|
| tap0_v (V) | 0.30017 | 0.29974 | 0.30075 |
| tap16_v (V) | 0.89912 | 0.89859 | 0.89961 |
| step_ratio_err_pct | 0.24 | 0.19 | 0.54 |
| settle_us (node a and C1 within 1 mV) | 3.44 | 4.12 | 2.67 |
| leak_na | 0.002 | 0.32 | 0.004 |
| cmp_offset_mv, search low, worst of taps 0, 8, 16 | 1.29 | 1.11 | 1.50 |
| search_offset_mv, tap 8 less the trip | 19.18 | 18.81 | 19.22 |
| search_offset_err_pct, worst of taps 1, 8, 16 | 5.87 | 8.03 | 8.00 |
| search_delay_ns | 34 | 51 | 24 |
| idd_ua (excluding ib, search low) | 278 | 229 | 339 |
| cpu_s | 26.9 | 25.8 | 35.6 |

The runs are `signoff sim signoff/klavet.toml vtune_preset --corner C` on the schematic. The CPU seconds were read at a load of 5 to 6 on 8 cores. `search_offset_err_pct` is the distance of the trip with `search` high from the midpoint below the tap, over half that step. The project holds it at 10% (1.9 mV), and `cmp_offset_mv` at 5 mV. The search error is largest at tap 1, where the comparator's own offset (up to 1.5 mV at low common mode) and the short sink current add. Mismatch has not been run, so these offsets are systematic only.

The logic reads the comparator 16 reference cycles (107 ns) after each tap change, through two flip-flops, so the 51 ns at slow leaves about 40 ns.

Since the search offset went in, `ib` comes from the bias cell instead of an ideal 10 uA source, so the preset's supply current now follows the bias resistor (229 uA at slow against 250 before) and vtune is loaded with the 0.68 to 0.72 pF that the loop bench measures rather than 0.3 pF.

## Failures met on the way

- The comparator first came out inverted (cmp = 1 below the tap). We had the folded cascode inputs the wrong way round for a design whose gain stage inverts. Swapping vtune and the tap at the amplifier input fixed it.
- The comparator run first started from code 16. ngspice takes a source's DC value, not its PWL value at t = 0, for the transient's operating point. The testbench now sets both to the same value before each transient.
- The static comparator offset was 1.6 mV. The folded cascode's NMOS mirror sat at 0.16 V of drain voltage and was in triode, so the gain was about 100. A shorter mirror (w = 2 um, l = 1 um) and wider cascodes moved the fold nodes to 0.21 V (NMOS) and 0.22 V below vdd (PMOS), which halved the offset.
- The ladder overshot by 27% of a 15 mV step after a 10 mV step on vref with a 0.5 pF Miller capacitor. 1.5 pF brings it to 2% at typical and 7% at fast.
- The switch leaked 0.65 nA at slow, mostly from the PMOS drain junction to its well at 125 C. We halved the PMOS width to 4 um, which gives 0.32 nA at the cost of about 0.1 us of settling at slow.
- The first search offset (sink w = 1 um, l = 2 um, resistor l = 7.2 um) gave 18.2 to 18.7 mV at tap 8 and a worst error of 11% at slow, tap 1. The drop across the resistor measured 18.2 mV at tap 1 and 20.0 mV at tap 16 (typical), so the sink's drain voltage and not the comparator set most of the spread. A sink of w = 4 um, l = 8 um fed from its own diode through a PMOS copy of vbp spread less over the taps (9.3%, 4.0% and 9.9% worst at slow, typical and fast), but the two extra mirrors moved the offset by 8% between slow and fast. We kept the direct copy of `ib` and lengthened the resistor by 3%, which centres the spread on the midpoint.
- The trip search first failed at slow, tap 8, on a clean sweep. It tested that the output rises exactly once by comparing a count taken as mean times length with an integer for equality, which rounding broke. It now allows half a count.

## Open points

- The switch resistance peaks near the 0.6 V tap (1.4 kOhm typical, 2.5 kOhm slow), so most of the 0.9 us slow-corner settling margin depends on it.
- The testbench's own measurement code (settling index, trip search) has no separate tests yet.
- The model's parameter set carries the comparator offset at tap 8 with `search` low, and the model puts the trip with `search` high on the midpoint plus that offset. The transistor error of up to 8% of half a step is not in the model.
