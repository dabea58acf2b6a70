pfd reset pulse with the inputs in phase, for the mismatch run

.param per = {1/150e6}
.param t0 = 1n
.options method=trap

vdd vdd 0 {vdd}

* OUTPUT LOAD
* The pump's input on each output: the A1 pin of its enable mux, selected, and 100 um of
* wire at 20 fF per 100 um.
.subckt pump_input vdd node
cwire node 0 20f
xgate sense 0 node vdd vdd 0 sg13g2_mux2_1
.ends pump_input

* INPUTS IN PHASE
* Both inputs come from one source through separate 50 Ohm and kit buffers, so any
* difference between the output pulses is the PFD's own.
vclock clock_src 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
rref clock_src ref_in 50
rdiv clock_src div_in 50
xref_buffer ref ref_in vdd 0 sg13g2_buf_2
xdiv_buffer div div_in vdd 0 sg13g2_buf_2

xpfd vdd 0 ref div 0 up upb dn dnb pfd
xl1 vdd up pump_input
xl2 vdd upb pump_input
xl3 vdd dn pump_input
xl4 vdd dnb pump_input

.control
tran 2p 21.2n 0 5p

* SECOND CYCLE ON
let half = v(vdd)[0]/2
let per = 1/150e6
let start = 1e-9 + 2*per - 0.8e-9
meas tran m_up_rise when v(up)=$&half rise=1 td=$&start
meas tran m_up_fall when v(up)=$&half fall=1 td=$&start
meas tran m_dn_rise when v(dn)=$&half rise=1 td=$&start
meas tran m_dn_fall when v(dn)=$&half fall=1 td=$&start
let overlap_begin = m_up_rise*(m_up_rise ge m_dn_rise) + m_dn_rise*(m_up_rise lt m_dn_rise)
let overlap_end = m_up_fall*(m_up_fall le m_dn_fall) + m_dn_fall*(m_up_fall gt m_dn_fall)
let reset_pulse_ps = (overlap_end - overlap_begin)*1e12
echo "reset_pulse_ps = $&reset_pulse_ps"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
