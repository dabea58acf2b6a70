The preset ladder is 24 equal rppd units (w = 1 um, l = 14 um, about 3.7 kOhm) from vss to a PMOS pass device. A 5-transistor amplifier forces the unit-16 node (tap 8) onto vref, so tap k sits at (8 + k)/16 of vref and vref sees only a gate. A binary tree of transmission gates picks the tap. A rail-to-rail folded cascode with a class-A output stage buffers it, and a transmission gate connects the buffer to node a. The comparator uses a second copy of the folded cascode, a gain stage and a kit inverter. All bias currents are mirrored from the 10 uA `ib` diode, whose gate also biases the NMOS cascodes.

## Results

Testbench `benches/vtune_preset.sp`. Taps come from operating points at every code with en = 1. Settling is a transient from code 0 to 16. Leakage is a DC sweep of vtune over 0.3 to 0.9 V with en = 0 at codes 0 and 16. Comparator offset comes from a 0.33 mV/us ramp of vtune through tap 8, driven through 6 kOhm.

| Figure | typical | slow | fast |
|---|---|---|---|
| tap0_v (V) | 0.30017 | 0.29987 | 0.30068 |
| tap16_v (V) | 0.89912 | 0.89944 | 0.89916 |
| step_ratio_err_pct | 0.24 | 0.09 | 0.57 |
| settle_us (node a and C1 within 1 mV) | 3.37 | 4.09 | 2.68 |
| leak_na | 0.002 | 0.32 | 0.004 |
| cmp_offset_mv | 0.79 | 0.71 | 0.95 |
| idd_ua (excluding ib) | 278 | 250 | 311 |

C1 is judged from the current into node a times 12 kOhm, which also counts the C2 and R3 currents and so overstates the C1 error. Mismatch has not been run, so the offsets above are systematic only.

## Failures met on the way

- The comparator first came out inverted (cmp = 1 below the tap). We had the folded cascode inputs the wrong way round for a design whose gain stage inverts. Swapping vtune and the tap at the amplifier input fixed it.
- The comparator run first started from code 16. ngspice takes a source's DC value, not its PWL value at t = 0, for the transient's operating point. The testbench now sets both to the same value before each transient.
- The static comparator offset was 1.6 mV. The folded cascode's NMOS mirror sat at 0.16 V of drain voltage and was in triode, so the gain was about 100. A shorter mirror (w = 2 um, l = 1 um) and wider cascodes moved the fold nodes to 0.21 V (NMOS) and 0.22 V below vdd (PMOS), which halved the offset.
- The ladder overshot by 27% of a 15 mV step after a 10 mV step on vref with a 0.5 pF Miller capacitor. 1.5 pF brings it to 2% at typical and 7% at fast.
- The switch leaked 0.65 nA at slow, mostly from the PMOS drain junction to its well at 125 C. We halved the PMOS width to 4 um, which gives 0.32 nA at the cost of about 0.1 us of settling at slow.

## Open points

- The switch resistance peaks near the 0.6 V tap (1.4 kOhm typical, 2.5 kOhm slow), so most of the 0.9 us slow-corner settling margin depends on it.
- The testbench's own measurement code (settling index, trip search) has no separate tests yet.
