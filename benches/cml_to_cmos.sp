cml_to_cmos testbench: tank at its lowest swing, prescaler and output divider ahead, buf_8 and wire behind

.param fin = 3.52e9
.param amp = 0.14
.options method=trap

* SUPPLIES
vdividers vdd_dividers 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* TANK STIMULUS
* 0.14 V peak per side, the vco bench's swing_end_min_v at slow, through the coupling
* inside div2 as in the loop.
vsource_p source_p 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 0)
vsource_n source_n 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 180)
rsource_p source_p inp 50
rsource_n source_n inn 50

* BIAS CURRENTS
ipre vdd_dividers ib_pre dc 10u
iodiv vdd_dividers ib_odiv dc 10u
immd vdd_dividers ib_mmd dc 10u
ic2c vdd_buffer ib_c2c dc 10u

* DIVIDERS
* The prescaler carries mmd cell 0 and 13 fF per side for the retiming clock gates and wire.
xpre vdd_dividers vss inp inn ib_pre pre_p pre_n div2
xcell0 vdd_dividers vss pre_p pre_n vdd_dividers vss vss fo0_p fo0_n mo0_p mo0_n ib_mmd mmd_cell
cretime_p pre_p vss 13f
cretime_n pre_n vss 13f
xodiv vdd_dividers vss pre_p pre_n ib_odiv odiv_p odiv_n div2

* BUFFER UNDER TEST AND CLK_OUT LOAD
xbuffer vdd_buffer vss odiv_p odiv_n ib_c2c clk_out cml_to_cmos
xclock_load clk_buffered clk_out vdd_load vss sg13g2_buf_8
cclk_wire clk_out vss 100f

.control
set noaskquit
let tstop = 14n
let start = 4n
let count_errors = 0
let duty_pct = 50

set freqs = ( 3.52e9 3.68e9 )
set tags = ( f3520 f3680 )
let k = 0
repeat 2
  let k = k + 1
  set f = $freqs[$&k]
  set tag = $tags[$&k]

  * RUN
  alterparam fin = $f
  reset
  let tp = 1/$f
  let step = tp/50
  tran $&step $&tstop 0 $&step
  linearize
  let n = length(time)
  let t = time[1,n-1]
  let after = t ge start
  let supply = v(vdd_buffer)
  let mid = mean(supply)/2
  let out = v(clk_out)
  let out0 = out[0,n-2]
  let out1 = out[1,n-1]
  let slope = out1 - out0

  * COUNT CHECK
  * Each window of four input periods, centred on the first rise after start, must hold
  * exactly one rise of clk_out.
  let mid_rise = (out0 lt mid) and (out1 ge mid) and after
  let found = mean(mid_rise) gt 0
  let edge = found*vecmin(t*mid_rise + 1*(1 - mid_rise)) + (1 - found)*(start + 2*tp) - 2*tp
  let errors = 0
  while edge + 4*tp le tstop
    let inside = mean(mid_rise*(t ge edge)*(t lt edge + 4*tp))*(n - 1)
    let errors = errors + (abs(inside - 1) gt 0.5)
    let edge = edge + 4*tp
  end
  let count_errors = count_errors + errors

  * DUTY CYCLE OVER WHOLE CYCLES AT MID-SUPPLY
  let mid_time = t - step*(out1 - mid)/(slope*mid_rise + (1 - mid_rise))
  let cycles = mean(mid_rise)*(n - 1) - 1
  let cycles_ok = cycles ge 1
  let first = vecmin(mid_time*mid_rise + 1*(1 - mid_rise))
  let last = vecmax(mid_time*mid_rise)
  let span = (t ge first) and (t lt last)
  let duty = cycles_ok*100*mean((out1 ge mid)*span)/(mean(span) + (1 - cycles_ok))
  let out_mhz = cycles_ok*cycles/((last - first)*1e6 + (1 - cycles_ok))
  if abs(duty - 50) gt abs(duty_pct - 50)
    let duty_pct = duty
  end
  echo "duty_pct_$tag = $&duty"
  echo "out_mhz_$tag = $&out_mhz"
  echo "count_errors_$tag = $&errors"
end

* RISE AND FALL, 10 TO 90 PERCENT, ONE FALL AND THE RISE AFTER IT, LAST RUN
let low = 0.2*mid
let high = 1.8*mid
let high_fall = (out0 gt high) and (out1 le high) and (t gt first)
let high_fall_t = vecmin((t - step*(out1 - high)/(slope*high_fall + (1 - high_fall)))*high_fall + 1*(1 - high_fall))
let low_fall = (out0 gt low) and (out1 le low) and (t gt high_fall_t)
let low_fall_t = vecmin((t - step*(out1 - low)/(slope*low_fall + (1 - low_fall)))*low_fall + 1*(1 - low_fall))
let low_rise = (out0 lt low) and (out1 ge low) and (t gt low_fall_t)
let low_rise_t = vecmin((t - step*(out1 - low)/(slope*low_rise + (1 - low_rise)))*low_rise + 1*(1 - low_rise))
let high_rise = (out0 lt high) and (out1 ge high) and (t gt low_rise_t)
let high_rise_t = vecmin((t - step*(out1 - high)/(slope*high_rise + (1 - high_rise)))*high_rise + 1*(1 - high_rise))
let edges_ok = cycles_ok and (high_rise_t lt 1)
let rise_ps = edges_ok*(high_rise_t - low_rise_t)*1e12
let fall_ps = edges_ok*(low_fall_t - high_fall_t)*1e12

* LEVELS AND POWER, LAST RUN
let out_high = vecmax(out1*after)
let out_low = vecmin(out1*after + 9*(1 - after))
let power = -i(vbuffer)*v(vdd_buffer)
let buffer_mw = mean(power[1,n-1]*after)/mean(after)*1e3
let ib_level = v(ib_c2c)
let ib_v = mean(ib_level[1,n-1]*after)/mean(after)

echo "duty_pct = $&duty_pct"
echo "count_errors = $&count_errors"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "buffer_mw = $&buffer_mw"
echo "ib_v = $&ib_v"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
