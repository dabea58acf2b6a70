oscillator frequency for band search and at the preset taps
@PRELUDE@
.include @ROOT@/top/oscillator.sp

xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias
xfilter a vtune 0 loop_filter
xoscillator vdd vdd_osc 0 vtune osc_en k0 k1 k2 k3 k4 ib_vco tp tn oscillator
xprescaler vdd 0 tp tn ib_pre pre_p pre_n div2
@TIES@

* PRESET AND START-UP
* During band search and the gain counts the preset holds node A at a tap, so the operating
* point sets the whole filter. An initial condition on the filter or the tank instead stopped
* the slow corner's first time step at exactly 0.6 V on vtune.
xpreset vdd 0 vref s0 s1 s2 s3 s4 pst_en pst_search a vtune cmp ib_pst vtune_preset
ikick tn tp pulse(0 2m 0 10p 10p 40p 1)

.options method=trap
.tran @STEP@ @STOP@
.control
run
wrdata @OUT@ v(tp) v(tn) v(vtune) v(pre_p) v(pre_n)
quit
.endc
.end
