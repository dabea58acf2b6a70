The first transient of the core (75 to 150 fF base coupling, no base shunt, varactor gates and bases on one 1.0 V node) swung 1.4 V differential at 4 GHz. The forward base-collector bias reached 0.68 V and the varactor gates went from 0.37 to 1.63 V.

- Cause: with the base tied to the opposite collector through a large capacitor, the base follows about 0.8 of the tank swing, so Vbc adds both swings. The tank amplitude is set by 3 mA into 450 to 550 Ohm and cannot be lowered much without losing the low band.
- Fix: a 150 fF shunt from each base to vss divides the base swing to about a third. The bias node sits 0.45 V under vdd_osc. The slices moved into an isolated p-well tied to vtune, so the gate oxide sees the gate swing above vtune and not the whole gate voltage above vss.

With a 300 fF shunt (base swing a fifth) the lowest band dropped to 0.17 V differential at typical and died out at the slow corner. With 200 fF (a quarter) band 0 held 0.5 V at typical but still decayed at the slow corner, from 0.17 V at 10 ns to 7 mV at 38 ns, while the bench at that time printed a frequency from the decaying ring. 150 fF restored it, and the bench now prints the end-of-run swing so that a decaying point shows.

Nine L = 0.25 um slices per side loaded vtune with 0.72 pF at 0.3 V. Three L = 0.5 um slices give the same gain, because the longer channel has a 5:1 capacitance ratio against 3:1, and load vtune with about 0.5 pF. Their inversion Q is near 10, which costs a few percent of tank loss behind the 1 pF coupling capacitor.

The tail is headroom bound. A 2 um diode against a 1100 um tail gives 3.2 mA at typical but 2.6 mA at the fast corner, where Vbe at -40 C leaves the tail about 0.2 V of drain. Raising the mirror ratio would also raise the swing and the forward Vbc of the top band.

A symmetric core sits at its balanced point in a noiseless transient. The oscillator bench starts it with a 0.4 pC current kick across the tank and measures the device stress from 2 ns on. An initial condition on the tank nodes also starts it, but it leaves the AC-coupled varactor gates off their DC bias, which they regain with a 9 ns time constant.
