behavioural oscillator and divider alone, for the edge times before the loop closes
.model pre_osc d_osc(cntl_array=@CNTL@ freq_array=@FREQ@ duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model modulator d_cosim simulation="ivlng" sim_args=["@VVP@"]
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

vtune vtune 0 @VTUNE@
vrst rst 0 pwl(0 1.2 100p 1.2 110p 0 500p 0 510p 1.2)
arst [rst] [rst_d] to_digital
aosc vtune pre_clk pre_osc
* d_cosim maps the first node of a vector to its highest bit
acosim [rst_d pre_clk] [div_d r4_d r3_d r2_d r1_d r0_d spare_d] modulator
adiv [div_d] [div_a] to_analog
rdiv div_a 0 1meg

.tran 10p @STOP@
.control
run
wrdata @OUT@ v(div_a)
quit
.endc
.end
