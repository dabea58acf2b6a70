vco_bank: differential capacitance per bit at 3.6 GHz, off and on, and on-state Q
* The tank nodes are driven differentially through 50 Ohm at vdd_osc. Admittance is taken
* from the current and the voltage at the bank terminals.

* SUPPLIES
vosc vdd_osc 0 {vdd_osc}

* BIT CONTROLS
vc0 c0_src 0 dc 0
vc1 c1_src 0 dc 0
vc2 c2_src 0 dc 0
vc3 c3_src 0 dc 0
vc4 c4_src 0 dc 0
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k

* TANK DRIVE
vp src_p 0 dc {vdd_osc} ac 0.5
vn src_n 0 dc {vdd_osc} ac 0.5 180
rp src_p tp 50
rn src_n tn 50

xdut vdd_osc 0 tp tn c0 c1 c2 c3 c4 vco_bank

.control
set noaskquit
op
let osc_level = v(vdd_osc)
set vosc_v = "$&osc_level"

* all bits off, the fixed part included
ac lin 1 3.6e9 3.6e9
let y = -i(vp)/(v(tp) - v(tn))
let c_all_off_ff = imag(y)/22.6194671e9*1e15
echo "c_all_off_ff = $&c_all_off_ff"
set off_ff = "$&c_all_off_ff"
let g_off = real(y)
set off_g = "$&g_off"
let b_off = imag(y)
set off_b = "$&b_off"

foreach bit 0 1 2 3 4
  alter vc{$bit} dc = $vosc_v
  ac lin 1 3.6e9 3.6e9
  let y = -i(vp)/(v(tp) - v(tn))
  let c_on_ff = imag(y)/22.6194671e9*1e15
  let q_on = (imag(y) - $off_b)/(real(y) - $off_g)
  let step_ff = c_on_ff - $off_ff
  echo "c_bit{$bit}_on_ff = $&c_on_ff"
  echo "step_bit{$bit}_ff = $&step_ff"
  echo "q_bit{$bit}_on = $&q_on"
  alter vc{$bit} dc = 0
end

* all bits on
foreach bit 0 1 2 3 4
  alter vc{$bit} dc = $vosc_v
end
ac lin 1 3.6e9 3.6e9
let y = -i(vp)/(v(tp) - v(tn))
let c_all_on_ff = imag(y)/22.6194671e9*1e15
let q_all_on = imag(y)/real(y)
echo "c_all_on_ff = $&c_all_on_ff"
echo "q_all_on = $&q_all_on"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
