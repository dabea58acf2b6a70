We timed the pieces of the loop before deciding how to run it, all at typical with one thread.

| Deck | Simulated time | CPU |
|---|---|---|
| oscillator with prescaler load, bandgap, bias and filter (band search) | 8 ns | 11 s |
| whole analog deck at a preset tap (divider count) | 42 ns | 437 s |
| transistor core with behavioural oscillator and divider (settling run) | 60 ns | 42 to 59 s |

The whole transistor deck costs about 10 s per ns, so the 2.4 us that the loop needs to settle from 0.5 ns would take about 7 hours a corner. The settling run cost 0.7 to 1 s per ns with a 50 ps maximum step. A first settling run of 420 cycles with a 30-minute limit on its driver was cut off before it finished, and a run of 400 cycles took 42 CPU minutes.

- Cause: about 700 MOS devices in the core (the pump's slices and kit buffers, the preset's mux and amplifiers, bias) give 6 ms per Newton iteration, and every reference cycle needs 150 to 250 time points around the detector and pump edges.
- What we did: a maximum step of 200 ps, which saved 30% of the time points in a 60 ns comparison and leaves the pump edges to the step control and the oscillator's breakpoints; 360 cycles after the loop closes, which the behavioural loop showed to be within 3 ppm; divider-count runs of 34 ns; and the settling run and the ten-cycle transistor run side by side, so a corner takes about as long as the settling run plus the measurements before it. KLU saved 5%, which is not worth a second solver.

The bench's CPU figures were wrong while the two runs shared the process. Each deck's time was the growth of the CPU time of all finished child processes over its own run, so the run that ended second also counted the first: the typical run printed 1506 s for the settling run and 3047 s for the transistor run, against 3224 s for the whole bench (`signoff sim signoff/klavet.toml loop --corner typical`, on a machine loaded with three loop runs and the pump's samples). Each deck's time is now that of its own ngspice process, read when it is reaped.
