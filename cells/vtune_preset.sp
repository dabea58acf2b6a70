.subckt vtune_preset vdd vss vref s0 s1 s2 s3 s4 en search a vtune cmp ib

* BIAS
xbias_in ib ib vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; ib diode near 0.58 V, inside 0.35 V to vdd - 0.3 V at every corner, doubles as the NMOS cascode bias
xbias_pm vbp ib vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 10 uA copy into the PMOS diode
xbias_pd vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS reference, wide for low saturation voltage
xbias_nm vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA copy into the low-voltage NMOS diode
xbias_nd vbn vbn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; NMOS reference for tails and sinks, weak inversion
xbias_cm vbpc vbn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA for the PMOS cascode bias
xbias_cd vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow diode puts vbpc near vdd - 0.7 V
cw_bias vbn vss 20f                                    ; wire estimate

* LADDER REGULATOR
* vref sees only a gate, so the bandgap output impedance does not load the ladder.
xreg_tail reg_t vbn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA tail
xreg_in1 reg_d vfb reg_t vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair at 0.6 V common mode
xreg_in2 reg_g vref reg_t vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xreg_in1
xreg_ld1 reg_d reg_d vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xreg_ld2 reg_g reg_d vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xreg_ld1
xreg_pass tap16 reg_g vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives 10 uA of ladder with 0.24 V of headroom at vdd = 1.14 V
xreg_cc reg_g tap16 cap_cmim w=31.6u l=31.6u           ; 1.5 pF Miller compensation

* LADDER
* 24 equal units from vss to the top, so tap k sits at (8 + k)/16 of vref and tap 8 is fed back.
xlad_b0 vss lb1 vss rppd w=1u l=14u b=0                ; unit 3.7 kOhm, 10 uA of ladder current
xlad_b1 lb1 lb2 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_b2 lb2 lb3 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_b3 lb3 lb4 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_b4 lb4 lb5 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_b5 lb5 lb6 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_b6 lb6 lb7 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_b7 lb7 tap0 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_00 tap0 tap1 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_01 tap1 tap2 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_02 tap2 tap3 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_03 tap3 tap4 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_04 tap4 tap5 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_05 tap5 tap6 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_06 tap6 tap7 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_07 tap7 vfb vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_08 vfb tap9 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_09 tap9 tap10 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_10 tap10 tap11 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_11 tap11 tap12 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_12 tap12 tap13 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_13 tap13 tap14 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_14 tap14 tap15 vss rppd w=1u l=14u b=0 ; as xlad_b0
xlad_15 tap15 tap16 vss rppd w=1u l=14u b=0 ; as xlad_b0

* SELECT COMPLEMENTS
xinv_s0 s0b s0 vdd vss sg13g2_inv_1
xinv_s1 s1b s1 vdd vss sg13g2_inv_1
xinv_s2 s2b s2 vdd vss sg13g2_inv_1
xinv_s3 s3b s3 vdd vss sg13g2_inv_1
xinv_s4 s4b s4 vdd vss sg13g2_inv_1
xinv_en enb en vdd vss sg13g2_inv_1
xinv_search searchb search vdd vss sg13g2_inv_1

* TAP MUX
* Binary tree of transmission gates. The mux output drives gates only, so its
* on resistance sets settling, never accuracy. Codes 16 to 31 all select tap 16.
xm1_0n m1_0 s0b tap0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum switch, gate load only
xm1_0p m1_0 s0 tap0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for the upper taps
xm1_1n m1_0 s0 tap1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_1p m1_0 s0b tap1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_2n m1_1 s0b tap2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_2p m1_1 s0 tap2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_3n m1_1 s0 tap3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_3p m1_1 s0b tap3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_4n m1_2 s0b tap4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_4p m1_2 s0 tap4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_5n m1_2 s0 tap5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_5p m1_2 s0b tap5 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_6n m1_3 s0b tap6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_6p m1_3 s0 tap6 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_7n m1_3 s0 tap7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_7p m1_3 s0b tap7 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_8n m1_4 s0b vfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_8p m1_4 s0 vfb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_9n m1_4 s0 tap9 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_9p m1_4 s0b tap9 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_10n m1_5 s0b tap10 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_10p m1_5 s0 tap10 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_11n m1_5 s0 tap11 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_11p m1_5 s0b tap11 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_12n m1_6 s0b tap12 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_12p m1_6 s0 tap12 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_13n m1_6 s0 tap13 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_13p m1_6 s0b tap13 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_14n m1_7 s0b tap14 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_14p m1_7 s0 tap14 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm1_15n m1_7 s0 tap15 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm1_15p m1_7 s0b tap15 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p

xm2_0n m2_0 s1b m1_0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_0p m2_0 s1 m1_0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_1n m2_0 s1 m1_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_1p m2_0 s1b m1_1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_2n m2_1 s1b m1_2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_2p m2_1 s1 m1_2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_3n m2_1 s1 m1_3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_3p m2_1 s1b m1_3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_4n m2_2 s1b m1_4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_4p m2_2 s1 m1_4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_5n m2_2 s1 m1_5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_5p m2_2 s1b m1_5 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_6n m2_3 s1b m1_6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_6p m2_3 s1 m1_6 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm2_7n m2_3 s1 m1_7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm2_7p m2_3 s1b m1_7 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p

xm3_0n m3_0 s2b m2_0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm3_0p m3_0 s2 m2_0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm3_1n m3_0 s2 m2_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm3_1p m3_0 s2b m2_1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm3_2n m3_1 s2b m2_2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm3_2p m3_1 s2 m2_2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm3_3n m3_1 s2 m2_3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm3_3p m3_1 s2b m2_3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p

xm4_0n m4 s3b m3_0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm4_0p m4 s3 m3_0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm4_1n m4 s3 m3_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm4_1p m4 s3b m3_1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p

xm5_0n tsel s4b m4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm5_0p tsel s4 m4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
xm5_1n tsel s4 tap16 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xm1_0n
xm5_1p tsel s4b tap16 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm1_0p
cw_tsel tsel vss 30f                                   ; wire estimate, mux to buffer

* BUFFER
* Feedback is taken ahead of the switch, so the loop stays closed with en = 0 and
* node a is met by a settled output when the switch closes. With en = 0 the output
* is also the comparator's reference.
xbuf_ota vdd vss buf_out tsel buf_o2 vbn vbp ib vbpc vtune_preset_ota
xbuf_src buf_out buf_o2 vdd vdd sg13_lv_pmos w=16u l=0.26u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 60 uA at rest, slews node a with the 50 uA that R1 and C1 draw
xbuf_snk buf_out vbn vss vss sg13_lv_nmos w=48u l=1u as=16.32p ad=16.32p ps=96.68u pd=96.68u ; 60 uA sink, C1 discharges at 50 uA
xbuf_rz buf_o2 buf_z vss rppd w=1u l=6u b=0            ; 1.6 kOhm, moves the output-stage zero into the left half plane
xbuf_cc buf_z buf_out cap_cmim w=25.8u l=25.8u         ; 1 pF Miller compensation
cw_buf buf_out vss 20f                                 ; wire estimate

* SWITCH TO NODE A
* When open, both gates sit at least 0.24 V beyond the 0.3 V to 0.9 V signal, so
* the channels are firmly off and the drain junctions set the leakage.
xsw_n a en buf_out vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; with the PMOS 1.4 kOhm worst (0.6 V), small against R1
xsw_p a enb buf_out vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as wide as the NMOS, since its drain junction to the well sets the leakage at 125 C
cw_a a vss 20f                                         ; wire estimate, switch to node a

* SEARCH OFFSET
* With search high the comparator's reference drops half a step below the tap, so the
* standby search ends on the nearest tap. The drop is a copy of ib (vref over the bias
* cell's rppd resistor) across rppd, so it follows vref and the sheet resistance as the
* ladder step does. The buffer supplies the current, because DC drawn through the mux
* would move the tap itself.
xsh_on sh_g search ib vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes the ib diode level, gate load only
xsh_off sh_g searchb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the sink off, no current with search low
xsh_sink tsh sh_g vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xbias_in, 10 uA near its 0.58 V drain, about 5% less at tap 1 and more at tap 16
xsh_r buf_out tsh vss rppd w=1u l=7.45u b=0            ; 1.98 kOhm, 19.8 mV at 10 uA: half a step plus the comparator's own 1 mV
cw_tsh tsh vss 5f                                      ; wire estimate

* COMPARATOR
xcmp_ota vdd vss vtune tsh cmp_o2 vbn vbp ib vbpc vtune_preset_ota
xcmp_src cmp_o3 cmp_o2 vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second gain stage
xcmp_snk cmp_o3 vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA sink
xcmp_inv cmp cmp_o3 vdd vss sg13g2_inv_1
cw_cmp cmp_o3 vss 5f                                   ; wire estimate
.ends vtune_preset

.subckt vtune_preset_ota vdd vss inp inn out vbn vbp vbnc vbpc
* Rail-to-rail folded cascode, out rises with inp - inn. The NMOS pair drops out
* near the 0.3 V tap and the PMOS pair near the 0.9 V tap, so every tap keeps one
* pair working.

* NMOS PAIR
xn_tail nt vbn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 10 uA
xn_inp fp1 inp nt vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; moderate inversion, low offset
xn_inn fp2 inn nt vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; matched to xn_inp

* PMOS PAIR
xp_tail pt vbp vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 10 uA
xp_inp fn1 inp pt pt sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; body at source keeps vsg low
xp_inn fn2 inn pt pt sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; matched to xp_inp

* FOLDING SOURCES
xt_1 fp1 vbp vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; 15 uA, covers the NMOS pair
xt_2 fp2 vbp vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; matched to xt_1

* CASCODES
xpc_1 o1 vbpc fp1 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; wide, low vsg leaves 0.2 V on the folding sources
xpc_2 out vbpc fp2 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matched to xpc_1
xnc_1 o1 vbnc fn1 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; from the 0.58 V ib diode, holds fn near 0.22 V
xnc_2 out vbnc fn2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to xnc_1

* MIRROR
xb_1 fn1 o1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 10 to 20 uA, vgs near 0.45 V keeps both it and the cascode saturated
xb_2 fn2 o1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; matched to xb_1
.ends vtune_preset_ota
