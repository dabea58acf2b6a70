charge pump transient: net charge per cycle into the loop filter, div in phase, late and early

.param per = {1/150e6}
.param start = 4n
.param late = 0
.options method=trap

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias

* CLOCKS
* Kit buffers driven through 1 kOhm with 100 ps edges. The first ref edge comes 1 ns after
* hold falls, so the PFD starts from reset.
vref ref_src 0 pulse(0 {vdd} {start} 100p 100p {per/2-100p} {per})
rref ref_src ref_in 1k
xref_buffer ref ref_in vdd 0 sg13g2_buf_1
vdiv div_src 0 pulse(0 {vdd} {start+late} 100p 100p {per/2-100p} {per})
rdiv div_src div_in 1k
xdiv_buffer div div_in vdd 0 sg13g2_buf_1
vhold hold_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rhold hold_src hold_in 1k
xhold_buffer hold hold_in vdd 0 sg13g2_buf_1

* PFD AND PUMP AT CODE 33
xpfd vdd 0 ref div hold up upb dn dnb pfd
xtie_high code_high vdd 0 sg13g2_tiehi
xtie_low code_low vdd 0 sg13g2_tielo
xpump vdd 0 up upb dn dnb code_high code_low code_low code_low code_low code_high code_high ib_cp out charge_pump

* FILTER
* The ammeter carries the pump current into node a.
vsense out a 0
xfilter a vtune 0 loop_filter
cvaractor vtune 0 0.44p
.ic v(a)=0.58 v(xfilter.nz)=0.58 v(vtune)=0.58

.control
* The charge is taken over the last 8 of 12 cycles, each window starting 1.5 ns before a ref edge.
let window_start = 4n + 4 / 150e6 - 1.5n
let window_stop = 4n + 12 / 150e6 - 1.5n
let stop = 4n + 12 / 150e6
set window_start = "$&window_start"
set window_stop = "$&window_stop"
set stop = "$&stop"

* IN PHASE
alterparam late = 0
reset
tran 20p $stop
meas tran charge integ i(vsense) from=$window_start to=$window_stop
let q = 1e15 * charge / 8
echo "q_zero_fc = $&q"
set run = $curplot
setplot const
destroy $run

* DIV LATE
alterparam late = 0.5n
reset
tran 20p $stop
meas tran charge integ i(vsense) from=$window_start to=$window_stop
let q = 1e15 * charge / 8
echo "q_late_fc = $&q"
set run = $curplot
setplot const
destroy $run

* DIV EARLY
alterparam late = -0.5n
reset
tran 20p $stop
meas tran charge integ i(vsense) from=$window_start to=$window_stop
let q = 1e15 * charge / 8
echo "q_early_fc = $&q"
set run = $curplot
setplot const
destroy $run
.endc

.end
