# Switching kick and the order of the detector's outputs

The model's pump adds the switching charge once for each pulse pair. It used to fire on the falling edge of `up`, and only while `dn` was low, so that a pair counted once. The detector clears `up` and then `dn` in the same process, so the condition held only because Icarus finishes that process before it wakes the pump. The language allows the other order, in which `dn` is still high when `up` falls, and then every kick is dropped. At a switching charge of 26.9 fC that moves the lock lead by about 280 ps.

- Cause: the pump inferred the end of a pulse pair from the order of two assignments made in one time step.
- Fix: the detector counts its resets (`resets`, incremented after both outputs clear) and the pump fires the kick on every change of that count, with the pump enabled and not open. A pulse that `pfd_hold` clears is not a reset and carries no kick.

Two tests cover it. One drives the detector and pump at fixed leads of 1.2, 2.05 and -0.8 ns for twelve cycles and checks each cycle's charge against the charge law to 1 ppm, with one kick a cycle. The other drives the pump directly and clears `up` and `dn` in both orders, and expects five kicks from five resets either way.
