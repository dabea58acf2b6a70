* Every analog block of the IP, as transistors.
.subckt klavet_analog vdd vdd_osc vss ref_in hold
+ t0 t1 t2 t3 t4 t5 cp_en pst_en pst_search s0 s1 s2 s3 s4 cmp osc_en k0 k1 k2 k3 k4
+ r0 r1 r2 r3 r4 div_en a vtune div_clk clk_out
xcore vdd vdd_osc vss ref_in div_clk hold t0 t1 t2 t3 t4 t5 cp_en pst_en pst_search s0 s1 s2 s3 s4 cmp a vtune
+ ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c klavet_core
xfast vdd vdd_osc vss vtune osc_en k0 k1 k2 k3 k4 r0 r1 r2 r3 r4 div_en
+ ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c div_clk clk_out klavet_fast
.ends klavet_analog
