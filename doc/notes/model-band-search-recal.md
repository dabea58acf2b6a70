# Band search after a recalibration

When the model's band searches were chained with `CTRL.recal` (each search started straight after the previous case had finished its own), the search for 3.66 GHz with spread on picked band 16. Started from the logic disabled and enabled again, the same target picks band 17. With the hand-made typical set, band 17 gives 3.650 GHz at 0.6 V against a spread centre of 3.651 GHz, and band 16 gives 3.633 GHz, a whole band below. In band 16 that case locks with node A reaching 0.772 V over the spread, against 0.694 V in band 17. A single recalibration from 3.66 GHz with spread off, run on its own, picked band 17.

- Cause: in the logic. The sequencer took the band target on the first cycle after the recalibration, before the new ratio and spread setting had reached it, so the search aimed at the previous case.
- Fix: the logic now takes the target at the end of the oscillator settling time. The model's figures start every band search from the logic disabled, as after reset, and the chained searches have not been run again on the mended logic.
