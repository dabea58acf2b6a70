The lock error is the least-squares slope of the phase error over the last 64 reference cycles, taken against the commanded ratio. With spread on, the commanded ratio is a triangle, and a type-II loop lags each turn of it. We checked how much of that lag the estimator sees, and where the settling run's window lies.

## Ideal loop across a vertex

The test `tests/test_lock_estimator.py` closes an ideal loop around the triangle alone. The pump delivers exactly Icp times the phase error each cycle into the nominal filter, the oscillator is linear at 200 MHz/V, the trim gives 1.5 MHz, and the MASH is left out. Readings of windows that end a given number of cycles after the vertex at cycle 2400:

| Window ends after the vertex (cycles) | Reading |
|---|---|
| 0 | 0.0 ppm |
| 29 | -14.3 ppm |
| 68 (largest) | -49.3 ppm |
| 100 | -34.2 ppm |
| 173 | -8.8 ppm |
| 300 | -0.8 ppm |

Every window that ends 29 to 173 cycles after a vertex reads 8.8 to 49.3 ppm, so such a window cannot judge the 10 ppm row. A window on the ramp, well away from a vertex, reads under 0.2 ppm.

## The settling run's window

The modulator starts mid-ramp (count 1200 of 2400, falling), so the run of 362 cycles holds no vertex, and the test asserts this from the bench's own settings. Closing the loop mid-ramp is half a vertex, because the ramp starts as the loop closes. In the ideal loop it leaves 0.12 ppm in the last window.

The phase step itself settles more slowly. The zero at 0.33 MHz leaves a tail of the 0.5 ns closing error, and the ideal loop still reads -1.43 ppm over cycles 298 to 362. This tail is part of every settling-run figure at the present length. The typical figure of -9.29 ppm is not corrected for it.
