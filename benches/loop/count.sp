oscillator and dividers at a preset tap, divider edges counted
@PRELUDE@
.include @ROOT@/top/oscillator.sp
.include @ROOT@/top/mmd.sp
.include @ROOT@/top/klavet_core.sp
.include @ROOT@/top/klavet_fast.sp
.include @ROOT@/top/klavet_analog.sp

xanalog vdd vdd_osc 0 ref_in hold t0 t1 t2 t3 t4 t5 cp_en pst_en s0 s1 s2 s3 s4 cmp osc_en k0 k1 k2 k3 k4
+ r0 r1 r2 r3 r4 div_en a vtune div_clk clk_out klavet_analog

* OUTPUT LOAD
xclk_load clk_load clk_out vdd_logic 0 sg13g2_buf_8
cclk_wire clk_out 0 100f

* IDLE REFERENCE
rref ref_in 0 1k
@TIES@
.ic v(a)=@VTUNE@ v(xanalog.xcore.xfilter.nz)=@VTUNE@ v(vtune)=@VTUNE@ @KICK@

.options method=trap
.tran @STEP@ @STOP@
.control
run
wrdata @OUT@ v(div_clk) v(vtune)
quit
.endc
.end
