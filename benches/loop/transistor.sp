whole loop on transistors, started in lock
@PRELUDE@
.include @ROOT@/top/oscillator.sp
.include @ROOT@/top/mmd.sp
.include @ROOT@/top/klavet_core.sp
.include @ROOT@/top/klavet_fast.sp
.include @ROOT@/top/klavet_analog.sp

xanalog vdd vdd_osc 0 ref_in hold t0 t1 t2 t3 t4 t5 cp_en pst_en pst_search s0 s1 s2 s3 s4 cmp osc_en k0 k1 k2 k3 k4
+ r0 r1 r2 r3 r4 div_en a vtune div_clk clk_out klavet_analog

* OUTPUT LOAD
xclk_load clk_load clk_out vdd_logic 0 sg13g2_buf_8
cclk_wire clk_out 0 100f

* MODULATOR
.model modulator d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-9
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
* One threshold, because a bridge between two thresholds outputs an unknown level, and
* 0 to unknown to 1 is two rising edges to Icarus.
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
vrst rst 0 pwl(0 1.2 100p 1.2 110p 0 500p 0 510p 1.2)
adigital [rst div_clk] [rst_d div_d] to_digital
* d_cosim maps the first node of a vector to its highest bit
acosim [rst_d div_d] [start_d enable_d r4_d r3_d r2_d r1_d r0_d] modulator
aratio [r4_d r3_d r2_d r1_d r0_d] [r4_a r3_a r2_a r1_a r0_a] to_analog
xr4_buffer r4 r4_a vdd_logic 0 sg13g2_buf_1
xr3_buffer r3 r3_a vdd_logic 0 sg13g2_buf_1
xr2_buffer r2 r2_a vdd_logic 0 sg13g2_buf_1
xr1_buffer r1 r1_a vdd_logic 0 sg13g2_buf_1
xr0_buffer r0 r0_a vdd_logic 0 sg13g2_buf_1

@REFERENCE@
@TIES@

* STARTING POINT
* The node voltages of an operating point found with node A held at the lock voltage guide the
* one below. Without them gmin and source stepping both failed once the dividers were sized
* for the slow corner's swing (typical).
@NODESET@
.ic v(a)=@VTUNE@ v(xanalog.xcore.xfilter.nz)=@VTUNE@ v(vtune)=@VTUNE@

* START-UP KICK
* A 50 ps current pulse across the tank starts the symmetric oscillator. An initial condition
* on the tank instead kept the operating point from converging with this pump.
ikick xanalog.xfast.tn xanalog.xfast.tp pulse(0 2m 0 10p 10p 40p 1)

* OPERATING POINT
* 1 TOhm from every node to ground, 1 pA a volt, far below the pump's 0.09 nA of leakage.
* Without it gmin and source stepping both failed once the pump's selected slices conducted
* with en low (typical, transient operating point).
.options method=trap rshunt=1e12
.tran @STEP@ @STOP@ 0 @MAXSTEP@
.control
run
wrdata @OUT@ v(xanalog.xcore.ref_clk) v(div_clk) v(a) v(xanalog.xcore.xfilter.nz) v(vtune) v(r0) v(r1) v(r2) v(r3) v(r4) v(xanalog.xfast.tp) v(xanalog.xfast.tn) i(vdd) i(vosc)
quit
.endc
.end
