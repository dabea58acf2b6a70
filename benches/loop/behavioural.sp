behavioural loop, before any block is on transistors
@PRELUDE@

* DETECTOR
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
.model gate d_and(rise_delay=300e-12 fall_delay=20e-12)
.model clear d_or(rise_delay=1e-12 fall_delay=1e-12)
.model high d_pullup
ahigh one high
aup one ref_d zero reset up_d upb_d flop
adn one div_d zero reset dn_d dnb_d flop
.model low d_pulldown
alow zero low
aboth [up_d dn_d] both gate
* hold keeps both flip-flops in reset until the loop closes
ainvert_hold closed_d hold_d inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
areset [both hold_d] reset clear
apfd [ref_d up_d dn_d] [ref_clk up dn] to_analog

* PUMP AND FILTER
bpump 0 a i = @ICP@ * (v(up) - v(dn)) / 1.2 + @BLEED@ * v(pump_enable_source) / 1.2
xfilter a vtune 0 loop_filter

* OSCILLATOR AND DIVIDERS
.model pre_osc d_osc(cntl_array=@CNTL@ freq_array=@FREQ@ duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model modulator d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-9
vrst rst 0 pwl(0 1.2 100p 1.2 110p 0 500p 0 510p 1.2)
arst [rst] [rst_d] to_digital
aosc vtune pre_clk pre_osc
acosim [rst_d pre_clk] [div_d r4_d r3_d r2_d r1_d r0_d start_d enable_d] modulator
aout [div_d r4_d r3_d r2_d r1_d r0_d] [div_clk r4 r3 r2 r1 r0] to_analog

@REFERENCE@
.ic v(a)=@VTUNE@ v(xfilter.nz)=@VTUNE@ v(vtune)=@VTUNE@

.options method=trap
.tran 5p @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(ref_clk) v(div_clk) v(a) v(xfilter.nz) v(vtune) v(r0) v(r1) v(r2) v(r3) v(r4)
quit
.endc
.end
