.subckt level_shifter vdd vdd_osc vss in out
* Single-finger MOS carry junction areas from w and a 0.34 um diffusion extension.

* INPUT INVERTER
xm_ip in_b in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; complement for the latch
xm_in in_b in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the latch

* LATCH
xm_da node_a in vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; overpowers the pmos with a 1.14 V gate at 125 C
xm_db node_b in_b vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; matched to xm_da
xm_ua node_a node_b vdd_osc vdd_osc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; loses to the nmos, fast enough to lift the buffer gate
xm_ub node_b node_a vdd_osc vdd_osc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xm_ua

* OUTPUT BUFFER
xm_bp out_b node_b vdd_osc vdd_osc sg13_hv_pmos w=16u l=0.45u ng=4 ; first stage, fan-out 3
xm_bn out_b node_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; first stage
xm_op out out_b vdd_osc vdd_osc sg13_hv_pmos w=48u l=0.45u ng=8 ; settles 1 pF of switch gate within a 150 MHz half period at 125 C
xm_on out out_b vss vss sg13_hv_nmos w=24u l=0.45u ng=4 ; drives the switch gate low
cw_latch_a node_a vss 1f ; wire estimate, cross-coupled latch
cw_latch_b node_b vss 1f ; wire estimate
cw_buffer out_b vss 2f ; wire estimate, buffer to output stage
cw_out out vss 3f ; wire estimate, output stub to the bit line
.ends level_shifter
