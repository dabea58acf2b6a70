# Loop decks at the start of a run

After the oscillator got its replica-biased varactor groups and the dividers were resized,
two of the loop bench's decks stopped at their first time point.

- The band deck at slow held node A by an initial condition of 0.6 V and stopped at
  4e-14 s with "timestep too small". The same deck ran at 0.59, 0.595, 0.605, 0.65 and
  0.825 V, so the failure is a numerical point of the simulator at exactly 0.6 V. The
  preset now holds node A at the tap, as it does during band search in the product, so the
  operating point sets the whole filter and no initial condition is needed.
- The transistor deck at typical failed its operating point with the initial condition on
  node A (gmin and source stepping both failed, with and without `rshunt`, with the old
  oscillator too). Its operating point without the initial condition converged. The bench
  now first finds the operating point with node A held at the lock voltage and passes every
  node voltage to the run as `.nodeset`, and the run then starts (typical, 40 ps checked).

## The settling run started from the transient fallback

The typical settling run of the CI run of 7e9e2d8 found no operating point: dynamic gmin, true
gmin and source stepping all failed, and ngspice started the transient from its own short run
("Transient op finished successfully"). That fallback leaves slow bias loops such as the pump's
replica midpoint unsettled, and the first cycles of the run feed the agreement row. The same
deck at typical on the present cells does the same (`signoff sim signoff/klavet.toml loop
--corner typical`, schematic).

- With node A held at the lock voltage the operating point of the same deck converges by
  dynamic gmin stepping in 4.8 CPU s, and with its node voltages as `.nodeset` the run's own
  operating point converges at once.
- With KLU and no `.nodeset` it converges by dynamic gmin stepping, with the whole core and
  with the core that the settling run now uses.
- KLU and `.nodeset` do not go together. KLU stops the run ("KLU mode cannot create a new
  element") for a node that only sources drive, such as the dac bridges' ratio outputs, the
  reset source, `vdd_osc` and the held vref.

The settling run now uses KLU with no `.nodeset`, and the bench fails every run whose log
shows the fallback, at every corner and in every deck.

## The pump deck after the pump's wire estimates

With the wire estimates on the pump's drive and bias lines, the loop bench's pump deck stopped at typical in its third operating point (code 1, both switches off): gmin and source stepping failed, and the transient fallback ran into a timestep too small at the bandgap's npn. Nine of the bias cell's outputs were left open in that deck, and a floating mirror output leaves the matrix singular, so every operating point started again from gmin stepping. With those outputs ended in 60 kOhm, as in the model bench's decks, all six operating points converge by dynamic gmin stepping. The pump's currents at code 35 moved by 0.002% and the cascode gate `vcp` that the settling run holds by 0.3 mV.
