# Loop bench run time

A corner of the `loop` bench has 3300 CPU s: 400 for the block runs before the two long runs, 500 for the charge law, 1300 for the settling run and 1100 for the ten-cycle transistor run. The charge-law run starts beside the two long runs, so three simulators run at once and nothing else runs beside them.

## The settling run's core

The settling run keeps on transistors what the loop's nodes see and holds the rest of the static and idle blocks at their operating point. The bench builds this core from the cells and from `klavet_core` at every corner, so it follows them.

| Block | In the settling run |
|---|---|
| reference buffer, PFD, pump, filter | on transistors |
| bias | the two output pairs that feed the pump (`ib_cp`) and the preset (`ib_pst`), their gates `pg` and `vcp` held |
| bandgap | removed, vref held |
| preset | its own bias, the switch onto node A with the `en` inverter, the comparator on vtune, all on transistors; the ladder, regulator, tap mux, select inverters and buffer removed, with the mux output `tsel` and the buffer output `buf_out` held |
| tie cells | only those of the pump's code and the preset's controls |

The held voltages come from the bench's pump deck, which now holds the idle preset beside the bandgap, bias and pump at the corner. At typical the reduced core's operating point agrees with the whole core's within 1 uV on every node they share. The pump reaches node A through a 0 V probe, from which the pump's charge of every cycle is read.

The settling run solves with KLU, which also gives it a converged operating point (the slow-start note).

## CPU by part at three corners

Whole runs of the loop bench on the present cells (the loop corners note), with the charge law stepped through the modulator's phase and the settling run at a 50 ps largest step. Up to two corners overlapped, at a load of 4 to 6 on 8 cores.

| Part, budget | typical | slow | fast |
|---|---|---|---|
| blocks: band search, taps, load, tuning path, pump (400 s) | 209 s | 204 s | 218 s |
| charge law at the lock lead and the pump's memory (500 s) | 350 s | 349 s | 403 s |
| settling run (1300 s) | 856 s | 811 s | 1004 s |
| transistor run with its operating point (1100 s) | 1055 s | 820 s | 1209 s |
| model step | 0.2 s | 0.2 s | 0.3 s |
| whole corner (3300 s) | 2471 s | 2185 s | 2834 s |

The transistor run is over its budget at fast. Why the fast transistor run costs a seventh more than the typical one has not been looked into.

The settling run took 200 ps as its largest step until the static offset note showed that its static offset moved by 3.4 ps at fast and 4.6 to 6.1 ps at slow from 200 to 50 ps, against a 3 ps row. At 50 ps the settling run costs 14 to 21% more than at 200 ps (typical 856 against 752 s, slow 811 against 671 s, whole runs at the same load). At fast, with the deck run by itself beside other work, 25 ps took 1184 CPU s against 986 s at 50 ps and moved the static offset by only 0.5 ps more. At slow 25 ps took 1285 CPU s and moved it back by 7.3 ps, so the step alone does not settle the static offset at slow.

## Levers judged at typical

We ran the whole settling run (360 cycles, Gear) six times on the same inputs: the cells after the pump's replica compensation moved to `out_mean`, typical, schematic, band 16, trim 35, lock voltage 0.605 V, vtune load 0.678 pF (`signoff sim` of a copy of the bench's first steps, then each deck by `ngspice -b`). The agreement step of the bench ran on each waveform with one charge-law run and one filter run. The machine's load was 6 to 10 throughout, so the CPU seconds below are inflated by up to a third. They compare fairly with each other, because the runs overlapped.

| Run | Deck | `lock_error_ppm` (signed) | Static offset | `step_error_pct` (offset, response) | Iterations | CPU |
|---|---|---|---|---|---|---|
| base200 | whole core, default solver, `.nodeset`, 200 ps largest step | -2.67 | -2.0269 ns | 16.77% (15.56, 7.16) | 262417 | 1025 s |
| base150 | as base200 with 150 ps | +0.65 | -2.0246 ns | 15.15% (13.26, 6.77) | 263517 | 1034 s |
| klu200 | whole core, KLU, no `.nodeset` | +1.96 | -2.0267 ns | 16.47% (15.32, 7.27) | 262867 | 983 s |
| red200 | reduced core, default solver, `.nodeset` | +6.04 | -2.0263 ns | 16.72% (14.92, 7.35) | 263691 | 707 s |
| lever200 | reduced core, KLU | +3.32 | -2.0267 ns | 16.99% (15.37, 7.27) | 264340 | 687 s |
| probe200 | reduced core, KLU, pump probe (the deck as committed) | -4.20 | -2.0272 ns | 17.09% (15.91, 7.38) | 265016 | 682 s |

The two baselines differ by 3.32 ppm, 2.3 ps and 1.62 points. Against base200 every lever run moved the static offset by 0.6 ps or less and `step_error_pct` by 0.32 points or less. The lock error moved by 4.6 (klu200), 8.7 (red200), 6.0 (lever200) and 1.5 ppm (probe200). The committed deck (probe200) therefore moves all three figures by less than the baselines differ, and the levers are adopted with it. Note that lever200 and probe200 differ only by a 0 V source, and their lock errors differ by 7.5 ppm. The 64-cycle estimate of the settling run therefore scatters by more than the two baselines show, and the other runs' lock errors lie within that scatter.

- The reduced core costs a third less CPU with the same number of iterations, because device evaluation is most of the run and the deck has 559 MOS devices instead of 745, 7 resistors instead of 42 and none of the 9 npn.
- KLU saved 4% of the whole core's CPU. It is kept for the start.
- A largest step of 150 ps cost the same as 200 ps.

## First timing

We timed the pieces of the loop before deciding how to run it, all at typical with one thread.

| Deck | Simulated time | CPU |
|---|---|---|
| oscillator with prescaler load, bandgap, bias and filter (band search) | 8 ns | 11 s |
| whole analog deck at a preset tap (divider count) | 42 ns | 437 s |
| transistor core with behavioural oscillator and divider (settling run) | 60 ns | 42 to 59 s |

The whole transistor deck costs about 10 s per ns, so the 2.4 us that the loop needs to settle from 0.5 ns would take about 7 hours a corner. The settling run cost 0.7 to 1 s per ns with a 50 ps maximum step. A first settling run of 420 cycles with a 30-minute limit on its driver was cut off before it finished, and a run of 400 cycles took 42 CPU minutes.

- Cause: about 700 MOS devices in the core (the pump's slices and kit buffers, the preset's mux and amplifiers, bias) give 6 ms per Newton iteration, and every reference cycle needs 150 to 250 time points around the detector and pump edges.
- What we did: a maximum step of 200 ps, which saved 30% of the time points in a 60 ns comparison and leaves the pump edges to the step control and the oscillator's breakpoints; 360 cycles after the loop closes, which the behavioural loop showed to be within 3 ppm; divider-count runs of 34 ns; and the settling run and the ten-cycle transistor run side by side, so a corner takes about as long as the settling run plus the measurements before it.

The bench's CPU figures were wrong while the two runs shared the process. Each deck's time was the growth of the CPU time of all finished child processes over its own run, so the run that ended second also counted the first: the typical run printed 1506 s for the settling run and 3047 s for the transistor run, against 3224 s for the whole bench (`signoff sim signoff/klavet.toml loop --corner typical`, on a machine loaded with three loop runs and the pump's samples). Each deck's time is now that of its own ngspice process, read when it is reaped.

## Where the settling run spends its time

We reran the typical settling deck of the CI run of commit a6903d0 by itself (same netlist, same compiled logic) with `rusage all`, first for 400 ns (the operating point and the first 56 cycles) and then for the whole run. The unchanged deck reproduces the CI waveforms exactly, so the run is deterministic and any difference below comes from the change alone.

- The deck has 3011 equations. The core holds 653 MOS devices: the pump 370, the preset 125, the PFD 104, the bias 34, the bandgap 12 (with its npn pair) and the reference buffer 8. The kit cells add 88 (19 ties and 3 buffers).
- Device evaluation takes 88% of the analysis time, factor and solve 8%. One Newton iteration costs about 10 ms on the loaded machine.
- The CI run accepted 30190 time points over 2.44 us, about 83 per reference cycle. They are spread over the whole cycle rather than gathered in the down pulse. After each edge the step restarts near 20 ps and doubles, and 15% of the steps reach the 200 ps maximum. About a fifth of the attempted points are rejected, and each attempted point takes about five iterations.
- The operating point and the 35 ns before the loop closes cost about 2% of the run. Writing the waveforms (12 MB) costs nothing that shows.

| Change, 400 ns runs | Accepted points | Rejected points | Transient iterations | CPU | Outcome |
|---|---|---|---|---|---|
| none | 4868 | 1162 | 30537 | 326 s | |
| no ratio-bit bridges, no ties on unused nets | 4850 | 1176 | 30463 | 314 s | the operating point needed source stepping |
| maximum step 1 ns | 4450 | 1252 | 30942 | 335 s | |
| `abstol=1e-10 chgtol=1e-13` | 3062 | 227 | 27328 | 219 s | the whole run stopped at 0.97 us (timestep too small in the bandgap's npn) |
| `chgtol=1e-13` | 3069 | 230 | 27405 | 317 s | the whole run wandered and stopped at 2.32 us |

CPU seconds moved by a third with the load on the machine (load average 6 to 13), so the iteration count is the fair measure. Only the looser charge tolerance saved iterations (10%). Its whole run read 64-cycle windows of up to 183 ppm and stopped with a timestep too small in a PFD flip-flop, because 100 fC is more than the switching charge of a pump pulse. A larger maximum step trades accepted points for rejected ones.

Every change moved the phase less the modulator's own phase by 10 to 20 ps within the first 56 cycles. A drift of 10 ps across a 64-cycle window is 23 ppm. We ran the whole deck once more with the 1 ns maximum step and nothing else changed:

| Whole settling run, typical | Lock error | Static offset | Wrong corrections | Accepted, rejected points | CPU |
|---|---|---|---|---|---|
| 200 ps maximum step (CI run of a6903d0) | -9.29 ppm | -2.047 ns | 4 of 349 | 30190, not recorded | 1824 s |
| 1 ns maximum step | -20.40 ppm | -2.051 ns | 7 of 348 | 27986, 7971 | 1857 s |

The two trajectories differ by up to 21 ps. The 64-cycle windows that end in the last 112 cycles range from -28 to +20 ppm in the first run and from -34 to +34 ppm in the second. The settling figure therefore depends on the step control by more than its margin under the 10 ppm row, so no change of step control can keep it to a few tenths of a ppm. We kept the deck as it was.

## Ten-cycle transistor run

The CI run of 141beb6 accepted 27226 points over 105 ns, 80% of them at the 4 ps largest step. The first compared reference edge came at 26.1 ns and the run stopped at 104.5 ns, one reference cycle more than ten, because the stop allows two divider periods of 10 ns before closing.

The run now takes 5.5 ps as its largest step, 50 steps an oscillator cycle. The trapezoidal rule then shifts the tank frequency by about 0.13% instead of 0.07% of the curve that the oscillator deck measures at 4 ps, so the run starts about 2 MHz away from the frequency of its lock voltage, which the loop corrects within its first cycles. At typical (`signoff sim signoff/klavet.toml loop --corner typical`, schematic, load 6 to 8) the run took 949 CPU s with 0 count errors in 11 periods, 0 wrong corrections of 12 and 15.60 mW, against 0, 0 of 12 and 15.6 mW at 4 ps in the CI run of 141beb6.
