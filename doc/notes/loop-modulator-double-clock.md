In the first ten-cycle transistor run the divider counted exactly the ratios it was given, but those ratios were not the modulator's sequence: they were every second value of it, and the loop drifted more than half a period away within ten cycles.

- Cause: the divider output reached `d_cosim` through an `adc_bridge` with thresholds at 0.5 and 0.7 V. Between the thresholds the bridge outputs the unknown level, and Icarus takes both 0 to unknown and unknown to 1 as rising edges, so the modulator stepped twice on every divider edge. The settling run clocks the modulator from a digital oscillator, which never passes through the unknown level, so it did not show this.
- Fix: every bridge into the logic has one threshold at 0.6 V. A short deck with 0.5 ns clock edges then gave the cycle model's sequence (12 12 11 14 11 12 11 14 10 13).

The same run showed that the divider honours the ratio one period after the edge at which the modulator sets it, as the loop bench assumes: the oscillator cycles counted in each period were twice the ratio set at the edge before.
