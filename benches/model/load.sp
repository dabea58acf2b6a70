oscillator's vtune input capacitance at the lock voltage
@PRELUDE@
.include @ROOT@/top/oscillator.sp

@BIAS@
@OSCILLATOR@
xprescaler vdd 0 tp tn ib_pre pre_p pre_n div2
cpre_p pre_p 0 45f                 ; mmd and output divider inputs
cpre_n pre_n 0 45f
vtune vtune 0 dc @VTUNE@ ac 1
@TIES@

.control
op
ac lin 1 1e6 1e6
let vtune_load = abs(imag(i(vtune))) / (2 * pi * 1e6)
echo "vtune_load = $&vtune_load"
quit
.endc
.end
