charge per reference cycle against the divider lead, and the PFD reset pulse, at one pump code
@PRELUDE@

* REFERENCES
@BIAS@

* CLOCKS
* Kit buffers driven through 1 kOhm with 100 ps edges. The divider is high for one prescaler
* period, as the divider's own output is.
vref_source ref_source 0 pulse(0 @VDD@ @FIRST_EDGE@ 100p 100p @HIGH@ @PERIOD@)
rref ref_source ref_in 1k
xref_buffer ref ref_in vdd_logic 0 sg13g2_buf_1
vdiv_source div_source 0 pwl(@DIVIDER@)
rdiv div_source div_in 1k
xdiv_buffer div div_in vdd_logic 0 sg13g2_buf_1
xhold hold vdd_logic 0 sg13g2_tielo

* DETECTOR AND PUMP
xpfd vdd 0 ref div hold up upb dn dnb pfd
@TIES@
xpump vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 cp_en ib_cp out charge_pump

* FILTER
vsense out a 0
xfilter a vtune 0 loop_filter
cvaractor vtune 0 @LOAD@

* MEAN CURRENT FIXTURE
* Bench only. Away from the zero-charge lead the pump delivers up to 30 uA on average, which
* would move node A by R1 times that. The source takes out the ideal mean current of each
* lead and a 2 kOhm anchor to the lock voltage through 100 uH takes the rest. At 150 MHz the
* anchor is 94 kOhm, so node A ripples as in the loop. Both sit beyond the ammeter.
ifixture 0 a pwl(@FIXTURE@)
vanchor anchor 0 @NODE_A@
lanchor anchor anchor_mid 100u
ranchor anchor_mid a 2k
.ic v(a)=@NODE_A@ v(xfilter.nz)=@NODE_A@ v(vtune)=@NODE_A@

.options method=trap
.tran @STEP@ @STOP@
.control
run
wrdata @OUT@ i(vsense) v(up) v(dn)
quit
.endc
.end
