.subckt vco vdd_osc vss tp tn vtune en ib
* Multi-finger MOS use the kit's ng-aware junction areas (as=0), which count the shared drains.

* CROSS-COUPLED PAIR
xq_p tp base_p emitter vss npn13G2 Nx=4 ; ikf 9 mA, twice the peak collector current
xq_n tn base_n emitter vss npn13G2 Nx=4 ; matched to xq_p

* BASE COUPLING
xc_bp tn base_p cap_cmim w=7u l=7u ; 75 fF coupling
xc_bn tp base_n cap_cmim w=7u l=7u ; matched to xc_bp
xc_sp base_p vss cap_cmim w=10u l=10u ; 150 fF shunt, base swing 0.33 of the tank swing, enough to sustain band 0 at 125 C, Vbc under 0.4 V at the top band
xc_sn base_n vss cap_cmim w=10u l=10u ; matched to xc_sp
xr_bp base_p bias vss rppd w=1u l=19u b=0 ; 5 kOhm, far above the 300 Ohm of the coupling cap
xr_bn base_n bias vss rppd w=1u l=19u b=0 ; matched to xr_bp

* BIAS DIVIDER
* A divider, not a mirror, so that the varactor gates stay low in standby too. Bases and gates
* share the node at 0.7 of vdd_osc, 0.45 V under it, which leaves the tail 0.2 V at -40 C.
xr_top vdd_osc bias vss rppd w=1u l=17.2u b=0 ; 4.5 kOhm, 100 uA through the divider
xr_bot bias vss vss rppd w=1u l=39.9u b=0 ; 10.5 kOhm
xc_bias bias vss cap_cmim w=40u l=40u ; 2.4 pF decoupling

* VARACTOR SLICES
* The slices sit in an isolated p-well (nBuLay) whose body follows vtune, so no oxide sees more
* than the gate swing above vtune. A grounded body would put 1.5 V across gate and bulk.
xc_vp tp gate_p cap_cmim w=26u l=26u ; 1 pF, four times the largest varactor capacitance
xc_vn tn gate_n cap_cmim w=26u l=26u ; matched to xc_vp
xr_gp gate_p bias vss rppd w=1u l=19u b=0 ; 5 kOhm gate bias, 6 ns to settle after start-up, about 5% of the tank loss by estimate
xr_gn gate_n bias vss rppd w=1u l=19u b=0 ; matched to xr_gp
xv_p1 vtune gate_p vtune vtune sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ; slice, l of 0.5 um for a 5:1 swing, Q near 10 in inversion
xv_p2 vtune gate_p vtune vtune sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ; slice
xv_p3 vtune gate_p vtune vtune sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ; slice
xv_n1 vtune gate_n vtune vtune sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ; slice
xv_n2 vtune gate_n vtune vtune sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ; slice
xv_n3 vtune gate_n vtune vtune sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ; slice

* TAIL MIRROR
xm_diode ib ib vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA reference
xr_filter ib tail_gate vss rppd w=1u l=77u b=0 ; 20 kOhm, with the tail gate a 40 ns filter
xm_tail emitter tail_gate vss vss sg13_hv_nmos w=1100u l=0.45u ng=110 ; 550 times the diode, 3.3 mA at 0.25 V of drain, minimum l for headroom

* ENABLE
xm_en_p en_b en vdd_osc vdd_osc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, static current zero
xm_en_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xm_off tail_gate en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls the tail gate low in standby
.ends vco
