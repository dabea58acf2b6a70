charge pump transient: charge per reference cycle against the divider lead at code 33

.param per = {1/150e6}
.param node_a = 0.6
.options method=trap klu

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias

* CLOCKS AND ENABLE
* Kit buffers driven through 1 kOhm with 100 ps edges. The divider edges and the enable come
* from PWLs that the control block writes from the schedule, scaled to vdd here. The divider
* output is high for one prescaler period (0.55 ns), as the divider's own output is.
vref ref_src 0 pulse(0 {vdd} 8n 100p 100p {per/2-100p} {per})
rref ref_src ref_in 1k
xref_buffer ref ref_in vdd 0 sg13g2_buf_1
vdiv div_level 0 pwl(0 0 1 0)
ediv div_src 0 div_level 0 {vdd}
rdiv div_src div_in 1k
xdiv_buffer div div_in vdd 0 sg13g2_buf_1
vhold hold_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rhold hold_src hold_in 1k
xhold_buffer hold hold_in vdd 0 sg13g2_buf_1
ven en_level 0 pwl(0 0 1 0)
een en_src 0 en_level 0 {vdd}
ren en_src en_in 1k
xen_buffer en en_in vdd 0 sg13g2_buf_1

* PFD AND PUMP AT CODE 33
xpfd vdd 0 ref div hold up upb dn dnb pfd
xtie_high code_high vdd 0 sg13g2_tiehi
xtie_low code_low vdd 0 sg13g2_tielo
xpump vdd 0 up upb dn dnb code_high code_low code_low code_low code_low code_high en ib_cp out charge_pump

* FILTER
* The ammeter carries the pump current into node a. The filter stays on the output so that
* node a ripples as in the loop.
vsense out a 0
xfilter a vtune 0 loop_filter
* Bench only. A current into node a that is zero in the transient and 1 A in the AC analysis
* that reads the pump's output capacitance (OUTPUT CAPACITANCE below).
iprobe 0 a dc 0 ac 0
cvaractor vtune 0 0.44p
.ic v(a)={node_a} v(xfilter.nz)={node_a} v(vtune)={node_a}

* MEAN CURRENT FIXTURE
* Bench only. Away from lock the pump delivers up to 44 uA on average, which would move node a
* by R1 times that and charge C1 within a few leads. The source takes out the ideal mean
* current of each lead (bleed 0.25 of 92.4 uA, less 92.4 uA times the lead over the period).
* The switching charge leaves up to 10 uA more at the corners, so a 2 kOhm anchor to node_a
* through 100 uH takes the rest and sets the mean level of node a. At 150 MHz the anchor is
* 94 kOhm, so node a ripples as without it. Both sit beyond the ammeter.
ifixture 0 a pwl(0 0 1 0)
vanchor anchor 0 {node_a}
lanchor anchor anchor_mid 100u
ranchor anchor_mid a 2k

.control
* OUTPUT CAPACITANCE
* The ammeter sits at the pump's port, so the charge that a cycle leaves on the pump's own
* output capacitance (its devices' drains and node A's wiring inside the cell) does not pass
* it, and reaches the filter in later cycles as node a relaxes. Each window of the lead sweep
* adds that capacitance times node a's change over the window to its charge; the enable test
* reads the ammeter alone. The capacitance is read first, with the pump enabled and idle
* (reference and divider low, hold high) at node a's level, from the admittance that node a
* sees through the ammeter from 0.5 to 5 MHz, as the least-squares C of its imaginary part
* -w C.
let en_on = vector(4)
let en_on[2] = 1
let en_on[3] = 1
alter @ven[pwl] = en_on
alter @iprobe[acmag] = 1
ac lin 10 0.5meg 5meg
let omega = 2 * pi * real(frequency)
let pump_side = imag(i(vsense) / v(a))
let pump_output_pf = -1e12 * mean(omega * pump_side) / mean(omega * omega)
alter @iprobe[acmag] = 0
echo "pump_output_pf = $&pump_output_pf"
* the schedule's vectors belong in the constants' plot, which every later analysis sees
set output_pf = "$&pump_output_pf"
setplot const
let pump_output_pf = $output_pf

* SCHEDULE
* The lead is the reference edge time less the divider edge time, so a positive lead has the
* divider early, as in lock. The PFD runs at a lead of 2 ns, near the zero-charge lead, for
* two cycles with en low and 38 with en high, the enable test. The lead sweep follows, every
* lead for two cycles with the second measured, so no sweep cycle is measured before the
* bias lines have had 40 cycles. Each window starts 3.5 ns before a reference edge, ahead of
* the earliest divider edge, and en rises at the start of a window.
let period = 1 / 150e6
let first_edge = 8n
let disabled_cycles = 2
let enable_lead = 2n
let settle_cycles = 40
let cycles_per_lead = 2
let lead_count = 19
let icp_ideal = 33 * 2.8u
let bleed_ideal = 0.25 * icp_ideal
let lead = -1.5n + 0.25n * vector(lead_count)
let cycles = settle_cycles + lead_count * cycles_per_lead
let enable_time = first_edge + disabled_cycles * period - 3.5n
let en_points = vector(6)
let en_points[0] = 0
let en_points[1] = 0
let en_points[2] = enable_time
let en_points[3] = 0
let en_points[4] = enable_time + 100p
let en_points[5] = 1
alter @ven[pwl] = en_points

* DIVIDER EDGES AND FIXTURE STEPS
* The fixture stays at zero while en is low, since the pump then delivers nothing.
let div_points = 0 * vector(2 + 8 * cycles)
let fixture_points = 0 * vector(6 + 4 * lead_count)
let fixture_points[2] = enable_time
let fixture_points[4] = enable_time + 100p
let fixture_points[5] = icp_ideal * enable_lead / period - bleed_ideal
let div_index = 2
let fixture_index = 6
let cycle = 0
while cycle < cycles
  let this_lead = enable_lead
  let step = 0
  if cycle >= settle_cycles
    let step = floor((cycle - settle_cycles) / cycles_per_lead)
    let this_lead = lead[step]
  end
  let edge = first_edge + cycle * period - this_lead
  let div_points[div_index] = edge
  let div_points[div_index + 2] = edge + 100p
  let div_points[div_index + 3] = 1
  let div_points[div_index + 4] = edge + 550p
  let div_points[div_index + 5] = 1
  let div_points[div_index + 6] = edge + 650p
  let div_index = div_index + 8
  if (cycle >= settle_cycles) & (cycle - settle_cycles - step * cycles_per_lead = 0)
    let window = first_edge + cycle * period - 3.5n
    let fixture_points[fixture_index] = window
    let fixture_points[fixture_index + 1] = fixture_points[fixture_index - 1]
    let fixture_points[fixture_index + 2] = window + 100p
    let fixture_points[fixture_index + 3] = icp_ideal * this_lead / period - bleed_ideal
    let fixture_index = fixture_index + 4
  end
  let cycle = cycle + 1
end
alter @vdiv[pwl] = div_points
alter @ifixture[pwl] = fixture_points

* RUN
let stop = first_edge + cycles * period - 3.5n
set stop = "$&stop"
tran 20p $stop

* ENABLE
* Every cycle after en rises against the mean of cycles 31 to 38, when the bias lines have
* long settled. The settle figure is the last of cycles 1 to 20 that departs by 2 fC or more
* (0 if none does), so 20 means not settled within the test.
let enable_count = settle_cycles - disabled_cycles
let enable_fc = vector(enable_count + 1)
let window_start = enable_time - period
let window_stop = enable_time
set window_start = "$&window_start"
set window_stop = "$&window_stop"
meas tran window_charge integ i(vsense) from=$window_start to=$window_stop
let disabled_charge_fc = 1e15 * window_charge
let index = 1
while index <= enable_count
  let window_start = enable_time + (index - 1) * period
  let window_stop = window_start + period
  set window_start = "$&window_start"
  set window_stop = "$&window_stop"
  meas tran window_charge integ i(vsense) from=$window_start to=$window_stop
  let enable_fc[index] = 1e15 * window_charge
  let index = index + 1
end
let enable_steady_fc = mean(enable_fc[31, enable_count])
let enable_error_fc = 0
let enable_settle_cycles = 0
let index = 1
while index <= 20
  let departure = enable_fc[index] - enable_steady_fc
  set index = "$&index"
  echo "enable cycle $index: $&departure fC"
  if abs(departure) > enable_error_fc
    let enable_error_fc = abs(departure)
  end
  if abs(departure) >= 2
    let enable_settle_cycles = index
  end
  let index = index + 1
end

* CHARGE PER CYCLE
let charge_fc = 0 * vector(lead_count)
let node_a_min_v = 10
let node_a_max_v = -10
let step = 0
while step < lead_count
  let window_start = first_edge + (settle_cycles + (step + 1) * cycles_per_lead - 1) * period - 3.5n
  let window_stop = window_start + period
  set window_start = "$&window_start"
  set window_stop = "$&window_stop"
  meas tran window_charge integ i(vsense) from=$window_start to=$window_stop
  meas tran window_node_a avg v(a) from=$window_start to=$window_stop
  meas tran window_a_start find v(a) at=$window_start
  meas tran window_a_stop find v(a) at=$window_stop
  let charge_fc[step] = 1e15 * window_charge + 1e3 * pump_output_pf * (window_a_stop - window_a_start)
  if window_node_a < node_a_min_v
    let node_a_min_v = window_node_a
  end
  if window_node_a > node_a_max_v
    let node_a_max_v = window_node_a
  end
  let picoseconds = floor(1e12 * lead[step] + 0.5)
  if picoseconds < 0
    let picoseconds = -picoseconds
    set name = "q_lead_m$&picoseconds"
  else
    set name = "q_lead_$&picoseconds"
  end
  let value = charge_fc[step]
  echo "{$name}ps_fc = $&value"
  let step = step + 1
end

* AFFINE FIT OVER THE LOCKED RANGE
* In lock the static offset is the bleed over the down current times the period (1.67 ns
* for 0.25), and the modulator moves the lead by up to 1.08 ns about it, so the locked range
* is 0.59 to 2.75 ns. The fit takes the sweep leads that just cover it, 0.5 to 2.75 ns. The
* slope is given as a fraction of the ideal down slope (92.4 fC/ns), and the largest
* departure from the fit as a percent of the charge that the fitted slope spans over the
* locked range.
let range_low = bleed_ideal / icp_ideal * period - 1.08n
let range_high = bleed_ideal / icp_ideal * period + 1.08n
let fit_low_ns = 0.25 * floor(range_low / 0.25n + 1e-6)
let fit_high_ns = 0.25 * floor(range_high / 0.25n + 1 - 1e-6)
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let step = 0
while step < lead_count
  let x = lead[step] / 1n
  if (x > fit_low_ns - 0.001) & (x < fit_high_ns + 0.001)
    let count = count + 1
    let sum_x = sum_x + x
    let sum_y = sum_y + charge_fc[step]
    let sum_xx = sum_xx + x * x
    let sum_xy = sum_xy + x * charge_fc[step]
  end
  let step = step + 1
end
let slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x)
let intercept_fc = (sum_y - slope * sum_x) / count
let slope_fraction = -slope / (1e15 * icp_ideal * 1n)
let zero_lead_ns = -intercept_fc / slope
let departure = 0
let step = 0
while step < lead_count
  let x = lead[step] / 1n
  if (x > fit_low_ns - 0.001) & (x < fit_high_ns + 0.001)
    let error = abs(charge_fc[step] - intercept_fc - slope * x)
    if error > departure
      let departure = error
    end
  end
  let step = step + 1
end
let affine_error_pct = 100 * departure / abs(slope * (range_high - range_low) / 1n)
let fit_points = count

* FIGURES
let slope_fc_per_ns = -slope
echo "slope_fc_per_ns = $&slope_fc_per_ns"
echo "slope_fraction = $&slope_fraction"
echo "intercept_fc = $&intercept_fc"
echo "zero_lead_ns = $&zero_lead_ns"
echo "affine_error_pct = $&affine_error_pct"
echo "fit_low_ns = $&fit_low_ns"
echo "fit_high_ns = $&fit_high_ns"
echo "fit_points = $&fit_points"
echo "node_a_min_v = $&node_a_min_v"
echo "node_a_max_v = $&node_a_max_v"
echo "disabled_charge_fc = $&disabled_charge_fc"
echo "enable_steady_fc = $&enable_steady_fc"
echo "enable_error_fc = $&enable_error_fc"
echo "enable_settle_cycles = $&enable_settle_cycles"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
