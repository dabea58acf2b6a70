# Klavet

Klavet is a spread-spectrum clock generator IP for IHP SG13G2. It is a fractional-N
charge-pump PLL that makes a 900 MHz core clock from a 150 MHz reference, with 0.5%
down-spread at 31.25 kHz. An npn13G2 LC oscillator near 3.6 GHz is divided by two, then
by a multi-modulus divider that a pipelined MASH 1-1-1 sets once per divider cycle. A
second divide-by-two and a CML-to-CMOS buffer give the output.

The loop keeps its bandwidth at 1.5 MHz by compensation. After band search the chosen
band's oscillator gain is measured by counting the divider at two preset tuning
voltages, and the pump DAC is set inversely to it, so the product of pump current and
oscillator gain holds across bands and corners.

```
            +-----------+  up/dn  +-------------+ node A +-------------+ vtune  +---------------------+
ref_in ---->| ref_buffer|-->PFD-->| charge_pump |------->| loop_filter |------->| vco + vco_bank      |
            +-----------+   ^     | + 6-bit DAC |        +-------------+   ^    | npn13G2 core, coil  |
                 | ref_clk  |     +-------------+                        |    +---------------------+
                 v          |            ^ trim[5:0]       vtune_preset  |              | 3.52-3.68 GHz
   +------------------------+--+         |           (17 taps, compare)  |              v
   | logic (SystemVerilog)     |---------+-------------------------------+       +-------------+
   | sequencer, band search,   |  band[4:0] (level shifted to 1.5 V)             | div2 (CML)  |
   | Kvco trim, MASH + spread, |<------------------- div_clk -----------+        +-------------+
   | lock detect, registers    |  ratio[4:0]                            |          |        |
   +---------------------------+--------------------------------> +---------+     |        v
                                                                  |   mmd   |<----+   +-------------+   +-------------+
   bandgap -> bias (V/R in rppd) -> pump DAC, CML tails, VCO tail  |  8..31  |         | div2 (CML)  |-->| cml_to_cmos |--> clk_out
                                                                  +---------+         +-------------+   +-------------+
```

## Results

Every figure below comes from the CI run of commit ba70e09 (`.ci/run` on a clean clone,
`signoff run signoff/klavet.toml` whole). The charge pump is simulated as its extracted
layout in every bench that holds it, every other block as its schematic; the rows of the
benches without the pump gave the same figures as in the CI run of f41449d, on the
schematic pump.
Rows marked model come from the `model` bench, which measures the blocks on transistors at
the corner and runs the loop model on them; the loop rows come from the `loop` bench's
settling run or its ten-cycle transistor run, as named. Mismatch rows give the range over
their 16 samples. The run ended `SIGNOFF OPEN`. The open items, including every row that
is not met or not built, are in `signoff/pending`.

The loop meets its lock rows at every corner with the drawn pump. The settling runs close
from 0.50 to 0.54 ns of phase error against the loop's static offset (-1.58, -1.34 and
-1.88 ns at typical, slow and fast) and read 8.6, 0.4 and 9.7 ppm over the last 64 cycles;
fast lies 3% under its limit. The ten-cycle transistor runs count every divider period
right and correct in the right sense in every judged cycle. The model's phase step agrees
with the transistors within 13.2%. Its static offset lies 2.2, 5.6 and 15.0 ps from the
settling run's, and the pump's charge carries a slow state of 5.1 to 7.6% of its fast
slope; both project rows stay open. `pump_affine` misses at fast on the extraction
(2.16%) and stands in `signoff/pending`.

![Lock transient](doc/plots/lock_transient.png)

The plot is the settling run at typical (extracted pump, the rest of the transistor core
on its schematic, with the behavioural oscillator and divider): the PFD time difference,
the same less the modulator's own phase, and vtune. `make loop` writes it; the committed
plot was drawn by `scripts/plot_lock.py` from the record of the CI run of ba70e09.

| Row | Kind, run | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| `vco_low_end`, `vco_high_end` | transistors, `model` | 3.279, 3.953 GHz | 3.153, 3.810 GHz | 3.425, 4.113 GHz | 3.52 at most, 3.68 at least |
| `band_overlap` | transistors, `model` | 78.7% | 76.9% | 80.4% | 30% |
| `bandwidth_low`, `bandwidth_high` | model | 1.444, 1.537 MHz | 1.397, 1.447 MHz | 1.494, 1.599 MHz | 1.2 to 1.8 MHz |
| `phase_margin` | model | 54.3 deg | 53.8 deg | 54.2 deg | 45 deg |
| `tune_window_low`, `tune_window_high` | model | 0.431, 0.738 V | 0.439, 0.720 V | 0.424, 0.742 V | 0.3 to 0.9 V |
| `spread_depth` | model | 0.4996% | 0.4998% | 0.4996% | 0.45 to 0.55% |
| `peak_reduction` | model | 13.80 dB | 13.82 dB | 13.79 dB | 12 dB |
| `relock_time` | model | 2.39 us | 2.77 us | 2.08 us | 3 us |
| `pump_mismatch` | `pump`, 16 samples, extracted | 0.26 to 1.47% | 0.45 to 1.68% | 0.32 to 1.85% | 2% |
| `power` | `loop`, transistor run | 16.25 mW | 13.65 mW | 18.34 mW | 90 mW |
| `lock_typical`, `lock` | `loop`, settling run | 8.58 ppm | 0.38 ppm | 9.67 ppm | 10 ppm |
| `divider_count` | `loop`, transistor run | 0 | 0 | 0 | 0 |
| `correction_sign` | `loop`, transistor run | 0 of 12 | 0 of 12 | 0 of 10 | 0 |
| `model_agreement` | `loop`, model against settling run | 8.27% | 13.19% | 13.12% | 20% |
| `logic_bench`, `logic_reset` | `logic`, Icarus | 0 failures, 0 unknown outputs | | | 0, 0 |
| `random_jitter`, `reference_spur`, flow rows | | not built | | | |

`model_agreement` is printed with its two parts (offset, response): 2.32 and 9.63% at
typical, 6.14 and 8.94% at slow, 15.76 and 7.62% at fast.

The project's own rows:

| Row | Bench | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| `loop_static_offset` | `loop`, model against settling run | 2.17 ps | 5.61 ps, not met | 14.97 ps, not met | 3 ps |
| `loop_pump_slow_state` | `loop`, settling run | 6.79%, not met | 7.56%, not met | 5.15%, not met | 2% |
| `vco_vbc_forward`, `vco_vce_peak`, `vco_vce_dc` | `vco` | 0.165, 1.69, 1.289 V | 0.029, 1.63, 1.265 V | 0.135, 1.70, 1.328 V | 0.4, 2.5, 1.4 V |
| `vco_kvco_local_min`, `vco_kvco_local_max` | `vco`, every 0.15 V step of bands 0, 15 and 31 | 167.1, 267.8 MHz/V | 144.9, 241.2 MHz/V | 186.2, 299.2 MHz/V | 130 to 310 MHz/V |
| `vco_kvco_linearity` | `vco`, local gain against the 0.45 to 0.75 V secant over 0.41 to 0.79 V | 3.89% | 4.93% | 5.32% | 6% |
| `vco_tuning_gain`, `vco_tuning_phase` | `vco`, each group's gate-source voltage over vtune, AC at 1.5 MHz against DC, bands 0, 15 and 31 | 0.076%, 0.73 deg | 0.115%, 0.78 deg | 0.055%, 0.69 deg | 2%, 1 deg |
| `vco_prescaler_count`, `vco_counter_check` | `vco` | 0, 0 | 0, 0 | 0, 0 | 0 |
| `pump_bleed` | `pump`, 16 samples, codes 24 to 55, out 0.3 to 0.9 V, extracted | 0.247 least | 0.234 least | 0.253 least | 0.22 |
| `pump_systematic` | `pump`, nominal, extracted | 0.034% | 0.420% | 0.022% | 1% |
| `pump_replica_margin` | `pump_bias`, extracted | 52.0 deg | 54.3 deg | 48.6 deg | 45 deg |
| `pump_mean_path` | `pump_bias`, pump idle, per 100 mV of node A's mean, extracted | 0.144 fC | 0.130 fC | 0.162 fC | 0.2 fC |
| `pump_affine` | `pump_transient`, locked leads 0.5 to 2.75 ns, extracted | 1.42% | 0.89% | 2.16%, not met | 2% |
| `pump_affine_top` | `pump_transient`, node A 0.85 and 0.9 V, extracted | | 0.49, 0.44% | | 2% |
| `pfd_reset_pulse` | `pfd_reset`, 16 samples | | 367 to 390 ps | 208 to 222 ps | 200 to 400 ps |
| `div2_count_errors` | `div2`, tank at 0.14 V a side | 0 | 0 | 0 | 0 |
| `cml_to_cmos_count_errors`, `cml_to_cmos_duty` | `cml_to_cmos`, tank at 0.14 V a side | 0, 50.5% | 0, 50.6% | 0, 50.4% | 0, 45 to 55% |
| `mmd_extend_count_errors` | `mmd_extend`, 9 16 9 and 8 16 8 included | 0 | 0 | 0 | 0 |
| `preset_comparator_offset` | `vtune_preset`, trip from the tap with the search offset off, taps 0, 8 and 16 | 1.29 mV | 1.11 mV | 1.50 mV | 5 mV |
| `preset_search_offset` | `vtune_preset`, trip from the midpoint with the search offset on, over half a step, taps 1, 8 and 16 | 5.87% | 8.03% | 8.00% | 10% |
| `drift_node_a_low`, `drift_node_a_high` | `drift`, model on curves at -40 and 125 C | 0.416, 0.757 V | | | 0.3 to 0.9 V |
| `drift_bandwidth_low`, `drift_bandwidth_high` | `drift`, as above | 1.375, 1.644 MHz | | | 1.2 to 1.8 MHz |

Loop details from the same run (`loop` bench): band 16, 23 and 7 at typical, slow and fast;
gain 211.1, 208.1 and 205.5 MHz/V; trim 38, 38 and 39 with K = 21755; crossover from the
trim 1.48, 1.44 and 1.54 MHz (the corner's measured filter with the pump's output
capacitance at node A); vtune load 0.715, 0.680 and 0.734 pF; the pump's output
capacitance 0.758, 0.867 and 0.731 pF; charge slope 0.909, 0.907 and 0.932 of the down
current; static offset -1.581, -1.344 and -1.884 ns against zero-charge leads of 1.557,
1.323 and 1.850 ns; phase error at closing 0.519, 0.500 and 0.536 ns against the offset.
The `logic` and `drift` benches use `tests/cases/model_typical.json`, rewritten by
`make model-parameters` on the extracted pump.

## Getting started

The project needs the command `signoff` (the machine's sign-off tool), the IHP SG13G2
PDK under `$PDK_ROOT`, ngspice with `d_cosim` for Icarus, Icarus Verilog and Yosys with
its built-in `read_slang`. `scripts/setup.sh` installs what can be installed (Debian
packages and the Python packages numpy, pytest and matplotlib) and stops with a message
where a tool cannot be installed. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. Until then `signoff run` ends `SIGNOFF OPEN` and every open item stands in
`signoff/pending`.

On a fresh machine, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | the main job: the typical closed loop (`loop` bench) and the lock-transient plot `doc/plots/lock_transient.png` |
| `make test` | the tests: the RTL build and synthesis, the project's own tests, the pump's drawing and extraction (`make layout`), then `signoff run signoff/charge_pump.toml` and `signoff run signoff/klavet.toml` whole, then the open items (this is what `.ci/run` calls) |

`make BENCH` runs one bench at the typical corner (`make vco CORNER=slow` at another),
for the benches `bandgap bias ref_buffer pfd pfd_reset pump pump_bias pump_transient
loop_filter vtune_preset vco vco_temperature vco_bank level_shifter coil div2 mmd_cell
mmd_extend cml_to_cmos model drift logic loop`. `make model-parameters` runs the model bench's
measurement step at typical and writes the committed parameter set
`tests/cases/model_typical.json`, which the logic bench and the `drift` bench's pump and
filter use.

`make layout` runs `layout/charge_pump.py`, which draws the whole charge pump with its DAC,
bleed, replica amplifier and parking buffer into `build/gds/charge_pump.gds` and the plot
`doc/plots/charge_pump_layout.png`, then extracts its capacitance with `signoff extract` and
joins Magic's per-finger devices (`scripts/merge_fingers.py`). `make test` runs
`signoff run signoff/charge_pump.toml` before the IP's configuration. It checks DRC, LVS
against the schematic, and `pump_systematic` on the extraction. `signoff/klavet.toml` lists
the same drawing and extraction, so every bench of the IP that holds the pump (`pump` with
its 16 samples, `pump_bias`, `pump_transient`, `model`, `loop`) simulates the extracted
layout; the pump's schematic has no wire estimates left.

![Charge pump layout](doc/plots/charge_pump_layout.png)

| Figure | Schematic | Extracted layout |
|---|---|---|
| `pump_systematic`, typical, slow, fast | 0.034, 0.420, 0.022% | 0.034, 0.420, 0.022% |
| Area | | 291,051 um² |
| Wiring capacitance at node A (`out`) | 20 fF estimated | 600 fF |
| Wiring capacitance of `pbias`, `ib`, `pcas`, `ncas`, `pbleed` | 35 to 50 fF estimated | 718, 1697, 425, 437, 411 fF |
| Wiring capacitance of the four switch-drive lines | 35 fF estimated | 207 to 266 fF |
| Pump's output capacitance at node A, 0.6 V, code 33, typical | 0.230 pF | 0.756 pF |

The pump's figures that changed, schematic pump with its wire estimates (CI run of
f41449d, charges through the probe at the pump's port alone, C2 1.5 pF) against the
extracted layout (CI run of ba70e09, the pump's output capacitance counted, C2 0.9 pF),
typical, slow and fast:

| Figure | Schematic | Extracted layout |
|---|---|---|
| `pump_mismatch`, 16 samples | 0.25 to 0.92, 0.31 to 1.12, 0.31 to 1.09% | 0.26 to 1.47, 0.45 to 1.68, 0.32 to 1.85% |
| `pump_affine` | 0.90, 1.06, 1.21% | 1.42, 0.89, 2.16% (fast not met) |
| `pump_affine_top`, slow, node A 0.85 and 0.9 V | 1.00, 1.22% | 0.49, 0.44% |
| `pump_replica_margin` | 57.7, 59.5, 54.3 deg | 52.0, 54.3, 48.6 deg |
| `pump_mean_path` | 0.0225, 0.0246, 0.0226 fC | 0.144, 0.130, 0.162 fC |
| Loop's static offset (settling run) | -2.011, -2.000, -2.021 ns | -1.581, -1.344, -1.884 ns |
| `lock` | 2.62, 3.27, 0.51 ppm | 8.58, 0.38, 9.67 ppm |
| `correction_sign` | 0 of 12 at each | 0 of 12, 12 and 10 |
| `model_agreement` | 7.58, 6.76, 6.76% | 8.27, 13.19, 13.12% |
| `loop_static_offset` | 1.37, 7.76, 0.25 ps | 2.17, 5.61, 14.97 ps |
| `loop_pump_slow_state` | 4.04, 2.83, 4.90% | 6.79, 7.56, 5.15% |
| `power` | 16.12, 13.53, 18.20 mW | 16.25, 13.65, 18.34 mW |

The schematic figures of `pump_systematic` come from `signoff sim signoff/klavet.toml pump
--samples 0` at each corner before the estimates were dropped, the output capacitance from
the model bench at typical on each, and the extracted figures from
`signoff run signoff/charge_pump.toml`. The extraction puts about 0.5 pF more at node A than
the schematic, so C2 is drawn 0.9 pF instead of 1.5 pF, and every charge that the benches
read at the pump's port adds the pump's output capacitance times node A's change. The
charge pump's layout note gives each step with its runs.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per leaf block |
| `top/` | levels above the leaves (`klavet_core`, `klavet_fast`, `klavet_analog`, `oscillator`, `mmd`), included by the decks |
| `benches/` | one ngspice deck per block, the command benches `model`, `loop` and `logic` with their deck templates in `benches/model/` and `benches/loop/`, the `d_cosim` wrappers in `benches/cosim/` |
| `rtl/` | the logic: top `klavet_logic`, registers, sequencer, lock detector, divider-side modulator and spread |
| `model/` | the real-number model of the loop around the unchanged RTL |
| `klavet/` | measurement code, block measurements, the loop gain and trim, the model's driver and figures, the modulator's cycle model |
| `tests/` | tests of that code, of the RTL and of the model; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted test bugs |
| `signoff/` | `klavet.toml`, the drawn pump's `charge_pump.toml`, the locked limits and the open items in `pending` |
| `layout/` | the KLayout script of the charge pump's drawing |
| `doc/` | design review table, notes on the logic and the model, design notes, plots |

## The model and the logic

The logic (`doc/logic.md`) runs the plan's sequence: bias settling, band search by
2048-cycle counts at the 0.60 V tap, the gain count over 32768 cycles at the 0.45 and
0.75 V taps, `trim = round(K / (count_high - count_low))` with K = 21755, the reset value
of `CAL_K`, the loop closed with divider and PFD released on one reference edge, lock after
4096 cycles without a slip, slip and window detection, a reference watchdog in the
`div_clk` domain, and standby with the divider stopped on a whole cycle. The model
(`doc/model.md`) instantiates the RTL unchanged and closes the loop around it with the
measured tuning curves of all 32 bands, the pump's measured charge law, the filter stepped
exactly between events, the preset and comparator, and the divider with the transistor
divider's latency.

The `model` bench measures the blocks at its corner on transistors (tuning curves of all
32 bands at five voltages, the pump's currents at every code and its charge law, the
filter, the vtune load at the lock voltage, the PFD reset pulse, the preset's taps and
comparator offset), writes the parameter file and runs the model: band search and trim for
every target from 3.52 to 3.68 GHz in 10 MHz steps, spread off and at its floor, then the
crossover and margin with the local gain at the lock point, node A in lock over the whole
spread, the spread's depth and peak reduction, and relock from standby. The `logic` bench
runs the logic around the model with the typical parameter set: calibration and lock at
3.52, 3.60 and 3.68 GHz with spread off and on, standby and relock, two calibrations that
cannot succeed, a reference that stops, a railed loop, a pump left open and the refused
register writes, and the reset test in Icarus.

## The loop bench

The command bench `loop` (`benches/loop.py`, every leaf cell listed) runs at each corner
from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

1. Band search. The logic's search over the five bank bits counts the oscillator (with its
   prescaler load) over 2048 reference cycles at ratio 12, with the preset holding node A
   at the 0.60 V tap, and aims at the spread centre. Only the oscillator deck runs here;
   the ten-cycle transistor run checks the transistor divider's count.
2. Oscillator gain. The same deck runs the chosen band at the 0.45, 0.60 and 0.75 V taps,
   and the frequency is taken from the prescaler's output edges. The gain is the secant
   between the 0.45 and 0.75 V taps.
3. Trim. The counts that the logic would make over 32768 reference cycles at the two taps
   give the trim code by the logic's formula with the logic's K. The bench prints the
   crossover and phase margin that this trim gives with the corner's measured gain, pump
   current and vtune load.
4. Lock voltage, vtune load and pump currents. Node A starts at the voltage that the three
   measured points give for the commanded ratio at the start (the bench refuses to
   extrapolate). The oscillator's vtune input capacitance is measured at that voltage, and
   the up, down and bleed currents at the trim code through bandgap, bias and pump.
5. The settling run and the transistor run, side by side (below).
6. Model agreement. The bench measures the pump's charge law at the trim code, at the
   lock voltage of the settling run's last 64 cycles and with the lead stepped through the
   modulator's own phase of those cycles, and the filter parts itself, builds a one-band model parameter set from its own measurements,
   and repeats the settling run's phase step in the loop model from the run's filter state
   at its first compared edge. `step_error_pct` is the rms difference of the two
   trajectories, each less its own modulator phase and less the settling run's static
   offset, over the rms of the transistor one.

A whole transistor loop at 3.6 GHz costs 10 to 20 CPU seconds per ns of simulated time,
and the loop needs about 2.4 us to settle from a 0.5 ns phase error, so a whole transistor
run would take 7 to 13 hours a corner. The two runs that the specification allows replace
it at every corner, and each figure names its run:

| Run | Contents | Figures |
|---|---|---|
| settling run | the reference buffer, PFD, pump, filter and the preset's switch and comparator on transistors, with the bias pairs that feed them; the bandgap, the rest of the bias and the preset's ladder and mux are removed and the nodes they drove held at the bench's own operating point of the whole core; the oscillator, prescaler and divider behavioural (a digital oscillator whose frequency against vtune is the one measured in step 2, behind the measured gate network of the varactor taps and loaded by the measured vtune capacitance, and the modulator with a counting divider of the transistor divider's latency in `d_cosim`); 360 reference cycles after the loop closes with the spread mid-ramp | `lock_error_ppm`, `static_offset_ns`, `initial_phase_error_ns`, `settle_wrong_corrections`, `pump_slow_state_pct` |
| transistor run | every analog block on transistors with the modulator in `d_cosim`, started near lock from an operating point found with node A held at the lock voltage, ten reference cycles after the loop closes | `count_errors`, `wrong_corrections`, `power_mw`, `transistor_initial_phase_error_ns` |
| charge law | the pump at the trim code with node A free, after at least 100 cycles at the lead where the settling run locks, integrated with Gear; it runs beside the transistor run and before the settling run, which starts 0.5 ns late against its zero-charge lead | the charge slope, the zero-charge lead, and the pump's memory and output capacitance for the model |

The settling run integrates with Gear and solves with KLU. With the trapezoidal rule, each
cycle's charge carried about 2 fC of numerical error from the pump's edges, which moved the
64-cycle estimate by tens of ppm; the deck has no transistor oscillator for Gear to damp.
The held nodes and KLU were adopted on six full-length typical runs that differ from each
other by more than the levers moved the figures (`doc/notes/loop-run-time.md`). Note that the
held nodes are ideal sources standing in for the bandgap, bias and ladder inside this one
run, which is listed as an open item. The settling run takes 50 ps as its largest step. The transistor run keeps the
trapezoidal rule and a 5.5 ps step, 50 steps an oscillator cycle. Every deck starts from a converged operating
point, and the bench fails a run whose log shows ngspice's transient fallback.

The pump's charge of each cycle is read from a 0 V probe between the pump and node A, with
the pump's own output capacitance times node A's change over the cycle added, since that
charge does not pass the probe. The bench fits it against the PFD time difference with a fast slope and one slow state, and
`pump_slow_state_pct` is the rise of the slope that the slow state gives at DC.
`step_error_pct` is printed with its two parts beside it. The static miss is the mean
difference of the model's and the run's responses over the last 64 cycles, printed as
`static_offset_miss_ps`; the offset part is that miss over the rms of the transistor
response, and the response part the rms of the difference with the miss taken off, over
the same.

The bleed makes the loop settle with the divider early, so every run closes the loop with
the divider ahead of the reference, and the runs state their phase error and judge their
corrections against the loop's own static phase offset, the mean PFD time difference over
the last 64 cycles of the settling run. Lock error is the least-squares slope over the last
64 cycles of the divider edge less the reference edge, less the modulator's own phase.
Correction sign compares the charge that enters the filter capacitors and the pump's own
capacitance at node A over each reference cycle with the departure of the PFD time difference from the static offset. Count errors
compare the oscillator cycles between divider edges with twice the ratio that the
modulator set. Power is the mean from both supplies over the last five reference cycles
of the transistor run; kit cells that stand for the logic sit on a separate supply.

## Run time

The whole of `.ci/run` ran on a clean clone of commit ba70e09 with the shared documents
beside it and an empty HOME, on this machine (8 hardware threads), with the sign-off's six
workers (`JOBS` in the Makefile). It took 2783 s of wall time, within the 60 minutes: the
RTL build, the project's tests and the drawing and extraction of the pump about 3 minutes,
the drawn pump's configuration about 1 minute (its specification check 32 s), the IP's
specification check 2599 s and its two faults 42 s. Both sign-off runs and all they started
used 264 CPU minutes. The CI run of f41449d, on the schematic pump, took 2912 s and 288 CPU
minutes.

CPU seconds of each bench from `scripts/bench_cpu.py` on the run of ba70e09 (`make test`
prints this table at its end), against the budgets of the plan's verification time, with
the run of f41449d on the schematic pump beside the benches that hold the pump:

| Bench | typical | slow | fast | Budget |
|---|---|---|---|---|
| `loop`, whole | 2387 (2831) | 2054 (2425) | 2612 (3030) | 3300 a corner |
| `loop`, blocks (band search, taps, load, tuning path, pump) | 202 (263) | 203 (263) | 209 (272) | 400 |
| `loop`, charge law and memory | 370 (407) | 379 (404) | 369 (428) | 500 |
| `loop`, settling run | 810 (1001) | 693 (892) | 899 (1073) | 1300 |
| `loop`, transistor run | 1004 (1157) | 779 (863) | 1135 (1253) | 1100 |
| `model` | 1223 (1369) | 1215 (1355) | 1257 (1424) | 1500 a corner |
| `model`, tuning runs | 608 (712) | 591 (719) | 644 (754) | 700 |
| `pump`, 16 samples and the nominal | 413 (355) | 506 (458) | 275 (273) | 600 a corner |
| `pump`, nominal, drawn pump's configuration | 20 | 25 | 24 | |
| `pump_transient` | 259 (241) | 265, and 272 and 283 at node A 0.85 and 0.9 V (254, 264, 266) | 247 (243) | 400 a run |
| `mmd_extend` | 214 | 204 | 225 | 300 a corner |
| `vco`, with its AC rows | 106 | 107 | 118 | 350 a corner |
| `pfd_reset`, 16 samples | | 116 | 112 | 220 a corner |
| `pump_bias`, `div2`, `cml_to_cmos`, `vtune_preset` | 25 (22), 19, 10, 32 | 19 (16), 18, 10, 32 | 21 (23), 20, 11, 42 | 100 a corner together |
| `logic` | 56 | | | 170 |
| `drift` | 735 | | | 600 |

The extraction adds at most 20% to the benches that hold the pump in these two runs: the
`pump` bench 16, 10 and 1% at typical, slow and fast, `pump_transient` 1 to 7%, and the
loop and model benches cost less than on the schematic. The two runs ran at different
loads, which moves CPU seconds on this machine by more than some of these differences (see
below); single runs of the nominal pump alone, one corner at a time, cost 26, 11 and 115%
more on the extraction (charge pump layout note). The benches add up to 260 CPU minutes
against 366, the drawn pump's configuration 1 minute of them.

CPU seconds on this machine grow with its load: in the run of 2ca9f6a, at a load of 12 to 15, the loop took 3204, 2804 and 3451 s
and the model bench 1630, 1576 and 1701 s, and `mmd_extend` took 494 to 540 s in an earlier
CI run at a load of 9 to 12 with the same deck. Over their budgets in the run of ba70e09:

- The loop's transistor run at fast (1135 s against 1100; 1253 s in the run of f41449d).
  Run one corner at a time at a load of 4 to 6 on the schematic pump, it took 1055, 820 and
  1209 s (the loop's run-time note). Why it costs a third more than at typical has not been
  looked into.
- The `drift` bench (735 s; 702 s in the run of f41449d and 709 to 772 s in five runs at
  typical). Its note records three
  attempts: saving only the read vectors (adopted, bit-identical figures), a 3 ns dwell and
  DC reference currents (both moved the figures and were not adopted). The 20 tuning runs
  of the picked bands, the probes and the model part set a floor near 680 s.

The pump fault patches the schematic and the drawing alike, rebuilds the extraction with
`make layout` and reruns `pump_systematic` (the nominal pump, one run a corner); the logic
fault reruns the logic bench; the two took 42 s of wall time together. The drawn pump's
layout fault fails LVS in 6 s. The filter fault that moves a model row
is not a sign-off fault because it reruns the model bench at every corner (pending
`fault_circuit_model`).
