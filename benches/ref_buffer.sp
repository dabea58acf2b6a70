ref_buffer testbench: square and sine reference, slow ramp for the thresholds

.param per = {1/150e6}
.options method=trap

* SUPPLIES
* The sine instance has its own supply for the power figure.
vdd vdd 0 {vdd}
vdd_sine vdd_sine 0 {vdd}

* LOAD
* PFD ref pin (kit flip-flop clock), the clock buffer of the logic and 10 fF of wire.
.subckt ref_load vdd node
cwire node 0 10f
xbuf buffered node vdd 0 sg13g2_buf_1
xff q q_n node vdd vdd vdd 0 sg13g2_dfrbp_1
.ends ref_load

* SQUARE WAVE, 300 PS EDGES, 50 OHM
vsquare square_src 0 pulse(0 {vdd} 1n 300p 300p {per/2-300p} {per})
rsquare square_src in_square 50
xsquare vdd 0 in_square out_square ref_buffer
xload_square vdd out_square ref_load

* SINE, 0.6 V AROUND 0.6 V, 50 OHM
vsine sine_src 0 sin(0.6 0.6 150meg)
rsine sine_src in_sine 50
xsine vdd_sine 0 in_sine out_sine ref_buffer
xload_sine vdd out_sine ref_load

* SLOW RAMP, UP THEN DOWN
vramp ramp_src 0 pwl(0 0 2n 0 27n {vdd} 32n {vdd} 57n 0)
rramp ramp_src in_ramp 50
xramp vdd 0 in_ramp out_ramp ref_buffer
xload_ramp vdd out_ramp ref_load

.control
tran 2p 60n 0 5p

let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let per = 1/150e6
let tw = 20e-9
let tw2 = tw + 3*per
* The sine crosses 0.6 V rising exactly at 20 ns, so its window opens earlier.
let ts = 19.5e-9

* SQUARE
meas tran m_sq_delay_rise trig v(in_square) val=$&half rise=1 td=$&tw targ v(out_square) val=$&half rise=1 td=$&tw
meas tran m_sq_delay_fall trig v(in_square) val=$&half fall=1 td=$&tw targ v(out_square) val=$&half fall=1 td=$&tw
meas tran m_sq_tr trig v(out_square) val=$&low rise=1 td=$&tw targ v(out_square) val=$&high rise=1 td=$&tw
meas tran m_sq_tf trig v(out_square) val=$&high fall=1 td=$&tw targ v(out_square) val=$&low fall=1 td=$&tw
meas tran m_sq_high trig v(out_square) val=$&half rise=1 td=$&tw targ v(out_square) val=$&half fall=1 td=$&tw

* SINE
meas tran m_si_delay_rise trig v(in_sine) val=0.6 rise=1 td=$&ts targ v(out_sine) val=$&half rise=1 td=$&ts
meas tran m_si_delay_fall trig v(in_sine) val=0.6 fall=1 td=$&ts targ v(out_sine) val=$&half fall=1 td=$&ts
meas tran m_si_tr trig v(out_sine) val=$&low rise=1 td=$&ts targ v(out_sine) val=$&high rise=1 td=$&ts
meas tran m_si_tf trig v(out_sine) val=$&high fall=1 td=$&ts targ v(out_sine) val=$&low fall=1 td=$&ts
meas tran m_si_high trig v(out_sine) val=$&half rise=1 td=$&ts targ v(out_sine) val=$&half fall=1 td=$&ts
meas tran m_si_period trig v(out_sine) val=$&half rise=1 td=$&ts targ v(out_sine) val=$&half rise=2 td=$&ts
meas tran m_i_sine avg i(vdd_sine) from=$&tw to=$&tw2

* THRESHOLDS
meas tran m_vth_up find v(in_ramp) when v(out_ramp)=$&half rise=1
meas tran m_vth_down find v(in_ramp) when v(out_ramp)=$&half fall=1

let square_delay_rise_ps = m_sq_delay_rise*1e12
let square_delay_fall_ps = m_sq_delay_fall*1e12
let square_rise_ps = m_sq_tr*1e12
let square_fall_ps = m_sq_tf*1e12
let square_duty_pct = 100*m_sq_high/per
let sine_delay_rise_ps = m_si_delay_rise*1e12
let sine_delay_fall_ps = m_si_delay_fall*1e12
let sine_rise_ps = m_si_tr*1e12
let sine_fall_ps = m_si_tf*1e12
let sine_duty_pct = 100*m_si_high/m_si_period
let threshold_up_mv = m_vth_up*1e3
let threshold_down_mv = m_vth_down*1e3
let hysteresis_mv = (m_vth_up - m_vth_down)*1e3
let power_uw = -m_i_sine*v(vdd)[0]*1e6

echo "square_delay_rise_ps = $&square_delay_rise_ps"
echo "square_delay_fall_ps = $&square_delay_fall_ps"
echo "square_rise_ps = $&square_rise_ps"
echo "square_fall_ps = $&square_fall_ps"
echo "square_duty_pct = $&square_duty_pct"
echo "sine_delay_rise_ps = $&sine_delay_rise_ps"
echo "sine_delay_fall_ps = $&sine_delay_fall_ps"
echo "sine_rise_ps = $&sine_rise_ps"
echo "sine_fall_ps = $&sine_fall_ps"
echo "sine_duty_pct = $&sine_duty_pct"
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "power_uw = $&power_uw"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
