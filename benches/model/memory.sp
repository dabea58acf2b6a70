pump's output current against node A with the pump enabled and idle, bleed flowing
@PRELUDE@

* REFERENCES
@BIAS@

* IDLE PUMP
@TIES@
xpump vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 cp_en ib_cp out charge_pump
vout out 0 dc @NODE_A@ ac 1

* The replica loop's nodes need guesses, as in the DC sweep of the pump's currents. Without
* one for pbleed the operating point at typical came from the transient fallback.
.nodeset v(xpump.pbias)=0.62 v(xpump.pbias_drive)=0.62 v(xpump.replica)=@NODE_A@ v(xpump.rep_zero)=@NODE_A@ v(xpump.vbuf)=@NODE_A@ v(xpump.out_mean)=@NODE_A@ v(xpump.pbleed)=0.62
.options noopiter
.control
ac dec @POINTS@ @LOW@ @HIGH@
let real_part = real(i(vout))
let imaginary_part = imag(i(vout))
wrdata @OUT@ real_part imaginary_part
quit
.endc
.end
