Design review
=============

The plan was reviewed before design work by reviewers who had only the specification
and the plan, and each finding was recomputed before the plan was fixed. A second set
of cases was found later by reading the plan. This table keeps every finding with the
case that fails, its severity, the fix, and the test or run that covers it. Where the
covering part is not built yet, the finding says so and its item stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A band centred on its target at 0.60 V with 60 to 70 MHz/V of gain cannot hold the
       0.5% spread: the spread floor needs vtune near 0.1 to 0.2 V.
     - serious
     - Band search aims at the spread centre, and the oscillator gain is raised to 130 to
       310 MHz/V so that a band holds the band spacing, the spread and two counts.
     - The loop bench measures the chosen band's gain at every corner (``kvco_mhz_per_v``).
       The rows ``tune_window_low`` and ``tune_window_high`` need the model, which is not
       built yet (pending).
   * - R2
     - A 256-cycle lock window cannot see a 0.34% error, and a railed loop slips
       without raising ``lost_lock``.
     - serious
     - A never-cleared count of reference minus divider cycles, where a change of two is a
       slip, and a vtune window check through the preset comparator.
     - Lock detection is logic that is not built yet (pending). The preset comparator is
       built and its offset is measured by the ``vtune_preset`` bench.
   * - R3
     - Standby that resets the ``div_clk`` domain restarts the spread late, so relock with
       spread on takes about 7.6 us.
     - serious
     - Standby gates ``div_clk`` on a whole cycle and keeps the modulator state; a 4-bit
       comparator search stores the tap nearest vtune for the exit.
     - ``relock_time`` needs the model and the standby logic, which are not built yet
       (pending). The divider's synchronous output gate is in ``mmd_extend``.
   * - R4
     - An endpoint difference over 40 cycles has a floor of 5.4 ppm rms from the loop-
       filtered MASH sequence.
     - serious
     - Least-squares slope over the last 64 cycles of the PFD time difference less the
       modulator's own phase, with the spread profile started mid-ramp.
     - ``tests/test_lock_estimator.py`` drives the estimator with a synthetic MASH-driven
       loop of known error; the ``loop`` bench uses it for ``lock_error_ppm``.
   * - R5
     - At 1.14 V and 0.9 V out the pump's up side has 0.24 V for a source, a cascode and a
       switch at 125 C.
     - serious
     - Cascodes kept, switches at the sources, and a replica amplifier that sets the up
       gate so that the currents match at the present output voltage.
     - ``pump_mismatch`` (``pump`` bench, 16 samples, every corner). The crossing runs are
       not done yet (pending).
   * - R6
     - A directly cross-coupled npn pair at 5 mA forward-biases its base-collector
       junctions by 0.7 to 1.4 V.
     - serious
     - AC-coupled bases biased below ``vdd_osc``, tail of 3 to 4 mA.
     - The ``vco`` bench prints ``vbc_forward_max_v`` and ``vce_peak_v``, held by the
       project's rows ``vco_vbc_forward`` and ``vco_vce_peak`` at every corner.
   * - R7
     - The first filter's poles and 0.2 to 0.5 pF of vtune load left 41 to 45 degrees of
       margin at the bandwidth's upper edge.
     - serious
     - C2 1.5 pF, R3 6 kOhm, C3 0.5 pF.
     - ``loop_filter`` bench (phase boost and third pole); ``phase_margin`` needs the model
       (pending).
   * - R8
     - 350 uA for 1.1 ns into 2 pF moves node A by 0.13 V each cycle in fractional mode.
     - serious
     - Higher gain lowers the pump current to 66 to 154 uA; the tuning window is stated
       with the ripple included.
     - ``tune_window_low`` and ``tune_window_high`` (model, pending).
   * - R9
     - The transistor loop was estimated at 20 to 80 CPU minutes a corner and the CI time
       did not close.
     - serious
     - The ``loop`` bench measures only what its run needs, the typical run is timed, and
       the two-run replacement is used where a corner exceeds 30 minutes.
     - The ``loop`` bench prints the CPU seconds of each of its runs.
   * - R10
     - Trim codes 27 to 58 sat near the DAC's top.
     - minor
     - 2.8 uA unit, codes 24 to 55.
     - ``bandwidth_low`` and ``bandwidth_high`` (model, pending); the ``loop`` bench prints
       the chosen ``trim_code``.
   * - R11
     - The bandwidth budget missed the preset step ratio and counts off by two.
     - minor
     - Budget corrected to 16.7%.
     - Bandwidth rows (model, pending).
   * - R12
     - An ideal triangle reduces the peak by only 13.4 to 14.3 dB.
     - minor
     - Spread depth held at the top of its tolerance (step 419, 2400 cycles, 0.4995%).
     - ``tests/test_modulator.py`` checks the depth; ``peak_reduction`` needs the model
       (pending).
   * - R13
     - ``div_clk`` is 4.3 ns at ratio 8 and 3.68 GHz, shorter than the reference period.
     - minor
     - The ``div_clk`` domain is timed at 4.3 ns.
     - ``slack_slow`` and ``slack_fast`` (flow, pending).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At the slow corner in the lowest band the usable window is 24.7 MHz each side of
       the 0.60 V centre, and the band spacing, the spread and a count take 18.8 MHz, so a
       calibrated band tolerates about 6 MHz (30 C) of drift in one direction, not 60 C.
     - serious
     - Open. A calibration at one temperature extreme must hold the window at the other;
       one way is a varactor slice with a temperature-dependent bias.
     - Needs the model and the oscillator's drift; not built yet (pending
       ``case_calibration_drift``).
   * - C2
     - When the reference stops, every block that could clear ``locked`` is clocked by
       ``ref_clk``, so ``locked`` stays high and no interrupt is raised.
     - serious
     - A reference watchdog in the ``div_clk`` domain that clears ``locked`` and raises
       ``irq`` after a few divider cycles without a reference edge.
     - ``logic`` bench, reference-loss case (``locked`` falls, ``irq`` rises), and the
       planted fault ``logic_watchdog_width``.
   * - C3
     - Ratio bits that arrive late at one 2/3 cell make the divider count a mixed ratio,
       for example 8 for a change from 11 to 12, while the loop deck drives the ratio
       without routing delay.
     - serious
     - The window after the ``div_clk`` edge in which ``ratio[4:0]`` may change is part of
       the divider's description, and the routed outputs must be constrained to it.
     - The divider states the window: bits written after edge m set the period that starts
       at edge m+2, and they may change from 0.1 to 3.9 ns after the rising edge at slow
       (``mmd_extend`` bench). The RTL states it at its ratio register. The flow's
       constraint and the loop run at the earliest and latest delays are not built yet
       (pending ``case_ratio_window``).
   * - C4
     - In standby the reference runs and ``div_clk`` stops, so the PFD latches UP, and at
       exit it can see an error of nearly a whole reference period.
     - serious
     - The PFD has a ``hold`` input that keeps both flip-flops in reset while the loop is
       open; it is released after the starting reference edge and before the first
       divider edge.
     - ``pfd`` bench (no output pulses under ``hold``); ``logic`` bench, standby case
       (PFD held through standby, released on the starting reference edge, no stale
       state).

Findings of the review of the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The steering pairs put 12 to 22 fC into each pulse and a pulse shorter than the
       0.6 ns handover gets two thirds of its slope, so with the MASH the loop wanders by
       tens of ppm.
     - serious
     - A sourced bleed of a quarter of Icp, scaled with the code, so the loop locks with the
       divider about 2 ns early and only long down pulses vary. Local capacitors hold the
       cascode gates. Done for the first loop. The settling run integrates with Gear, since
       trapezoidal steps across the pump's edges left about 2 fC of error in each cycle's
       charge.
     - ``pump_transient`` sweeps the lead from -1.5 to +3 ns in 0.25 ns steps after 40
       cycles and fits the locked leads (0.5 to 2.75 ns); row ``pump_affine`` (2%) at every
       corner. ``lock_typical`` and ``lock`` in the ``loop`` bench.
   * - R15
     - ``ib``, ``pbias`` and the replica node follow the pump's activity, so the up and down
       currents move by several percent over 20 cycles.
     - serious
     - Decoupled ``ib`` at the slices, and a replica loop that compares against a low-pass
       copy of ``out`` with its second pole set by a resistor load. The code bits alone
       select slices and ``en`` only steers. Done for the first loop. The replica's 6 pF
       compensation capacitor now returns to ``vbuf`` and its resistor is 33 kOhm, because
       returned to vss it drew charge through the replica whenever node A's mean moved, and
       the bleed carried that error for about 100 cycles after closing.
     - ``pump_bias`` prints the replica loop's gain and phase margin, held at 45 deg by row
       ``pump_replica_margin`` at every corner; ``pump_transient`` measures after its first
       40 cycles; the ``loop`` bench's settling run and ``model_agreement``.
   * - R16
     - The bench trimmed to an absolute current with the nominal filter and without the
       pump's charge slope, so the crossover came out near 1.1 MHz.
     - serious
     - The ``loop`` bench and the logic trim with ``round(K / (count_high - count_low))`` and
       the same K (21755); the bench prints the crossover that the trim gives.
     - ``tests/test_loop.py`` (trim with the resistors 10% high); ``bandwidth_low`` and
       ``bandwidth_high`` from the model after the logic's own band search and trim.
   * - R17
     - At slow the dividers divide wrongly at the oscillator's own swing of 0.34 V a side.
     - serious
     - ``div2`` resized (clock pair, coupling, hold pair). Its bench and that of
       ``cml_to_cmos`` are driven at 0.14 V a side, below the least swing that the ``vco``
       bench measures, into their real loads.
     - Rows ``div2_count_errors``, ``cml_to_cmos_count_errors``, ``cml_to_cmos_duty`` and
       ``vco_prescaler_count`` at every corner; ``divider_count`` in the ``loop`` bench.
   * - R18
     - At fast the varactor gain falls to 57 to 149 MHz/V below 0.6 V.
     - serious
     - Four varactor groups whose gate biases come from a ladder carrying a copy of the bias
       block's V/R current above an lv NMOS replica, stepped by 0.25 V.
     - Rows ``vco_kvco_local_min`` and ``vco_kvco_local_max`` (130 to 310 MHz/V in every
       0.15 V step, bands 0, 15 and 31) at every corner.
   * - R19
     - The oscillator's gain falls by a third from -40 to 125 C after trim.
     - serious
     - The replica-referenced ladder of R18. The band 15 secant now moves from 208.6 to
       193.7 MHz/V over -40 to 125 C (ratio 0.93, was 0.65).
     - ``vco_temperature`` bench (printed, no row). The model's cold and hot case is built
       but has not run on measured curves (pending ``model_bench_time``).
   * - R20
     - The varactor slices' isolated p-well diode is missing from the netlist.
     - serious
     - The kit's ``isolbox`` per slice, its p-well on vtune.
     - ``vco`` bench: vtune capacitance and leakage (slow 816, 678 and 569 fF, 1.1 nA).
   * - R21
     - The loop's MASH never gives two 4-cell periods close together, and the listed divider
       miscount cannot occur below a mean of 12.33.
     - serious
     - The supported sequences are stated and tested. ``mmd_extend`` runs 9 16 9 and
       8 16 8 period by period. The 16 12 24 case is the single-gap miscount, listed.
     - ``tests/test_ratio_sequences.py``; row ``mmd_extend_count_errors`` at every corner;
       pending ``mmd_short_period``.
   * - R22
     - The settling run's divider had a latency of one edge against two in the transistor
       divider, a fixed vtune load and the nominal trim.
     - serious
     - The behavioural divider has the transistor latency, the vtune load is measured at the
       corner's lock voltage, and the trim is the logic's.
     - ``tests/test_settle_divider.py`` holds the behavioural divider to a recorded
       transistor count; the ``loop`` bench prints ``vtune_load_pf``.
   * - R23
     - Figures did not all name their run, the lock voltage was interpolated with a silent
       clamp, and the edge pairing and ratio read-back had no tests.
     - serious
     - Figures name their run in the README; the lock voltage refuses to extrapolate, the
       tuning curve must rise and the settling run must keep vtune on the measured span.
     - ``tests/test_loop_bench.py`` (synthetic waveforms with a known frequency error and
       latency, ratio bits that differ, the pump table, the load log, the clamp).
   * - R24
     - The up side has about 35 mV across its cascode at slow with node A at 0.9 V.
     - serious
     - The replica amplifier's input pair and loads were widened, because at 0.9 V on 1.14 V
       they sat in triode and left the replica 14.6 mV from ``out``.
     - Row ``pump_affine_top`` (``pump_transient`` at slow with node A at 0.85 and 0.9 V);
       ``pump_mismatch`` with 16 samples at every corner.
   * - R25
     - A 64-cycle window near a triangle vertex reads 10 to 50 ppm with an ideal loop.
     - serious
     - The loop runs start mid-ramp, so no vertex falls in them; the model's relock window
       refuses a vertex.
     - ``tests/test_lock_estimator.py`` (an ideal loop across a vertex reads 8.8 to 49.3
       ppm); ``relock_time``.
   * - R26
     - The PFD reset pulse has 16 ps of margin and no mismatch run.
     - minor
     - No change to the PFD. The pulse runs 367 to 389 ps at slow and 208 to 222 ps at fast
       over 16 samples.
     - Row ``pfd_reset_pulse`` (``pfd_reset`` bench, 16 samples at slow and fast).
   * - R27
     - Reasons and wire loads are missing in places.
     - minor
     - Reasons on every sized device of ``vtune_preset``, ``vco``, ``vco_bank`` and
       ``level_shifter``, and wire estimates in the last three.
     - Reading the cells.
   * - R28
     - CI took 37 minutes and setup did not check for ``read_slang``.
     - minor
     - ``scripts/setup.sh`` checks that Yosys reads ``read_slang``; the CI time is recorded
       in the README.
     - ``make setup``.
   * - R29
     - The ``loop_filter`` bench called the R3 corner the third pole.
     - minor
     - The figure is now ``r3_corner_mhz``.
     - ``loop_filter`` bench.
   * - R30
     - A bleed at 0.15 of Icp lets the wander return.
     - serious
     - The bleed is a quarter of Icp at every code.
     - Row ``pump_bleed`` (0.22 least, codes 24 to 55, ``out`` at 0.3 and 0.9 V, 16
       samples at every corner).
   * - R31
     - A single varactor transition cannot hold the local gain within 6% of the secant.
     - serious
     - The four varactor groups of R18.
     - Row ``vco_kvco_linearity`` (6% from the 0.45 to 0.75 V secant over 0.41 to 0.79 V)
       at every corner; the model's bandwidth rows take the local gain at the lock point.
   * - R32
     - Relock keeps little margin with the bleed.
     - minor
     - The PFD is held through standby by ``pfd_hold`` and released with the divider on the
       starting reference edge. The standby search parks on the tap nearest vtune (R48),
       so the start error is at most half a tap and the ripple that the comparator samples.
     - ``logic`` bench (standby case); ``relock_time`` (model).
   * - R33
     - The bleed raises the pump's noise about sixfold.
     - minor
     - The jitter estimate must use the real duty cycle.
     - Pending (``jitter``).

Findings of the review of the calibrated loop
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The varactor taps drain only through the shared ladder, so group 3's gate-source
       voltage follows vtune by 0.924 at 1.58 MHz (band 16, typical). The trim measures the
       DC gain and the loop crosses over where the gain is 5 to 10% lower.
     - serious
     - Each tap has its own follower (R44). The gate feeds are 20, 14, 12 and 10 kOhm for
       groups 1 to 4, because the 20 kOhm feed alone lags 1.16 to 1.30 deg at 1.5 MHz with
       ideal taps. The remaining gate pole and zero are measured at the corner and carried
       by the model's oscillator and in front of the settling run's behavioural oscillator.
     - Rows ``vco_tuning_gain`` (2%) and ``vco_tuning_phase`` (1 deg), every group of bands
       0, 15 and 31 at every corner; ``tests/test_tuning_path.py``;
       ``test_gate_network_step_response``; ``relock_time`` rerun.
   * - R35
     - The pump's bias network has poles at the crossover: the replica's compensation on
       ``vbuf`` and the mean filter on node A give the pump a memory that the fitted charge
       slope shows as 0.85 rising by 0.2 over about 30 cycles.
     - serious
     - The compensation returns to ``out_mean``, the mean filter takes its input from
       ``vbuf``, the bleed has a bias of its own and the amplifier tails a diode of their
       own. The model's pump carries a memory state driven by node A.
     - Row ``pump_mean_path`` (0.2 fC a cycle per 100 mV) and ``loop_pump_slow_state``
       (2% of the fast slope) at every corner;
       ``test_memory_current_after_a_step_of_node_a_carries_the_known_charge``. The mean
       path reads 0.023 to 0.025 fC, but the slow state still reads 4.04, 2.83 and 4.90% at
       typical, slow and fast (CI run of 2ca9f6a); it follows the pump's pulses, not node
       A, and is open.
   * - R36
     - The model's static offset missed the transistors' by 11 to 19 ps, because its charge
       law came from a trapezoidal deck with node A held and two cycles a lead.
     - serious
     - The charge law is measured with Gear, node A free on the filter, after more than
       100 cycles at the lock lead, and the switching charge is taken from the zero-charge
       lead found there, at the lock voltage of the last 64 cycles and with the lead
       stepped through the modulator's own phase. The settling run takes a 50 ps largest
       step. ``step_error_pct`` is printed with its offset and response parts.
     - Row ``loop_static_offset`` (3 ps) at every corner;
       ``test_step_error_parts_split_a_static_miss_from_the_response``. The row reads 1.37,
       7.76 and 0.25 ps at typical, slow and fast (CI run of 2ca9f6a) and is open at slow,
       where the settling run's own offset moves by 6 to 7 ps with its largest step.
   * - R37
     - The typical settling run started from ngspice's transient fallback.
     - serious
     - The settling run solves with KLU and reaches a converged operating point at every
       corner. Every loop and model deck whose log shows the fallback is refused.
     - ``test_a_run_from_the_transient_fallback_fails``; the ``loop`` and ``model``
       benches at every corner.
   * - R38
     - The sign-off took 107 of CI's 120 minutes.
     - serious
     - Every bench has a CPU budget. The loop rows come first in the limits file, the
       settling run holds the static blocks at their operating point (adopted on six
       full-length typical runs), the transistor run takes 50 steps an oscillator cycle,
       and the pump fault is aimed at ``pump_systematic``, which reads one run a corner.
     - The CI wall time and each bench's CPU seconds by corner in the README.
   * - R39
     - The model's switching kick depended on the simulator's process order.
     - serious
     - The kick fires on the detector's reset event.
     - ``test_pump_charge_per_cycle_at_a_fixed_lead_is_the_charge_law``;
       ``test_switching_kick_follows_the_reset_in_either_order``.
   * - R40
     - The model bench's two calibrations picked neighbouring bands at slow.
     - minor
     - One calibration path: the logic's search alone gives each case its band.
     - ``test_a_case_near_a_band_tie_holds_its_rows_in_either_band`` (curves moved by
       0.5 MHz either way).
   * - R41
     - The pump's switch-drive, code and bias lines had no wire estimates.
     - minor
     - Estimates on every drive, code, bleed and bias line, with their lengths. The PFD
       benches are loaded by the pump's input mux.
     - ``pfd_reset_pulse`` (16 samples at slow and fast), ``pump_affine`` and
       ``pump_affine_top`` rerun.
       The drawn pump's extraction gives 207 to 266 fF on the switch-drive lines, 411 to
       1697 fF on the bias lines and 600 fF at node A (charge pump layout note). The
       estimates are gone: every bench that holds the pump simulates the extraction.
   * - R42
     - Stale loads and texts: 0.3 pF of vtune load in the filter bench and the loop
       arithmetic, K worked out on it, a third pole read from C3 alone, the divider rows'
       swing.
     - minor
     - The measured load (0.71 pF) in the ``loop_filter`` bench and ``klavet/loop.py``; K
       recomputed from the measured load and charge slope; the filter comment names the R3
       corner; the divider rows give the 0.14 V a side that their benches drive.
     - ``tests/test_loop.py`` (K from the loop arithmetic); ``bandwidth_low`` and
       ``bandwidth_high``.
   * - R43
     - The pending list's section of parts not built held built parts.
     - minor
     - Only parts not built stay there; shortfalls are open items in plain words and
       run-time aims are in the README.
     - Reading ``signoff/pending``.
   * - R44
     - A ladder at ten times the current does not flatten the tuning path.
     - serious
     - A follower on each tap (about 1 kOhm at 1.5 MHz, against 14 to 28 kOhm before).
     - As R34.
   * - R45
     - The slow state came from where the replica load returned, and ``pump_transient``
       cannot see it because it holds node A.
     - serious
     - As R35.
     - As R35.
   * - R46
     - The run-time table did not add up and left runs out.
     - serious
     - The plan's table holds every run; each bench's CPU seconds are printed.
     - ``make test`` prints the CPU seconds of each bench by corner
       (``scripts/bench_cpu.py``); the README records them.
   * - R47
     - The loop's chain set the wall time, and the levers' acceptance was tighter than
       the simulator's own scatter.
     - serious
     - The charge-law run starts beside the two long runs, six sign-off workers keep the
       simulators near the cores, and a lever is adopted when it moves the figures by less
       than two baseline runs differ.
     - The CI wall time in the README; the six runs in the loop bench's run-time note.
   * - R48
     - Both half-tap fixes for the standby search broke the window check.
     - serious
     - A switched offset of half a step in the comparator's reference, on only during the
       search, which now parks on the nearest tap.
     - Rows ``preset_comparator_offset`` and ``preset_search_offset`` at every corner;
       ``tests/test_model_window.py`` (0.91 V raises ``irq``, 0.89 V does not); the logic
       bench's ``search_nearest`` case; ``relock_time`` rerun at every corner (2.42, 2.86 and
       2.10 us, model on the schematic blocks, CI run of 2ca9f6a). The relock runs with the start error held 54 mV above vtune read 2.620, 3.093
       and 2.200 us with spread on (model, the standby-tap note), so the slow corner is open at that bound (pending
       ``relock_start_error``).
   * - R49
     - The drawn pump puts 0.76 pF of its own at node A (0.23 pF on the schematic), which
       the charge law, ``pump_transient`` and the settling run's probe at the pump's port
       did not count, and the loop's offset moved by -0.1 to +0.3 ns against the DC
       estimate, which set the settling run's step.
     - serious
     - The pump's output capacitance read from its admittance and counted with node A's
       change in every charge; the model's C2 takes it; C2 drawn 0.9 pF; the settling run
       starts 0.5 ns late against the charge law's zero-charge lead.
     - The loop and model benches at every corner on the extraction; ``pump_affine`` at
       fast (2.16%) stands in ``signoff/pending`` (charge pump layout note).
