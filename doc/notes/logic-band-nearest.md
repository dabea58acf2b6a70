With the typical parameter set measured on the oscillator with tap followers and the new pump, the logic bench calibrated 3.68 GHz with spread on into band 20. That band lies 16.94 MHz below the spread centre on the model's curves, and band 21 lies 0.11 MHz below it. The model bench's own band search, which runs the same logic, picked band 20 for that case as well.

We traced the sequencer's counts in that case (2048-cycle window, target 2088.28 counts):

| Window | Band | Count | From the target, counts |
|---|---|---|---|
| fifth bank bit | 21 | 2089 | +0.72 |
| recount of the band found | 20 | 2079 | -9.28 |
| band above | 21 | 2088 | -0.28 |

- Cause: the last step kept the lower band when `count_scaled - target_scaled >= target_scaled - low_scaled`, with unsigned operands. Band 21 lies 0.06 counts below the target on its curve, so its count can land on either side of it. It counted 2089 in the search, which ended the search on band 20, and 2088 in the last step. The first difference then wrapped to nearly 2^34 and band 20 was kept.
- Fix: the sequencer takes the distance of each count from the target as a magnitude, and the band above is kept when its distance is smaller. A tie keeps the lower band as before. The same case now gives band 21, trim 35 and a count difference of 588, and the other five lock cases calibrate as before.

A testbench of the sequencer alone (`tests/rtl/sequencer_band_tb.sv`) sets the count of every window. Band 20 counts 3 below a target of exactly 2048 counts, and the count of band 21 in the last step is 2044, 2045, 2047, 2048, 2050, 2051 or 2052. On the old sequencer only the case at 2047 fails (band 20 kept, one count below the target against three), and on the mended one all seven give the nearer band. A further case puts the recount of band 20 on the target, which ends the search on band 20 without counting band 21.

One case remains close to a tie. At 3.68 GHz with spread off, band 21 lies 5.29 counts below the target on the curves and band 22 lies 5.94 counts above it, and the bench's counts (2088 and 2099 against 2093.51) give band 22. One count of quantisation decides between them, so a run whose counts fall differently can pick either. Both lie within the bench's slack of two counts.

When the band found by the search recounts at or above the target, it is kept without counting its neighbours. That band counted below the target earlier in the search, so it lies within about one count of the target, and the band below it lies a whole band step further away (7.2 to 14.7 counts at 0.60 V in the typical set).
