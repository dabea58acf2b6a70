.subckt bias vdd vss vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst

* Fingered devices take the kit's junction values, which count the shared diffusions.

* REFERENCE BRANCH
* The amplifier holds vref across an rppd resistor, so the unit current times any
* rppd resistance elsewhere (the loop filter) stays fixed over corners.
xm0 s0 pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8                         ; unit, 10 uA in weak inversion so 0.15 V saturates it
xmc0 vr vcp s0 s0 sg13_lv_pmos w=80u l=2u ng=8                         ; cascode, same L as xmb2 so the gate bias tracks
xr0 vr vss vss rppd w=1u l=233u b=0                                    ; 60 kOhm, 10 uA at 0.60 V

* OUTPUTS
xm_ib_vco s_ib_vco pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8             ; as xm0
xmc_ib_vco ib_vco vcp s_ib_vco s_ib_vco sg13_lv_pmos w=80u l=2u ng=8   ; as xmc0
xm_ib_pre s_ib_pre pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8             ; as xm0
xmc_ib_pre ib_pre vcp s_ib_pre s_ib_pre sg13_lv_pmos w=80u l=2u ng=8   ; as xmc0
xm_ib_odiv s_ib_odiv pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8           ; as xm0
xmc_ib_odiv ib_odiv vcp s_ib_odiv s_ib_odiv sg13_lv_pmos w=80u l=2u ng=8 ; as xmc0
xm_ib_mmd0 s_ib_mmd0 pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8           ; as xm0
xmc_ib_mmd0 ib_mmd0 vcp s_ib_mmd0 s_ib_mmd0 sg13_lv_pmos w=80u l=2u ng=8 ; as xmc0
xm_ib_mmd1 s_ib_mmd1 pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8           ; as xm0
xmc_ib_mmd1 ib_mmd1 vcp s_ib_mmd1 s_ib_mmd1 sg13_lv_pmos w=80u l=2u ng=8 ; as xmc0
xm_ib_mmd2 s_ib_mmd2 pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8           ; as xm0
xmc_ib_mmd2 ib_mmd2 vcp s_ib_mmd2 s_ib_mmd2 sg13_lv_pmos w=80u l=2u ng=8 ; as xmc0
xm_ib_mmd3 s_ib_mmd3 pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8           ; as xm0
xmc_ib_mmd3 ib_mmd3 vcp s_ib_mmd3 s_ib_mmd3 sg13_lv_pmos w=80u l=2u ng=8 ; as xmc0
xm_ib_mmdx s_ib_mmdx pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8           ; as xm0
xmc_ib_mmdx ib_mmdx vcp s_ib_mmdx s_ib_mmdx sg13_lv_pmos w=80u l=2u ng=8 ; as xmc0
xm_ib_c2c s_ib_c2c pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8             ; as xm0
xmc_ib_c2c ib_c2c vcp s_ib_c2c s_ib_c2c sg13_lv_pmos w=80u l=2u ng=8   ; as xmc0
xm_ib_cp s_ib_cp pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8               ; as xm0
xmc_ib_cp ib_cp vcp s_ib_cp s_ib_cp sg13_lv_pmos w=80u l=2u ng=8       ; as xmc0
xm_ib_pst s_ib_pst pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8             ; as xm0
xmc_ib_pst ib_pst vcp s_ib_pst s_ib_pst sg13_lv_pmos w=80u l=2u ng=8   ; as xmc0

* CASCODE BIAS
* vcp sits a quarter of vref (0.15 V) below a unit-density diode, so every mirror device
* keeps 0.15 V across it and each output holds up to about vdd - 0.27 V.
xmb1 nd pg vdd vdd sg13_lv_pmos w=80u l=2u ng=8                        ; copy of the unit, no cascode needed
xnd nd nd vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode for the copy
xns vcp nd vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the copy, 2.5 uA
xmb2 x x vdd vdd sg13_lv_pmos w=20u l=2u ng=2                          ; a quarter of the unit, same density
xrb x vcp vss rppd w=1u l=233u b=0                                     ; as xr0, 0.15 V at 2.5 uA

* AMPLIFIER
* The loads run at the density of xm0, so pg rests at their gate voltage and the
* systematic offset stays under 1 mV.
xma1 n1 vr tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair, 2 uA each
xma2 pg vref tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xma1
xml1 n1 n1 vdd vdd sg13_lv_pmos w=16u l=2u ng=2                        ; load, a fifth of the unit
xml2 pg n1 vdd vdd sg13_lv_pmos w=16u l=2u ng=2                        ; as xml1
xmt tail nb vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail, 4 uA
xmnb nb nb vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmt
* The tail runs from its own resistor and not from the mirror, so the loop has no
* zero-current state and needs no start-up circuit.
xrt vdd nb vss rhigh w=0.5u l=64u b=0                                  ; 190 kOhm, 4 uA at 1.2 V
xcc pg vdd cap_cmim w=50u l=50u                                        ; 3.8 pF, dominant pole and gate filter

* WIRE ESTIMATES
cw_pg pg vss 50f                                                       ; wire estimate, gate line along eleven outputs
cw_vcp vcp vss 50f                                                     ; wire estimate
cw_vr vr vss 5f                                                        ; wire estimate
.ends bias
