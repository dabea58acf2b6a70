.subckt mmd_extend vdd vss ckp ckn m1p m1n m3p m3n f2p f2n f3p f3n mi2p mi2n c3p c3n p0 p1 p2 p3 r0 r1 r2 r3 r4 en ib out
* Single-finger devices carry junctions from w and a 0.34 um extension. Multi-finger
* devices leave as/ad to the kit, which shares their inner diffusions.

* BIAS
Xdiode ib ib vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 10 uA at about 0.47 V, twice minimum length for matching

* RATIO REGISTER
* Clocked by the ungated output just before E, the edge where cell 0 decides its swallow.
* Every cell has sampled its bit by then, and cell 3 arms for the next 4-cell period after it.
* Bits written after rising edge m of out set the period that starts at edge m+2. outraw
* leads out by 0.21 ns at slow, so r[4:0] may change from 0.1 ns to 3.9 ns after a rising
* edge of out, the latest being 0.45 ns before the next edge of a ratio 8 period at 3.68 GHz
* (0.23 ns of kit setup for a 0.1 ns data slew at 1.08 V and 125 C included).
Xreg0 p0 qb0 outraw r0 vdd vdd vss sg13g2_dfrbp_1
Xreg1 p1 qb1 outraw r1 vdd vdd vss sg13g2_dfrbp_1
Xreg2 p2 qb2 outraw r2 vdd vdd vss sg13g2_dfrbp_1
Xreg3 q3 qb3 outraw r3 vdd vdd vss sg13g2_dfrbp_1
Xreg4 q4 qb4 outraw r4 vdd vdd vss sg13g2_dfrbp_1
Xmode m4 m4b outraw q4 vdd vdd vss sg13g2_dfrbp_1 ; mode of the running period, one period behind q4
Xbit3 p3 q3 q4 vdd vss sg13g2_and2_1 ; no swallow in cell 3 while it parks

* CELL 2 MODULUS INPUT, MI2 = MO3 OR NOT M4
* ext
Xt_ext s_ext ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4                                               ; 8x the diode, 80 uA for 2 GHz at slow
Xl1_ext mi2n m4b s_ext vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; lower switch, 1.5 um, light load on fo, about 0.1 V in triode under the upper pair
Xl2_ext u_ext m4 s_ext vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_ext mi2n m3p u_ext vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; upper switch
Xu2_ext mi2p m3n u_ext vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_ext vdd mi2p vss rppd w=0.5u l=8.6u b=0
Xrn_ext vdd mi2n vss rppd w=0.5u l=8.6u b=0
Cext_p mi2p vss 1f ; wire estimate
Cext_n mi2n vss 1f ; wire estimate

* CELL 3 CLOCK GATE
* Cell 3 gets an edge while the running or the next period uses four cells, inside its
* modulus window (mo3) and while fo3 is low. Otherwise it parks with fo3 high just before
* its arming edge, so a later 4-cell period starts in phase from any power-up state. The
* latch passes the enable only while fo2 is low.
Xeor eb q4 m4 vdd vss sg13g2_nor2_1
Xeinv e eb vdd vss sg13g2_inv_1
* park
Xt_park s_park ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xl1_park zn f3n s_park vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xl2_park u_park f3p s_park vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_park zn m3p u_park vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xu2_park zp m3n u_park vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_park vdd zp vss rppd w=0.5u l=8.6u b=0
Xrn_park vdd zn vss rppd w=0.5u l=8.6u b=0
Cpark_p zp vss 1f ; wire estimate
Cpark_n zn vss 1f ; wire estimate

* ena
Xt_ena s_ena ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xl1_ena g3n e s_ena vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xl2_ena u_ena eb s_ena vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_ena g3n zp u_ena vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xu2_ena g3p zn u_ena vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_ena vdd g3p vss rppd w=0.5u l=8.6u b=0
Xrn_ena vdd g3n vss rppd w=0.5u l=8.6u b=0
Cena_p g3p vss 1f ; wire estimate
Cena_n g3n vss 1f ; wire estimate

* len
Xt_len s_len ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_len a_len f2n s_len vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; clock pair, 2 um steers 80 uA fully with 0.3 V of clock
Xch_len h_len f2p s_len vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_len enn g3p a_len vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; track pair, same size as the clock pair
Xdn_len enp g3n a_len vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_len enn enp h_len vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; hold pair, as wide as the track pair, a weaker hold rings on slow clock edges
Xhn_len enp enn h_len vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_len vdd enp vss rppd w=0.5u l=8.6u b=0                                                           ; 4.5 kOhm, 0.36 V swing at 80 uA
Xrn_len vdd enn vss rppd w=0.5u l=8.6u b=0
Clen_p enp vss 1f ; wire estimate
Clen_n enn vss 1f ; wire estimate

* ck3
Xt_ck3 s_ck3 ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xl1_ck3 c3p enn s_ck3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xl2_ck3 u_ck3 enp s_ck3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_ck3 c3n f2p u_ck3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xu2_ck3 c3p f2n u_ck3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_ck3 vdd c3p vss rppd w=0.5u l=8.6u b=0
Xrn_ck3 vdd c3n vss rppd w=0.5u l=8.6u b=0
Cck3_p c3p vss 1f ; wire estimate
Cck3_n c3n vss 1f ; wire estimate

* OUTPUT RETIMING, MO1 SAMPLED BY THE INPUT CLOCK
* mrt
Xt_mrt s_mrt ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_mrt a_mrt ckn s_mrt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xch_mrt h_mrt ckp s_mrt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_mrt mrn m1p a_mrt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdn_mrt mrp m1n a_mrt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_mrt mrn mrp h_mrt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhn_mrt mrp mrn h_mrt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_mrt vdd mrp vss rppd w=0.5u l=8.6u b=0
Xrn_mrt vdd mrn vss rppd w=0.5u l=8.6u b=0
Cmrt_p mrp vss 1f ; wire estimate
Cmrt_n mrn vss 1f ; wire estimate

* srt
Xt_srt s_srt ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_srt a_srt ckp s_srt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xch_srt h_srt ckn s_srt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_srt rtn mrp a_srt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdn_srt rtp mrn a_srt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_srt rtn rtp h_srt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhn_srt rtp rtn h_srt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_srt vdd rtp vss rppd w=0.5u l=8.6u b=0
Xrn_srt vdd rtn vss rppd w=0.5u l=8.6u b=0
Csrt_p rtp vss 1f ; wire estimate
Csrt_n rtn vss 1f ; wire estimate

* CML TO CMOS
* Source followers drop the CML levels by about 0.6 V so a PMOS pair can take them.
Xfp vdd rtp lsp vss sg13_lv_nmos w=4u l=0.13u ng=2                                                   ; follower, wide for a small drop
Xfn vdd rtn lsn vss sg13_lv_nmos w=4u l=0.13u ng=2
Xsp lsp ib vss vss sg13_lv_nmos w=4u l=0.26u ng=2                                                    ; 4x the diode, 40 uA follower sink for the falling edge
Xsn lsn ib vss vss sg13_lv_nmos w=4u l=0.26u ng=2
Xpb_n pbias ib vss vss sg13_lv_nmos w=4u l=0.26u ng=2                                                ; 4x the diode, 40 uA into the PMOS diode
Xpb_p pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2                                             ; PMOS diode, twice minimum length
Xt_amp s_amp pbias vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6                                           ; 3x the PMOS diode, 120 uA
Xap amo lsp s_amp vdd sg13_lv_pmos w=4u l=0.13u ng=2                                                 ; PMOS pair, the shifted levels sit well below its source
Xan amr lsn s_amp vdd sg13_lv_pmos w=4u l=0.13u ng=2
* Resistor loads to vss, not a mirror: a mirror turns off too slowly and cost 0.3 ns here.
Xrap amo vss vss rppd w=0.5u l=13u b=0 ; 7 kOhm, high level 0.84 V, well over the inverter threshold
Xran amr vss vss rppd w=0.5u l=13u b=0
Clsp lsp vss 1f ; wire estimate
Clsn lsn vss 1f ; wire estimate
Camo amo vss 1f ; wire estimate
Xdrv outraw amo vdd vss sg13g2_inv_2 ; seven flip-flop clocks and the output gate
Craw outraw vss 5f ; wire estimate

* SYNCHRONOUS OUTPUT GATE
* en is taken on the falling edge of the output, so the gate changes only while the output is low.
Xclkn outrawb outraw vdd vss sg13g2_inv_1
Xens ens ensb outrawb en vdd vdd vss sg13g2_dfrbp_1
Xgate out outraw ens vdd vss sg13g2_and2_2 ; PFD clock, a kit buffer and 10 fF of wire
.ends mmd_extend
