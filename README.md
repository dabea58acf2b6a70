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
   | modulator and spread      |  band[4:0] (level shifted to 1.5 V)             | div2 (CML)  |
   | (sequencer, search, trim, |<------------------- div_clk -----------+        +-------------+
   |  lock detect: later)      |  ratio[4:0]                            |          |        |
   +---------------------------+--------------------------------> +---------+     |        v
                                                                  |   mmd   |<----+   +-------------+   +-------------+
   bandgap -> bias (V/R in rppd) -> pump DAC, CML tails, VCO tail  |  8..31  |         | div2 (CML)  |-->| cml_to_cmos |--> clk_out
                                                                  +---------+         +-------------+   +-------------+
```

## Results

Every figure below is from the schematic (no block is drawn yet) at the typical corner
(tt, 27 C, 1.2 V and 1.5 V) unless its row says otherwise. Block figures come from
`signoff sim signoff/klavet.toml BENCH --corner typical`, the bench named in the first
column; the mismatch figures from the same command without `--samples 0`, which runs the
16 samples of the row. The loop figures come from `signoff sim signoff/klavet.toml loop
--corner typical` (the settling run or the transistor run, as named), and those at fast
from the same at `--corner fast`. The open items, including every row that is not met or
not built, are in `signoff/pending`.

The typical loop meets the lock row: the settling run closes from 0.58 ns of phase error
against the loop's static offset of -2.05 ns and settles to 9.29 ppm over its last 64
cycles, with the modulator and the spread acting. The ten transistor cycles count every
divider period right and correct in the right sense in every judged cycle.

![Lock transient](doc/plots/lock_transient.png)

The plot is the settling run at typical (schematic, transistor core with the behavioural
oscillator and divider): the PFD time difference, the same less the modulator's own
phase, and vtune. `make loop` writes it.

| Bench | Figure | Value | Limit or target |
|---|---|---|---|
| `loop` (settling run) | frequency error over the last 64 of 362 cycles (`lock_typical`) | 9.29 ppm, met | 10 ppm |
| `loop` (settling run) | static phase offset, initial phase error against it, cycles whose charge does not oppose the departure | -2.05 ns, +0.58 ns, 4 of 349 | |
| `loop` (transistor run) | divider count errors, cycles whose charge does not oppose the departure, power | 0 of 11 periods, 0 of 12 judged cycles, 15.9 mW | 0, 0, 90 mW |
| `loop` | band, oscillator gain (secant 0.45 to 0.76 V), count difference, trim code | 17, 215.6 MHz/V, 606, 33 | codes 24 to 55 |
| `loop` | crossover and phase margin from the trim, the corner's gain, pump current and vtune load | 1.47 MHz, 58.3 deg | 1.5 MHz |
| `loop` at fast | lock error (settling run), count errors and wrong corrections (transistor run), power | 76.3 ppm (not met), 0, 0, 17.9 mW | 10 ppm, 0, 0 |
| `pump` | worst untrimmed up/down mismatch over codes and 0.3 to 0.9 V, 16 samples | 0.34 to 1.27% (slow 0.39 to 2.09%, not met; fast 0.28 to 1.62%) | 2% |
| `pump` | bleed over pump current at codes 24 and 55, replica loop margin | 0.2514 to 0.2517, 59.5 deg | |
| `pump_transient` | charge slope at code 33 against the ideal 92.4 fC/ns, departure from affine over leads of 0.6 to 2.8 ns, zero-charge lead | 91.62 fC/ns, 0.34%, 1.99 ns | |
| `pump_transient` | charge of the first cycle after `en` rises against steady state, cycles until within 2 fC | -20.3 fC, 3 | |
| `vco` | band 0 at 0.3 V to band 31 at 0.9 V | 3.284 to 3.961 GHz | covers 3.52 to 3.68 |
| `vco` | Kvco over 0.3 to 0.9 V, bands 0, 15, 31 | 162, 189, 225 MHz/V | 130 to 310 |
| `vco` | largest forward Vbc, peak Vce, cycle-mean Vce of the pair | 0.324, 1.81, 1.29 V | 0.4, 2.5, 1.4 V |
| `vco_bank` | bank capacitance, all off and all on (differential) | 694, 997 fF | |
| `coil` | apparent inductance and Q at 3.6 GHz | 2.03 nH, 9.9 | 2 nH, 10 |
| `div2` | ratio at 3.6 GHz and 4.0 GHz, power of both dividers | 2, 2, 5.0 mW | |
| `cml_to_cmos` | duty cycle of `clk_out` into `sg13g2_buf_8` and 100 fF | 50.7% | 45 to 55% |
| `pfd` | reset pulse | 289 ps | 200 to 400 ps |
| `ref_buffer` | hysteresis, output rise and fall | 348 mV, 35 and 32 ps | |
| `vtune_preset` | tap 0 and tap 16, worst step error, comparator offset | 0.3002, 0.8991 V, 0.24%, 0.79 mV | 2%, 5 mV |
| `bandgap` | vref, line regulation 1.425 to 1.575 V | 0.5998 V, 0.35 mV | 0.6 V within 3% |
| `bias` | output current, compliance error at 0.3 and 0.84 V | 10.005 uA, 0.01% and -0.09% | |
| `loop_filter` | total capacitance, phase boost, R3 corner with 0.3 pF load | 42.4 pF, 63.6 deg, 32.4 MHz | |
| `mmd_extend` | whole divider over ratio changes between 8 and 31: periods counted, miscounted, power | 17, 0, 4.53 mW | ratios 8 to 31 cycle by cycle |
| `mmd_cell` | ratio with p = 0 and 1, highest input for divide-by-3, power of one cell | 2, 3, 3.5 GHz, 0.87 mW | first cell 2.0 GHz at slow |

## Getting started

The project needs the command `signoff` (the machine's sign-off tool), the IHP SG13G2
PDK under `$PDK_ROOT`, ngspice with `d_cosim` for Icarus, Icarus Verilog and Yosys.
`scripts/setup.sh` installs what can be installed (Debian packages and the Python
packages numpy, pytest and matplotlib) and stops with a message where a tool cannot be
installed. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until
then `signoff run` ends `SIGNOFF OPEN` and every open item stands in `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | the main job: the typical closed loop (`loop` bench) and the lock-transient plot `doc/plots/lock_transient.png` |
| `make test` | the tests: the project's own tests, then `signoff run signoff/klavet.toml` whole, then the open items (this is what `.ci/run` calls) |

`make BENCH` runs one bench at the typical corner (`make vco CORNER=slow` at another),
for the benches `bandgap bias ref_buffer pfd pump pump_transient loop_filter vtune_preset vco vco_bank
level_shifter coil div2 mmd_cell mmd_extend cml_to_cmos loop`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per leaf block |
| `top/` | levels above the leaves (`klavet_core`, `klavet_fast`, `klavet_analog`, `oscillator`, `mmd`), included by the decks |
| `benches/` | one ngspice deck per block, the `loop` command bench and its decks in `benches/loop/`, the `d_cosim` wrappers in `benches/cosim/` |
| `rtl/` | the modulator: spread profile and pipelined MASH 1-1-1 |
| `klavet/` | measurement code (edges, lock error, counts, charge), the loop gain and trim, the modulator's cycle model |
| `tests/` | tests of that code and of the RTL against its cycle model |
| `signoff/` | `klavet.toml`, the locked limits and the open items in `pending` |
| `doc/` | design review table, design notes, plots |

## The loop bench

The command bench `loop` (`benches/loop.py`, every leaf cell listed) runs at each corner
from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

1. Band search on transistors. A binary search over the five bank bits measures the
   oscillator (with its prescaler load) at the 0.60 V tap and keeps the band nearest the
   spread centre, 3.591 GHz.
2. Oscillator gain. The same oscillator deck runs the chosen band at the 0.45, 0.60 and
   0.75 V taps, and the frequency is taken from the prescaler's output edges over 12 ns.
   The gain is the secant between the 0.45 and 0.75 V taps.
3. Trim. The counts that the logic would make over 32768 reference cycles at the two
   taps give the trim code by the logic's formula, `round(K / (count_high - count_low))`.
   K is the design constant of `klavet/loop.py`, which includes the pump's charge slope
   measured by `pump_transient` at typical. The bench prints the crossover and phase
   margin that this trim gives with the corner's measured gain, pump current and vtune
   load.
4. Lock voltage, vtune load and pump currents. Node A starts at the voltage that the
   three measured points give for the commanded ratio at the start (the bench refuses to
   extrapolate). The oscillator's vtune input capacitance is measured at that voltage,
   and the up, down and bleed currents at the trim code through bandgap, bias and pump.
5. The settling run and the transistor run, side by side (below).

A whole transistor loop at 3.6 GHz costs 10 to 20 CPU seconds per ns of simulated time
at typical (the ten-cycle run of 105 ns took 1859 CPU s in the CI run below), and the
loop needs about 2.4 us to settle from a 0.5 ns phase error, so a whole transistor run
would take 7 to 13 hours a corner. The two runs that the
specification allows replace it at every corner, and each figure names its run:

| Run | Contents | Figures |
|---|---|---|
| settling run | bandgap, bias, reference buffer, PFD, pump, filter and preset on transistors; the oscillator, prescaler and divider behavioural (a digital oscillator whose frequency against vtune is the one measured in step 2, loaded by the measured vtune capacitance, and the modulator with a counting divider of the transistor divider's latency in `d_cosim`); 360 reference cycles after the loop closes with the spread mid-ramp | `lock_error_ppm`, `static_offset_ns`, `initial_phase_error_ns`, `settle_wrong_corrections` |
| transistor run | every analog block on transistors with the modulator in `d_cosim`, started near lock, ten reference cycles after the loop closes | `count_errors`, `wrong_corrections`, `power_mw`, `transistor_initial_phase_error_ns` |

The bleed makes the loop settle with the divider early, so every run closes the loop with
the divider ahead of the reference. The cosim logic enables the pump on the first divider
edge after start-up and raises a start output on the next one. Digital delays in the deck
release the PFD's `hold` 300 ps after the pump is enabled and start the 150 MHz reference
a set time after the start output, so the first compared pair has the wanted phase error.
The runs are placed against the static phase offset that the DC currents give, bleed
over down current times the reference period. The loop's own static phase offset is the
mean PFD time difference over the last 64 cycles of the settling run. It lies 0.2 to
0.35 ns further ahead, because the down pulse loses more charge to switching than the
short up pulse, so the settling run starts 0.2 ns late against the DC estimate (about
0.5 ns against the loop's own offset) and the transistor run 0.2 ns early (close to lock).
Both runs judge their corrections and state their initial phase error against the
offset that the settling run finds.

Lock error is the least-squares slope over the last 64 cycles of the divider edge less the
reference edge, less the modulator's own phase (the realised ratios less the commanded
ones, read from the modulator's cycle model `klavet/modulator.py`, which the tests hold to
the RTL). In the settling run the edges are those of the two bridges that drive the
reference and the divider, whose crossings are exact. Correction sign compares the charge
that enters the filter capacitors over each reference cycle with the departure of the PFD
time difference from the loop's static phase offset. Count errors compare the oscillator
cycles between divider edges with twice the ratio that the modulator set. Power is the
mean from both supplies over the last five reference cycles of the transistor run; kit
cells that stand for the logic (ties and buffers) sit on a separate supply and are not
counted.

## Run time

The whole of `.ci/run` ran on a clean clone of commit a6903d0 with the shared documents
beside it and an empty HOME, on this machine (8 hardware threads): exit 0, `SIGNOFF OPEN`,
3336 s of wall time and 20817 CPU s (347 CPU minutes) for all that it started. The
sign-off runs only the benches that a row reads: `loop`, `pump` and `vco`. CPU seconds as
CI printed them:

| Bench | typical | slow | fast |
|---|---|---|---|
| `loop`, whole | 3926 | not printed (the bench stopped before its figures) | 4120 |
| `loop`, settling run | 1824 | | 1975 |
| `loop`, transistor run (ten cycles, 105 ns) | 1859 | | 1898 |
| `loop`, band search, taps, vtune load, pump currents | 105, 114, 3, 21 | | 98, 119, 3, 27 |
| `pump`, 16 samples | 2918 | 2764 | 2688 |
| `vco` | 192 | 191 | 205 |

Every core was busy in the first 15 minutes, and the CPU time of a deck grows with the
load: the run of the commit before (4af58f3, same decks) took 328 CPU minutes, with 2005 s
for the typical settling run and 2033 s for the typical pump samples. The sign-off exceeds
the 200 CPU minutes that the project allows, by the loop's three corners (about 65 minutes
each) and the pump's 48 samples (about 3 minutes each).
