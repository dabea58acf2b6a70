The drift bench (`benches/drift.py`) checks that a calibration made at one end of the temperature range still holds at the other. It measures tuning curves on transistors at the typical process and supplies, at -40 C and at 125 C. The loop model is then calibrated on one temperature's curves and run on the other's without recalibration, cold to hot and hot to cold, for every target from 3.52 to 3.68 GHz in 10 MHz steps with spread on. The bench runs at the typical corner alone, because temperature is its variable and the model bench covers the process corners.

## Measurements

The tuning runs are those of the model bench (`tuning_curve` in `benches/model.py`, the deck template `benches/model/tuning.sp`), with the corner's header copied at the other temperature. The logic reads the oscillator in two ways, and the bench measures only that:

- The band search counts at the 0.60 V tap, in each band on its path. For those bands the bench runs a probe, which is the first 13 ns of the tuning run (the 0.30, 0.45 and 0.60 V levels). Its readings are those of the whole run (band 22 was measured both ways at both temperatures in the first run, and the three levels agreed to the last digit), and the bench stops if a band measured both ways differs by more than 1 kHz at the search tap.
- The gain measurement and the closed loop use the curve of the band that the search picks. Every such band gets its whole curve (all five levels) at both temperatures, because a band picked at one end runs at the other.

The bench finds these bands by following the logic's binary search on the measured frequencies, in counts of 2048 reference cycles at ratio 12 (one count is 1.76 MHz) against the spread centre. A decision that lies within two counts of a tie is followed both ways, because a count is good to about one. The model's own search must then pick bands inside that set, or the bench stops. Bands that the search never reaches are filled in the model file from the nearest measured band, moved by the mean band spacing, and are not read.

This is enough for the figures. The search reads a band only at the search tap, the gain measurement reads the 0.45 and 0.75 V taps of the picked band, and in lock vtune stays inside the measured 0.30 to 0.90 V. The model counts every evaluation of a curve outside that range, and the bench prints the count (`extrapolations`), which was 0 in every run below.

A band that is expected to be picked is measured whole from the start, and the others start as probes. The expectation comes from the typical curves of the committed parameter set, moved by 5 MHz either way. A wrong guess costs time only, because a picked band that was first probed is run again whole.

The pump, filter, preset, vtune load and divider come from the committed typical parameter set (`tests/cases/model_typical.json`, written by `make model-parameters`), so the figures hold the oscillator's drift alone. The pump current is V/R in the filter resistor's type, so its product with R1 follows temperature less than either does. vref moved by less than 1 mV over the range in a scratch DC run of the bandgap and bias cells at the typical process (0.5993, 0.5998 and 0.5992 V at -40, 27 and 125 C), so the preset taps stay where the set has them. The set is the one that `make model-parameters` last wrote, before the pump's later changes and the tap followers, and the bench does not check it against the cells.

## Model runs

Each direction runs three steps:

1. The logic's band search alone for every target on the calibrating curves (`search_bands` in `klavet/model.py`).
2. One whole calibration (search and gain measurement) for the first target of each band found, which gives that band's trim, as in the model bench.
3. Every target locked on the other temperature's curves with its band and trim loaded through the CAL register, and held from lock to 400 cycles past the spread's floor.

Node A is read over that window. The bandwidth is the crossover at the top and at the floor of the spread, with the local gain of the running curves and the down current of the trim.

We take the trim from a whole calibration and not from a gain measurement with the band overridden. The two paths reach the 32768-cycle counts with a different history, and the counts then differ by one. At 3.60 GHz on the typical set that moved the trim from 39 to 38, since K / (count difference) lay near a rounding edge (38.5).

## Results

Schematic, typical process and supplies, `signoff sim signoff/klavet.toml drift --corner typical`, on the cells of b74210d, which has a follower on each varactor tap.

| Figure | Cold to hot | Hot to cold | Row |
|---|---|---|---|
| Node A, lowest (V) | 0.436 | 0.402 | 0.3 least |
| Node A, highest (V) | 0.759 | 0.713 | 0.9 most |
| Bandwidth, least (MHz) | 1.355 | 1.474 | 1.2 least |
| Bandwidth, greatest (MHz) | 1.448 | 1.632 | 1.8 most |
| Phase margin, least (deg) | 56.2 | 55.1 | |
| Bands picked | 12 to 21 | 12 to 21 | |
| Trim codes | 33 to 38 | 35 to 40 | |

The 0.45 to 0.75 V secant of the picked bands at 125 C is 0.927 to 0.939 of its value at -40 C, and their 0.60 V frequency moves by -4.3 to -7.1 MHz. A calibration at one end therefore leaves the bandwidth within 10% of 1.5 MHz at the other, and node A keeps 100 mV or more from the window at both ends.

Before the followers (cells of 745b09d, three runs with equal figures) the bench gave node A from 0.365 to 0.783 V and bandwidths from 1.339 to 1.644 MHz, with a secant ratio of 0.921 to 0.933.

## Run time

The run above took 638 CPU s in all, at a load of 3.3 to 6.1 on 8 cores. Two more runs on the same cells gave the same figures in 599 s (load 4.5 to 7.2) and 680 s (load 1.1 to 5.7), so the bench sits at about the 600 s that the plan allows it. Most of the spread between runs is in the model (204 to 265 s), which ran on a machine shared with other work in every case. The followers made each tuning run about 15% longer, and three runs before them took 556 to 570 s at a load of 4.5 to 10.6.

| Part | Runs | CPU s |
|---|---|---|
| Whole tuning runs at -40 C | 12 | 193 |
| Whole tuning runs at 125 C | 11 | 175 |
| Probes at -40 C and 125 C | 3 and 2 | 31 and 23 |
| Model searches, 17 targets each | 2 | 28 |
| Model calibrations, one a band | 10 and 10 | 88 |
| Model locked cases | 34 | 99 |

A whole tuning run costs about 16 s and a probe about 10 s. Twenty whole runs (ten picked bands at two temperatures) are the least the model bench's tuning schedule allows, about 320 s, and three of the whole runs above (band 11 at -40 C and band 22 at both ends) were planned but not picked. The model's part is set by the logic's own count windows and lock detection. A shorter dwell in the model bench's tuning schedule would shorten every run here as well.
