charge per reference cycle at the lock lead with node A free, then at leads either side of it
@PRELUDE@

* REFERENCES
@BIAS@

* REFERENCE
vref_source ref_source 0 pulse(0 @VDD@ @FIRST_EDGE@ 100p 100p @HIGH@ @PERIOD@)
rref ref_source ref_in 1k
xref_buffer ref ref_in vdd_logic 0 sg13g2_buf_1

* DIVIDER
* Bench only. The divider leads the reference by the starting guess, the scheduled excursion
* and a term that follows C1, all in ns. A cycle that leaves charge on C1 moves the next
* lead towards the zero-charge lead, so node A stays free and the lead settles where the
* mean charge is zero, as in lock. The term on C1 is engaged after the operating point,
* because with it the operating point failed every stepping method, and released for the
* excursions, so that each lead holds.
voffset offset 0 pwl(@OFFSET@)
vengage engage 0 pwl(@ENGAGE@)
bdiv div_source 0 v = @VDD@ / 2 * (1 + tanh(23 * sin(6.283185307 / @PERIOD@
+ * (time - @FIRST_EDGE@ + 1e-9 * (@LEAD@ + v(offset) + v(engage) * @GAIN@ * (v(xfilter.nz) - @NODE_A@))))))
rdiv div_source div_in 1k
xdiv_buffer div div_in vdd_logic 0 sg13g2_buf_1
xhold hold vdd_logic 0 sg13g2_tielo

* DETECTOR AND PUMP
xpfd vdd 0 ref div hold up upb dn dnb pfd
@TIES@
xpump vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 cp_en ib_cp out charge_pump

* FILTER AND VTUNE LOAD
vsense out a 0
xfilter a vtune 0 loop_filter
cvaractor vtune 0 @LOAD@
.ic v(a)=@NODE_A@ v(xfilter.nz)=@NODE_A@ v(vtune)=@NODE_A@

* Gear as in the settling run. A largest step of 200 ps moved the zero-charge lead by 93 ps
* and let it wander by 7 ps from cycle to cycle, where 25 ps held it within 0.1 ps and gave
* the lead of the trapezoidal rule at 25 ps within 0.6 ps.
* KLU, because with the default solver the operating point failed every stepping method at
* typical (code 35 at 0.614 V) and at every corner with code 33 at 0.6 V. Where both solvers
* converged (slow, code 35) the two runs took the same 34121 points and gave the same law.
.options method=gear klu
.tran 5p @STOP@ 0 25p
.control
run
wrdata @OUT@ i(vsense) v(up) v(dn) v(ref) v(div) v(a) v(xfilter.nz)
quit
.endc
.end
