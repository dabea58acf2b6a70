We closed the loop on behavioural blocks first (`python3 benches/loop.py --behavioural`, typical models for the filter, XSPICE detector, a current-source pump, the fitted digital oscillator and the modulator in `d_cosim`). It locked from a 0.5 ns phase error, but the lock error over the last 64 cycles wandered by 10 to 19 ppm from one window to the next, long after the loop had settled.

- Cause: the reference reached the detector through an `adc_bridge`, which moves an edge by up to one time step. With a 50 ps maximum step the reference edges jumped by up to 33 ps, and a single such edge near the end of the 64-cycle window tilts the least-squares line by about 5 ppm.
- Fix: the behavioural reference is a digital oscillator gated on after the start, so its edges are exact. Over 1200 cycles the estimate then stays within 4 ppm after 400 cycles, 1.6 ppm rms, close to the floor of 1.3 ppm that the loop-filtered modulator phase leaves.

The transistor runs pass the reference through the analog `ref_buffer`, so no bridge sits in that path. The divider in the settling run leaves `d_cosim` through a `dac_bridge`, whose output edge starts at the event time, so it adds no such error.
