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
     - Lock detection is not built yet (pending ``case_reference_loss``).
   * - C3
     - Ratio bits that arrive late at one 2/3 cell make the divider count a mixed ratio,
       for example 8 for a change from 11 to 12, while the loop deck drives the ratio
       without routing delay.
     - serious
     - The window after the ``div_clk`` edge in which ``ratio[4:0]`` may change is part of
       the divider's description, and the routed outputs must be constrained to it.
     - The divider registers ``ratio[4:0]`` on its own retimed output, so the bits may change
       from a rising edge of ``out`` until about 0.3 ns before the next (design note of the
       divider). The flow's constraint and the loop run at the earliest and latest delays
       are not built yet (pending ``case_ratio_window``).
   * - C4
     - In standby the reference runs and ``div_clk`` stops, so the PFD latches UP, and at
       exit it can see an error of nearly a whole reference period.
     - serious
     - The PFD has a ``hold`` input that keeps both flip-flops in reset while the loop is
       open; it is released after the starting reference edge and before the first
       divider edge.
     - ``pfd`` bench (no output pulses under ``hold``); the ``loop`` bench closes the loop
       this way. The standby sequence that drives ``hold`` is not built yet (pending
       ``case_standby_pfd``).
