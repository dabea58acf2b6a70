* Junction areas and perimeters of every MOS are the kit's automatic values, which use the
* drawn width, ng and the same 0.34 um diffusion extension (z1) as the layout. The cell holds
* no wire estimates: the IP's benches simulate the extraction of its drawing
* (layout/charge_pump.py, make layout), which gives every net its wiring capacitance.

.subckt charge_pump vdd vss up upb dn dnb t0 t1 t2 t3 t4 t5 en ib out

* REFERENCE AND CASCODE BIAS
xref_cascode ib ncas ref_steered vss sg13_lv_nmos w=7.2u l=1u ng=4            ; slice cascode density, so the mirror sees the slice Vds
xref_steer ref_steered vdd ref_drain vss sg13_lv_nmos w=3.6u l=0.13u ng=4      ; copies the slice steering switch
xref_diode ref_drain ib ref_source vss sg13_lv_nmos w=44.2u l=12u ng=4         ; 10 uA, width set for 2.81 uA a unit, gate on the cascode drain
xref_select ref_source vdd vss vss sg13_lv_nmos w=3.6u l=0.13u ng=4            ; copies the slice code switch
xref_pmos_sink pmir ib vss vss sg13_lv_nmos w=24u l=12u ng=2                   ; two units, 5.6 uA for the PMOS tail mirror
xref_pmos_diode pmir pmir vdd vdd sg13_lv_pmos w=8u l=2u ng=2                  ; PMOS tail reference, twice minimum length and more
xref_ncas_source ncas pmir vdd vdd sg13_lv_pmos w=4u l=2u ng=1                 ; 2.8 uA into the ncas diode
xref_ncas_diode ncas ncas vss vss sg13_lv_nmos w=0.5u l=3u ng=1                ; low W/L sets the slice drain near 0.21 V
xref_tail_source ntail pmir vdd vdd sg13_lv_pmos w=4u l=2u ng=1                ; 2.8 uA into the amplifier tail diode
xref_tail_diode ntail ntail vss vss sg13_lv_nmos w=12u l=12u ng=1              ; one unit, keeps the amplifier tails off ib
xref_pcas_sink pcas ib vss vss sg13_lv_nmos w=12u l=12u ng=1                   ; one unit, 2.8 uA out of the pcas diode
xref_pcas_diode pcas pcas vdd vdd sg13_lv_pmos w=1u l=2u ng=1                  ; low W/L sets the slice drain near vdd - 0.23 V
xdecap_ncas ncas vss cap_cmim w=15u l=15u                                      ; 0.34 pF against cascode gate coupling
xdecap_pcas vdd pcas cap_cmim w=15u l=15u                                      ; 0.34 pF
xdecap_nbias ib vss cap_cmim w=60u l=60u                                       ; 5.4 pF at the slices, beside about 75 pF of their gates

* BLEED BIAS
* One up unit over one down unit, both built as in a slice, with the up gate on its cascode
* drain. pbleed is then the pbias that a replica would settle to with its midpoint near
* 0.6 V, but it does not follow node A's mean. On pbias the bleed moved with the replica's
* correction, 0.4 fC a cycle for 100 mV of the mean at 0.6 V and far more where a cascode
* leaves saturation, and that current reached out a loop delay late.
xbref_select bref_source vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1                ; as xup_select
xbref_source bref_drain pbleed bref_source vdd sg13_lv_pmos w=10u l=5u ng=1         ; one up unit
xbref_steer bref_steered vss bref_drain vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; as xup_steer
xbref_cascode pbleed pcas bref_steered vdd sg13_lv_pmos w=2u l=0.5u ng=2            ; as xup_cascode
xbref_sink_cascode pbleed ncas bref_sink_steered vss sg13_lv_nmos w=2u l=1u ng=1    ; as xdn_cascode
xbref_sink_steer bref_sink_steered vdd bref_sink_drain vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xdn_steer
xbref_sink bref_sink_drain ib bref_sink_source vss sg13_lv_nmos w=12u l=12u ng=1    ; one down unit, 2.8 uA
xbref_sink_select bref_sink_source vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; as xdn_select
xdecap_pbleed vdd pbleed cap_cmim w=30u l=30u                                      ; 1.35 pF beside the bleed gates

* SLICE SELECT
* The code bits alone select slices. A selected slice conducts whether en is high or low, so
* enabling the pump changes only the steering and draws no gate charge from the bias lines.
xinv_bitb0 bitb0 t0 vdd vss sg13g2_inv_1
xinv_bitb1 bitb1 t1 vdd vss sg13g2_inv_1
xinv_bitb2 bitb2 t2 vdd vss sg13g2_inv_1
xinv_bitb3 bitb3 t3 vdd vss sg13g2_inv_1
xinv_bitb4 bitb4 t4 vdd vss sg13g2_inv_1
xinv_bitb5 bitb5 t5 vdd vss sg13g2_inv_1
xinv_bit0 bit0 bitb0 vdd vss sg13g2_inv_1
xinv_bit1 bit1 bitb1 vdd vss sg13g2_inv_1
xinv_bit2 bit2 bitb2 vdd vss sg13g2_inv_1
xinv_bit3 bit3 bitb3 vdd vss sg13g2_inv_1
xinv_bit4 bit4 bitb4 vdd vss sg13g2_inv_1
xinv_bit5 bit5 bitb5 vdd vss sg13g2_inv_1

* CODE LINES

* SWITCH DRIVE
* With en low every selected slice dumps up and down, so out is tristated. en selects between
* the PFD output and a tied level in one kit mux per input, and all four muxes take their PFD
* input on A1, so the two switches of each steering pair still change together.
xtie_high steer_high vdd vss sg13g2_tiehi
xtie_low steer_low vdd vss sg13g2_tielo
xgate_up up_gated steer_low up en vdd vss sg13g2_mux2_1
xgate_upb upb_gated steer_high upb en vdd vss sg13g2_mux2_1
xgate_dn dn_gated steer_low dn en vdd vss sg13g2_mux2_1
xgate_dnb dnb_gated steer_high dnb en vdd vss sg13g2_mux2_1
xbuf_up up_drive up_gated vdd vss sg13g2_buf_4
xbuf_upb upb_drive upb_gated vdd vss sg13g2_buf_4
xbuf_dn dn_drive dn_gated vdd vss sg13g2_buf_4
xbuf_dnb dnb_drive dnb_gated vdd vss sg13g2_buf_4

* DRIVE LINES

* BLEED DRIVE
* Gate levels of the bleed's PMOS steering pair: bleed_on is low, turning the steering switch
* on, while en is high, and bleed_off is its complement for the dump switch.
xinv_bleed_on bleed_on en vdd vss sg13g2_inv_1
xinv_bleed_off bleed_off bleed_on vdd vss sg13g2_inv_1

* BLEED LINES

* DAC SLICES
xslice0 vdd vss up_drive upb_drive dn_drive dnb_drive bit0 bitb0 bleed_on bleed_off pcas ncas pbias pbleed ib vbuf out charge_pump_slice units=1
xslice1 vdd vss up_drive upb_drive dn_drive dnb_drive bit1 bitb1 bleed_on bleed_off pcas ncas pbias pbleed ib vbuf out charge_pump_slice units=2
xslice2 vdd vss up_drive upb_drive dn_drive dnb_drive bit2 bitb2 bleed_on bleed_off pcas ncas pbias pbleed ib vbuf out charge_pump_slice units=4
xslice3 vdd vss up_drive upb_drive dn_drive dnb_drive bit3 bitb3 bleed_on bleed_off pcas ncas pbias pbleed ib vbuf out charge_pump_slice units=8
xslice4 vdd vss up_drive upb_drive dn_drive dnb_drive bit4 bitb4 bleed_on bleed_off pcas ncas pbias pbleed ib vbuf out charge_pump_slice units=16
xslice5 vdd vss up_drive upb_drive dn_drive dnb_drive bit5 bitb5 bleed_on bleed_off pcas ncas pbias pbleed ib vbuf out charge_pump_slice units=32

* REPLICA
* Eight units, always on, built exactly as a slice. A 1 mV difference in switch drop gave
* 0.8% of mismatch, so the switches are copied device for device. The amplifier moves
* pbias until the replica midpoint equals the mean of out.
xrep_up_select rep_up_source vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8             ; eight slice units
xrep_up_source rep_up_drain pbias rep_up_source vdd sg13_lv_pmos w=80u l=5u ng=8
xrep_up_steer rep_up_steered vss rep_up_drain vdd sg13_lv_pmos w=16u l=0.13u ng=8
xrep_up_cascode replica pcas rep_up_steered vdd sg13_lv_pmos w=16u l=0.5u ng=16
xrep_dn_cascode replica ncas rep_dn_steered vss sg13_lv_nmos w=16u l=1u ng=8
xrep_dn_steer rep_dn_steered vdd rep_dn_drain vss sg13_lv_nmos w=8u l=0.13u ng=8
xrep_dn_source rep_dn_drain ib rep_dn_source vss sg13_lv_nmos w=96u l=12u ng=8
xrep_dn_select rep_dn_source vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=8

* REPLICA LOOP
* pbias carries about 35 pF of slice gates and is the dominant pole. A Miller capacitor
* across the replica left at most 13 deg of margin at typical and pbias rang at about 4 MHz,
* so the replica midpoint is loaded instead by 33 kOhm in series with 6 pF. A plain resistor
* let the loop's own error through as up/down mismatch where the up cascodes leave
* saturation (4.0% at slow with out at 0.9 V in one mismatch sample). The amplifier compares
* against a low-pass copy of out, so it follows the mean of out and not the ripple of each
* pulse. The 6 pF and its hold return to that copy (out_mean), which the replica follows, so
* both plates move together. Returned to vss or to vbuf, the capacitor drew its charge through
* the replica whenever node A's mean moved, and the bleed carried it back over 1 to 2 us.
* The copy is filtered from vbuf and not from out, so node A carries only the buffer's gate.
* Hung on out, the filter drew 10 uS from node A above 1.6 MHz.
xamp vdd vss replica out_mean pbias_drive ntail pmir charge_pump_ota
xpbias_link pbias_drive pbias vss rppd w=2u l=0.5u b=0                         ; carries no current, the pump bench injects across it to probe the loop
xrep_load replica rep_zero vss rhigh w=0.5u l=10u b=0                          ; 33 kOhm, 57 deg at fast
xrep_zero rep_zero out_mean cap_cmim w=63u l=63u                               ; 6 pF, zero near 800 kHz, well below the crossover
xrep_hold rep_zero out_mean vss rhigh w=0.5u l=300u b=0                        ; 1 MOhm, a DC path for the operating point
xmean_filter vbuf out_mean vss rhigh w=0.5u l=31u b=0                          ; 100 kOhm, carries gate current and a few nA from the hold
xmean_cap out_mean vss cap_cmim w=26u l=26u                                    ; 1 pF, 100 ns, about 15 reference cycles

* PARKING BUFFER
* vbuf also feeds the mean filter, so the buffer's offset moves the point where the replica
* matches up and down.
xbuffer vdd vss out vbuf vbuf ntail pmir charge_pump_ota
xdecap_vbuf vbuf vss cap_cmim w=36u l=36u                                      ; 2 pF, holds the parked nodes of unselected slices
.ends charge_pump

.subckt charge_pump_slice vdd vss up upb dn dnb t tb bleed_on bleed_off pcas ncas pbias pbleed nbias vbuf out units=1

* CASCODE GATES
* A slice whose code bit is low gets its cascode gates at the rails and its cascode sources
* parked at vbuf. Cascode gates parked at vbuf instead leak more into out at 125 C, because
* the buffer error then drives the zero-biased cascodes. The local capacitors hold the gates
* while the steered cascode sources swing. Through the pass gates alone a gate followed its
* source by up to 40 mV on each edge.
xpcas_pass_n pcas_local t pcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1           ; static pass gate, no DC current
xpcas_pass_p pcas_local tb pcas vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; static
xpcas_off pcas_local t vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1               ; static
xncas_pass_n ncas_local t ncas vss sg13_lv_nmos w=0.3u l=0.13u ng=1           ; static
xncas_pass_p ncas_local tb ncas vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; static
xncas_off ncas_local tb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              ; static
xpcas_decap vdd pcas_local cap_cmim w={5.77u*sqrt(units)} l={5.77u*sqrt(units)}   ; 50 fF a unit, five times the up cascode gate
xncas_decap ncas_local vss cap_cmim w={8.16u*sqrt(units)} l={8.16u*sqrt(units)}   ; 100 fF a unit, five times the down cascode gate

* BLEED
* A quarter-size copy of the up path on pbleed, steered by en alone. With en low it dumps
* through its own dummy cascode, which holds the current device's drain where it sits with
* en high.
xbleed_select bleed_source tb vdd vdd sg13_lv_pmos w={0.5u*units} l=0.13u ng={units}       ; code bit, static
xbleed_mirror bleed_drain pbleed bleed_source vdd sg13_lv_pmos w={2.32u*units} l=5u ng={units} ; 0.25 of the up unit at typical
xbleed_steer bleed_steered bleed_on bleed_drain vdd sg13_lv_pmos w={0.5u*units} l=0.13u ng={units} ; copies the up switch drop
xbleed_dump bleed_dumped bleed_off bleed_drain vdd sg13_lv_pmos w={0.5u*units} l=0.13u ng={units} ; as xbleed_steer
xbleed_park_n bleed_steered tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; static
xbleed_park_p bleed_steered t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; static
xbleed_hold_n bleed_drain tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                      ; static
xbleed_hold_p bleed_drain t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                       ; static
xbleed_cascode out pcas_local bleed_steered vdd sg13_lv_pmos w={0.5u*units} l=0.5u ng={units} ; up cascode density
xbleed_dummy vss pcas_local bleed_dumped vdd sg13_lv_pmos w={0.5u*units} l=0.5u ng={units}  ; as xbleed_cascode

* UP CELL
* The current device always conducts in a selected slice. up steers it to the output cascode
* and upb to a dummy cascode that dumps into vss. Both cascodes hold the drain near
* vdd - 0.23 V, so neither the gate-source nor the drain voltage of the current device moves
* when the pump switches, and the large gate does not kick pbias.
xup_select up_source tb vdd vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}             ; code bit, 2 mV drop at 2.8 uA a unit, static
xup_source up_drain pbias up_source vdd sg13_lv_pmos w={10u*units} l=5u ng={units}       ; 50 um2 a unit for 0.3% sigma
xup_steer up_steered upb up_drain vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}       ; 2 mV drop at 2.8 uA a unit
xup_dump up_dumped up up_drain vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}          ; as xup_steer, so the drain sees one load
xup_park_n up_steered tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                       ; static
xup_park_p up_steered t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                        ; static
xup_hold_n up_drain tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                         ; static
xup_hold_p up_drain t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                          ; static
xup_cascode out pcas_local up_steered vdd sg13_lv_pmos w={2u*units} l=0.5u ng={2*units}  ; W/L 4 stays near saturation at 0.24 V, two fingers share the drain
xup_dummy vss pcas_local up_dumped vdd sg13_lv_pmos w={2u*units} l=0.5u ng={2*units}     ; as xup_cascode, 0.97 V across it at most

* DOWN CELL
* Mirror image of the up cell, the dummy cascode dumps into vdd. The current device runs at
* W/L 1 so that it saturates at about 0.16 V with 0.21 V across it. At W/L 0.2 it sat in
* triode, and its 3 pF of gate-drain capacitance tied ib to the drain node on every edge.
xdn_cascode out ncas_local dn_steered vss sg13_lv_nmos w={2u*units} l=1u ng={units}      ; moderate inversion, 0.1 V saturation
xdn_dummy vdd ncas_local dn_dumped vss sg13_lv_nmos w={2u*units} l=1u ng={units}         ; as xdn_cascode, 1.0 V across it at most
xdn_park_n dn_steered tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                       ; static
xdn_park_p dn_steered t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                        ; static
xdn_hold_n dn_drain tb vbuf vss sg13_lv_nmos w=0.3u l=0.13u ng=1                         ; static
xdn_hold_p dn_drain t vbuf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1                          ; static
xdn_steer dn_steered dn dn_drain vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}        ; 2 mV drop at 2.8 uA a unit
xdn_dump dn_dumped dnb dn_drain vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}         ; as xdn_steer
xdn_source dn_drain nbias dn_source vss sg13_lv_nmos w={12u*units} l=12u ng={units}      ; 144 um2 a unit for matching at a gm/I of 13 /V
xdn_select dn_source t vss vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}              ; code bit, static
.ends charge_pump_slice

.subckt charge_pump_ota vdd vss inp inn out nbias pmir

* TAILS
xtail_n tail_n nbias vss vss sg13_lv_nmos w=24u l=12u ng=2      ; two units, 5.6 uA from the reference
xtail_p tail_p pmir vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; 5.6 uA from the PMOS reference

* NMOS PAIR, ACTIVE ABOVE ABOUT 0.45 V
* At 1.14 V and 125 C with the inputs at 0.9 V, W/L 2 loads held the pair's drains 60 mV
* above its sources, so the pair sat in triode and the replica settled up to 15 mV from out.
* The wide pair and loads leave about 0.12 V across the pair there.
xin_na n_a inp tail_n vss sg13_lv_nmos w=16u l=1u ng=2          ; weak inversion, Vgs near 0.25 V at slow
xin_nb n_b inn tail_n vss sg13_lv_nmos w=16u l=1u ng=2          ; matches xin_na
xload_na n_a n_a vdd vdd sg13_lv_pmos w=16u l=1u ng=2           ; W/L 16, n_a near vdd - 0.37 V at slow
xload_nb n_b n_b vdd vdd sg13_lv_pmos w=16u l=1u ng=2           ; as xload_na
xout_na out n_a vdd vdd sg13_lv_pmos w=16u l=1u ng=2            ; as xload_na
xturn_nb n_c n_b vdd vdd sg13_lv_pmos w=16u l=1u ng=2           ; as xload_na
xturn_nc n_c n_c vss vss sg13_lv_nmos w=1u l=2u ng=1            ; low W/L, output swings to 0.1 V
xout_nc out n_c vss vss sg13_lv_nmos w=1u l=2u ng=1             ; as xturn_nc

* PMOS PAIR, ACTIVE BELOW ABOUT 0.6 V
xin_pa p_a inp tail_p vdd sg13_lv_pmos w=8u l=1u ng=2           ; weak inversion for a high common-mode ceiling
xin_pb p_b inn tail_p vdd sg13_lv_pmos w=8u l=1u ng=2           ; matches xin_pa
xload_pa p_a p_a vss vss sg13_lv_nmos w=1u l=2u ng=1            ; as xturn_nc
xload_pb p_b p_b vss vss sg13_lv_nmos w=1u l=2u ng=1            ; as xturn_nc
xout_pa out p_a vss vss sg13_lv_nmos w=1u l=2u ng=1             ; as xturn_nc
xturn_pb p_c p_b vss vss sg13_lv_nmos w=1u l=2u ng=1            ; as xturn_nc
xturn_pc p_c p_c vdd vdd sg13_lv_pmos w=16u l=1u ng=2           ; as xload_na
xout_pc out p_c vdd vdd sg13_lv_pmos w=16u l=1u ng=2            ; as xload_na
.ends charge_pump_ota
