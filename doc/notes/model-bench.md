The model bench (`benches/model.py`) measures every block that the loop model needs at the sign-off's corner, on transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It writes the parameter file `model_parameters.json` in its run folder and then hands it to the model's driver (`klavet.model.figures`). The decks are templates in `benches/model/`, and the parsers and calculations are in `klavet/blocks.py`, so the loop bench can reuse them. Decks run in two threads of one ngspice each.

`make model-parameters` runs the measurement step alone at typical (`MODEL_STEP=measure`) and copies the file to `tests/cases/model_typical.json`.

## Measurements

| Deck | Blocks | Result |
|---|---|---|
| `tuning.sp`, one run a band | bandgap, bias, oscillator wrapper, prescaler with 45 fF a side | frequency of all 32 bands at 0.30, 0.45, 0.60, 0.75 and 0.90 V |
| `pump.sp` | bandgap, bias, charge pump, node A held at 0.6 V | up, down and bleed current of each slice, and of all six |
| `charge.sp` | bandgap, bias, kit buffers, PFD, pump at code 33, filter | charge per cycle at leads of 0.75 to 2.75 ns, and the up pulse width |
| `filter.sp` | loop filter | R1, C1, C2, R3 and C3 from the port admittances at 100 Hz and 10 MHz |
| `load.sp` | bandgap, bias, oscillator, prescaler | vtune capacitance at 1 MHz in the band in use, at its lock voltage |
| `preset.sp` | bandgap, bias, preset, filter | the 17 taps at node A, and the comparator trip at taps 0, 8 and 16 |

Frequency rises with the band code, because the wrapper inverts each bank bit. The bench checks that direction before it computes the overlap, and it refuses a band whose curve does not rise with vtune.

The oscillator's ports are read from the `.subckt oscillator` line of `top/oscillator.sp` when the bench starts, and each is connected by name (a `vref` port goes to the bandgap output). A port without a known net stops the bench.

The charge law follows the parameter file's definition. A straight line is fitted to the measured charge against the lead. The slope over the down current at code 33 gives `slope_fraction`, and the intercept less `bleed*T + (up - down)*t_r` gives `switching_charge_c`. The reset overlap `t_r` is the mean up pulse width at the PFD output over the measured cycles. The bench stops if a down pulse is not longer than its up pulse by the lead within 0.15 ns, which catches swapped edges.

The comparator offset in the file is the trip at tap 8 less the tap voltage at node A, so the model's threshold is `taps_v[k] + comparator_offset_v`.

## Hazards found

- The varactor gates are AC-coupled and biased through 5 kOhm, so a vtune step also lands on the gates through the varactor capacitance and leaks away over several ns. After a 0.15 V step the frequency still moved by 1.5 MHz over the following 10 ns (band 15 at typical, in a 45 ns run), and a start-up from the operating point at the new vtune settled no faster. We hold each level for 4 ns after a 5 ns start-up and measure over its last 2 ns, which read 0.8 MHz under the value 10 ns later in that run, so the curves sit slightly low and their steps slightly small. The bench prints the largest drift between the two halves of a window (`tuning_drift_mhz_per_ns`), so an unsettled curve shows.
- A DC sweep through all 64 codes of the pump needed gmin stepping at every point (6 to 9 CPU s a point), with an ideal bias current as well and with nodesets and `rshunt`. The sweep now covers each slice and all six (21 points), and a code's currents are the sums of its slices. The all-six point must match the sum within 1%.
- The bias cell's unused outputs float and leave the first operating point singular. Each deck ends them in 60 kOhm (0.6 V at 10 uA).

## Results

Measurement step at typical (`make model-parameters`, which runs `MODEL_STEP=measure signoff sim signoff/klavet.toml model --corner typical`) and at slow and fast (the same with `--corner slow` and `--corner fast`), schematic, with the oscillator as it stood in the working tree on those runs. The slow run came before a change of the oscillator bank, the typical and fast runs after it.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| lowest band at 0.3 V, GHz | 3.2763 | 3.1112 | 3.4228 |
| highest band at 0.9 V, GHz | 3.9403 | 3.7304 | 4.0968 |
| least band overlap, % (bands 15 and 16) | 77.1 | 75.4 | 78.5 |
| largest drift over a tuning window, MHz/ns | 0.82 | 0.72 | 0.82 |
| band in use at 3.591 GHz, lock voltage | 17, 0.591 V | 27, 0.605 V | 8, 0.596 V |
| vtune load at the lock voltage, pF | 0.690 | 0.678 | 0.706 |
| down current at code 33, uA | 92.78 | 83.95 | 103.89 |
| bleed over down current at code 33 | 0.2515 | 0.2486 | 0.2561 |
| charge slope fraction, switching charge | 0.9947, 29.2 fC | 0.9936, 27.9 fC | 0.9840, 28.3 fC |
| departure from the affine law, % | 0.21 | 0.28 | 0.36 |
| PFD reset pulse (up width), ps | 282.1 | 373.2 | 213.6 |
| R1, C1, C2, R3, C3 | 12.00 kOhm, 40.08 pF, 1.528 pF, 6.000 kOhm, 0.519 pF | 13.46 kOhm, 44.10 pF, 1.678 pF, 6.720 kOhm, 0.569 pF | 10.71 kOhm, 36.08 pF, 1.378 pF, 5.360 kOhm, 0.469 pF |
| taps 0 and 16, V | 0.30005, 0.89876 | 0.30135, 0.90347 | 0.29953, 0.89593 |
| comparator offset at taps 0, 8, 16, mV | 0.58, 0.39, 0.61 | 0.77, 0.54, 0.90 | 0.59, 0.37, 0.45 |

C2 and C3 include the filter's wire estimates (20 fF and 15 fF).

Called on its own with the slow parameter file, the model stopped with a band search that did not finish (its case 32, band 31, `irq` raised). At slow the top band gives 3.671 GHz at the 0.60 V tap, under the 3.68 GHz top target, so that target needs the top band above its centre. The model has not been run at fast.

The whole bench (`signoff sim signoff/klavet.toml model --corner typical`) measured the same figures at typical, and the model then gave the following on that parameter file.

| Model figure | Typical |
|---|---|
| bandwidth, least and greatest, MHz | 1.426, 1.551 |
| phase margin, deg | 55.65 |
| node A in lock, V | 0.428 to 0.798 |
| spread depth, % | 0.4998 |
| peak reduction, dB | 13.80 |
| relock, us | 2.433 |

## Run time

The measurement step took 1330 to 1822 CPU s at typical over three runs on a machine shared with other work, 1721 s at slow and 1698 s at fast. The whole bench took 2146 s at typical (418 s of it the model), against 600 s aimed at. About four fifths of the step is the 32 tuning runs of 21 ns each. The pump's 21 DC points took 104 to 131 s and the charge law run 117 to 148 s. The temperature extremes would add two more sets of 32 tuning runs, so they are left out unless `MODEL_TEMPERATURES=1` is set.
