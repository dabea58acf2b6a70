.subckt vco vdd_osc vss tp tn vtune en ib
* Multi-finger MOS use the kit's ng-aware junction areas (as=0), which count the shared drains.

* CROSS-COUPLED PAIR
xq_p tp base_p emitter vss npn13G2 Nx=4 ; ikf 9 mA, twice the peak collector current
xq_n tn base_n emitter vss npn13G2 Nx=4 ; matched to xq_p
cw_emitter emitter vss 6f ; wire estimate, emitters to the tail drain

* BASE COUPLING
xc_bp tn base_p cap_cmim w=7u l=7u ; 75 fF coupling
xc_bn tp base_n cap_cmim w=7u l=7u ; matched to xc_bp
xc_sp base_p vss cap_cmim w=10u l=10u ; 150 fF shunt, base swing 0.33 of the tank swing, enough to sustain band 0 at 125 C, Vbc under 0.4 V at the top band
xc_sn base_n vss cap_cmim w=10u l=10u ; matched to xc_sp
xr_bp base_p bias vss rppd w=1u l=19u b=0 ; 5 kOhm, far above the 300 Ohm of the coupling cap
xr_bn base_n bias vss rppd w=1u l=19u b=0 ; matched to xr_bp
cw_base_p base_p vss 3f ; wire estimate, crossed coupling run
cw_base_n base_n vss 3f ; wire estimate

* BASE BIAS
* The bases sit 0.45 V under vdd_osc, which leaves the tail 0.2 V at -40 C.
xr_top vdd_osc bias vss rppd w=1u l=17.2u b=0 ; 4.5 kOhm, 100 uA through the divider
xr_bot bias vss vss rppd w=1u l=39.9u b=0 ; 10.5 kOhm, sets 0.7 of vdd_osc
xc_bias bias vss cap_cmim w=40u l=40u ; 2.4 pF decoupling

* VARACTOR GATE LADDER
* The ladder carries a copy of the bias block's V/R current, so each tap sits a fixed fraction
* of vref above the gate-source voltage of an lv NMOS replica. The four groups then turn on at
* vtune levels set by vref and follow the varactor threshold over process and temperature.
xm_copy ladder_mirror ib vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same size as xm_diode, 10 uA copy of ib
xm_mirror ladder_mirror ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=32u l=1u ng=4 ; wide for a low saturation voltage, long for the vdd_osc rejection
xm_source tap_4 ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=128u l=1u ng=16 ; 40 uA, so the 2.5 uA drawn at each tap is small against the ladder current
xr_step_4 tap_4 tap_3 vss rppd w=1u l=27.606u b=0 ; 0.26 V group step at 37.5 uA
xr_step_3 tap_3 tap_2 vss rppd w=1u l=29.695u b=0 ; group step at 35 uA
xr_step_2 tap_2 tap_1 vss rppd w=1u l=32.227u b=0 ; group step at 32.5 uA
xr_offset tap_1 replica vss rppd w=1u l=15.66u b=0 ; 0.14 V at 35 uA, centres the four groups on 0.6 V of vtune
xm_replica replica replica vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; varactor length for the same threshold, near threshold at 35 uA
cw_tap_1 tap_1 vss 2f ; wire estimate, ladder tap to its level shift
cw_tap_2 tap_2 vss 2f ; wire estimate
cw_tap_3 tap_3 vss 2f ; wire estimate
cw_tap_4 tap_4 vss 3f ; wire estimate, with the ladder source
cw_mirror ladder_mirror vss 10f ; wire estimate, gate line along eight PMOS

* TAP FOLLOWERS
* A follower drives each group's gate feed, because the varactors' own charge moved the bare
* ladder taps by up to 8% at 1.5 MHz. A diode-connected device of the follower's type and
* current density takes each ladder tap down (or up for tap 1), so the follower's output sits at
* the ladder voltage. Each follower gate is filtered at 0.8 MHz, which keeps the ladder, diode
* and sink noise out of the varactor gates above the loop bandwidth.
xm_sink_source sink_bias ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one finger of xm_mirror, 2.5 uA
xm_sink_diode sink_bias sink_bias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, so the tap sinks copy it within a few percent
cw_sink_bias sink_bias vss 3f ; wire estimate, gate line to three sinks

* tap 1, nmos, lifted by one nmos threshold
xm_lift_source_1 lift_1 ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2.5 uA into the ladder through xm_lift_1
xm_lift_1 lift_1 lift_1 tap_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of xm_follow_1 at its current density
xr_quiet_1 lift_1 follower_gate_1 vss rppd w=1u l=385u b=0 ; 100 kOhm
xc_quiet_1 follower_gate_1 vss cap_cmim w=36.5u l=36.5u ; 2 pF, 0.8 MHz with xr_quiet_1
xm_follow_1 follower_drain_n follower_gate_1 gate_bias_1 vss sg13_lv_nmos w=32u l=0.5u ng=16 ; 40 uA, 2 kOhm at the slow corner, enough for the group that never inverts strongly
xm_sink_1 gate_bias_1 ib vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ; 40 uA, four copies of xm_diode
xm_drain_n follower_drain_n follower_drain_n vdd_osc vdd_osc sg13_lv_pmos w=32u l=0.5u ng=4 ; holds the lv follower drain under 1.32 V above its bulk
cw_lift_1 lift_1 vss 2f ; wire estimate
cw_gate_1 follower_gate_1 vss 3f ; wire estimate
cw_drain_n follower_drain_n vss 2f ; wire estimate

* taps 2 to 4, pmos, dropped by one pmos threshold
xm_drop_sink_2 drop_2 sink_bias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA from the ladder through xm_drop_2
xm_drop_sink_3 drop_3 sink_bias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm_drop_sink_2
xm_drop_sink_4 drop_4 sink_bias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm_drop_sink_2
xm_drop_2 drop_2 drop_2 tap_2 tap_2 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one finger of xm_follow_2 at its current density, well on its source
xm_drop_3 drop_3 drop_3 tap_3 tap_3 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xm_drop_2
xm_drop_4 drop_4 drop_4 tap_4 tap_4 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xm_drop_2
xr_quiet_2 drop_2 follower_gate_2 vss rppd w=1u l=385u b=0 ; as xr_quiet_1
xr_quiet_3 drop_3 follower_gate_3 vss rppd w=1u l=385u b=0 ; as xr_quiet_1
xr_quiet_4 drop_4 follower_gate_4 vss rppd w=1u l=385u b=0 ; as xr_quiet_1
xc_quiet_2 follower_gate_2 vss cap_cmim w=36.5u l=36.5u ; as xc_quiet_1
xc_quiet_3 follower_gate_3 vss cap_cmim w=36.5u l=36.5u ; as xc_quiet_1
xc_quiet_4 follower_gate_4 vss cap_cmim w=36.5u l=36.5u ; as xc_quiet_1
xm_follow_2 follower_drain_p follower_gate_2 gate_bias_2 gate_bias_2 sg13_lv_pmos w=128u l=0.5u ng=32 ; 80 uA, 1 kOhm at the slow corner, well on its source
xm_follow_3 follower_drain_p follower_gate_3 gate_bias_3 gate_bias_3 sg13_lv_pmos w=128u l=0.5u ng=32 ; as xm_follow_2
xm_follow_4 follower_drain_p follower_gate_4 gate_bias_4 gate_bias_4 sg13_lv_pmos w=128u l=0.5u ng=32 ; as xm_follow_2
xm_source_2 gate_bias_2 ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=256u l=1u ng=32 ; 80 uA, eight copies of xm_mirror
xm_source_3 gate_bias_3 ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=256u l=1u ng=32 ; as xm_source_2
xm_source_4 gate_bias_4 ladder_mirror vdd_osc vdd_osc sg13_hv_pmos w=256u l=1u ng=32 ; as xm_source_2, 0.17 V of drain at the slow corner
xm_drain_p follower_drain_p follower_drain_p vss vss sg13_lv_nmos w=32u l=0.5u ng=4 ; keeps the lv followers under 1.32 V from source to drain
cw_drop_2 drop_2 vss 2f ; wire estimate
cw_drop_3 drop_3 vss 2f ; wire estimate
cw_drop_4 drop_4 vss 2f ; wire estimate
cw_gate_2 follower_gate_2 vss 3f ; wire estimate
cw_gate_3 follower_gate_3 vss 3f ; wire estimate
cw_gate_4 follower_gate_4 vss 3f ; wire estimate
cw_drain_p follower_drain_p vss 4f ; wire estimate, drains of three followers

* follower outputs
* Each output holds 1 pF against the second harmonic of the gates and runs to the two feed
* resistors of its group.
xc_tap_1 gate_bias_1 vss cap_cmim w=26u l=26u ; 1 pF
xc_tap_2 gate_bias_2 vss cap_cmim w=26u l=26u ; 1 pF
xc_tap_3 gate_bias_3 vss cap_cmim w=26u l=26u ; 1 pF
xc_tap_4 gate_bias_4 vss cap_cmim w=26u l=26u ; 1 pF
cw_bias_1 gate_bias_1 vss 6f ; wire estimate, follower to both feed resistors
cw_bias_2 gate_bias_2 vss 6f ; wire estimate
cw_bias_3 gate_bias_3 vss 6f ; wire estimate
cw_bias_4 gate_bias_4 vss 6f ; wire estimate

* VARACTOR SLICES
* The slices sit in isolated p-wells whose body follows vtune, so no oxide sees more than the
* gate swing above vtune. Each well is the kit's isolbox (p-well to buried layer on vtune, ring on vdd_osc).
xc_v1p tp gate_1p cap_cmim w=16u l=16u ; 384 fF, about four times the slice capacitance in inversion
xc_v1n tn gate_1n cap_cmim w=16u l=16u ; matched
xr_g1p gate_1p gate_bias_1 vss rppd w=1u l=77u b=0 ; 20 kOhm, the group stays short of strong inversion inside the window
xr_g1n gate_1n gate_bias_1 vss rppd w=1u l=77u b=0 ; matched to xr_g1p
xv_1p vtune gate_1p vtune vtune sg13_lv_nmos w=13u l=0.5u ng=13 rfmode=1 ; l of 0.5 um for a 5:1 capacitance ratio, outer groups wider to hold the gain at the window's ends
xv_1n vtune gate_1n vtune vtune sg13_lv_nmos w=13u l=0.5u ng=13 rfmode=1 ; matched
xd_1p vtune vdd_osc vss isolbox w=4u l=16u ; well of one 13-finger slice, 26.4 um2 and 31.6 um by estimate
xd_1n vtune vdd_osc vss isolbox w=4u l=16u ; matched

xc_v2p tp gate_2p cap_cmim w=16u l=16u ; as group 1
xc_v2n tn gate_2n cap_cmim w=16u l=16u ; as group 1
xr_g2p gate_2p gate_bias_2 vss rppd w=1u l=53.9u b=0 ; 14 kOhm, graded between groups 1 and 4 by depth of inversion
xr_g2n gate_2n gate_bias_2 vss rppd w=1u l=53.9u b=0 ; matched to xr_g2p
xv_2p vtune gate_2p vtune vtune sg13_lv_nmos w=11u l=0.5u ng=11 rfmode=1 ; inner group, 11 fingers
xv_2n vtune gate_2n vtune vtune sg13_lv_nmos w=11u l=0.5u ng=11 rfmode=1 ; matched
xd_2p vtune vdd_osc vss isolbox w=4u l=14u ; well of one 11-finger slice, 22.6 um2 and 27.6 um by estimate
xd_2n vtune vdd_osc vss isolbox w=4u l=14u ; matched

xc_v3p tp gate_3p cap_cmim w=16u l=16u ; as group 1
xc_v3n tn gate_3n cap_cmim w=16u l=16u ; as group 1
xr_g3p gate_3p gate_bias_3 vss rppd w=1u l=46.2u b=0 ; 12 kOhm, as xr_g2p
xr_g3n gate_3n gate_bias_3 vss rppd w=1u l=46.2u b=0 ; matched to xr_g3p
xv_3p vtune gate_3p vtune vtune sg13_lv_nmos w=11u l=0.5u ng=11 rfmode=1 ; as group 2
xv_3n vtune gate_3n vtune vtune sg13_lv_nmos w=11u l=0.5u ng=11 rfmode=1 ; as group 2
xd_3p vtune vdd_osc vss isolbox w=4u l=14u ; as group 2
xd_3n vtune vdd_osc vss isolbox w=4u l=14u ; as group 2

xc_v4p tp gate_4p cap_cmim w=16u l=16u ; as group 1
xc_v4n tn gate_4n cap_cmim w=16u l=16u ; as group 1
xr_g4p gate_4p gate_bias_4 vss rppd w=1u l=38.5u b=0 ; 10 kOhm, the lag at 1.5 MHz is the feed resistance times the slice's inversion capacitance
xr_g4n gate_4n gate_bias_4 vss rppd w=1u l=38.5u b=0 ; matched to xr_g4p
xv_4p vtune gate_4p vtune vtune sg13_lv_nmos w=13u l=0.5u ng=13 rfmode=1 ; as group 1
xv_4n vtune gate_4n vtune vtune sg13_lv_nmos w=13u l=0.5u ng=13 rfmode=1 ; as group 1
xd_4p vtune vdd_osc vss isolbox w=4u l=16u ; as group 1
xd_4n vtune vdd_osc vss isolbox w=4u l=16u ; as group 1
cw_vtune vtune vss 8f ; wire estimate, vtune spine along the eight wells

* TAIL MIRROR
xm_diode ib ib vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA reference
xr_filter ib tail_gate vss rppd w=1u l=77u b=0 ; 20 kOhm, with the tail gate a 40 ns filter
xm_tail emitter tail_gate vss vss sg13_hv_nmos w=1100u l=0.45u ng=110 ; 550 times the diode, 3.3 mA at 0.25 V of drain, minimum l for headroom

* ENABLE
xm_en_p en_b en vdd_osc vdd_osc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, static current zero
xm_en_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xm_off tail_gate en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls the tail gate low in standby
.ends vco
