pump current per DAC code at the lock voltage
@PRELUDE@

@BIAS@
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
