The drift bench (`benches/drift.py`) checks that a calibration made at one end of the temperature range still holds at the other. It measures tuning curves on transistors at the typical process and supplies, at -40 C and at 125 C. The loop model is then calibrated on one temperature's curves and run on the other's without recalibration, cold to hot and hot to cold, for every target from 3.52 to 3.68 GHz in 10 MHz steps with spread on. The bench runs at the typical corner alone, because temperature is its variable and the model bench covers the process corners.

## Measurements

The tuning runs use the model bench's schedule and deck (`tuning_schedule` in `benches/model.py`, the deck template `benches/model/tuning.sp`), with the corner's header copied at the other temperature. The copy also holds a `.save` of the three vectors that are read (tp, tn and vtune). The logic reads the oscillator in two ways, and the bench measures only that:

- The band search counts at the 0.60 V tap, in each band on its path. For those bands the bench runs a probe, which is the first 13 ns of the tuning run (the 0.30, 0.45 and 0.60 V levels). Its readings are those of the whole run (band 22 was measured both ways at both temperatures in the first run, and the three levels agreed to the last digit), and the bench stops if a band measured both ways differs by more than 1 kHz at the search tap.
- The gain measurement and the closed loop use the curve of the band that the search picks. Every such band gets its whole curve (all five levels) at both temperatures, because a band picked at one end runs at the other.

The bench finds these bands by following the logic's binary search on the measured frequencies, in counts of 2048 reference cycles at ratio 12 (one count is 1.76 MHz) against the spread centre. A decision that lies within two counts of a tie is followed both ways, because a count is good to about one. The model's own search must then pick bands inside that set, or the bench stops. Bands that the search never reaches are filled in the model file from the nearest measured band, moved by the mean band spacing, and are not read.

This is enough for the figures. The search reads a band only at the search tap, the gain measurement reads the 0.45 and 0.75 V taps of the picked band, and in lock vtune stays inside the measured 0.30 to 0.90 V. The model counts every evaluation of a curve outside that range, and the bench prints the count (`extrapolations`), which was 0 in every run below.

A band that is expected to be picked is measured whole from the start, and the others start as probes. The expectation comes from the typical curves of the committed parameter set, moved by 5 MHz either way. A wrong guess costs time only, because a picked band that was first probed is run again whole.

The pump, filter, preset, vtune load and divider come from the committed typical parameter set (`tests/cases/model_typical.json`, written by `make model-parameters`), so the figures hold the oscillator's drift alone. The pump current is V/R in the filter resistor's type, so its product with R1 follows temperature less than either does. vref moved by less than 1 mV over the range in a scratch DC run of the bandgap and bias cells at the typical process (0.5993, 0.5998 and 0.5992 V at -40, 27 and 125 C), so the preset taps stay where the set has them. The set was written by `make model-parameters` on the present pump and oscillator cells. A model bench run at typical after the trim constant moved to 21755 (`signoff sim signoff/klavet.toml model --corner typical`) measured the same set except the switching charge (0.19% more), the charge slope (0.9276 against 0.9274) and the reset overlap (0.1 ps less). The bench itself does not check the set against the cells.

## Model runs

Each direction runs three steps:

1. The logic's band search alone for every target on the calibrating curves (`search_bands` in `klavet/model.py`).
2. One whole calibration (search and gain measurement) for the first target of each band found, which gives that band's trim, as in the model bench.
3. Every target locked on the other temperature's curves with its band and trim loaded through the CAL register, and held from lock to 400 cycles past the spread's floor.

Node A is read over that window. The bandwidth is the crossover at the top and at the floor of the spread, with the local gain of the running curves and the down current of the trim.

We take the trim from a whole calibration and not from a gain measurement with the band overridden. The two paths reach the 32768-cycle counts with a different history, and the counts then differ by one. At 3.60 GHz on the typical set that moved the trim from 39 to 38, since K / (count difference) lay near a rounding edge (38.5).

## Results

Schematic, typical process and supplies, `signoff sim signoff/klavet.toml drift --corner typical`, on the cells of 98f7ecd (tap followers, trim constant K = 21755).

| Figure | Cold to hot | Hot to cold | Row |
|---|---|---|---|
| Node A, lowest (V) | 0.434 | 0.401 | 0.3 least |
| Node A, highest (V) | 0.762 | 0.715 | 0.9 most |
| Bandwidth, least (MHz) | 1.389 | 1.508 | 1.2 least |
| Bandwidth, greatest (MHz) | 1.473 | 1.662 | 1.8 most |
| Phase margin, least (deg) | 55.7 | 54.5 | |
| Bands picked | 12 to 21 | 12 to 21 | |
| Trim codes | 36 to 41 | 39 to 44 | |

The 0.45 to 0.75 V secant of the picked bands at 125 C is 0.929 to 0.939 of its value at -40 C, and their 0.60 V frequency moves by -4.3 to -6.7 MHz. A calibration at one end therefore leaves the bandwidth within 11% of 1.5 MHz at the other, and node A keeps 100 mV or more from the window at both ends. The model never left the measured 0.30 to 0.90 V (`extrapolations` 0).

On the cells of b74210d, before the new trim constant, the bench gave node A from 0.402 to 0.759 V and bandwidths from 1.355 to 1.632 MHz.

## Run time

The plan allows the bench 600 CPU s ("Verification time" in the Klavet architecture). Two runs of the unchanged bench on 98f7ecd gave the same figures to the six printed digits, in both directions, and the same case and wave files, so the figures have no scatter of their own from run to run. A lever is therefore adopted here only if every figure stays exactly as it was.

| Run | CPU s | Load | Tuning -40 C | Probes -40 C | Tuning 125 C | Probes 125 C | Model |
|---|---|---|---|---|---|---|---|
| Baseline 1 | 771.7 | 2.5 to 6.0 | 221.0 | 52.5 | 189.5 | 42.0 | 265.7 |
| Baseline 2 | 745.5 | 4.8 to 6.7 | 211.4 | 49.8 | 179.0 | 37.7 | 266.5 |
| Attempt 1, line in the deck | 748.9 | 2.1 to 6.0 | 209.5 | 59.0 | 196.1 | 41.1 | 241.9 |
| Attempt 1, line in the header | 709.4 | 4.4 to 6.9 | 203.6 | 46.9 | 182.6 | 35.9 | 239.4 |
| Attempt 2 | 659.8 | 2.1 to 4.8 | 187.4 | 48.2 | 153.3 | 31.8 | 238.0 |
| Attempt 3 | 600.2 | 4.4 to 6.7 | 159.2 | 42.2 | 135.1 | 26.2 | 231.3 |

Each run made 21 whole tuning runs and 7 probes. The picked bands (12 to 21 at both ends) need 20 whole runs, and the one more is band 11 at -40 C, which the search reaches and may pick. The probes (bands 8, 10, 22 and 24 at -40 C, 8, 22 and 24 at 125 C) lie on the search paths. The model took 42 s for the two searches, 95 s for the calibrations and 129 s for the 34 locked cases in the first baseline. A locked case needs 8656 to 8657 cycles to lock with its band and trim loaded and then 2800 in the window, so most of its time is spent before the window opens.

A whole tuning run is 21 ns at the 5 ps step, which gives 4253 time points at about 3.2 Newton iterations each. On one deck of the bench (band 15 at -40 C), 14.3 of its 17.9 s of transient time went into device evaluation, and the matrix work was about 2.5 s. The operating point and the reading of the deck add about 1.6 s. A run becomes cheaper with fewer time points or fewer devices. We tried the usual changes on that deck alone, at a load of 2.5 to 7. The CPU time of one deck moved by up to 15% between repeats at these loads, so the changes that mattered were repeated in turn with the deck they replace:

| Change to the deck | CPU s | Frequency at the five levels |
|---|---|---|
| None | 19.5, 16.9, 17.1 | |
| Only tp, tn and vtune saved | 18.8, 16.5, 17.0, 16.5, 17.2 | unchanged, same file |
| Saved vectors and KLU | 19.0 | -0.5 to +0.2 kHz |
| Saved vectors and reltol 2e-3 | 18.3 | -7.3 to -1.1 kHz |
| Saved vectors and a 6 ps step | 14.9 | -1.56 to -1.69 MHz |
| Saved vectors, bandgap and bias replaced by DC currents | 17.9, 12.8, 13.3 | -1.6 to -4.0 kHz |

The repeats in turn put the saved vectors at 0.5 to 3% and the DC bias at 23%, and the first pair of each was taken at a different load. KLU and reltol gain little, because the step sets the number of points (4249 to 4253 accepted). The 6 ps step shows that the trapezoidal step itself pulls the frequencies by MHz, so the step stays at 5 ps. The reference cells thus take about a fifth of every tuning run, although all they give it is two DC currents.

### Attempts

Three full runs were made, each against the baselines above.

1. Only the three read vectors are saved in every tuning run and probe. The line went first into the tuning deck (748.9 CPU s at a load of 2.1 to 6.0) and then, as committed, into the header copy (709.4 CPU s at a load of 4.4 to 6.9). In both runs every wave file was the same as in the baselines to the last digit, and so were all figures and case files. Repeats of one deck put the saving at 0.5 to 3%, which is well inside the scatter of whole runs that computed the same waves (709.4 to 771.7 s). Adopted, because it moves nothing.
2. Attempt 1 with a 3 ns dwell instead of 4 ns. The run took 659.8 CPU s at a load of 2.1 to 4.8. Most trim codes rose by one, 3.60 GHz calibrated cold moved from band 16 to 17, and node A moved by up to 8.4 mV (table below). Not adopted.
3. Attempt 1 with the bandgap and bias cells replaced by DC current sources at the output currents of an operating point of the real cells at each temperature (band 16, vtune at 0.6 V, 10.09 uA into ib_vco at -40 C and 9.80 uA at 125 C). The run took 600.2 CPU s at a load of 4.4 to 6.7. Its tuning runs were 25 to 29% cheaper than in the baselines, but the model, which the change does not touch, was 13% cheaper as well, so part of that is the machine. Bands and trim codes stayed as they were in every case, but node A moved by up to 17 uV and the least bandwidth by 0.00002 MHz. Not adopted, because the baselines did not move at all.

| Figure | Baselines | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Node A lowest, cold to hot (V) | 0.434492 | 0.435543 | 0.434488 |
| Node A highest, cold to hot (V) | 0.761716 | 0.770133 | 0.761715 |
| Bandwidth least, cold to hot (MHz) | 1.38929 | 1.38246 | 1.38927 |
| Bandwidth greatest, cold to hot (MHz) | 1.47285 | 1.47231 | 1.47284 |
| Node A lowest, hot to cold (V) | 0.401095 | 0.402218 | 0.401111 |
| Node A highest, hot to cold (V) | 0.714963 | 0.722946 | 0.714980 |
| Bandwidth least, hot to cold (MHz) | 1.50792 | 1.50215 | 1.50792 |
| Bandwidth greatest, hot to cold (MHz) | 1.66155 | 1.68924 | 1.66155 |

The bench stays above its budget with its figures unchanged. At the present step and dwell, and with the reference cells in every tuning run, the 20 whole runs that the picked bands need cost about 365 to 400 s, the probes on the search paths 80 to 100 s and the model 240 to 265 s. The bench therefore cannot come under about 680 s without moving a figure. The lowest run with unchanged figures took 709.4 s (attempt 1 as committed), and runs of the same waves took up to 771.7 s. With the reference cells replaced by their DC output currents the bench took 600.2 s, and node A moved by 17 uV.
