settling run, transistor core with a behavioural oscillator and dividers fitted at this corner
@PRELUDE@

* CORE
* The loop's core with the bandgap, the bias and the idle preset reduced to what node A, vtune
* and the pump's bias inputs see, the rest held at its operating point at this corner.
@CORE@

xcore vdd vdd_osc 0 ref_in div_clk hold t0 t1 t2 t3 t4 t5 cp_en pst_en pst_search s0 s1 s2 s3 s4 cmp a vtune
+ ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c settle_core

* BEHAVIOURAL OSCILLATOR, PRESCALER AND DIVIDER
* The prescaler frequency against vtune is the one measured on transistors at this corner.
.model pre_osc d_osc(cntl_array=@CNTL@ freq_array=@FREQ@ duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model modulator d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-9
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
vrst rst 0 pwl(0 1.2 100p 1.2 110p 0 500p 0 510p 1.2)
arst [rst] [rst_d] to_digital
* The frequency follows vtune through the varactor gates' pole and zero, measured at this
* corner. The network is ideal, because it is part of the behavioural oscillator.
egate_in gate_in 0 vtune 0 1
rgate gate_in gate_lag @GATE_R@
cgate gate_lag 0 @GATE_C@
bgate gate_control 0 v = @GATE_MIX@ * v(vtune) + (1 - @GATE_MIX@) * v(gate_lag)
aosc gate_control pre_clk pre_osc
* d_cosim maps the first node of a vector to its highest bit
acosim [rst_d pre_clk] [div_d r4_d r3_d r2_d r1_d r0_d start_d enable_d] modulator
aout [div_d r4_d r3_d r2_d r1_d r0_d] [div_a r4 r3 r2 r1 r0] to_analog
xdiv_buffer div_clk div_a vdd_logic 0 sg13g2_buf_1
cvtune_load vtune 0 @LOAD@ ; oscillator's vtune input at the lock voltage, measured at this corner

@REFERENCE@
@TIES@

.ic v(a)=@VTUNE@ v(xcore.xfilter.nz)=@VTUNE@ v(vtune)=@VTUNE@

* SOLVER
* Gear, because trapezoidal steps across the pump's edges left 1.5 to 2 fC of error in each
* cycle's charge, and that alone moved the 64-cycle estimate by tens of ppm. The deck has no
* transistor oscillator for Gear to damp.
* KLU, because with the default solver gmin and source stepping both failed at typical and the
* run started from the transient fallback, which leaves the pump's replica midpoint unsettled.
* KLU refuses a .nodeset on a node that only sources drive, so the deck has none.
.options method=gear klu
.tran 5p @STOP@ 0 @MAXSTEP@
.control
* With any XSPICE device ngspice cuts trtol to 1, which halves the step of this deck and
* doubles its run time. Its only analog-to-digital paths are the reset bridge and the
* oscillator's control, so the analog default of 7 is kept.
set xtrtol=7
run
wrdata @OUT@ v(xcore.ref_clk) v(div_clk) v(a) v(xcore.xfilter.nz) v(vtune) v(r0) v(r1) v(r2) v(r3) v(r4) v(ref_source) v(div_a) i(v.xcore.vpump)
quit
.endc
.end
