level shifter at 150 MHz toggle into the largest bank switch gate
* Source impedance 50 Ohm and 80 ps edges. The load is the bit 4 switch of the bank
* with both plates at vss, the on-state bias, which gives the largest gate capacitance.

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}

* STIMULUS
vsrc src 0 pulse(0 {vdd} 1n 80p 80p 3.25n 6.667n)
rsrc src in 50

* DEVICE AND LOAD
xdut vdd vdd_osc 0 in out level_shifter
xload 0 out 0 0 sg13_hv_nmos w=480u l=0.45u ng=48
cwire out 0 18f ; bit line, as estimated in the bank for bit 4

* STATIC COPIES
vdd_static vdd_static 0 {vdd}
vosc_static vdd_osc_static 0 {vdd_osc}
xlow vdd_static vdd_osc_static 0 0 out_low level_shifter
xhigh vdd_static vdd_osc_static 0 vdd_static out_high level_shifter
xload_low 0 out_low 0 0 sg13_hv_nmos w=480u l=0.45u ng=48
xload_high 0 out_high 0 0 sg13_hv_nmos w=480u l=0.45u ng=48

.options method=trap
.control
op
let static_na = (abs(i(vdd_static)) + abs(i(vosc_static)))*1e9
echo "static_na = $&static_na"
tran 5p 40n 0 5p
meas tran t_in_rise when v(in)='vdd/2' rise=3
meas tran t_out_rise when v(out)='vdd_osc/2' rise=3
meas tran t_in_fall when v(in)='vdd/2' fall=3
meas tran t_out_fall when v(out)='vdd_osc/2' fall=3
let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
meas tran out_high_v avg v(out) from=23.9n to=24.3n
meas tran out_low_v avg v(out) from=27.2n to=27.6n
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
