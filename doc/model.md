# Loop model

The loop model in `model/` is a SystemVerilog real-number model of the analog loop, closed around the unchanged logic (`klavet_logic`). It runs in Icarus (`iverilog -g2012`). Time is in nanoseconds with a resolution of 1 fs. `klavet/model.py` writes its parameters from the JSON parameter file of a corner, compiles and runs it, and computes the model's figures from what it prints and logs.

Every block is event driven. Between two events the pump current, the preset switch, the band and the oscillator enable are constant, and the state is carried across the interval in closed form. No event is spent on single oscillator cycles.

## Oscillator

The tuning curve of each band is the monotone piecewise-cubic Hermite curve (Fritsch and Carlson slopes) through the measured points. Beyond the first and last point it continues as a straight line with the end slope, and each evaluation out there is counted and printed with the reports. The frequency follows vtune through the gate network of the varactor taps, (1 + s/(2 pi `gate_zero_hz`)) / (1 + s/(2 pi `gate_pole_hz`)), which is a state of the filter (below). The curve is evaluated at the voltage after that network, which is vtune itself when `vco.gate_pole_hz` is absent. The phase in oscillator cycles is the integral of the frequency over time. Over each piece of at most 3.5 ns the curve is replaced by its tangent at the middle of the piece, and the voltage is integrated exactly from the filter's own solution. The frequency is zero while `osc_en` is low, so the phase holds.

The divider asks for the time at which the phase reaches its next edge count. That time is found by Newton's method on the phase. After a change of the pump current the edge is solved again only once it may be near, at the remaining cycles divided by 1.25 times the present frequency.

## Divider

The prescaler and the multi-modulus divider are one counter in oscillator cycles, and a period of ratio R lasts `prescale * R` cycles. Ratio bits written after output edge m are sampled at internal edge m + 1 and set the period that starts at edge m + `latency_edges` (2 for the transistor divider). `div_clk` rises `delay_s` after the internal edge and stays high for half the period. When `div_en` is low at an internal edge, that edge and all later ones are dropped, so `div_clk` stops after a whole cycle. When `div_en` and `osc_en` are both high again, counting restarts from the present phase, and the first edge follows a whole period later.

## Phase detector

`up` is set by a rising reference edge and `dn` by a rising `div_clk` edge. Once both are set they clear together after `reset_overlap_s`. `pfd_hold` clears both and blocks new edges, so an UP that is left set when the divider stops stays set until the hold or the next divider edge.

## Pump

With the pump enabled, the current into node A is the bleed of the trim code plus the following:

| State | Current |
|---|---|
| `up` alone | `slope_fraction * up_a` |
| `dn` alone | `-slope_fraction * down_a` |
| both (reset overlap) | `up_a - down_a` |

When the detector resets a pulse pair, a charge of `switching_charge_c * code / code_measured` lands on node A. The kick follows the detector's count of resets, so it does not depend on the order in which `up` and `dn` fall. Over one reference period with the divider ahead by `lead`, this gives the measured law Q = bleed T + up t_r - down (t_r + slope_fraction lead) + switching charge. The same slope is applied to the up side when the reference leads. With `pump_en` low, or with `+pump_open`, no current flows.

The pump follows node A's mean through its mean filter and replica loop, so part of its current moves with node A against that mean. The model carries this memory as a state x driven by node A, tau dx/dt = v_a - x, which adds g (v_a - x) to the pump's current while the pump is on (`pump.memory_conductance_s` is g and `pump.memory_time_s` is tau). An absent or zero entry leaves the memory out.

## Filter

The state is v(C1), node A, vtune, the pump's memory state and the gate state, with R1 and C1 in series from node A to ground, C2 at node A, and R3 into C3 plus the measured vtune load. The network has one integrating mode and four decaying ones, whose eigenvalues and eigenvectors are computed once from the parameter file for three cases: node A free with the pump on, node A held by the preset, and node A free with the pump off. Over an interval of constant current each mode is advanced exactly, the integrating mode as a ramp and the others as exponentials towards their forced values. While the preset holds node A, C1, vtune and the two states settle towards it.

An absent memory or gate keeps its state with a fast stand-in rate, and its mode then has no weight on node A, vtune or the oscillator's voltage, so those terms are skipped. The parameter file is refused if the network has complex or growing modes, or two modes so close that their eigenvectors cannot be inverted.

## Preset and comparator

The preset holds node A at `taps_v[tap]` while `preset_en` is high. `+rail_high` and `+rail_low` hold node A at 1.2 V and 0 V instead, which makes a railed loop. The comparator output is vtune above `taps_v[tap] + comparator_offset_v`, evaluated at every event, at every reference edge and when the tap changes.

## Assertions

Each check is counted and printed at the end of the run, and a failure of any of them is an error in `klavet/model.py`.

| Check | When |
|---|---|
| node A within 0.3 to 0.9 V | every event while `locked` is high |
| ratio within 8 to 16 | every ratio that the divider samples |
| trim unchanged | every event while `pump_en` is high |

## Figures

| Key | Run |
|---|---|
| `bandwidth_min_mhz`, `bandwidth_max_mhz`, `phase_margin_deg` | every target from 3.52 to 3.68 GHz in 10 MHz steps, spread off at the target and spread on at its floor, after the logic's band search and trim |
| `node_a_min_v`, `node_a_max_v` | the same runs, over 512 reference cycles in lock with spread off, and with spread on from lock (the top of the triangle) to 400 cycles past its floor |
| `spread_depth_pct`, `peak_reduction_db` | ratio 12 with the codes of its own cases, two whole triangles in lock, spread on against spread off |
| `relock_us` | the same runs, standby entered 100 cycles after a vertex, the worse of spread off and on |
| `bandwidth_cold_to_hot_mhz`, `bandwidth_hot_to_cold_mhz` | ratio 12 at the spread floor, calibrated on one set of curves and run on the other |

The bandwidth is the crossover of `Icp/(2 pi) Z(s) H(s) Kvco/s / N` with the full network (`klavet/loop.py`), where Z includes the pump's memory as the admittance g s tau / (1 + s tau) at node A and H is the gate network. Icp is `down_a` of the trimmed code times `slope_fraction`, Kvco is the local slope of the band's curve where it gives the lock frequency, and N is the total ratio there. The phase margin includes half a reference period of delay. With spread off, the mean vtune of the run must lie within 10 mV of that lock point, to catch a model that locks elsewhere.

Each case gets its band from one place, the logic's band search, which runs for every case first with the trim overridden and the logic disabled and enabled again between cases. The Kvco measurement depends only on the band, so it runs once for each band found, with that band loaded through the override of the CAL register, and the logic sets the trim from its own counts. The other cases of that band load their band and that trim. No second search runs, so a case whose target lies between two bands keeps the band of its search. With a band overlap near 75%, either neighbour holds the target, and a test moves the curves by 0.5 MHz either way at the case nearest a tie and checks its rows in both bands.

Relock uses the 64-cycle least-squares slope of the PFD phase error less the phase that the ratio sequence itself puts there, against the commanded ratio of the logic's modulator. The period that starts at divider edge k realises the command logged `latency_edges + 2` edges earlier. Relock is the time from standby exit until that error stays under 10 ppm for 6 us. A vertex of the triangle inside the record is an error.

The output peak is the largest share of the output power in any 100 kHz, from the oscillator phase at each reference edge divided by 4, over two whole triangles made periodic by removing the straight line through their ends.

## Phase step

`phase_step` in `klavet/model.py` runs the loop without the sequencer (`model/model_phase_step.sv`), with the modulator alone from the RTL. It repeats the phase step of the transistor settling run, and the `loop` bench compares the two.

The run takes its codes, its spread start and a start state from the caller. The start state is node A alone, with C1 and vtune at the same voltage, or the three filter voltages (C1, node A, vtune). Until the pump is enabled the filter is held at the start vtune, so the oscillator runs at a constant frequency and the compared edge falls exactly at the requested phase error. The three voltages are loaded whole when the pump is enabled, 0.1 ns before the compared edge, because an unbalanced network would otherwise relax before the step begins. The memory state starts at node A and the gate state at vtune. The divider may run some edges before the compared one with the detector held (`lead_edges`), so that the modulator has the same history as in the transistor run.

The parameters are either the model bench's whole set or a one-band set. A one-band set holds the tuning points of the band in use (3 to 16 of them) and the pump currents of the trim code, with the charge law, the filter parts and the divider, and the memory and gate entries where it has them. It needs no preset, because the step never enables it, and no other band or code is written.

The modulator's own phase is taken off each trajectory before they are compared. The period that starts at divider edge k has the ratio logged with that edge, which must be the programmed integer for the first `latency_edges` periods and the MASH output after them. It is wanted at the command of `latency_edges + 2` edges before, and at the first command until then, because the loop starts locked to it. The own phase at an edge is the sum, over the periods since the compared edge, of the realised less the wanted ratio times the prescaler period.

| Key of the `loop` bench | Meaning |
|---|---|
| `step_error_pct` | rms difference of the two trajectories over the settling run, each less its own phase and less `static_offset_ns`, over the rms of the transistor one |
| `model_static_offset_ns` | mean of the model trajectory less its own phase over the last 64 cycles |
| `transistor_static_less_modulator_ns` | the same for the settling run |
| `slope_fraction`, `switching_charge_fc`, `reset_overlap_ps` | charge law of the pump at the trim code, from `benches/model/charge.sp` at the lock voltage of the last 64 cycles and the measured vtune load, its lead stepped through the modulator's own phase of those cycles during lock |
| `zero_charge_lead_ns`, `charge_law_node_a_v` | zero-charge lead of that law and the node A voltage it was measured at |
| `cpu_charge_s`, `cpu_filter_s`, `cpu_model_step_s` | CPU time of the charge run, the filter run and the model step |

The model's parameters for the step are all measured by the `loop` bench at its corner: the band's three tap frequencies, the pump currents at the trim code, the charge law, the filter parts and the vtune load. The settling run's oscillator is linear between its taps, so two extra knots 5 mV either side of the middle tap keep the model's curve on the same straight segments. The trajectories are written to `model_phase.csv` and the parameter set to `model_step_parameters.json`.
