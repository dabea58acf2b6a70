* Junction areas: as/ad = w x 0.34u, ps/pd = 2 (w + 0.34u). Kit cells carry their own.
.subckt pfd vdd vss ref div hold up upb dn dnb

* PHASE FLIP-FLOPS
xff_up qup qup_n ref vdd resetb vdd vss sg13g2_dfrbp_1
xff_dn qdn qdn_n div vdd resetb vdd vss sg13g2_dfrbp_1

* RESET PATH
* A C-element, not an AND, so that reset is only released once both flip-flops
* are cleared.
xc_p1 c_stack qup vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; series pull-up, stiff against the RC
xc_p2 both_n qdn c_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; series pull-up, stiff against the RC
xc_n1 both_n qdn c_foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        ; series pull-down, stiff against the RC
xc_n2 c_foot qup vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u           ; series pull-down, stiff against the RC
xkeep_n both_n both vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; keeper, weak against the stacks
xkeep_p both_n both vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; keeper, weak against the stacks
* An RC, not a gate load, sets most of the pulse because it moves less over the corners.
xdelay_r both_n both_rc vss rppd w=0.5u l=11.5u b=0  ; 6 kOhm, tuned for 290 ps at typical
xdelay_c both_rc vss cap_cmim w=3u l=3u              ; 14 fF
xlate_n both both_rc vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u   ; kit inv_1 size, squares up the RC ramp
xlate_p both both_rc vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u   ; kit inv_1 size, squares up the RC ramp
xclear resetb both hold vdd vss sg13g2_nor2_2       ; hold clears both flip-flops and gates the outputs low

* OUTPUT GATES
* Each output ends on the falling reset, not on the flip-flop's own reset-to-Q,
* which alone takes about 260 ps at typical.
xgate_up qup_n2 qup resetb vdd vss sg13g2_nand2_2
xgate_dn qdn_n2 qdn resetb vdd vss sg13g2_nand2_2

* UP DRIVERS
* up takes an always-on pass gate plus one inverter so that it switches with upb.
xup_a qup_n2 vdd up_pre vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; pass gate, width trims the skew
xup_b qup_n2 vss up_pre vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u    ; pass gate, width trims the skew
xup_c up up_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 20 fF switch load in about 40 ps
xup_d up up_pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          ; matches the nmos edge
xupb_a upb_pre qup_n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; kit inv_1 size
xupb_b upb_pre qup_n2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size
xupb_c upb upb_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; as up
xupb_d upb upb_pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; as up

* DOWN DRIVERS
xdn_a qdn_n2 vdd dn_pre vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; as up
xdn_b qdn_n2 vss dn_pre vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u    ; as up
xdn_c dn dn_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; as up
xdn_d dn dn_pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          ; as up
xdnb_a dnb_pre qdn_n2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; as upb
xdnb_b dnb_pre qdn_n2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; as upb
xdnb_c dnb dnb_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; as upb
xdnb_d dnb dnb_pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; as upb

* WIRE ESTIMATES
c_wire_qup qup vss 2f
c_wire_qdn qdn vss 2f
c_wire_resetb resetb vss 3f
c_wire_up up vss 2f
c_wire_upb upb vss 2f
c_wire_dn dn vss 2f
c_wire_dnb dnb vss 2f
.ends pfd
