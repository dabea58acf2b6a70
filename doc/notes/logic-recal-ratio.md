A recalibration with `CTRL.recal` could search for the previous target. The model's chained band searches picked a band a whole step low for 3.66 GHz with spread on, where a search from reset picked the right one.

- Cause: the sequencer took the ratio and the spread setting for the band target on the first cycle after `recal`. A `RATIO` write that followed the `CTRL` write came too late, and the search aimed at the old ratio. In the logic testbench a loop locked at 3.60 GHz, recalibrated and then given the ratio for 3.66 GHz came back in its old band (19 instead of 25 on straight-line curves).
- Fix: the target is taken at the end of the 5 us oscillator settling time, just before the first band is counted. The same sequence now gives band 25, and a unit test keeps it.
