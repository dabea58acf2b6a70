.subckt mmd_cell vdd vss ckp ckn mip min p fop fon mop mon ib
* Single-finger devices carry junctions from w and a 0.34 um extension. Multi-finger
* devices leave as/ad to the kit, which shares their inner diffusions.

* BIAS
Xdiode ib ib vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 10 uA at about 0.47 V, twice minimum length for matching

* RATIO BIT
Xpinv_n pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; static bit, minimum inverter
Xpinv_p pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; static bit, minimum inverter

* OUTPUT FLIP-FLOP, D = not (fo or x)
* nfo
Xt_nfo s_nfo ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4                                               ; 8x the diode, 80 uA for 2 GHz at slow
Xl1_nfo g1p fop s_nfo vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       ; lower switch, 1.5 um, light load on fo, about 0.1 V in triode under the upper pair
Xl2_nfo u_nfo fon s_nfo vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_nfo g1p xp u_nfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; upper switch
Xu2_nfo g1n xn u_nfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_nfo vdd g1p vss rppd w=0.5u l=8.6u b=0
Xrn_nfo vdd g1n vss rppd w=0.5u l=8.6u b=0
Cnfo_p g1p vss 1f ; wire estimate
Cnfo_n g1n vss 1f ; wire estimate

* mfo
Xt_mfo s_mfo ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_mfo a_mfo ckn s_mfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; clock pair, 2 um steers 80 uA fully with 0.3 V of clock
Xch_mfo h_mfo ckp s_mfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_mfo m1n g1p a_mfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; track pair, same size as the clock pair
Xdn_mfo m1p g1n a_mfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_mfo m1n m1p h_mfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; hold pair, as wide as the track pair, a weaker hold rings on slow clock edges
Xhn_mfo m1p m1n h_mfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_mfo vdd m1p vss rppd w=0.5u l=8.6u b=0                                                           ; 4.5 kOhm, 0.36 V swing at 80 uA
Xrn_mfo vdd m1n vss rppd w=0.5u l=8.6u b=0
Cmfo_p m1p vss 1f ; wire estimate
Cmfo_n m1n vss 1f ; wire estimate

* sfo
Xt_sfo s_sfo ib vss vss sg13_lv_nmos w=16u l=0.26u ng=8                                              ; 16x the diode, 160 uA to drive the next cell's clock
Xct_sfo a_sfo ckp s_sfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; clock pair, as in the other latches
Xch_sfo h_sfo ckn s_sfo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_sfo fon m1p a_sfo vss sg13_lv_nmos w=4u l=0.13u ng=2
Xdn_sfo fop m1n a_sfo vss sg13_lv_nmos w=4u l=0.13u ng=2
Xhp_sfo fon fop h_sfo vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xhn_sfo fop fon h_sfo vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xrp_sfo vdd fop vss rppd w=0.5u l=5.9u b=0                                                           ; 3.1 kOhm, 0.5 V swing so the next cell clock pair switches fully
Xrn_sfo vdd fon vss rppd w=0.5u l=5.9u b=0
Csfo_p fop vss 1f ; wire estimate
Csfo_n fon vss 1f ; wire estimate

* MODULUS FLIP-FLOP, D = mi and fo
* amo
Xt_amo s_amo ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xl1_amo g2p fon s_amo vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xl2_amo u_amo fop s_amo vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_amo g2n mip u_amo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xu2_amo g2p min u_amo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_amo vdd g2p vss rppd w=0.5u l=8.6u b=0
Xrn_amo vdd g2n vss rppd w=0.5u l=8.6u b=0
Camo_p g2p vss 1f ; wire estimate
Camo_n g2n vss 1f ; wire estimate

* mmo
Xt_mmo s_mmo ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_mmo a_mmo ckn s_mmo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xch_mmo h_mmo ckp s_mmo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_mmo m2n g2p a_mmo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdn_mmo m2p g2n a_mmo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_mmo m2n m2p h_mmo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhn_mmo m2p m2n h_mmo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_mmo vdd m2p vss rppd w=0.5u l=8.6u b=0
Xrn_mmo vdd m2n vss rppd w=0.5u l=8.6u b=0
Cmmo_p m2p vss 1f ; wire estimate
Cmmo_n m2n vss 1f ; wire estimate

* smo
Xt_smo s_smo ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_smo a_smo ckp s_smo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xch_smo h_smo ckn s_smo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_smo mon m2p a_smo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdn_smo mop m2n a_smo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_smo mon mop h_smo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhn_smo mop mon h_smo vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_smo vdd mop vss rppd w=0.5u l=8.6u b=0
Xrn_smo vdd mon vss rppd w=0.5u l=8.6u b=0
Csmo_p mop vss 1f ; wire estimate
Csmo_n mon vss 1f ; wire estimate

* SWALLOW LATCH
* The bit is sampled here, at the rising edge that raises mo, and is held for the
* rest of the modulus window. A change of p later in the window is ignored.
* asw
Xt_asw s_asw ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xl1_asw g3p pb s_asw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xl2_asw u_asw p s_asw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xu1_asw g3n m2p u_asw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xu2_asw g3p m2n u_asw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_asw vdd g3p vss rppd w=0.5u l=8.6u b=0
Xrn_asw vdd g3n vss rppd w=0.5u l=8.6u b=0
Casw_p g3p vss 1f ; wire estimate
Casw_n g3n vss 1f ; wire estimate

* ssw
Xt_ssw s_ssw ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xct_ssw a_ssw ckp s_ssw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xch_ssw h_ssw ckn s_ssw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdp_ssw xn g3p a_ssw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdn_ssw xp g3n a_ssw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhp_ssw xn xp h_ssw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhn_ssw xp xn h_ssw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrp_ssw vdd xp vss rppd w=0.5u l=8.6u b=0
Xrn_ssw vdd xn vss rppd w=0.5u l=8.6u b=0
Cssw_p xp vss 1f ; wire estimate
Cssw_n xn vss 1f ; wire estimate
.ends mmd_cell
