div2 testbench: prescaler from the tank, output divider and buffer as its loads

.param fin = 3.6e9
.param amp = 0.9
.options method=trap

* SUPPLIES
vpre vdd_pre 0 {vdd}
vodiv vdd_odiv 0 {vdd}
vrest vdd_rest 0 {vdd}
vss vss 0 0

* TANK STIMULUS
* 50 Ohm per side, peak amplitude per side around vdd_osc
vsource_p source_p 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 0)
vsource_n source_n 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 180)
rsource_p source_p inp 50
rsource_n source_n inn 50

* BIAS CURRENTS
ipre vdd_pre ib_pre dc 10u
iodiv vdd_odiv ib_odiv dc 10u
ic2c vdd_rest ib_c2c dc 10u

* PRESCALER UNDER TEST
xpre vdd_pre vss inp inn ib_pre pre_p pre_n div2

* PRESCALER LOADS
* The mmd input is taken as 15 fF per side until its cell exists.
xodiv vdd_odiv vss pre_p pre_n ib_odiv odiv_p odiv_n div2
cmmd_p pre_p vss 15f
cmmd_n pre_n vss 15f

* OUTPUT PATH
xbuffer vdd_rest vss odiv_p odiv_n ib_c2c clk_out cml_to_cmos
xclock_load clk_buffered clk_out vdd_rest vss sg13g2_buf_8
cclk_wire clk_out vss 100f

.control
set noaskquit
set freqs = ( 3.6e9 4.0e9 3.68e9 4.0e9 )
set amps = ( 0.9 0.6 1.2 0 )
set tags = ( f3600 f4000 large free )
let k = 0
repeat 4
  let k = k + 1
  set f = $freqs[$&k]
  set a = $amps[$&k]
  set tag = $tags[$&k]

  * RUN
  * The free-running case has no input and keeps the 4 GHz step.
  alterparam amp = $a
  alterparam fin = $f
  let step = 1/(50*$f)
  reset
  tran $&step 20n 0 $&step
  rusage time
  linearize
  let n = length(time)
  let t = time[1,n-1]
  let window = (t ge 5n) and (t le 20n)

  * CROSSINGS
  * Interpolated zero crossings of the differential signals in the window
  let vin = v(inp) - v(inn)
  let vpre = v(pre_p) - v(pre_n)
  let vodiv = v(odiv_p) - v(odiv_n)
  let in0 = vin[0,n-2]
  let in1 = vin[1,n-1]
  let pre0 = vpre[0,n-2]
  let pre1 = vpre[1,n-1]
  let odiv0 = vodiv[0,n-2]
  let odiv1 = vodiv[1,n-1]
  let in_rise = (in0 lt 0) and (in1 ge 0) and window
  let in_any = (((in0 lt 0) and (in1 ge 0)) or ((in0 ge 0) and (in1 lt 0))) and window
  let pre_rise = (pre0 lt 0) and (pre1 ge 0) and window
  let odiv_rise = (odiv0 lt 0) and (odiv1 ge 0) and window
  let in_time = t - step*in1/((in1 - in0)*in_any + (1 - in_any))
  let pre_time = t - step*pre1/((pre1 - pre0)*pre_rise + (1 - pre_rise))
  let pre_count = mean(pre_rise)*(n - 1)
  let odiv_count = mean(odiv_rise)*(n - 1)

  * RATIOS OVER WHOLE OUTPUT CYCLES
  let pre_first = vecmin(pre_time*pre_rise + 1*(1 - pre_rise))
  let pre_last = vecmax(pre_time*pre_rise)
  let pre_span = (t ge pre_first) and (t lt pre_last)
  let pre_cycles = pre_count - 1
  let in_cycles = mean(in_rise*pre_span)*(n - 1)
  let odiv_in_span = mean(odiv_rise*pre_span)*(n - 1)
  let span_ok = pre_cycles ge 1
  let ratio = span_ok*in_cycles/(pre_cycles + (1 - span_ok))
  let odiv_first = vecmin(t*odiv_rise + 1*(1 - odiv_rise))
  let odiv_last = vecmax(t*odiv_rise)
  let odiv_span = (t ge odiv_first) and (t lt odiv_last)
  let odiv_ok = odiv_count ge 2
  let odiv_ratio = odiv_ok*mean(pre_rise*odiv_span)*(n - 1)/(odiv_count - 1 + (1 - odiv_ok))
  let pre_ghz = span_ok*pre_cycles/((pre_last - pre_first)*1e9 + (1 - span_ok))

  * DELAY, LAST INPUT CROSSING TO THE FIRST OUTPUT RISE
  let in_before = in_any*(in_time lt pre_first)
  let delay_ps = span_ok*(pre_first - vecmax(in_time*in_before))*1e12

  * SWING, COMMON MODE, POWER
  let out_p = v(pre_p)
  let out_n = v(pre_n)
  let gate = v(xpre.clock_p)
  let supply_pre = -i(vpre)*v(vdd_pre)
  let supply_odiv = -i(vodiv)*v(vdd_odiv)
  let p_win = out_p[1,n-1]
  let n_win = out_n[1,n-1]
  let g_win = gate[1,n-1]
  let swing = vecmax(p_win*window) - vecmin(p_win*window + 9*(1 - window))
  let common = mean((p_win + n_win)/2*window)/mean(window)
  let gate_max = vecmax(g_win*window)
  let gate_min = vecmin(g_win*window + 9*(1 - window))
  let pre_mw = mean(supply_pre[1,n-1]*window)/mean(window)*1e3
  let odiv_mw = mean(supply_odiv[1,n-1]*window)/mean(window)*1e3

  * FIGURES
  if $a = 0
    echo "free_ghz = $&pre_ghz"
  else
    echo "ratio_$tag = $&ratio"
    echo "odiv_ratio_$tag = $&odiv_ratio"
    echo "delay_ps_$tag = $&delay_ps"
    echo "swing_v_$tag = $&swing"
    echo "common_v_$tag = $&common"
    echo "gate_max_v_$tag = $&gate_max"
    echo "gate_min_v_$tag = $&gate_min"
    echo "pre_mw_$tag = $&pre_mw"
    echo "odiv_mw_$tag = $&odiv_mw"
  end
end

* MIRROR DIODE, LAST RUN
let ib_level = v(ib_pre)
let ib_v = mean(ib_level[1,n-1]*window)/mean(window)
echo "ib_v = $&ib_v"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
