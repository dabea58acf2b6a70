oscillator frequency for band search and at the preset taps
@PRELUDE@
.include @ROOT@/top/oscillator.sp

* The preset has let go of node A, so the filter holds the tap voltage it was given.
xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias
xfilter a vtune 0 loop_filter
xoscillator vdd vdd_osc 0 vtune osc_en k0 k1 k2 k3 k4 ib_vco tp tn oscillator
xprescaler vdd 0 tp tn ib_pre pre_p pre_n div2
@TIES@
.ic v(a)=@VTUNE@ v(xfilter.nz)=@VTUNE@ v(vtune)=@VTUNE@ @KICK@

.options method=trap
.tran @STEP@ @STOP@
.control
run
wrdata @OUT@ v(tp) v(tn) v(vtune) v(pre_p) v(pre_n)
quit
.endc
.end
