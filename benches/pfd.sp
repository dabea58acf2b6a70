pfd testbench: lag, lead, in phase, +/-20 ps, hold and release

.param per = {1/150e6}
.param t0 = 1n
.options method=trap

* SUPPLIES
* The phase instance has its own supply for the power figure.
vdd vdd 0 {vdd}
vdd_phase vdd_phase 0 {vdd}

* OUTPUT LOAD
* The pump's input on each output: the A1 pin of its enable mux, selected, and 100 um of
* wire at 20 fF per 100 um.
.subckt pump_input vdd node
cwire node 0 20f
xgate sense 0 node vdd vdd 0 sg13g2_mux2_1
.ends pump_input

.subckt loads vdd up upb dn dnb
xl1 vdd up pump_input
xl2 vdd upb pump_input
xl3 vdd dn pump_input
xl4 vdd dnb pump_input
.ends loads

* PHASE CASES
* One reference cycle each: in phase twice, div lags 0.5 ns, div leads 0.5 ns,
* in phase, ref leads 20 ps, ref lags 20 ps. The sources drive kit buffers
* through 50 Ohm with 100 ps edges.
vref_phase ref_src 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref_phase ref_src ref_in 50
xref_phase ref_phase ref_in vdd 0 sg13g2_buf_2

vdiv_phase div_src 0 pwl(
+ 0 0 {t0} 0 {t0+100p} {vdd} {t0+per/2} {vdd}
+ {t0+per/2+100p} 0 {t0+per} 0 {t0+per+100p} {vdd} {t0+per+per/2} {vdd}
+ {t0+per+per/2+100p} 0 {t0+2*per+0.5n} 0 {t0+2*per+0.5n+100p} {vdd} {t0+2*per+0.5n+per/2} {vdd}
+ {t0+2*per+0.5n+per/2+100p} 0 {t0+3*per-0.5n} 0 {t0+3*per-0.5n+100p} {vdd} {t0+3*per-0.5n+per/2} {vdd}
+ {t0+3*per-0.5n+per/2+100p} 0 {t0+4*per} 0 {t0+4*per+100p} {vdd} {t0+4*per+per/2} {vdd}
+ {t0+4*per+per/2+100p} 0 {t0+5*per+20p} 0 {t0+5*per+20p+100p} {vdd} {t0+5*per+20p+per/2} {vdd}
+ {t0+5*per+20p+per/2+100p} 0 {t0+6*per-20p} 0 {t0+6*per-20p+100p} {vdd} {t0+6*per-20p+per/2} {vdd}
+ {t0+6*per-20p+per/2+100p} 0 )
rdiv_phase div_src div_in 50
xdiv_phase div_phase div_in vdd 0 sg13g2_buf_2

xpfd_phase vdd_phase 0 ref_phase div_phase 0 up upb dn dnb pfd
xload_phase vdd up upb dn dnb loads

* HOLD AND RELEASE
* Hold is high for three cycles with both inputs running 0.5 ns apart, so any
* output pulse there is a hold failure. The divider then misses one edge, hold
* falls 1 ns after the fourth ref edge and the divider resumes 0.5 ns after the
* fifth, as it does when it is released on a ref edge.
vref_hold refh_src 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref_hold refh_src refh_in 50
xref_hold ref_hold refh_in vdd 0 sg13g2_buf_2

vdiv_hold divh_src 0 pwl(
+ 0 0 {t0+0.5n} 0 {t0+0.5n+100p} {vdd} {t0+0.5n+per/2} {vdd}
+ {t0+0.5n+per/2+100p} 0 {t0+per+0.5n} 0 {t0+per+0.5n+100p} {vdd} {t0+per+0.5n+per/2} {vdd}
+ {t0+per+0.5n+per/2+100p} 0 {t0+2*per+0.5n} 0 {t0+2*per+0.5n+100p} {vdd} {t0+2*per+0.5n+per/2} {vdd}
+ {t0+2*per+0.5n+per/2+100p} 0 {t0+4*per+0.5n} 0 {t0+4*per+0.5n+100p} {vdd} {t0+4*per+0.5n+per/2} {vdd}
+ {t0+4*per+0.5n+per/2+100p} 0 )
rdiv_hold divh_src divh_in 50
xdiv_hold div_hold divh_in vdd 0 sg13g2_buf_2

vhold hold_src 0 pwl(0 {vdd} {t0+3*per+1n} {vdd} {t0+3*per+1.1n} 0)
rhold hold_src hold_in 50
xhold hold hold_in vdd 0 sg13g2_buf_1

xpfd_hold vdd 0 ref_hold div_hold hold up_hold upb_hold dn_hold dnb_hold pfd
xload_hold vdd up_hold upb_hold dn_hold dnb_hold loads

.control
tran 2p 44n 0 5p

let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let per = 1/150e6
let t0 = 1e-9
let t2 = t0 + 2*per - 0.8e-9
let t3 = t0 + 3*per - 0.8e-9
let t4 = t0 + 4*per - 0.8e-9
let t5 = t0 + 5*per - 0.8e-9
let t6 = t0 + 6*per - 0.8e-9

* LAG AND LEAD
meas tran m_up_lag trig v(up) val=$&half rise=1 td=$&t2 targ v(up) val=$&half fall=1 td=$&t2
meas tran m_dn_lag trig v(dn) val=$&half rise=1 td=$&t2 targ v(dn) val=$&half fall=1 td=$&t2
meas tran m_up_lead trig v(up) val=$&half rise=1 td=$&t3 targ v(up) val=$&half fall=1 td=$&t3
meas tran m_dn_lead trig v(dn) val=$&half rise=1 td=$&t3 targ v(dn) val=$&half fall=1 td=$&t3

* IN PHASE OVERLAP
meas tran m_up_rise when v(up)=$&half rise=1 td=$&t4
meas tran m_up_fall when v(up)=$&half fall=1 td=$&t4
meas tran m_dn_rise when v(dn)=$&half rise=1 td=$&t4
meas tran m_dn_fall when v(dn)=$&half fall=1 td=$&t4
let overlap_begin = m_up_rise*(m_up_rise ge m_dn_rise) + m_dn_rise*(m_up_rise lt m_dn_rise)
let overlap_end = m_up_fall*(m_up_fall le m_dn_fall) + m_dn_fall*(m_up_fall gt m_dn_fall)

* DEAD ZONE
meas tran m_up_p20 trig v(up) val=$&half rise=1 td=$&t5 targ v(up) val=$&half fall=1 td=$&t5
meas tran m_dn_p20 trig v(dn) val=$&half rise=1 td=$&t5 targ v(dn) val=$&half fall=1 td=$&t5
meas tran m_up_m20 trig v(up) val=$&half rise=1 td=$&t6 targ v(up) val=$&half fall=1 td=$&t6
meas tran m_dn_m20 trig v(dn) val=$&half rise=1 td=$&t6 targ v(dn) val=$&half fall=1 td=$&t6

* COMPLEMENT SKEW AND EDGES, LAG CYCLE
meas tran m_upb_fall when v(upb)=$&half fall=1 td=$&t2
meas tran m_upb_rise when v(upb)=$&half rise=1 td=$&t2
meas tran m_dnb_fall when v(dnb)=$&half fall=1 td=$&t2
meas tran m_dnb_rise when v(dnb)=$&half rise=1 td=$&t2
meas tran m_up_rise2 when v(up)=$&half rise=1 td=$&t2
meas tran m_up_fall2 when v(up)=$&half fall=1 td=$&t2
meas tran m_dn_rise2 when v(dn)=$&half rise=1 td=$&t2
meas tran m_dn_fall2 when v(dn)=$&half fall=1 td=$&t2
meas tran m_up_tr trig v(up) val=$&low rise=1 td=$&t2 targ v(up) val=$&high rise=1 td=$&t2
meas tran m_up_tf trig v(up) val=$&high fall=1 td=$&t2 targ v(up) val=$&low fall=1 td=$&t2

* HOLD AND RELEASE
let th1 = t0 + 0.3e-9
let th2 = t0 + 3*per + 0.8e-9
let tr1 = t0 + 3*per + 1.5e-9
let tr2 = t0 + 4*per - 0.2e-9
meas tran m_hold_up max v(up_hold) from=$&th1 to=$&th2
meas tran m_hold_dn max v(dn_hold) from=$&th1 to=$&th2
meas tran m_stale_up max v(up_hold) from=$&tr1 to=$&tr2
meas tran m_up_release trig v(up_hold) val=$&half rise=1 td=$&tr2 targ v(up_hold) val=$&half fall=1 td=$&tr2

* POWER
let tp2 = t2 + per
let tp4 = t4 + per
meas tran m_i_lag avg i(vdd_phase) from=$&t2 to=$&tp2
meas tran m_i_zero avg i(vdd_phase) from=$&t4 to=$&tp4

let reset_pulse_ps = (overlap_end - overlap_begin)*1e12
let up_width_lag_ps = m_up_lag*1e12
let dn_width_lag_ps = m_dn_lag*1e12
let up_width_lead_ps = m_up_lead*1e12
let dn_width_lead_ps = m_dn_lead*1e12
let up_minus_dn_20ps_ps = (m_up_p20 - m_dn_p20)*1e12
let up_minus_dn_m20ps_ps = (m_up_m20 - m_dn_m20)*1e12
let up_skew_rise_ps = (m_upb_fall - m_up_rise2)*1e12
let up_skew_fall_ps = (m_upb_rise - m_up_fall2)*1e12
let dn_skew_rise_ps = (m_dnb_fall - m_dn_rise2)*1e12
let dn_skew_fall_ps = (m_dnb_rise - m_dn_fall2)*1e12
let up_rise_ps = m_up_tr*1e12
let up_fall_ps = m_up_tf*1e12
let hold_up_max_mv = m_hold_up*1e3
let hold_dn_max_mv = m_hold_dn*1e3
let release_stale_up_mv = m_stale_up*1e3
let release_up_width_ps = m_up_release*1e12
let power_lag_uw = -m_i_lag*v(vdd)[0]*1e6
let power_phase_uw = -m_i_zero*v(vdd)[0]*1e6

echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_width_lag_ps = $&up_width_lag_ps"
echo "dn_width_lag_ps = $&dn_width_lag_ps"
echo "up_width_lead_ps = $&up_width_lead_ps"
echo "dn_width_lead_ps = $&dn_width_lead_ps"
echo "up_minus_dn_20ps_ps = $&up_minus_dn_20ps_ps"
echo "up_minus_dn_m20ps_ps = $&up_minus_dn_m20ps_ps"
echo "up_skew_rise_ps = $&up_skew_rise_ps"
echo "up_skew_fall_ps = $&up_skew_fall_ps"
echo "dn_skew_rise_ps = $&dn_skew_rise_ps"
echo "dn_skew_fall_ps = $&dn_skew_fall_ps"
echo "up_rise_ps = $&up_rise_ps"
echo "up_fall_ps = $&up_fall_ps"
echo "hold_up_max_mv = $&hold_up_max_mv"
echo "hold_dn_max_mv = $&hold_dn_max_mv"
echo "release_stale_up_mv = $&release_stale_up_mv"
echo "release_up_width_ps = $&release_up_width_ps"
echo "power_lag_uw = $&power_lag_uw"
echo "power_phase_uw = $&power_phase_uw"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
