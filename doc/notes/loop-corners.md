The first runs of the loop bench at slow and fast with the current pump (`signoff sim signoff/klavet.toml loop --corner slow,fast`, schematic, and the same corners in the CI run) fail in two different ways. Neither is mended yet; both stand in `signoff/pending`.

## Slow: the transistor divider miscounts

- What the run shows: the settling run closes normally (PFD differences of -1.3 to -2.5 ns over its last cycles). The ten-cycle transistor run does not. Its divider counts 39, 51, 45 and 51 oscillator cycles in four of its ten periods, where the modulator set ratios of 10 to 14 (20 to 28 cycles); the other periods count 24 or 28. The divider then runs slow, the pump drives vtune from 0.66 to 0.96 V within 100 ns, and the bench stops when it pairs the edges, so no slow loop figure is printed. Read from the run's waveforms (oscillator crossings between divider edges, ratio bits at mid-period).
- Suspected cause, not yet shown: the design review's R17, the dividers at the oscillator's own slow-corner swing. The `mmd_extend` bench drives the divider from a 0.9 V sine and has not been run with the oscillator's slow swing.
- Fix: not made.

## Fast: the settling run misses the lock row

- What the run shows: band 8, 197.5 MHz/V, trim 36, crossover 1.62 MHz and 57.2 deg from the trim; the settling run closes from 0.52 ns against its static offset of -2.01 ns and reads 76.3 ppm over its last 64 cycles. The transistor run counts 0 errors in 11 periods and has 0 wrong corrections of 12, at 17.9 mW.
- Cause: not looked into.
- Fix: not made.
