* Reference path, detector, pump, filter, preset and references of the loop.
* Everything that runs at the reference rate, so the settling run can keep it on transistors.
.subckt klavet_core vdd vdd_osc vss ref_in div_clk hold
+ t0 t1 t2 t3 t4 t5 cp_en pst_en pst_search s0 s1 s2 s3 s4 cmp a vtune
+ ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c

* REFERENCES
xbandgap vdd_osc vss vref bandgap
xbias vdd vss vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias

* REFERENCE PATH AND DETECTOR
xref_buffer vdd vss ref_in ref_clk ref_buffer
xpfd vdd vss ref_clk div_clk hold up upb dn dnb pfd

* PUMP, FILTER, PRESET
xpump vdd vss up upb dn dnb t0 t1 t2 t3 t4 t5 cp_en ib_cp a charge_pump
xfilter a vtune vss loop_filter
xpreset vdd vss vref s0 s1 s2 s3 s4 pst_en pst_search a vtune cmp ib_pst vtune_preset
.ends klavet_core
