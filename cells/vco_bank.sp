.subckt vco_bank vdd_osc vss tp tn c0 c1 c2 c3 c4
* Multi-finger MOS use the kit's ng-aware junction areas (as=0), which count the shared drains.
* While a bit is off the weak pmos lift both plates to vdd_osc, so the switch junctions stay
* reverse biased under the tank swing and add little off capacitance.

* FIXED PART
xc_fixed tp tn cap_cmim w=18.9u l=18.9u ; 536 fF, puts band 31 at 3.95 GHz at 0.9 V, typical

* BIT 0
xc_0p tp plate_0p cap_cmim w=4.28u l=4.28u ; 28 fF per side, LSB step 9 fF differential
xc_0n tn plate_0n cap_cmim w=4.28u l=4.28u ; matched
xm_0s plate_0p c0 plate_0n vss sg13_hv_nmos w=30u l=0.45u ng=3 ; on-state Q of 23 at 3.6 GHz, 12 at the slow corner
xm_0dp plate_0p c0 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down, sets the on-state plates to vss
xm_0dn plate_0n c0 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down
xm_0up plate_0p c0 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, high impedance against the plate
xm_0un plate_0n c0 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up
cw_0p plate_0p vss 2f ; wire estimate, plate to switch
cw_0n plate_0n vss 2f ; wire estimate
cw_c0 c0 vss 4f ; wire estimate, bit line along the switch gates

* BIT 1
xc_1p tp plate_1p cap_cmim w=6.06u l=6.06u ; 55 fF per side
xc_1n tn plate_1n cap_cmim w=6.06u l=6.06u ; matched
xm_1s plate_1p c1 plate_1n vss sg13_hv_nmos w=60u l=0.45u ng=6 ; scaled 2x with the capacitor
xm_1dp plate_1p c1 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down, sets the on-state plates to vss
xm_1dn plate_1n c1 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down
xm_1up plate_1p c1 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, high impedance against the plate
xm_1un plate_1n c1 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up
cw_1p plate_1p vss 2f ; wire estimate, plate to switch
cw_1n plate_1n vss 2f ; wire estimate
cw_c1 c1 vss 5f ; wire estimate, bit line along the switch gates

* BIT 2
xc_2p tp plate_2p cap_cmim w=8.56u l=8.56u ; 110 fF per side
xc_2n tn plate_2n cap_cmim w=8.56u l=8.56u ; matched
xm_2s plate_2p c2 plate_2n vss sg13_hv_nmos w=120u l=0.45u ng=12 ; scaled 4x with the capacitor
xm_2dp plate_2p c2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down, sets the on-state plates to vss
xm_2dn plate_2n c2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down
xm_2up plate_2p c2 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, high impedance against the plate
xm_2un plate_2n c2 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up
cw_2p plate_2p vss 3f ; wire estimate, plate to switch
cw_2n plate_2n vss 3f ; wire estimate
cw_c2 c2 vss 7f ; wire estimate, bit line along the switch gates

* BIT 3
xc_3p tp plate_3p cap_cmim w=12.11u l=12.11u ; 220 fF per side
xc_3n tn plate_3n cap_cmim w=12.11u l=12.11u ; matched
xm_3s plate_3p c3 plate_3n vss sg13_hv_nmos w=240u l=0.45u ng=24 ; scaled 8x with the capacitor
xm_3dp plate_3p c3 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down, sets the on-state plates to vss
xm_3dn plate_3n c3 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down
xm_3up plate_3p c3 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, high impedance against the plate
xm_3un plate_3n c3 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up
cw_3p plate_3p vss 4f ; wire estimate, plate to switch
cw_3n plate_3n vss 4f ; wire estimate
cw_c3 c3 vss 11f ; wire estimate, bit line along the switch gates

* BIT 4
xc_4p tp plate_4p cap_cmim w=17.13u l=17.13u ; 440 fF per side
xc_4n tn plate_4n cap_cmim w=17.13u l=17.13u ; matched
xm_4s plate_4p c4 plate_4n vss sg13_hv_nmos w=480u l=0.45u ng=48 ; scaled 16x with the capacitor
xm_4dp plate_4p c4 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down, sets the on-state plates to vss
xm_4dn plate_4n c4 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down
xm_4up plate_4p c4 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, high impedance against the plate
xm_4un plate_4n c4 vdd_osc vdd_osc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up
cw_4p plate_4p vss 6f ; wire estimate, plate to switch
cw_4n plate_4n vss 6f ; wire estimate
cw_c4 c4 vss 18f ; wire estimate, bit line along the switch gates

.ends vco_bank
