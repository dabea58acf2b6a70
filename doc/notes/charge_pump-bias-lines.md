Four bias lines reach every slice: `pcas` and `ncas` for the cascode gates, `ib` (the slices' `nbias`) for the down current devices and `pbleed` for the bleed (the bleed note). `pbias`, the fifth, is the replica loop's and has its own note. Each slice takes `pcas` and `ncas` through pass gates and holds them with a local cmim of five times the cascode gate capacitance (50 fF a unit up, 100 fF down). The down current devices run at W/L 1 and saturate with margin, so their gates couple little to the switching nodes, and `ib` carries about 75 pF of their gates besides a 5.4 pF cmim.

## Results

A copy of the `pump_transient` deck that also prints the means of `ib` and `pbias` over each measured cycle, run at typical (schematic, code 33): from a lead of 0.75 ns to 2.75 ns the mean of `ib` falls by 0.32 mV, and over the whole sweep by 0.61 mV. `pbias` stays within 0.46 mV. With the down devices at W/L 0.2 the mean of `ib` fell by 1.2 mV between leads of 0.75 and 2.75 ns.

## Failures and fixes

- The cascode gates followed their sources. With the pass gates alone, `ncas_local` of slice 0 fell from 0.575 to 0.536 V when dn rose, and 1 ns into a down pulse the current was 65 uA of 92 (typical, lead sweep of the original cell). A local cmim on each gate fixed it. Capacitors of 150 and 300 fF a unit gave a departure from affine of 0.42%, and the 50 and 100 fF kept now gave 0.44% (typical, lead sweeps with a 0.55 ns divider pulse).
- The down current device sat in triode. At 3 by 15 um a unit it had 0.209 V across it and needed 0.269 V to saturate (0.276 against 0.357 V at slow), with gds at 0.29 of gm and 3.0 pF of gate-drain capacitance on slice 5 (operating point, code 32, `out` 0.6 V, typical). Each steering edge moved its drain by 10 to 20 mV, because the dump cascode's drain sits at vdd and the output cascode's at node A. Through the gate-drain capacitance that kicked `ib` by 2 to 3 mV, and the drain and `ib` then settled over several ns. The mean of `ib` therefore followed the down duty cycle, and the charge departed 1.2% from affine over the locked range. At 12 by 12 um a unit the device needs 0.16 V with 0.21 V across it (0.21 against 0.28 V at slow), and the departure fell to 0.59% (typical, 1.6 ns divider pulse). The reference diode, the two bias sinks and the amplifier tails on `ib` moved to the same density, and the reference diode width was trimmed for 2.81 uA a unit.
- The larger device raises gm/I from 5.8 to 13 /V, against an area of 144 um2 a unit instead of 45. Over 16 samples the worst mismatch is 1.66% at typical and 1.95% at fast (main pump note).
- An explicit 5.4 pF on `ib` changed the charge of every lead by under 0.1 fC and the mean of `ib` by under 0.06 mV (two lead sweeps at typical, with and without it, on the cell before the last change to the replica loop), since the slices' own gates are about 75 pF. It stays, at the slice end of the line.
