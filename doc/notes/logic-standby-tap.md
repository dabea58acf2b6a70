The standby search is meant to park node A on the tap nearest vtune, so that the loop restarts at most half a tap (18.75 mV) from where it stopped. The first search parked on the tap below vtune, so the start error was up to a whole tap (37.5 mV).

- Cause: the comparator only says whether vtune is above or below the selected tap. Four comparisons place vtune between two neighbouring taps and cannot tell which one is nearer.
- Fixes we did not take: a fixed comparator threshold half a step up would also move the lock window's checks at taps 16 and 0 to 0.919 and 0.319 V, so `irq` would only rise above the range where the pump's rows hold. Midpoints on the ladder need 33 levels, one more than a 5-bit select can name.
- Fix: the preset has a `search` input that drops the comparator's reference by half a step, and the logic drives it (`preset_search`) only in `SEARCH`. The largest tap that vtune passes is then the nearest one. After the four comparisons reach tap 15, a fifth at tap 16 decides between 15 and 16, so every tap from 0 to 16 can be the result. The lock window runs with `preset_search` low and keeps its thresholds.

What remains of the start error is half a tap, the search offset's error (within 10% of half a step on transistors, `preset_search_offset`), the comparator's own offset and whatever ripple and spread movement vtune carries while the comparator looks at it.

The logic bench's `search_nearest` case holds the comparator's vtune 2 mV above and below a midpoint near the lock voltage, and above and below the midpoint of taps 15 and 16, and checks the parked tap each time. `tests/test_model_window.py` holds the comparator's vtune at 0.91 and 0.29 V in lock and expects `irq`, and at 0.89 and 0.31 V and expects none. With the model's threshold moved half a step up for good, the 0.91 and 0.31 V cases fail.
