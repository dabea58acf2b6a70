tuning curve of one band, vtune stepped through the tuning voltages in one run
@PRELUDE@
.include @ROOT@/top/oscillator.sp

* REFERENCES
@BIAS@

* OSCILLATOR AND PRESCALER
@OSCILLATOR@
xprescaler vdd 0 tp tn ib_pre pre_p pre_n div2
cpre_p pre_p 0 45f                 ; mmd and output divider inputs
cpre_n pre_n 0 45f
@TIES@

* TUNING VOLTAGE
* At the oscillator frequency vtune sees C3 of the filter, with R3 behind it. Here C3 is
* kept and the steps come through 100 Ohm, so each step settles in about 0.1 ns.
vtune_source tune_source 0 pwl(@TUNE@)
rtune tune_source vtune 100
ctune vtune 0 @C3@

.ic v(vtune)=@VTUNE@ @KICK@
* KLU gave the same edges as the default solver for about 13% less CPU, but with followers on
* the varactor taps its operating point failed every stepping method at slow (band 0).
.options method=trap
.tran @STEP@ @STOP@
.control
run
wrdata @OUT@ v(tp) v(tn) v(vtune)
quit
.endc
.end
