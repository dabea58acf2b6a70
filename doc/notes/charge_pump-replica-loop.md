The replica loop sets `pbias` so that the eight-unit replica's up and down currents are equal with its midpoint at the mean of `out`. The amplifier drives `pbias`, which carries about 35 pF of up, bleed and replica gates and is the dominant pole. The replica midpoint is the second high-impedance node. It is loaded by 49 kOhm (rhigh) in series with 6 pF (cmim), which sets the second pole near 10 MHz at the crossover, with a zero near 550 kHz. At DC only 1 MOhm from the capacitor's node to `vbuf` loads it, which gives the operating point a path and passes about 1 nA for each mV between the midpoint and `vbuf`. The amplifier's reference input takes `out` through 100 kOhm and 1 pF, so the loop follows the mean of `out` and not the ripple of each pulse.

## Results

Before the amplifier change, bench `pump` (which then held the loop run), schematic, `signoff sim signoff/klavet.toml pump --corner CORNER --samples 0`. Code 63, pumps idle, worst of `out` at 0.3, 0.6 and 0.9 V.

| Figure | typical | slow | fast |
|---|---|---|---|
| `replica_loop_gain_db` | 68.8 | 41.0 | 79.6 |
| `replica_phase_margin_deg` | 59.5 | 61.8 | 56.4 |
| `replica_crossover_mhz` | 4.21 | 2.59 | 5.43 |

Over 16 mismatch samples the margin stays within 58.6 to 60.1 deg at typical, 61.6 to 62.1 at slow and 55.3 to 57.1 at fast. The gain is lowest with `out` at 0.9 V, where the up path leaves saturation and the replica midpoint loses its own resistance. The margin is lowest at 0.6 V at typical and fast and at 0.3 V at slow.

With the wide replica amplifier (the replica amplifier note) the loop has more gain and crosses over higher. Bench `pump_bias`, `signoff sim signoff/klavet.toml pump_bias --corner CORNER`, no mismatch:

| Figure | typical | slow | fast |
|---|---|---|---|
| `replica_loop_gain_db` | 71.4 | 50.2 | 80.6 |
| `replica_phase_margin_deg` (row `pump_replica_margin`, 45) | 54.3 | 58.9 | 50.2 |
| `replica_crossover_mhz` | 5.18 | 3.20 | 6.75 |

The margin is lowest with `out` at 0.6 V at typical and fast (54.3 and 50.2 deg) and at 0.3 V at slow (58.9 deg). These runs have no mismatch samples.

## Failures and fixes

- The loop was first compensated by 1 pF from the replica midpoint to `pbias`. With the gates on `pbias` that split the poles the wrong way, since the second pole sits near the replica's transconductance over the `pbias` capacitance (about 1 MHz), below the 3 to 4 MHz crossover. The same AC probe on that cell at typical gave 13 deg of margin with `out` at 0.3 and 0.9 V and -6 deg at 0.6 V. In a lead sweep of the transient bench at typical, `pbias` swung between 0.641 and 0.681 V and the replica midpoint between 0.54 and 0.80 V with a period of about 35 reference cycles, and the charge of a cycle at a fixed 2.75 ns lead drifted from -210 to -234 fC and back. This is the drift that the Klavet design review records under R15.
- We then loaded the replica midpoint with a plain resistor to `vbuf`. On the cells of that time, at typical and over the three output voltages, 33 kOhm gave 72 to 79 deg, 49 kOhm 67 to 80 deg and 65 kOhm 57 to 74 deg (52 deg at fast). The resistor carries the input error of the loop, the amplifier's offset (2 to 3 mV at typical) and whatever the loop's finite gain leaves. At slow with `out` at 0.9 V the up path is in triode, the loop gain fell to 30 dB, and one mismatch sample gave 13 mV across the resistor and 4.0% of up/down mismatch (slow, 16 samples, worst 4.03% against 2.62% for the cell before this work). The 6 pF in series removes that path: the same sample gives 2.56%, at a cost of 6 to 12 deg of margin.
- A low-pass filter (30 kOhm, 3 pF) from `vbuf` to the amplifier's reference input, with the resistor also ending on it, made the operating points hard to find: several converged only through ngspice's transient fallback, and a pump run took 118 s. With the resistor on the capacitor instead, the filter (now from `out`, 100 kOhm, 1 pF) carries only gate current and converges at once.
- With the midpoint unloaded at DC, one typical mismatch sample gave 11.1% at code 8. Its first point at 0.3 V had converged only through ngspice's transient fallback and was not settled (up 25.0 uA against 22.5 uA at the next point). The 1 MOhm to `vbuf` and leaving out `noopiter` in the bench give every point a normal operating point again (that sample 0.64%, and 2.66% for the worst slow one).
- Four times the area in every amplifier device, to lower its offset, gave 2.38% in the worst slow sample against 2.56%, and the margin fell to 44 deg. The offset is not the main term there, and the amplifier stays as it was.
- The cell had no place to open the loop. The amplifier now reaches `pbias` through a small rppd link that carries no current. The bench puts a voltage source across the link and a current source into `pbias`, both 0 at DC. Because the amplifier output is a current source whose input depends on `pbias` alone, the loop gain is exactly T = -(v + i) / (1 + v + i), with v the voltage at `pbias` for 1 V across the link and i the current from the amplifier side into `pbias` for 1 A injected. The formula was run on a two-node loop with a known gain, where it agreed to every printed digit.
- The 6 pF went to vss at first. In the settling run of the loop, every movement of node A's mean then drew the capacitor's charge through the replica midpoint, and the replica loop moved `pbias` and the bleed with it, a slow charge error of about 4 fC a cycle after closing (the loop wander note). The capacitor now returns to `vbuf`, which follows `out`, so its plates move together. `vbuf` is not quiet at the replica loop's crossover, and with 49 kOhm the margin fell to 48.0, 54.1 and 44.4 deg at typical, slow and fast. More capacitance on `vbuf` gave back little (46.2 deg at fast with 8 pF, 48.0 deg with 16 pF), and 65 kOhm gave 33.8 deg. With 39 kOhm the margin is 52.7, 56.1 and 50.1 deg, and with 33 kOhm, which the cell now uses, 54.6, 56.2 and 52.5 deg at crossovers of 4.30, 2.85 and 5.50 MHz (`signoff sim signoff/klavet.toml pump_bias` at each corner, schematic).
- With the capacitor on `vbuf`, the model bench's DC sweep of the pump currents (no node guesses) found no operating point at selector step 9 at typical, and ngspice's transient fallback then stopped in the bandgap's npn. The replica loop's nodes now get the same guesses as in the `pump` bench, and the sweep converges with currents within 0.1 nA of the earlier cell's (a copy of that deck run by itself).
