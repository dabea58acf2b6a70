The first lock case of the logic bench reported the model 119 ppm fast at 3.60 GHz with spread off, although the divider and reference edges matched one for one.

- Cause: the check averaged the model's `f_osc` at each reference edge. That is the instantaneous frequency at one phase of the pump's ripple, and it is not the mean. The phase accumulator of the same run gives 3.6000000 GHz over 15 us.
- Fix: the bench takes the least-squares slope of the divider edge time against the reference edge over 3000 cycles, as a counter would see it. The same run gives 0.000 ppm spread off and -1.27 ppm spread on against the commanded ratio.
