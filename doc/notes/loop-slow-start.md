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
