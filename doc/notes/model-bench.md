The model bench (`benches/model.py`) measures every block that the loop model needs at the sign-off's corner, on transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It writes the parameter file `model_parameters.json` in its run folder and then hands it to the model's driver (`klavet.model.figures`). The decks are templates in `benches/model/`, and the parsers and calculations are in `klavet/blocks.py`, so the loop bench can reuse them. Decks run in two threads of one ngspice each.

`make model-parameters` runs the measurement step alone at typical (`MODEL_STEP=measure`) and copies the file to `tests/cases/model_typical.json`.

## Measurements

| Deck | Blocks | Result |
|---|---|---|
| `tuning.sp`, one run a band | bandgap, bias, oscillator wrapper, prescaler with 45 fF a side | frequency of all 32 bands at 0.30, 0.45, 0.60, 0.75 and 0.90 V, each read over the last 2 ns of its level |
| `pump.sp` | bandgap, bias, charge pump, node A held at 0.6 V | up, down and bleed current of each slice, and of all six |
| `memory.sp` | bandgap, bias, pump at code 33, enabled and idle, node A driven at 0.6 V | output admittance from 10 kHz to 5 MHz, for the pump's memory |
| `charge.sp` | bandgap, bias, kit buffers, PFD, pump at code 33, filter with 0.7 pF of vtune load | charge per cycle and up pulse width at the lock lead, then at four leads held three cycles each |
| `filter.sp` | loop filter | R1, C1, C2, R3 and C3 from the port admittances at 100 Hz and 10 MHz |
| `load.sp` | bandgap, bias, oscillator, prescaler | vtune capacitance at 1 MHz in the band in use, at its lock voltage |
| `tuning_path.sp` (`klavet/tuning_path.py`) | bandgap, bias, oscillator, prescaler | pole and zero of the tuning path in the band in use at its lock voltage, for `vco.gate_pole_hz` and `vco.gate_zero_hz` |
| `preset.sp` | bandgap, bias, preset, filter | the 17 taps at node A, and the comparator trip at taps 0, 8 and 16 |

Frequency rises with the band code, because the wrapper inverts each bank bit. The bench checks that direction before it computes the overlap, and it refuses a band whose curve does not rise with vtune.

The oscillator's ports are read from the `.subckt oscillator` line of `top/oscillator.sp` when the bench starts, and each is connected by name (a `vref` port goes to the bandgap output). A port without a known net stops the bench.

The charge law is measured at the lock lead, with node A free on the filter and integrated with Gear as in the loop's settling run. For 110 cycles the divider's lead is the starting guess of 2.0 ns plus a term that follows C1's voltage, which moves the lead by 15% of its error each cycle, so the lead settles where the mean charge per cycle is zero. The lead is then released and held at the guess plus 0.5, -0.5, 1.0 and -1.0 ns for three cycles each. Every cycle's lead is read at the detector's inputs.

- The slope is fitted over the last 20 lock cycles and the holds. The first cycle of a hold delivers 1 to 3 fC less than the two after it, so it is left out of the fit.
- The zero-charge lead is the mean lead of the last 20 lock cycles less their mean charge over the slope, and `switching_charge_c` is the charge that puts the law's zero there, down (t_r + slope_fraction lead) - bleed T - up t_r. The reset overlap `t_r` is the mean up pulse width of those cycles.
- The pump's memory current along the run's node A is taken off each cycle's charge first, because the model adds its memory on top of the law. At lock it nets to zero over a cycle, so it leaves the zero-charge lead where it is.

The bench stops if the lock cycles spread their lead over more than 20 ps, if the charge does not fall as the lead grows, or if a down pulse is not longer than its up pulse by the lead within 0.15 ns, which catches swapped edges.

The pump's memory is fitted to the real part of its output admittance with the pump enabled and idle at code 33, as -G0 + g (w tau)^2 / (1 + (w tau)^2). The fit gives the memory's conductance g and time constant tau, which go to `pump.memory_conductance_s` and `pump.memory_time_s`, and the bench prints the misfit over the largest change. A conductance below 10 nS (0.007 fC a cycle for 100 mV) is taken as none.

The comparator offset in the file is the trip at tap 8 less the tap voltage at node A, so the model's threshold is `taps_v[k] + comparator_offset_v`.

## Hazards found

- A vtune step reaches the varactors only in part at once. The gates are AC-coupled and biased through 20 kOhm, and the frequency makes up the last 8 to 9% of its step with a time constant of about 4.5 ns, so the curves are read before they have fully settled. The settling and the dwells tried are given under Tuning schedule below. The bench prints the largest drift between the two halves of a window (`tuning_drift_mhz_per_ns`), so an unsettled curve shows.
- A DC sweep through all 64 codes of the pump needed gmin stepping at every point (6 to 9 CPU s a point), with an ideal bias current as well and with nodesets and `rshunt`. The sweep now covers each slice and all six (21 points), and a code's currents are the sums of its slices. The all-six point must match the sum within 1%.
- The bias cell's unused outputs float and leave the first operating point singular. Each deck ends them in 60 kOhm (0.6 V at 10 uA).
- At slow the model's band search alone and its full calibration parted on about 0.5 MHz of the curves for some targets (3.56 and 3.65 GHz with spread off), which stopped the bench. The model's figures now take every band from the search alone and measure the gain in that band (Loop model, Figures), so the choice between two neighbours can no longer stop the bench.
- A charge run integrated with Gear at a 200 ps largest step, the step of the settling run, found the zero-charge lead at 1.909 ns at typical, and its lead wandered by 7 ps from cycle to cycle. At a 25 ps step Gear gave 2.002 ns and the trapezoidal rule 2.002 ns, steady within 0.1 ps, so the numerical error of the coarse step was about 8.6 fC a cycle. The deck keeps 25 ps (dev runs of the deck, typical, schematic).
- With the lead moved every cycle as the modulator moves it (ratio 12, spread from mid-ramp, 170 cycles), the deck at 200 ps put the lead of zero charge 23 ps below the steady lead, but at 25 ps it fitted 2002.7 ps against the steady 2002.2 ps, with a slope of 0.869 of the DC down current. The lock section therefore holds a steady lead.
- The pulsed pump did not show the idle memory in full while its mean filter hung on node A (memory of -10 uS at typical). In dev runs of the charge deck at typical with holds of three to six cycles, each hold's charge was flat within 0.5 fC after its first cycle while node A moved by 30 to 60 mV, and with the memory's current taken off it drifted by up to 3 fC over the hold. The slope is 0.900 of the DC down current without the memory taken off and 0.928 with it. In the model that memory then shunted node A near the crossover with about 9 uS against about 340 uS of the filter there, so the loop gain was close to the raw slope. With the mean filter on `vbuf` the memory is -1 to -2 uS.
- The operating point of the charge deck failed every stepping method while the divider's lead followed C1, and fell back to the transient operating point. The term is engaged 1 ns into the run, and every deck whose log shows the transient fallback now stops the bench.
- With the pump's mean filter on `vbuf`, the charge deck's operating point again failed every stepping method at typical (code 35 at 0.614 V) and with code 33 at 0.6 V at every corner, so the loop bench stopped at typical in the CI run of 329465b. The deck now solves with KLU, which converges at every corner. Where both solvers converged (slow, code 35) the two runs took the same 34121 points and gave the same law (dev runs of the deck, schematic).

## Tuning schedule

Each band runs on its own. vtune starts at 0.30 V for a 5 ns start-up and then steps by 0.15 V every 4 ns, 21 ns in all, and each level is read over its last 2 ns. The shorter dwells below stopped the model at slow because two of its calibrations picked neighbouring bands, which can no longer happen with one calibration path. They were not taken up, because the tuning runs stayed within their 700 CPU s at every corner at this timing (Run time). The tuning deck runs on the default solver again, because KLU's operating point failed at slow with the followers on the varactor taps. The settling figures below were measured before the followers.

We measured the settling on a copy of the typical tuning deck for band 15, held at 0.45 V for 25 ns, stepped to 0.60 V and at 45 ns to 0.75 V, 65 ns in all. The table gives the frequency over 1 ns about each time, against the mean over the last 3 ns of the same level.

| Time after the step, ns | 0.5 | 1.5 | 2.5 | 3.5 | 4.5 | 6.5 | 8.5 | 10.5 |
|---|---|---|---|---|---|---|---|---|
| 0.45 to 0.60 V (step of 28.8 MHz), MHz short | 2.20 | 1.61 | 1.23 | 0.98 | 0.80 | 0.53 | 0.30 | 0.15 |
| 0.60 to 0.75 V (step of 27.5 MHz), MHz short | 2.39 | 1.75 | 1.37 | 1.18 | 0.92 | 0.62 | 0.43 | 0.25 |

An exponential fits the two steps with time constants of 4.2 and 4.7 ns, starting 8.2% and 8.9% of the step short. Because the lag of one step carries into the next levels, it grows along the curve. The start-up settles from above instead, and in the same run it read 2.87, 1.45, 0.81, 0.56 and 0.26 MHz high at 2, 3, 4, 5 and 8 ns, against the mean from 22 to 25 ns.

We tried shorter dwells, each level read from its last five rising zero crossings of `tp - tn` (four cycles, about 1.2 ns), with the drift taken between the first two and the last two of those cycles. Whole runs at typical were compared point by point over all 32 bands with a run of the bench as committed (4 ns a level, read over its last 2 ns).

| Start-up and dwell | Largest difference from the committed bench at typical | Tuning CPU at typical, s | Model |
|---|---|---|---|
| 5 ns and 4 ns, last 2 ns (committed) | | 1535 | rows met at typical |
| 4 ns and 2.5 ns, last four cycles | 0.050% (1.93 MHz, band 29 at 0.90 V) | 830 | rows met at typical, slow not run |
| 4 ns and 3 ns, last four cycles | 0.028% (1.07 MHz, band 27 at 0.90 V) | 1029 | rows met at typical, stopped at slow |
| 4 ns and 4 ns, last four cycles | not run at typical | | stopped at slow |

A shorter dwell reads each level earlier after its step, so every level above 0.30 V reads lower. Both runs at slow stopped in the model, because the band that its band search alone gave for a target with spread off differed from the band of its full calibration:

- With 3 ns, at 3.65 GHz the search gave band 27 and the calibration band 26. Band 27 read 3650.22 MHz at 0.60 V.
- With 4 ns and the four-cycle reading, at 3.56 GHz the search gave band 23 and the calibration band 22. Bands 22 and 23 read 9.33 MHz under and 7.99 MHz over the target at 0.60 V, and the same case had passed with 9.81 and 7.50 MHz in the 3 ns run.

In both cases the calibration chose the lower of two bands that straddle the target where the search alone chose the upper one, and a change of about 0.5 MHz in the curves decided which case failed (band 27 read 3650.72 MHz in the second run). That lies in the model's band searches and not in the measurement, and it is left to the model. Until it is mended the bench keeps the committed timing, whose curves the model has passed with at every corner, and only KLU saves time.

We also tried the following on copies of the band 15 deck at typical and kept only KLU:

- Several bands in one run. Turning bank bit 4 off (band 15 to band 31 at 0.60 V, bits driven through 1 kOhm with 100 ps edges) left the frequency still rising by about 1.5 MHz/ns 14.5 ns later (3.5716 GHz at 4 ns, 3.5871 GHz at 14.5 ns), because the off plates are lifted by the weak pull-ups alone. Turning it on again settled within 0.2 MHz in 4 ns. A run that only turns bits on covers at most six bands, and each switch settles about as long as a start-up, so one run a band stays.
- A larger kick (0.35 V on each side of the tank in place of 0.1 V). The amplitude overshot to 1.13 V at 1.75 ns, and from 4 to 5 ns the frequency read 2.7 MHz higher than with the normal kick.
- A maximum step of 10 ps. Every level read 0.30 to 0.32% lower than at 5 ps, well outside 0.05%, although the run took 25.8 CPU s against 30.1 s in separate runs.
- KLU. The five readings agreed with the default solver to seven digits, at 30.1 against 34.7 CPU s in two runs side by side, and in the whole typical run no point of the 32 bands moved by more than 5.3 kHz. In the pump's DC sweep KLU stopped at point 12 (timestep too small in the bandgap), so the other decks keep the default solver.
- `reltol=3e-3` took 33.6 CPU s against 30.1 s in separate runs, so it was dropped.
- A 50 ps maximum step in the steady-lead charge law run that came before the lock charge run gave a reset pulse of 287.9 to 288.7 ps against 282.1 to 282.2 ps and a departure from the affine law of 0.72% against 0.21%.

## Results

Whole bench at typical, slow and fast (`signoff sim signoff/klavet.toml model --corner CORNER`), schematic, with the followers on the varactor taps, the pump with its mean filter on `vbuf`, its bleed on `pbleed` and its wire estimates, and the logic's nearest-tap standby search.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `vco_low_ghz` | 3.2788 | 3.1532 | 3.4247 |
| `vco_high_ghz` | 3.9533 | 3.8105 | 4.1132 |
| `band_overlap_pct` | 78.689 | 76.894 | 80.426 |
| `tuning_drift_mhz_per_ns` | 1.1255 | 0.89039 | 1.5394 |
| `band` | 17 | 24 | 8 |
| `vtune_lock_v` | 0.56554 | 0.55768 | 0.57167 |
| `vtune_load_pf` | 0.73384 | 0.71971 | 0.75753 |
| `gate_pole_mhz` | 24.321 | 19.762 | 29.757 |
| `gate_zero_mhz` | 27.175 | 21.991 | 33.302 |
| `slope_fraction` | 0.92739 | 0.91833 | 0.93603 |
| `switching_charge_fc` | 16.02 | 13.714 | 17.861 |
| `zero_charge_lead_ps` | 1995.6 | 1982.5 | 2011.3 |
| `lock_charge_fc` | 0.049854 | -0.00916 | 0.10245 |
| `lock_lead_spread_ps` | 0.80701 | 0.22574 | 0.018664 |
| `charge_affine_error_pct` | 1.051 | 1.2668 | 1.1688 |
| `reset_pulse_ps` | 284.99 | 376.53 | 212.15 |
| `pump_down_code33_ua` | 92.782 | 83.946 | 103.89 |
| `bleed_fraction_code33` | 0.2517 | 0.24859 | 0.2566 |
| `pump_memory_us` | -0.9783 | -1.9517 | -1.4791 |
| `pump_memory_ns` | 154.53 | 147.35 | 97.409 |
| `pump_memory_fc_per_100mv` | -0.6522 | -1.3011 | -0.9861 |
| `pump_memory_misfit` | 0.13926 | 0.049645 | 0.11921 |
| `pump_output_conductance_us` | 0.0076085 | 0.060375 | -0.042499 |
| `comparator_offset_tap8_mv` | 0.65845 | 0.78677 | 0.87036 |
| `bandwidth_min_mhz` | 1.3429 | 1.2957 | 1.3871 |
| `bandwidth_max_mhz` | 1.4425 | 1.3784 | 1.4723 |
| `phase_margin_deg` | 55.504 | 54.835 | 55.319 |
| `node_a_min_v` | 0.42503 | 0.43782 | 0.41829 |
| `node_a_max_v` | 0.73733 | 0.7205 | 0.74304 |
| `relock_us` | 2.4267 | 2.8667 | 2.0667 |
| `spread_depth_pct` | 0.49996 | 0.50002 | 0.50006 |
| `peak_reduction_db` | 13.8 | 13.823 | 13.784 |

Every model row is met at the three corners. The narrowest is `relock_time` at slow (2.87 us against 3).

The bandwidth sits lower than in the previous bench (1.43 to 1.57 MHz before, 1.30 to 1.47 MHz now), because the charge law now has a slope of 0.92 to 0.94 of the DC down current, where the steady-lead law with node A held had 0.99 to 1.00. The trim constant K was worked out for a slope of 0.992, so the trimmed bandwidth no longer centres on 1.5 MHz. With the pump before its mean filter moved to `vbuf` (memory of -10 to -13 uS), the same bench read 1.22 to 1.41 MHz, and 1.223 MHz at slow.

A typical run with KLU in the tuning deck, before it was dropped, gave every tuning figure to five digits, with the band overlap at 78.690 against 78.689%.

## Run time

CPU seconds as the bench prints them, from the same runs, with the load average over each run.

| Part | Budget | Typical | Slow | Fast |
|---|---|---|---|---|
| tuning runs (`cpu_tuning_s`) | 700 | 869 | 616 | 636 |
| charge law (`cpu_charge_s`) | 500 | 522 | 339 | 362 |
| other decks (pump, memory, preset, filter, load, gate) | 100 | 45 | 53 | 52 |
| model (`cpu_model_s`) | 200 | 231 | 189 | 177 |
| whole bench (`cpu_s`) | 1500 | 1668 | 1197 | 1227 |
| load average | | 2 to 3 | 0 to 2 | 0 to 2 |

The typical run is out of line with the others. Its tuning and charge runs took the same number of time points as in the run on the previous pump (4253 to 4255 a band, 34953 against 35232 in the charge run), which took 626 and 343 s, and the model part ran the same cases. The machine was slower during that run, and the figure is given as read. The measurement step alone at typical (`make model-parameters`) on the same cells just after the fast run, at a load of 0 to 2, read 609 s for the tuning runs, 364 s for the charge law and 51 s for the other decks.

The tuning runs keep the 4 ns dwell and the default solver. KLU had them at 508 s at typical. The charge law holds 122 cycles at a 25 ps step. The pump's DC sweep came down from 51 s to between 32 and 39 s with the idle state between up and down.

The model stays near its 200 s, at 172 to 231 s over the runs on the merged cells. The same parameter set took 179 s and 211 s in two typical runs, so the machine moves it by about 15%. Two reductions were made and measured on the loaded case at 3.60 GHz with a memory and a gate present:

- The filter's sums are written as macros and the modes of an absent memory or gate are skipped. Before that, the five-state filter cost 67% more than the three-state one on the same case without memory or gate, and after it 10%.
- The pump adds each reset's switching charge in the same pass as its current, so a reset costs one new segment. The case ran 23164 segments in place of 27795, and its CPU fell by 3 to 5%.

Of the model's time, the loaded cases take about 45% (23 runs of about 4 s), and most of a loaded case is the 4096 cycles that the logic needs to declare lock, which the figures cannot skip.

The bench prints each part as `cpu_NAME_s` and their total as `cpu_s`. `scripts/bench_cpu.py` counts a run's printed `cpu_s` alone.
