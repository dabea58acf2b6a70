The first whole transistor run stopped in its operating point with "timestep too small" at the bandgap's npn, and every node read NaN.

- Cause: the pump was enabled by a tie cell, so with the PFD held in reset node A had no DC path and was set only by `.ic`, while the tank nodes carried the start-up imbalance by `.ic` as well. Either alone converged (two short runs of the same deck, one with the pump disabled and one without the tank imbalance), both together did not.
- Fix: the pump enable comes from a kit buffer that rises 1 ns before the PFD is released, which is also the order of the operating sequence. The operating point now has a disabled pump and the tank imbalance.

The settling run has no tank, but takes the same enable so that both runs close the loop the same way.

With the steering pump the same operating point failed again at typical, in the first pass of the ten-cycle run (the pass that finds the divider edges, with the pump disabled), during a run of the whole sign-off. Holding node A with the preset, and a defined level for the bridged ratio bits, did not help (short runs of the failing deck, each stopped in the operating point). Dropping the tank's initial condition did, so the oscillator is now started by a 2 mA current pulse of 50 ps across the tank after the operating point; a 3 ns run of the same deck reached 0.67 V of differential swing.

With `en` steering only (the pump's enable note), the selected slices conduct into their dummy cascodes while the pump is disabled, and the transient operating point of the ten-cycle run failed a third time at typical: dynamic and true gmin stepping and source stepping all failed, and the run stopped at the bandgap's npn with NaN on the pump's nodes (`signoff sim signoff/klavet.toml loop --corner typical`). Short runs of the failing deck that stop after 8 ps: 50 gmin and source steps failed, and so did 1000 Newton iterations (`itl1`); 1 TOhm from every node to ground (`rshunt=1e12`) converged by dynamic gmin stepping. That is 1 pA a volt, against 0.09 nA of pump leakage at typical, and the transistor deck now sets it.
