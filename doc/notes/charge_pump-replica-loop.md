The replica loop sets `pbias` so that the eight-unit replica's up and down currents are equal with its midpoint at the mean of `out`. The amplifier drives `pbias`, which carries about 35 pF of up, bleed and replica gates and is the dominant pole. The replica midpoint is the second high-impedance node. It is loaded by 33 kOhm (rhigh) in series with 6 pF (cmim), with a zero near 800 kHz, and a 1 MOhm hold across the capacitor gives the operating point a DC path. The amplifier's reference input takes `vbuf`, the parking buffer's copy of `out`, through 100 kOhm and 1 pF (`out_mean`), so the loop follows the mean of `out` and not the ripple of each pulse, and node A carries no part of the filter.

The 6 pF and the hold return to `out_mean`, the node that the amplifier forces the replica midpoint to. When node A's mean moves, both plates of the capacitor move together and no charge is pushed through the replica.

## Results

Bench `pump_bias`, schematic of the committed cell, `signoff sim signoff/klavet.toml pump_bias --corner CORNER`, no mismatch. Code 63, pumps idle, worst of `out` at 0.3, 0.6 and 0.9 V.

| Figure | typical | slow | fast |
|---|---|---|---|
| `replica_loop_gain_db` | 71.6 | 50.4 | 80.5 |
| `replica_phase_margin_deg` (row `pump_replica_margin`, 45) | 57.7 | 59.5 | 54.3 |
| `replica_crossover_mhz` | 4.36 | 2.67 | 5.81 |

The margin is lowest with `out` at 0.6 V at every corner. At slow with `out` at 0.9 V the loop crosses lowest (0.54 MHz, 60.1 deg). With the filter on `out` and the amplifier tails on `ib` the same runs gave 59.2, 55.8 and 56.8 deg at crossovers of 3.48, 2.18 and 4.55 MHz. With the capacitor on `vbuf` they gave 54.6, 56.2 and 52.5 deg at 4.30, 2.85 and 5.50 MHz.

The hold's current, the amplifier's input error over 1 MOhm, now flows through the mean filter into `vbuf` and not into `out`. With `en` low `out` draws 0.086 nA at typical and 0.137 nA at fast (2.47 and 3.31 nA while the filter hung on `out`), and 24.45 nA at slow, the off cascodes' leakage (`leak_na`). No log of these runs contains "Transient op".

## Failures and fixes

- The loop was first compensated by 1 pF from the replica midpoint to `pbias`. With the gates on `pbias` that split the poles the wrong way, since the second pole sits near the replica's transconductance over the `pbias` capacitance (about 1 MHz), below the 3 to 4 MHz crossover. The same AC probe on that cell at typical gave 13 deg of margin with `out` at 0.3 and 0.9 V and -6 deg at 0.6 V. In a lead sweep of the transient bench at typical, `pbias` swung between 0.641 and 0.681 V and the replica midpoint between 0.54 and 0.80 V with a period of about 35 reference cycles, and the charge of a cycle at a fixed 2.75 ns lead drifted from -210 to -234 fC and back.
- We then loaded the replica midpoint with a plain resistor to `vbuf`. On the cells of that time, at typical and over the three output voltages, 33 kOhm gave 72 to 79 deg, 49 kOhm 67 to 80 deg and 65 kOhm 57 to 74 deg (52 deg at fast). The resistor carries the input error of the loop, the amplifier's offset (2 to 3 mV at typical) and whatever the loop's finite gain leaves. At slow with `out` at 0.9 V the up path is in triode, the loop gain fell to 30 dB, and one mismatch sample gave 13 mV across the resistor and 4.0% of up/down mismatch. The 6 pF in series removes that path: the same sample gives 2.56%, at a cost of 6 to 12 deg of margin.
- A low-pass filter (30 kOhm, 3 pF) from `vbuf` to the amplifier's reference input, with the resistor also ending on it, made the operating points hard to find: several converged only through ngspice's transient fallback, and a pump run took 118 s. With the resistor on the capacitor instead, the filter (now from `out`, 100 kOhm, 1 pF) converges at once.
- With the midpoint unloaded at DC, one typical mismatch sample gave 11.1% at code 8. Its first point at 0.3 V had converged only through ngspice's transient fallback and was not settled (up 25.0 uA against 22.5 uA at the next point). The 1 MOhm hold and leaving out `noopiter` in the bench give every point a normal operating point again (that sample 0.64%, and 2.66% for the worst slow one).
- Four times the area in every amplifier device, to lower its offset, gave 2.38% in the worst slow sample against 2.56%, and the margin fell to 44 deg. The offset is not the main term there, and the amplifier stays as it was.
- The cell had no place to open the loop. The amplifier now reaches `pbias` through a small rppd link that carries no current. The bench puts a voltage source across the link and a current source into `pbias`, both 0 at DC. Because the amplifier output is a current source whose input depends on `pbias` alone, the loop gain is exactly T = -(v + i) / (1 + v + i), with v the voltage at `pbias` for 1 V across the link and i the current from the amplifier side into `pbias` for 1 A injected. The formula was run on a two-node loop with a known gain, where it agreed to every printed digit.
- The 6 pF went to vss at first. In the settling run of the loop, every movement of node A's mean then drew the capacitor's charge through the replica midpoint, and the replica loop moved `pbias` and the bleed with it, a slow charge error of about 4 fC a cycle after closing. The capacitor then returned to `vbuf`, but `vbuf` follows node A at once while the replica follows the filtered mean, so every move of node A's mean still pushed 6 pF times the move through the replica (about 570 fC for the 95 mV at closing), and the bleed gave it back over 1 to 2 us. On `vbuf` the margin was 48.0, 54.1 and 44.4 deg at 49 kOhm, and 54.6, 56.2 and 52.5 deg at 33 kOhm. Both the capacitor and the hold now end on `out_mean` (results above). The path that remains from node A's mean to the output current has its own note.
- With the capacitor on `vbuf`, the model bench's DC sweep of the pump currents (no node guesses) found no operating point at selector step 9 at typical, and ngspice's transient fallback then stopped in the bandgap's npn. The replica loop's nodes now get the same guesses as in the `pump` bench.
- With `out` at 0.3 V the amplifier's NMOS pair is off, its tail device falls into triode and the tail node follows `out_mean`. The tail's gate-drain capacitance then moved `ib`, and through `ib` the bleed's bias, by 1.1 to 1.2 fC a cycle for 100 mV of node A's mean near 470 kHz (the mean path note). The tails of this amplifier and of the parking buffer now mirror their own diode (`ntail`), which a PMOS copy of `pmir` feeds.
