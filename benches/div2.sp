div2 testbench: prescaler at the oscillator's lowest swing, mmd cell and output path as its loads

.param fin = 3.52e9
.param amp = 0.14
.options method=trap

* SUPPLIES
vpre vdd_pre 0 {vdd}
vodiv vdd_odiv 0 {vdd}
vrest vdd_rest 0 {vdd}
vss vss 0 0

* TANK STIMULUS
* Each side is driven at 0.14 V peak, the vco bench's swing_end_min_v at slow (band 0 at
* 0.3 V), the lowest swing it sees. The coupling capacitors inside div2 take the tank's
* common mode, as in the loop.
vsource_p source_p 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 0)
vsource_n source_n 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin} 0 0 180)
rsource_p source_p inp 50
rsource_n source_n inn 50

* BIAS CURRENTS
ipre vdd_pre ib_pre dc 10u
iodiv vdd_odiv ib_odiv dc 10u
ic2c vdd_rest ib_c2c dc 10u
immd vdd_rest ib_mmd dc 10u

* PRESCALER UNDER TEST
xpre vdd_pre vss inp inn ib_pre pre_p pre_n div2

* PRESCALER LOADS
* Cell 0 of the mmd with its modulus input held high, so it divides by 2. The extension's
* retiming latch adds two 2u/0.13u clock gates on each side, taken as 9 fF with 4 fF of wire.
xcell0 vdd_rest vss pre_p pre_n vdd_rest vss vss fo0_p fo0_n mo0_p mo0_n ib_mmd mmd_cell
cretime_p pre_p vss 13f
cretime_n pre_n vss 13f
xodiv vdd_odiv vss pre_p pre_n ib_odiv odiv_p odiv_n div2

* OUTPUT PATH
xbuffer vdd_rest vss odiv_p odiv_n ib_c2c clk_out cml_to_cmos
xclock_load clk_buffered clk_out vdd_rest vss sg13g2_buf_8
cclk_wire clk_out vss 100f

.control
set noaskquit
let tstop = 12n
let start = 4n
let count_errors = 0

* CASES
* The last case is a large swing, 0.6 V per side, which shows the clock gate's highest
* voltage. The vco bench gives at most 0.42 V per side at slow.
set freqs = ( 3.52e9 3.68e9 4.0e9 3.68e9 )
set amps = ( 0.14 0.14 0.14 0.6 )
set tags = ( f3520 f3680 f4000 large )
let k = 0
repeat 4
  let k = k + 1
  set f = $freqs[$&k]
  set a = $amps[$&k]
  set tag = $tags[$&k]

  * RUN
  alterparam amp = $a
  alterparam fin = $f
  reset
  let tp = 1/$f
  let step = tp/50
  tran $&step $&tstop 0 $&step
  linearize
  let n = length(time)
  let t = time[1,n-1]
  let after = t ge start

  * RISING CROSSINGS
  let vin = v(inp) - v(inn)
  let vpre = v(pre_p) - v(pre_n)
  let vodiv = v(odiv_p) - v(odiv_n)
  let in_rise = (vin[0,n-2] lt 0) and (vin[1,n-1] ge 0) and after
  let pre_rise = (vpre[0,n-2] lt 0) and (vpre[1,n-1] ge 0) and after
  let odiv_rise = (vodiv[0,n-2] lt 0) and (vodiv[1,n-1] ge 0) and after

  * COUNT CHECK
  * Windows of one expected output period are centred on the first output rise after
  * start, and each must hold exactly one rise. With no rise at all every window fails.
  * The input is counted the same way against its own period as a check of the windows.
  let in_errors = 0
  let found = mean(in_rise) gt 0
  let edge = found*vecmin(t*in_rise + 1*(1 - in_rise)) + (1 - found)*(start + tp/2) - tp/2
  while edge + tp le tstop
    let inside = mean(in_rise*(t ge edge)*(t lt edge + tp))*(n - 1)
    let in_errors = in_errors + (abs(inside - 1) gt 0.5)
    let edge = edge + tp
  end
  let pre_errors = 0
  let found = mean(pre_rise) gt 0
  let edge = found*vecmin(t*pre_rise + 1*(1 - pre_rise)) + (1 - found)*(start + tp) - tp
  while edge + 2*tp le tstop
    let inside = mean(pre_rise*(t ge edge)*(t lt edge + 2*tp))*(n - 1)
    let pre_errors = pre_errors + (abs(inside - 1) gt 0.5)
    let edge = edge + 2*tp
  end
  let odiv_errors = 0
  let found = mean(odiv_rise) gt 0
  let edge = found*vecmin(t*odiv_rise + 1*(1 - odiv_rise)) + (1 - found)*(start + 2*tp) - 2*tp
  while edge + 4*tp le tstop
    let inside = mean(odiv_rise*(t ge edge)*(t lt edge + 4*tp))*(n - 1)
    let odiv_errors = odiv_errors + (abs(inside - 1) gt 0.5)
    let edge = edge + 4*tp
  end
  let count_errors = count_errors + in_errors + pre_errors + odiv_errors

  * SWING, CLOCK GATE, TAIL, POWER
  let out_p = v(pre_p)
  let p_win = out_p[1,n-1]
  let gate = v(xpre.clock_p)
  let g_win = gate[1,n-1]
  let tail = v(xpre.tail_master)
  let tail_win = tail[1,n-1]
  let supply_pre = -i(vpre)*v(vdd_pre)
  let supply_odiv = -i(vodiv)*v(vdd_odiv)
  let swing = vecmax(p_win*after) - vecmin(p_win*after + 9*(1 - after))
  let gate_max = vecmax(g_win*after)
  let tail_v = mean(tail_win*after)/mean(after)
  let pre_mw = mean(supply_pre[1,n-1]*after)/mean(after)*1e3
  let odiv_mw = mean(supply_odiv[1,n-1]*after)/mean(after)*1e3

  * FIGURES
  echo "pre_errors_$tag = $&pre_errors"
  echo "odiv_errors_$tag = $&odiv_errors"
  echo "swing_v_$tag = $&swing"
  echo "gate_max_v_$tag = $&gate_max"
  echo "tail_v_$tag = $&tail_v"
  echo "pre_mw_$tag = $&pre_mw"
  echo "odiv_mw_$tag = $&odiv_mw"
end
echo "count_errors = $&count_errors"

* MIRROR DIODE, LAST RUN
let ib_level = v(ib_pre)
let ib_v = mean(ib_level[1,n-1]*after)/mean(after)
echo "ib_v = $&ib_v"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
