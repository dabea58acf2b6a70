oscillator's vtune input capacitance at the lock voltage
@PRELUDE@
.include @ROOT@/top/oscillator.sp

xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias
xoscillator vdd vdd_osc 0 vtune osc_en k0 k1 k2 k3 k4 ib_vco tp tn oscillator
xprescaler vdd 0 tp tn ib_pre pre_p pre_n div2
vtune vtune 0 dc @VTUNE@ ac 1
@TIES@

.control
op
ac lin 1 1e6 1e6
let vtune_load = abs(imag(i(vtune))) / (2 * pi * 1e6)
print vtune_load
quit
.endc
.end
