pump current per DAC code at the lock voltage
@PRELUDE@

xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias
xpump vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 cp_en ib_cp out charge_pump

* CONTROL THROUGH KIT BUFFERS
@DRIVERS@
xcp_en cp_en vdd_logic 0 sg13g2_tiehi

* OUTPUT HELD AT THE LOCK VOLTAGE
vout out 0 @VTUNE@

* IDLE PRESET AT THE CENTRE TAP
xpreset vdd 0 vref s0 s1 s2 s3 s4 pst_en pst_search out out cmp ib_pst vtune_preset
@TIES@

.control
@LOOP@
quit
.endc
.end
