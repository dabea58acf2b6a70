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
(tt, 27 C, 1.2 V and 1.5 V). Block figures come from `signoff sim signoff/klavet.toml
BENCH --corner typical`, the bench named in the first column. The loop figures come from
the waveforms of the `loop` bench at typical in the sign-off run of the commit before the
one that reads the ratio bits mid-period (that run stopped in its analysis because it read
the bits too early), analysed again with the committed code; the band search and gain come
from `signoff sim signoff/klavet.toml loop --corner typical`, which reached the same band.
The open items, including every row that is not met or not built, are in `signoff/pending`.

The lock row is not met yet. The loop closes and pulls the 0.45 ns start error in, but
vtune then keeps swinging by about 20 mV at about 2.7 MHz, which moves the 64-cycle
estimate by tens of ppm from one window to the next. The pump gives about 76% of the ideal
charge per unit of phase error, less on its down side, and +9.7 fC in phase
(`pump_transient`), which is the first suspect.

![Lock transient](doc/plots/lock_transient.png)

The plot is the settling run at typical (schematic, transistor core with the behavioural
oscillator and divider): the PFD time difference, the same less the modulator's own
phase, and vtune.

| Bench | Figure | Value | Limit or target |
|---|---|---|---|
| `loop` (settling run) | frequency error over the last 64 of 360 cycles (`lock_typical`) | 14.0 ppm, not met | 10 ppm |
| `loop` (transistor run) | divider count errors, cycles whose charge does not oppose the PFD difference, power | 0 of 10 periods, 2 of 8 judged cycles, 15.7 mW | 0, 0, 90 mW |
| `loop` | band, oscillator gain (secant 0.45 to 0.75 V), trim code | 17, 214.9 MHz/V, 33 | codes 24 to 55 |
| `pump` | worst untrimmed up/down mismatch over codes and 0.3 to 0.9 V, 16 samples | 0.37 to 1.75% (2.62% at slow, not met) | 2% |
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
| `loop_filter` | total capacitance, phase boost, third pole with 0.3 pF load | 42.4 pF, 63.6 deg, 32.4 MHz | |
| `mmd_extend` | whole divider over ratio changes between 8 and 31: periods counted, miscounted, power | 17, 0, 4.53 mW | ratios 8 to 31 cycle by cycle |
| `mmd_cell` | ratio with p = 0 and 1, highest input for divide-by-3, power of one cell | 2, 3, 3.5 GHz, 0.87 mW | first cell 2.0 GHz at slow |
| `pump_transient` | charge per cycle into the filter at code 33, divider in phase, 0.5 ns late, 0.5 ns early | +9.7, +45.9, -23.7 fC | 0, +46, -46 fC (ideal) |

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
2. Oscillator gain. The whole analog deck runs at ratio 12 with the preset holding node A
   at the 0.45, 0.60 and 0.75 V taps, and the oscillator frequency is taken from the
   divider edges. The gain is the secant between the 0.45 and 0.75 V taps.
3. Pump current per code. An operating point for each of the 63 codes, up and down, at
   the predicted lock voltage, through bandgap, bias and pump.
4. Trim and lock voltage. The trim code is the one whose current gives a 1.5 MHz
   crossover with the measured gain (`klavet/loop.py`), and node A starts at the voltage
   that the three measured points give for the commanded ratio at the start.
5. The settling run and the transistor run, side by side (below).

A whole transistor loop at 3.6 GHz costs about 10 CPU seconds per ns of simulated time
at typical: the ten-cycle transistor run (about 88 ns, with the loop closing at 17.5 ns)
took 1041 CPU s, and its first pass (24 ns) 298 CPU s, in a run of the bench's transistor
step alone at typical before the pump moved to current steering. The loop needs about
2.4 us to settle from a 0.5 ns phase error, so a whole transistor run would take about
7 hours a corner. The two runs that the specification allows replace it at every corner,
and each figure names its run:

| Run | Contents | Figures |
|---|---|---|
| settling run | bandgap, bias, reference buffer, PFD, pump, filter and preset on transistors; the oscillator, prescaler and divider behavioural (a digital oscillator whose frequency against vtune is the one measured in step 2, and the modulator with a counting divider in `d_cosim`); 360 reference cycles after the loop closes with a 0.5 ns phase error and the spread mid-ramp | `lock_error_ppm`, `initial_phase_error_ns`, `settle_wrong_corrections` |
| transistor run | every analog block on transistors with the modulator in `d_cosim`, started at the lock voltage with a 0.1 ns phase error, ten reference cycles after the loop closes | `count_errors`, `wrong_corrections`, `power_mw`, `transistor_initial_phase_error_ns` |

The loop closes the way the PFD's `hold` input allows: both flip-flops are held in reset
until half a period before the first compared edge pair. Lock error is the least-squares
slope over the last 64 cycles of the PFD time difference less the modulator's own phase
(the realised ratios less the commanded ones, read from the modulator's cycle model
`klavet/modulator.py`, which the tests hold to the RTL). Correction sign compares the
charge that enters the filter capacitors over each reference cycle with the raw PFD time
difference. Count errors compare the oscillator cycles between divider edges with twice
the ratio that the modulator set. Power is the mean from both supplies over the last five
reference cycles of the transistor run; kit cells that stand for the logic (ties and
buffers) sit on a separate supply and are not counted.
