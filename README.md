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

Every figure below comes from the CI run of commit 141beb6 (`.ci/run` on a clean clone,
`signoff run signoff/klavet.toml` whole), on the schematic, since no block is drawn yet.
Rows marked model come from the `model` bench, which measures the blocks on transistors at
the corner and runs the loop model on them; the loop rows come from the `loop` bench's
settling run or its ten-cycle transistor run, as named. Mismatch rows give the range over
their 16 samples. The open items, including every row that is not met or not built, are
in `signoff/pending`.

The loop meets its lock rows at every corner. The settling runs close from 0.53 to 0.57 ns
of phase error against the loop's static offset of about -2.03 ns and read well under
10 ppm over the last 64 cycles. The ten-cycle transistor runs count every divider period
right and correct in the right sense in every judged cycle. The model's phase step does not
yet agree with the transistors within 20%: the transistor loop overshoots deeper than the
model, and the model settles 11 to 19 ps from the transistor offset.

![Lock transient](doc/plots/lock_transient.png)

The plot is the settling run at typical (schematic, transistor core with the behavioural
oscillator and divider): the PFD time difference, the same less the modulator's own phase,
and vtune. `make loop` writes it; the committed plot was drawn from that CI run's record.

| Row | Kind, run | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| `vco_low_end`, `vco_high_end` | transistors, `model` | 3.276, 3.940 GHz | 3.150, 3.798 GHz | 3.423, 4.097 GHz | 3.52 at most, 3.68 at least |
| `band_overlap` | transistors, `model` | 77.1% | 75.3% | 78.5% | 30% |
| `bandwidth_low`, `bandwidth_high` | model | 1.413, 1.537 MHz | 1.392, 1.497 MHz | 1.496, 1.566 MHz | 1.2 to 1.8 MHz |
| `phase_margin` | model | 55.7 deg | 54.7 deg | 56.0 deg | 45 deg |
| `tune_window_low`, `tune_window_high` | model | 0.430, 0.798 V | 0.418, 0.743 V | 0.381, 0.742 V | 0.3 to 0.9 V |
| `spread_depth` | model | 0.4998% | 0.4998% | 0.4999% | 0.45 to 0.55% |
| `peak_reduction` | model | 13.80 dB | 13.82 dB | 13.79 dB | 12 dB |
| `relock_time` | model | 2.43 us | 2.78 us | 2.19 us | 3 us |
| `pump_mismatch` | `pump`, 16 samples | 0.30 to 1.30% | 0.26 to 1.39% | 0.30 to 1.65% | 2% |
| `power` | `loop`, transistor run | 15.6 mW | | | 90 mW |
| `lock_typical`, `lock` | `loop`, settling run | 0.35 ppm | 0.64 ppm | 2.67 ppm | 10 ppm |
| `divider_count` | `loop`, transistor run | 0 | 0 | 0 | 0 |
| `correction_sign` | `loop`, transistor run | 0 of 12 | 0 of 12 | 0 of 12 | 0 |
| `model_agreement` | `loop`, model against settling run | 20.3%, not met | 25.6%, not met | 23.0%, not met | 20% |
| `logic_bench`, `logic_reset` | `logic`, Icarus | 0 failures of 120 checks, 0 unknown outputs | | | 0, 0 |
| `random_jitter`, `reference_spur`, flow rows | | not built | | | |

The project's own rows, met at every corner:

| Row | Bench | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| `vco_vbc_forward`, `vco_vce_peak`, `vco_vce_dc` | `vco` | 0.181, 1.70, 1.288 V | 0.042, 1.63, 1.265 V | 0.152, 1.70, 1.328 V | 0.4, 2.5, 1.4 V |
| `vco_kvco_local_min`, `vco_kvco_local_max` | `vco`, every 0.15 V step of bands 0, 15 and 31 | 164.9, 265.1 MHz/V | 142.2, 237.6 MHz/V | 184.2, 295.2 MHz/V | 130 to 310 MHz/V |
| `vco_kvco_linearity` | `vco`, local gain against the 0.45 to 0.75 V secant over 0.41 to 0.79 V | 4.63% | 4.80% | 5.57% | 6% |
| `vco_prescaler_count`, `vco_counter_check` | `vco` | 0, 0 | 0, 0 | 0, 0 | 0 |
| `pump_bleed` | `pump`, 16 samples, codes 24 to 55, out 0.3 to 0.9 V | 0.251 least | 0.248 least | 0.256 least | 0.22 |
| `pump_replica_margin` | `pump_bias` | 54.6 deg | 56.2 deg | 52.5 deg | 45 deg |
| `pump_affine` | `pump_transient`, locked leads 0.5 to 2.75 ns | 0.31% | 0.83% | 0.79% | 2% |
| `pump_affine_top` | `pump_transient`, node A 0.85 and 0.9 V | | 1.12, 1.37% | | 2% |
| `pfd_reset_pulse` | `pfd_reset`, 16 samples | | 367 to 389 ps | 208 to 222 ps | 200 to 400 ps |
| `div2_count_errors` | `div2`, tank at 0.14 V a side | 0 | 0 | 0 | 0 |
| `cml_to_cmos_count_errors`, `cml_to_cmos_duty` | `cml_to_cmos`, tank at 0.14 V a side | 0, 50.5% | 0, 50.6% | 0, 50.4% | 0, 45 to 55% |
| `mmd_extend_count_errors` | `mmd_extend`, 9 16 9 and 8 16 8 included | 0 | 0 | 0 | 0 |

Loop details from the same run (`loop` bench): band 16, 24 and 8 at typical, slow and fast;
gain 209.0, 209.7 and 206.2 MHz/V; trim 35, 34 and 35; crossover from the trim 1.49, 1.33
and 1.62 MHz (nominal filter); vtune load 0.68, 0.70 and 0.72 pF; static offset -2.026,
-2.043 and -2.039 ns; phase error at closing 0.546, 0.570 and 0.532 ns against it.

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
| `make test` | the tests: the RTL build and synthesis, the project's own tests, then `signoff run signoff/klavet.toml` whole, then the open items (this is what `.ci/run` calls) |

`make BENCH` runs one bench at the typical corner (`make vco CORNER=slow` at another),
for the benches `bandgap bias ref_buffer pfd pfd_reset pump pump_bias pump_transient
loop_filter vtune_preset vco vco_temperature vco_bank level_shifter coil div2 mmd_cell
mmd_extend cml_to_cmos model drift logic loop`. `make model-parameters` runs the model bench's
measurement step at typical and writes the committed parameter set
`tests/cases/model_typical.json`, which the logic bench and the `drift` bench's pump and
filter use.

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
| `signoff/` | `klavet.toml`, the locked limits and the open items in `pending` |
| `doc/` | design review table, notes on the logic and the model, design notes, plots |

## The model and the logic

The logic (`doc/logic.md`) runs the plan's sequence: bias settling, band search by
2048-cycle counts at the 0.60 V tap, the gain count over 32768 cycles at the 0.45 and
0.75 V taps, `trim = round(K / (count_high - count_low))` with K = 19792, the loop closed
with divider and PFD released on one reference edge, lock after 4096 cycles without a
slip, slip and window detection, a reference watchdog in the `div_clk` domain, and standby
with the divider stopped on a whole cycle. The model (`doc/model.md`) instantiates the RTL
unchanged and closes the loop around it with the measured tuning curves of all 32 bands,
the pump's measured charge law, the filter stepped exactly between events, the preset and
comparator, and the divider with the transistor divider's latency.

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
| charge law | the pump at the trim code with node A free, after at least 100 cycles at the lead where the settling run locks, integrated with Gear; it runs beside the two long runs | the charge slope, the zero-charge lead and the pump's memory for the model |

The settling run integrates with Gear and solves with KLU. With the trapezoidal rule, each
cycle's charge carried about 2 fC of numerical error from the pump's edges, which moved the
64-cycle estimate by tens of ppm; the deck has no transistor oscillator for Gear to damp.
The held nodes and KLU were adopted on six full-length typical runs that differ from each
other by more than the levers moved the figures (`doc/notes/loop-run-time.md`). Note that the
held nodes are ideal sources standing in for the bandgap, bias and ladder inside this one
run, which is listed as an open item. The settling run takes 50 ps as its largest step. The transistor run keeps the
trapezoidal rule and a 5.5 ps step, 50 steps an oscillator cycle. Every deck starts from a converged operating
point, and the bench fails a run whose log shows ngspice's transient fallback.

The pump's charge of each cycle is read from a 0 V probe between the pump and node A. The
bench fits it against the PFD time difference with a fast slope and one slow state, and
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
Correction sign compares the charge that enters the filter capacitors over each reference
cycle with the departure of the PFD time difference from the static offset. Count errors
compare the oscillator cycles between divider edges with twice the ratio that the
modulator set. Power is the mean from both supplies over the last five reference cycles
of the transistor run; kit cells that stand for the logic sit on a separate supply.

## Run time

The whole of `.ci/run` ran on a clean clone of commit 141beb6 with the shared documents
beside it and an empty HOME, on this machine (8 hardware threads). Its specification check
took 4339 s of wall time and ended open, every miss on the pending list. CPU seconds of each
bench, from `scripts/bench_cpu.py` on that run's folders before the faults ran (the
sign-off runs only the benches that a row reads):

| Bench | typical | slow | fast |
|---|---|---|---|
| `loop`, whole | 5371 | 4932 | 5491 |
| `loop`, settling run | 2649 | 2404 | 2653 |
| `model` | 2123 | 2059 | 2187 |
| `pump`, 16 samples | 713 | 900 | 590 |
| `pump_transient` | 597 | 612, and 625 and 654 at node A 0.85 and 0.9 V | 589 |
| `mmd_extend` | 507 | 494 | 540 |
| `vco` | 308 | 309 | 337 |
| `pfd_reset`, 16 samples | | 217 | 221 |
| `logic` | 167 | | |
| `pump_bias`, `div2`, `cml_to_cmos` | 40, 45, 23 | 28, 41, 25 | 44, 41, 24 |

The benches add up to 514 CPU minutes. In that run three faults reran the pump's 48 samples,
the model bench at every corner and the logic bench on top; the model bench's fault took
about 100 CPU minutes and over 30 minutes of wall time, so it is not a sign-off fault now
(pending `fault_circuit_model`), and the sign-off keeps the pump and logic faults. That is far above the 200 minutes
that the project allows. The loop alone takes about 85 CPU minutes a corner: its settling
run integrates with Gear (2400 to 2650 s under this load) and its ten-cycle transistor run
keeps a 4 ps step. On a 2-core machine this sign-off would exceed the 120-minute CI limit.
