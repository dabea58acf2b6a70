* Junction areas and perimeters of every MOS are the kit's automatic values, which use the
* drawn width, ng and the same 0.34 um diffusion extension (z1) as the layout.

.subckt charge_pump vdd vss up upb dn dnb t0 t1 t2 t3 t4 t5 en ib out

* REFERENCE AND CASCODE BIAS
xref_cascode ib ncas ref_steered vss sg13_lv_nmos w=7.2u l=1u ng=4            ; slice cascode density, so the mirror sees the slice Vds
xref_steer ref_steered vdd ref_drain vss sg13_lv_nmos w=3.6u l=0.13u ng=4      ; copies the slice steering switch
xref_diode ref_drain ib ref_source vss sg13_lv_nmos w=10.8u l=15u ng=4         ; 10 uA at the unit density, gate on the cascode drain
xref_select ref_source vdd vss vss sg13_lv_nmos w=3.6u l=0.13u ng=4            ; copies the slice code switch
xref_pmos_sink pmir ib vss vss sg13_lv_nmos w=6u l=15u ng=2                    ; 5.6 uA for the PMOS tail mirror
xref_pmos_diode pmir pmir vdd vdd sg13_lv_pmos w=8u l=2u ng=2                  ; PMOS tail reference, twice minimum length and more
xref_ncas_source ncas pmir vdd vdd sg13_lv_pmos w=4u l=2u ng=1                 ; 2.8 uA into the ncas diode
xref_ncas_diode ncas ncas vss vss sg13_lv_nmos w=0.5u l=3u ng=1                ; low W/L sets the slice drain near 0.21 V
xref_pcas_sink pcas ib vss vss sg13_lv_nmos w=3u l=15u ng=1                    ; 2.8 uA out of the pcas diode
xref_pcas_diode pcas pcas vdd vdd sg13_lv_pmos w=1u l=2u ng=1                  ; low W/L sets the slice drain near vdd - 0.23 V
xdecap_ncas ncas vss cap_cmim w=15u l=15u                                      ; 0.34 pF against cascode gate coupling
xdecap_pcas vdd pcas cap_cmim w=15u l=15u                                      ; 0.34 pF

* SLICE ENABLE
xgate_te0 teb0 t0 en vdd vss sg13g2_nand2_1
xgate_te1 teb1 t1 en vdd vss sg13g2_nand2_1
xgate_te2 teb2 t2 en vdd vss sg13g2_nand2_1
xgate_te3 teb3 t3 en vdd vss sg13g2_nand2_1
xgate_te4 teb4 t4 en vdd vss sg13g2_nand2_1
xgate_te5 teb5 t5 en vdd vss sg13g2_nand2_1
xinv_te0 te0 teb0 vdd vss sg13g2_inv_1
xinv_te1 te1 teb1 vdd vss sg13g2_inv_1
xinv_te2 te2 teb2 vdd vss sg13g2_inv_1
xinv_te3 te3 teb3 vdd vss sg13g2_inv_1
xinv_te4 te4 teb4 vdd vss sg13g2_inv_1
xinv_te5 te5 teb5 vdd vss sg13g2_inv_1

* SWITCH DRIVE
* Both polarities of up and dn go through equal buffers, so the two switches of each
* steering pair change together.
xbuf_up up_drive up vdd vss sg13g2_buf_4
xbuf_upb upb_drive upb vdd vss sg13g2_buf_4
xbuf_dn dn_drive dn vdd vss sg13g2_buf_4
xbuf_dnb dnb_drive dnb vdd vss sg13g2_buf_4

* DAC SLICES
xslice0 vdd vss up_drive upb_drive dn_drive dnb_drive te0 teb0 pcas ncas pbias ib vbuf out charge_pump_slice units=1
xslice1 vdd vss up_drive upb_drive dn_drive dnb_drive te1 teb1 pcas ncas pbias ib vbuf out charge_pump_slice units=2
xslice2 vdd vss up_drive upb_drive dn_drive dnb_drive te2 teb2 pcas ncas pbias ib vbuf out charge_pump_slice units=4
xslice3 vdd vss up_drive upb_drive dn_drive dnb_drive te3 teb3 pcas ncas pbias ib vbuf out charge_pump_slice units=8
xslice4 vdd vss up_drive upb_drive dn_drive dnb_drive te4 teb4 pcas ncas pbias ib vbuf out charge_pump_slice units=16
xslice5 vdd vss up_drive upb_drive dn_drive dnb_drive te5 teb5 pcas ncas pbias ib vbuf out charge_pump_slice units=32

* REPLICA
* Eight units, always on, built exactly as a slice. A 1 mV difference in switch drop gave
* 0.8% of mismatch, so the switches are copied device for device. The amplifier moves
* pbias until the replica midpoint equals out.
xrep_up_select rep_up_source vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8             ; eight slice units
xrep_up_source rep_up_drain pbias rep_up_source vdd sg13_lv_pmos w=80u l=5u ng=8
xrep_up_steer rep_up_steered vss rep_up_drain vdd sg13_lv_pmos w=16u l=0.13u ng=8
xrep_up_cascode replica pcas rep_up_steered vdd sg13_lv_pmos w=16u l=0.5u ng=16
xrep_dn_cascode replica ncas rep_dn_steered vss sg13_lv_nmos w=16u l=1u ng=8
xrep_dn_steer rep_dn_steered vdd rep_dn_drain vss sg13_lv_nmos w=8u l=0.13u ng=8
xrep_dn_source rep_dn_drain ib rep_dn_source vss sg13_lv_nmos w=24u l=15u ng=8
xrep_dn_select rep_dn_source vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xamp vdd vss replica out pbias ib pmir charge_pump_ota
xcomp replica pbias cap_cmim w=26u l=26u                                       ; 1 pF Miller cap, splits the pbias and replica poles
cwire_replica replica vss 5f                                                   ; wire estimate

* PARKING BUFFER
xbuffer vdd vss out vbuf vbuf ib pmir charge_pump_ota
xdecap_vbuf vbuf vss cap_cmim w=36u l=36u                                      ; 2 pF, holds the parked nodes of disabled slices
cwire_vbuf vbuf vss 20f                                                        ; wire estimate
cwire_out out vss 20f                                                          ; wire estimate
.ends charge_pump

.subckt charge_pump_slice vdd vss up upb dn dnb t tb pcas ncas pbias nbias vbuf out units=1

* CASCODE GATES
* A disabled slice (code bit or en low) gets its cascode gates at the rails and its cascode
* sources parked at vbuf. Cascode gates parked at vbuf instead leak more into out at 125 C,
* because the buffer error then drives the zero-biased cascodes.
xpcas_pass_n pcas_local t pcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1           ; static pass gate, no DC current
xpcas_pass_p pcas_local tb pcas vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; static
xpcas_off pcas_local t vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1               ; static
xncas_pass_n ncas_local t ncas vss sg13_lv_nmos w=0.3u l=0.13u ng=1           ; static
xncas_pass_p ncas_local tb ncas vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; static
xncas_off ncas_local tb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              ; static

* UP CELL
* The current device always conducts in an enabled slice. up steers it to the output cascode
* and upb to a dummy cascode that dumps into vss. Both cascodes hold the drain near
* vdd - 0.23 V, so neither the gate-source nor the drain voltage of the current device moves
* when the pump switches, and the large gate does not kick pbias.
xup_select up_source tb vdd vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}             ; code bit, 2 mV drop at 2.8 uA a unit, static
xup_source up_drain pbias up_source vdd sg13_lv_pmos w={10u*units} l=5u ng={units}       ; 50 um2 a unit for 0.3% sigma
xup_steer up_steered upb up_drain vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}       ; 2 mV drop at 2.8 uA a unit
xup_dump up_dumped up up_drain vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}          ; as xup_steer, so the drain sees one load
xup_park_n up_steered tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                       ; static
xup_park_p up_steered t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                        ; static
xup_cascode out pcas_local up_steered vdd sg13_lv_pmos w={2u*units} l=0.5u ng={2*units}  ; W/L 4 stays near saturation at 0.24 V, two fingers share the drain
xup_dummy vss pcas_local up_dumped vdd sg13_lv_pmos w={2u*units} l=0.5u ng={2*units}     ; as xup_cascode, 0.97 V across it at most

* DOWN CELL
* Mirror image of the up cell, the dummy cascode dumps into vdd.
xdn_cascode out ncas_local dn_steered vss sg13_lv_nmos w={2u*units} l=1u ng={units}      ; moderate inversion, 0.1 V saturation
xdn_dummy vdd ncas_local dn_dumped vss sg13_lv_nmos w={2u*units} l=1u ng={units}         ; as xdn_cascode, 1.0 V across it at most
xdn_park_n dn_steered tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                       ; static
xdn_park_p dn_steered t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                        ; static
xdn_steer dn_steered dn dn_drain vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}        ; 2 mV drop at 2.8 uA a unit
xdn_dump dn_dumped dnb dn_drain vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}         ; as xdn_steer
xdn_source dn_drain nbias dn_source vss sg13_lv_nmos w={3u*units} l=15u ng={units}       ; 45 um2 a unit for 0.45% sigma
xdn_select dn_source t vss vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}              ; code bit, static
.ends charge_pump_slice

.subckt charge_pump_ota vdd vss inp inn out nbias pmir

* TAILS
xtail_n tail_n nbias vss vss sg13_lv_nmos w=6u l=15u ng=2       ; 5.6 uA from the reference
xtail_p tail_p pmir vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; 5.6 uA from the PMOS reference

* NMOS PAIR, ACTIVE ABOVE ABOUT 0.45 V
xin_na n_a inp tail_n vss sg13_lv_nmos w=4u l=1u ng=2           ; weak inversion for a low common-mode floor
xin_nb n_b inn tail_n vss sg13_lv_nmos w=4u l=1u ng=2           ; matches xin_na
xload_na n_a n_a vdd vdd sg13_lv_pmos w=4u l=2u ng=1            ; long mirrors for about 40 dB of gain
xload_nb n_b n_b vdd vdd sg13_lv_pmos w=4u l=2u ng=1            ; as xload_na
xout_na out n_a vdd vdd sg13_lv_pmos w=4u l=2u ng=1             ; as xload_na
xturn_nb n_c n_b vdd vdd sg13_lv_pmos w=4u l=2u ng=1            ; as xload_na
xturn_nc n_c n_c vss vss sg13_lv_nmos w=1u l=2u ng=1            ; low W/L, output swings to 0.1 V
xout_nc out n_c vss vss sg13_lv_nmos w=1u l=2u ng=1             ; as xturn_nc

* PMOS PAIR, ACTIVE BELOW ABOUT 0.6 V
xin_pa p_a inp tail_p vdd sg13_lv_pmos w=8u l=1u ng=2           ; weak inversion for a high common-mode ceiling
xin_pb p_b inn tail_p vdd sg13_lv_pmos w=8u l=1u ng=2           ; matches xin_pa
xload_pa p_a p_a vss vss sg13_lv_nmos w=1u l=2u ng=1            ; as xturn_nc
xload_pb p_b p_b vss vss sg13_lv_nmos w=1u l=2u ng=1            ; as xturn_nc
xout_pa out p_a vss vss sg13_lv_nmos w=1u l=2u ng=1             ; as xturn_nc
xturn_pb p_c p_b vss vss sg13_lv_nmos w=1u l=2u ng=1            ; as xturn_nc
xturn_pc p_c p_c vdd vdd sg13_lv_pmos w=4u l=2u ng=1            ; as xload_na
xout_pc out p_c vdd vdd sg13_lv_pmos w=4u l=2u ng=1             ; as xload_na
.ends charge_pump_ota
