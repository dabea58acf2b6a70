cml_to_cmos testbench: tank, prescaler and output divider ahead, buf_8 and wire behind

.param fin = 3.6e9
.param amp = 0.9
.options method=trap

* SUPPLIES
vdividers vdd_dividers 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* TANK STIMULUS
vsource_p source_p 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 0)
vsource_n source_n 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 180)
rsource_p source_p inp 50
rsource_n source_n inn 50

* BIAS CURRENTS
ipre vdd_dividers ib_pre dc 10u
iodiv vdd_dividers ib_odiv dc 10u
ic2c vdd_buffer ib_c2c dc 10u

* DIVIDERS
* The mmd input is taken as 15 fF per side until its cell exists.
xpre vdd_dividers vss inp inn ib_pre pre_p pre_n div2
cmmd_p pre_p vss 15f
cmmd_n pre_n vss 15f
xodiv vdd_dividers vss pre_p pre_n ib_odiv odiv_p odiv_n div2

* BUFFER UNDER TEST AND CLK_OUT LOAD
xbuffer vdd_buffer vss odiv_p odiv_n ib_c2c clk_out cml_to_cmos
xclock_load clk_buffered clk_out vdd_load vss sg13g2_buf_8
cclk_wire clk_out vss 100f

.control
set noaskquit
let step = 1/(50*3.6e9)
tran $&step 25n 0 $&step
rusage time
linearize
let n = length(time)
let t = time[1,n-1]
let window = (t ge 5n) and (t le 25n)
let supply = v(vdd_buffer)
let vdd_level = mean(supply)
let low = 0.1*vdd_level
let mid = 0.5*vdd_level
let high = 0.9*vdd_level
let out = v(clk_out)
let out0 = out[0,n-2]
let out1 = out[1,n-1]
let slope = out1 - out0

* WHOLE CYCLES AT MID-SUPPLY
let mid_rise = (out0 lt mid) and (out1 ge mid) and window
let mid_time = t - step*(out1 - mid)/(slope*mid_rise + (1 - mid_rise))
let cycles = mean(mid_rise)*(n - 1) - 1
let cycles_ok = cycles ge 1
let first = vecmin(mid_time*mid_rise + 1*(1 - mid_rise))
let last = vecmax(mid_time*mid_rise)
let span = (t ge first) and (t lt last)
let duty_pct = cycles_ok*100*mean((out1 ge mid)*span)/(mean(span) + (1 - cycles_ok))
let out_mhz = cycles_ok*cycles/((last - first)*1e6 + (1 - cycles_ok))

* RISE AND FALL, 10 TO 90 PERCENT, ONE FALL AND THE RISE AFTER IT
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

* LEVELS AND POWER
let out_window = out1*window
let out_high = vecmax(out_window)
let out_low = vecmin(out_window + 9*(1 - window))
let power = -i(vbuffer)*v(vdd_buffer)
let buffer_mw = mean(power[1,n-1]*window)/mean(window)*1e3
let ib_level = v(ib_c2c)
let ib_v = mean(ib_level[1,n-1]*window)/mean(window)

echo "duty_pct = $&duty_pct"
echo "out_mhz = $&out_mhz"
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
