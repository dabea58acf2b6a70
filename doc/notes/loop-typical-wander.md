With the current-steering pump the settling run at typical closes from a 0.45 ns start error and moves vtune the right way, but it does not settle to the 10 ppm row. The least-squares error over the last 64 of 360 cycles is 14.0 ppm, and the estimate swings between about -40 and +40 ppm from one window to the next over the last microsecond.

- What we see: after about 0.8 us vtune keeps oscillating by about 20 mV at about 2.7 MHz, and the phase less the modulator's own phase wiggles by 20 to 30 ps at the same rate. The behavioural loop with an ideal pump settled to within 3 ppm in the same number of cycles.
- Suspected cause, not yet shown: the pump's charge is not linear in the phase error. The `pump_transient` bench gives +9.7 fC in phase, +45.9 fC for the divider 0.5 ns late and -23.7 fC for 0.5 ns early at code 33, and the ten-cycle transistor run has two of eight judged cycles whose net charge does not oppose a divider 0.4 to 0.5 ns early. A gain that depends on the sign of the error, with the MASH moving the error by several hundred ps each cycle, can sustain such a slow oscillation.
- Not done: a run with the transistor pump replaced by the behavioural one in the settling deck, which would separate the pump from the rest of the core.

The earlier pump, which switched its current devices at their sources, was worse: the same run locked with a static offset of about 1 ns and an estimate of -122 ppm, because its up charge was far too small.
