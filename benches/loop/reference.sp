* REFERENCE AND LOOP CLOSING
* The logic raises pump_enable on a divider edge and start on the next one. Digital delays,
* which ngspice can take back when it rejects a step, release the detector 300 ps after
* the pump is enabled and start the reference a set lead after start: a first half-period
* pulse, then a two-gate ring of half-period delays from the second edge on. Every edge of
* the ring lies a whole number of half periods after start, so no error builds up.
.model release_delay d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model lead_delay d_buffer(rise_delay=@LEAD@ fall_delay=1e-12)
.model ring_delay d_buffer(rise_delay=@RING_START@ fall_delay=1e-12)
.model first_pulse d_xnor(rise_delay=@GATE@ fall_delay=@GATE@)
.model half_period d_nand(rise_delay=@HALF@ fall_delay=@HALF@)
.model ref_gate d_nand(rise_delay=@GATE@ fall_delay=@GATE@)
arelease enable_d closed_d release_delay
alead start_d lead_d lead_delay
aring_start start_d ring_start_d ring_delay
afirst [lead_d ring_start_d] first_n_d first_pulse
aring [ring_start_d ring_n_d] ring_n_d half_period
aref [first_n_d ring_n_d] ref_d ref_gate

* The logic's outputs read low at the operating point, and the detector must be held in reset
* there or the operating point does not converge, so hold is the inverted closing output.
.model to_source dac_bridge(out_low=0 out_high=@VDD@ t_rise=100e-12 t_fall=100e-12)
.model to_hold dac_bridge(out_low=@VDD@ out_high=0 t_rise=100e-12 t_fall=100e-12)
asource [ref_d enable_d] [ref_source pump_enable_source] to_source
ahold [closed_d] [hold_source] to_hold
rref_source ref_source ref_in 50
xhold_buffer hold hold_source vdd_logic 0 sg13g2_buf_1
xpump_enable_buffer cp_en pump_enable_source vdd_logic 0 sg13g2_buf_1
