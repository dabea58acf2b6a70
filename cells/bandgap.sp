.subckt bandgap vdd_osc vss vref

* PMOS MIRROR
* Long devices, so the branches match although vref sits up to 0.17 V from a and b.
xmpa a pg vdd_osc vdd_osc sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u            ; branch A, 5.3 uA at Vsg near 0.58 V
xmpb b pg vdd_osc vdd_osc sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u            ; as xmpa
xmpo vref pg vdd_osc vdd_osc sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; as xmpa
xmpd pg pg vdd_osc vdd_osc sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u            ; gate line diode, half a branch
xmpt tail pg vdd_osc vdd_osc sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; amplifier tail, 2.2 uA
xmps sense pg vdd_osc vdd_osc sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; start-up sense, one branch

* BRANCH A
xqa a a vss vss npn13G2 Nx=1                                                                     ; unit emitter, 1 to 8 against branch B
xr2at a ta vss rppd w=0.5u l=97u b=0                                                             ; R2 of 200 kOhm, 50 kOhm above the tap
xr2ab ta vss vss rppd w=0.5u l=291u b=0                                                          ; 150 kOhm below, tap at 0.75 Vbe

* BRANCH B
xr1 b e8 vss rppd w=0.5u l=57.5u b=0                                                             ; R1, 30 kOhm, R2/R1 set for zero slope at 27 C
xqb1 e8 e8 vss vss npn13G2 Nx=1                                                                  ; eight unit emitters, 1.8 uA in all at 27 C
xqb2 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xqb3 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xqb4 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xqb5 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xqb6 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xqb7 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xqb8 e8 e8 vss vss npn13G2 Nx=1                                                                  ; as xqb1
xr2bt b tb vss rppd w=0.5u l=97u b=0                                                             ; as xr2at
xr2bb tb vss vss rppd w=0.5u l=291u b=0                                                          ; as xr2ab

* AMPLIFIER
* The inputs sit at the R2 taps (0.41 to 0.58 V), so a PMOS pair fits under 1.425 V.
xm1 n1 ta tail tail sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; input pair, 1.1 uA each
xm2 g2 tb tail tail sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; as xm1
xm3 n1 n1 vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; load, long for gain
xm4 g2 n1 vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; as xm3
* xm5 sits 0.6 V higher in drain voltage than xm3 and draws more for the same gate
* voltage, so its width is trimmed until g2 equals n1 and the systematic offset vanishes.
xm5 pg g2 vss vss sg13_lv_nmos w=3.9u l=4u as=1.326p ad=1.326p ps=8.48u pd=8.48u                 ; second stage, 2.65 uA
xcc g2 vss cap_cmim w=36u l=36u                                                                  ; 1.9 pF, dominant pole

* OUTPUT
xr3 vref vss vss rppd w=0.5u l=220.5u b=0                                                        ; R3, 113 kOhm for 0.60 V

* START-UP
* The sense copy holds sense near the rail while the core runs. Below about 60% of the
* branch current sense falls and the hv PMOS lifts g2, which also clears the low-current
* states where a and b differ by less than the amplifier offset.
xrs sense vss vss rppd w=0.5u l=584u b=0                                                         ; 300 kOhm, trips near 3 uA
xmst g2 sense vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; hv for the full supply across it, weak to limit the kick

* WIRE ESTIMATES
cw_vref vref vss 10f                                                                             ; wire estimate
cw_pg pg vss 5f                                                                                  ; wire estimate
.ends bandgap
