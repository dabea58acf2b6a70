# Node A overshoot while the loop closes

The loop model shows node A rising well above the tuning window while the loop acquires after calibration. With the hand-made typical parameter set (`tests/cases/model_handmade.json`), a target of 3.52 GHz with spread off picks band 9 and trim 34. From the end of calibration until `locked`, node A spans 0.547 to 0.975 V, and vtune leaves the measured tuning curve (166 curve evaluations beyond 0.9 V). At 3.60 GHz (band 14) the peak is 0.887 V. Lock is declared about 4860 reference cycles after calibration in both cases, and in lock node A stays within 0.45 to 0.73 V over every target and the spread.

- Cause: the divider is released on a reference edge, so its first edge follows the reference by the divider delay (about +0.5 ns), while the loop's equilibrium has the divider 1.68 ns ahead (bleed over down current times the reference period). The loop has to move 2.2 ns of phase, and the bleed and the lagging divider both push node A up until it has.
- Fix: not made in the model, because the closing sequence belongs to the logic. Releasing the divider one static phase offset earlier, or closing from a lower tap, would shorten the excursion. The same step sets the relock time after standby (2.4 us in the model at typical).

The tuning-window rows are taken in lock and are not affected. Out of the window, the model extends each curve with its end slope, so the transient itself is only as good as that extension.
