The standby search is meant to park node A on the tap nearest vtune, so that the loop restarts at most half a tap (18.75 mV) from where it stopped. The first search parked on the tap below vtune, so the start error was up to a whole tap (37.5 mV).

- Cause: the comparator only says whether vtune is above or below the selected tap. Four comparisons place vtune between two neighbouring taps and cannot tell which one is nearer.
- Fixes we did not take: a fixed comparator threshold half a step up would also move the lock window's checks at taps 16 and 0 to 0.919 and 0.319 V, so `irq` would only rise above the range where the pump's rows hold. Midpoints on the ladder need 33 levels, one more than a 5-bit select can name.
- Fix: the preset has a `search` input that drops the comparator's reference by half a step, and the logic drives it (`preset_search`) only in `SEARCH`. The largest tap that vtune passes is then the nearest one. After the four comparisons reach tap 15, a fifth at tap 16 decides between 15 and 16, so every tap from 0 to 16 can be the result. The lock window runs with `preset_search` low and keeps its thresholds.

What remains of the start error is half a tap, the error of the search trip (within 10% of half a step on transistors with the comparator's own offset included, `preset_search_offset`) and whatever ripple and spread movement vtune carries while the comparator looks at it.

The logic bench's `search_nearest` case holds the comparator's vtune 2 mV above and below a midpoint near the lock voltage, and above and below the midpoint of taps 15 and 16, and checks the parked tap each time. `tests/test_model_window.py` holds the comparator's vtune at 0.91 and 0.29 V in lock and expects `irq`, and at 0.89 and 0.31 V and expects none. With the model's threshold moved half a step up for good, the 0.91 and 0.31 V cases fail.

## Relock

We reran the model bench at each corner (`signoff sim signoff/klavet.toml model --corner C`, the blocks on the schematic) after the change. Its relock runs stop in standby at the spread position the script reaches, so each run gets the start error that its own search gives. We then repeated the same two relock runs on each corner's parameter set with the model's `+start_error_v` hook, which holds node A a chosen distance from vtune at the end of the search, at 54 mV either way, the bound that the design review's R32 gives (half a tap and the ripple that the comparator may sample). The last column repeats them with the search as it was before (tap below vtune), the same parameter sets and the same model otherwise.

| Corner | Run | Start error, held less vtune | Relock | Start error -54 mV | Start error +54 mV | Tap below vtune |
|---|---|---|---|---|---|---|
| typical | spread off | -2.4 mV | 2.433 us | 2.267 us | 2.553 us | 2.433 us |
| typical | spread on | +12.4 mV | 2.447 us | 2.360 us | 2.620 us | 2.400 us |
| slow | spread off | +3.5 mV | 2.813 us | 2.440 us | 2.993 us | 2.600 us |
| slow | spread on | +16.8 mV | 2.960 us | 2.440 us | 3.100 us | 2.780 us |
| fast | spread off | -8.9 mV | 2.073 us | 2.007 us | 2.147 us | 2.073 us |
| fast | spread on | +9.8 mV | 2.187 us | 2.067 us | 2.207 us | 2.187 us |

`relock_time` is the worse of the two runs: 2.447, 2.960 and 2.187 us at typical, slow and fast, against 3 us. At every corner relock grows steadily with the start error, from -54 to +54 mV. At slow with spread on it reads 2.440, 2.633, 2.780, 2.860, 2.960, 3.013 and 3.100 us at -54, -36, -18, 0, +18, +36 and +54 mV. A start below vtune shortens relock and a start above lengthens it. The nearest tap halves the largest start error, but about half of its starts now lie above vtune, where the old search never put them. At slow both of the bench's runs started above vtune and came out 0.18 to 0.21 us slower than with the tap below. Relock at slow meets 3 us only while the start error stays under about +30 mV. The half tap and the search trip's error (at most 10% of it, the comparator's own offset included) account for up to 21 mV of that, which leaves about 10 mV for the ripple and spread movement that the comparator sees, against the 35 mV that R32 allows.

### After K = 21755

The trim constant moved from 20294 to 21755, which raises the trimmed bandwidth at slow from 1.30 to 1.38 MHz to 1.43 to 1.48 MHz. We reran the model bench at each corner (`signoff sim signoff/klavet.toml model --corner C`, blocks on the schematic) and the two relock runs on each corner's new parameter set with `+start_error_v` at 54 mV either way (a script in the run folder that calls `klavet.model.spread_run` with the extra plusarg, not committed).

| Corner | `relock_time` (bench) | Spread off, -54 / +54 mV | Spread on, -54 / +54 mV |
|---|---|---|---|
| typical | 2.42 us | 2.220 / 2.560 us | 2.267 / 2.620 us |
| slow | 2.86 us | 2.353 / 2.987 us | 2.407 / 3.093 us |
| fast | 2.10 us | 1.980 / 2.147 us | 1.960 / 2.200 us |

`relock_time` holds at every corner. With a start error of +54 mV, the bound that R32 gives, relock at slow with spread on still takes 3.093 us, 93 ns over 3 us. This stays an open item. A start error of +54 mV needs more than 30 mV of ripple and spread movement at the comparator on top of the search's own error, and the comparator's view of that ripple has not been measured on transistors.
