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

Every figure below comes from the CI run of commit c5ae75d (`.ci/run` on a clean clone,
`signoff run signoff/klavet.toml` whole), on the schematic, since no block is drawn yet.
Rows marked model come from the `model` bench, which measures the blocks on transistors at
the corner and runs the loop model on them; the loop rows come from the `loop` bench's
settling run or its ten-cycle transistor run, as named. Mismatch rows give the range over
their 16 samples. The open items, including every row that is not met or not built, are
in `signoff/pending`.

The loop does not meet its lock rows. The ten-cycle transistor runs count every divider
period right and correct in the right sense in every judged cycle at all three corners,
and the dividers now work at the slow corner's own swing. The settling runs close from
0.54 to 0.58 ns of phase error against the loop's static offset of -2.02 to -2.05 ns, but the 64-cycle
frequency error still wanders by tens of ppm from window to window, as in the review's
first finding, so the last window reads 17.8 to 40.4 ppm. The model rows, the oscillator,
divider, pump and logic rows are met at every corner.

![Lock transient](doc/plots/lock_transient.png)

The plot is the settling run at typical of the CI run above (schematic, transistor core
with the behavioural oscillator and divider): the PFD time difference, the same less the
modulator's own phase, and vtune. `make loop` writes it.

| Row | Kind, run | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| `vco_low_end`, `vco_high_end` | transistors, `model` | 3.276, 3.940 GHz | 3.150, 3.798 GHz | 3.423, 4.097 GHz | 3.52 at most, 3.68 at least |
| `band_overlap` | transistors, `model` | 77.2% | 75.3% | 78.5% | 30% |
| `bandwidth_low`, `bandwidth_high` | model | 1.426, 1.551 MHz | 1.405, 1.511 MHz | 1.471, 1.541 MHz | 1.2 to 1.8 MHz |
| `phase_margin` | model | 55.7 deg | 54.6 deg | 56.0 deg | 45 deg |
| `tune_window_low`, `tune_window_high` | model | 0.428, 0.799 V | 0.416, 0.743 V | 0.384, 0.741 V | 0.3 to 0.9 V |
| `spread_depth` | model | 0.4998% | 0.4998% | 0.5000% | 0.45 to 0.55% |
| `peak_reduction` | model | 13.80 dB | 13.82 dB | 13.79 dB | 12 dB |
| `relock_time` | model | 2.43 us | 2.78 us | 2.19 us | 3 us |
| `pump_mismatch` | `pump`, 16 samples | 0.30 to 1.30% | 0.26 to 1.39% | 0.30 to 1.65% | 2% |
| `power` | `loop`, transistor run | 15.6 mW | | | 90 mW |
| `lock_typical`, `lock` | `loop`, settling run | 40.4 ppm, not met | 29.3 ppm, not met | 17.8 ppm, not met | 10 ppm |
| `divider_count` | `loop`, transistor run | 0 | 0 | 0 | 0 |
| `correction_sign` | `loop`, transistor run | 0 of 12 | 0 of 12 | 0 of 12 | 0 |
| `model_agreement` | | not built | not built | not built | 20% |
| `logic_bench`, `logic_reset` | `logic`, Icarus | 0 failures of 120 checks, 0 unknown outputs | | | 0, 0 |
| `random_jitter`, `reference_spur`, flow rows | | not built | | | |

The project's own rows, met at every corner:

| Row | Bench | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| `vco_vbc_forward`, `vco_vce_peak`, `vco_vce_dc` | `vco` | 0.181, 1.70, 1.288 V | 0.042, 1.64, 1.265 V | 0.152, 1.70, 1.328 V | 0.4, 2.5, 1.4 V |
| `vco_kvco_local_min`, `vco_kvco_local_max` | `vco`, every 0.15 V step of bands 0, 15 and 31 | 164.9, 265.1 MHz/V | 142.2, 237.6 MHz/V | 184.2, 295.2 MHz/V | 130 to 310 MHz/V |
| `vco_kvco_linearity` | `vco`, local gain against the 0.45 to 0.75 V secant over 0.41 to 0.79 V | 4.63% | 4.80% | 5.57% | 6% |
| `vco_prescaler_count`, `vco_counter_check` | `vco` | 0, 0 | 0, 0 | 0, 0 | 0 |
| `pump_bleed` | `pump`, 16 samples, codes 24 to 55, out 0.3 to 0.9 V | 0.251 least | 0.248 least | 0.256 least | 0.22 |
| `pump_replica_margin` | `pump_bias` | 54.3 deg | 58.9 deg | 50.2 deg | 45 deg |
| `pump_affine` | `pump_transient`, locked leads 0.5 to 2.75 ns | 0.41% | 1.35% | 1.35% | 2% |
| `pump_affine_top` | `pump_transient`, node A 0.85 and 0.9 V | | 1.08, 1.33% | | 2% |
| `pfd_reset_pulse` | `pfd_reset`, 16 samples | | 367 to 389 ps | 208 to 222 ps | 200 to 400 ps |
| `div2_count_errors` | `div2`, tank at 0.14 V a side | 0 | 0 | 0 | 0 |
| `cml_to_cmos_count_errors`, `cml_to_cmos_duty` | `cml_to_cmos`, tank at 0.14 V a side | 0, 50.5% | 0, 50.6% | 0, 50.4% | 0, 45 to 55% |
| `mmd_extend_count_errors` | `mmd_extend`, 9 16 9 and 8 16 8 included | 0 | 0 | 0 | 0 |

Loop details from the same run (`loop` bench): band 16, 24 and 8 at typical, slow and fast;
gain 209.0, 209.7 and 206.2 MHz/V; trim 35, 34 and 35; crossover from the trim 1.49, 1.33
and 1.62 MHz (nominal filter); vtune load 0.68, 0.70 and 0.72 pF.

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
mmd_extend cml_to_cmos model logic loop`. `make model-parameters` runs the model bench's
measurement step at typical and writes the committed parameter set
`tests/cases/model_typical.json`, which the logic bench uses.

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

A whole transistor loop at 3.6 GHz costs 10 to 20 CPU seconds per ns of simulated time,
and the loop needs about 2.4 us to settle from a 0.5 ns phase error, so a whole transistor
run would take 7 to 13 hours a corner. The two runs that the specification allows replace
it at every corner, and each figure names its run:

| Run | Contents | Figures |
|---|---|---|
| settling run | bandgap, bias, reference buffer, PFD, pump, filter and preset on transistors; the oscillator, prescaler and divider behavioural (a digital oscillator whose frequency against vtune is the one measured in step 2, loaded by the measured vtune capacitance, and the modulator with a counting divider of the transistor divider's latency in `d_cosim`); 360 reference cycles after the loop closes with the spread mid-ramp | `lock_error_ppm`, `static_offset_ns`, `initial_phase_error_ns`, `settle_wrong_corrections` |
| transistor run | every analog block on transistors with the modulator in `d_cosim`, started near lock from an operating point found with node A held at the lock voltage, ten reference cycles after the loop closes | `count_errors`, `wrong_corrections`, `power_mw`, `transistor_initial_phase_error_ns` |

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

The whole of `.ci/run` ran on a clean clone of commit c5ae75d with the shared documents
beside it and an empty HOME, on this machine (8 hardware threads): exit 2 after 4768 s of wall time with `SIGNOFF FAIL`. Every miss
was covered by `signoff/pending` except two pending rows, `divider_count` and
`correction_sign`, under which nothing failed any longer. Both rows are met at every corner
and were removed in the next commit, which changes only `signoff/pending`, this README and
the lock plot; the whole of CI has not been run again on it. Both faults were caught (970 s).
`times` gave 508.8 CPU minutes of user time and 2.2 of system time for all that the
sign-off started. CPU seconds
of each bench as CI printed them (the sign-off runs only the benches that a row reads):

| Bench | typical | slow | fast |
|---|---|---|---|
| `loop`, whole | 3775 | 3485 | 3931 |
| `loop`, settling run | 1613 | 1533 | 1650 |
| `loop`, transistor run (ten cycles, operating point included) | 1789 | 1575 | 1904 |
| `loop`, band search and taps | 173, 178 | 169, 185 | 175, 177 |
| `model` | 3654 | 3501 | 3994 |
| `pump`, 16 samples | 1385 | 1600 | 1358 |
| `pump_transient` | 524 | 529, and 551 and 572 at node A 0.85 and 0.9 V | 536 |
| `mmd_extend` | 414 | 391 | 432 |
| `vco` | 244 | 243 | 272 |
| `pfd_reset`, 16 samples | | 199 | 190 |
| `logic` | 132 | | |
| `pump_bias`, `div2`, `cml_to_cmos` | 51, 36, 19 | 42, 35, 18 | 55, 35, 20 |

The CPU times that the benches print add up to 537 minutes, and `times` gave 511 for
everything that the sign-off started, the faults' reruns of the pump's 48 samples and the
logic bench included. The two are counted differently, and both are far above the 200
minutes that the project allows. The loop
(about 60 minutes a corner), the model bench (about 60 a corner under this load and 32 in
a run of its own at slow, most of it the 32 tuning runs) and the pump with its fault are the largest parts.
On a 2-core machine this sign-off would exceed the 120-minute CI limit.
