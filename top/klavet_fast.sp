* Oscillator, prescaler, multi-modulus divider and output path of the loop.
.subckt klavet_fast vdd vdd_osc vss vtune osc_en k0 k1 k2 k3 k4 r0 r1 r2 r3 r4 div_en
+ ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c div_clk clk_out

* OSCILLATOR
xoscillator vdd vdd_osc vss vtune osc_en k0 k1 k2 k3 k4 ib_vco tp tn oscillator

* DIVIDERS
xprescaler vdd vss tp tn ib_pre pre_p pre_n div2
xmmd vdd vss pre_p pre_n r0 r1 r2 r3 r4 div_en ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx div_clk mmd

* OUTPUT PATH
xoutput_divider vdd vss pre_p pre_n ib_odiv out_p out_n div2
xoutput_buffer vdd vss out_p out_n ib_c2c clk_out cml_to_cmos
.ends klavet_fast
