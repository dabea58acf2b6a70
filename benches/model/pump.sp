pump currents of each DAC slice with node A held at the lock voltage
@PRELUDE@
@BIAS@

* SLICE AND STATE
vselect select 0 dc 0
@SOURCES@
xcp_en cp_en vdd_logic 0 sg13g2_tiehi

* PUMP
xpump vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 cp_en ib_cp out charge_pump
vout out 0 @NODE_A@

* Without guesses for the replica loop the operating point of one selector step found no
* solution after the replica capacitor moved to vbuf.
.nodeset v(xpump.pbias)=0.62 v(xpump.pbias_drive)=0.62 v(xpump.replica)=0.6 v(xpump.rep_zero)=0.6 v(xpump.vbuf)=0.6 v(xpump.out_mean)=0.6 v(xpump.pbleed)=0.62

* Newton fails from the last point at every selector step and dynamic gmin stepping takes
* over, so a large itl2 only buys time, and the plain attempt from the junction guess is
* skipped. With itl2=200 the sweep stopped at slow in the bandgap.
.options itl2=50 noopiter
.control
dc vselect 0 20 1
wrdata @OUT@ i(vout)
quit
.endc
.end
