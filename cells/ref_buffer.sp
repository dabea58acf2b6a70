* Junction areas: as/ad = w x 0.34u, ps/pd = 2 (w + 0.34u).
.subckt ref_buffer vdd vss in out

* SCHMITT TRIGGER
* The feedback pair lifts the rising threshold and lowers the falling one.
xn1 n_mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; wide for low input noise
xn2 trig_n in n_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; as xn1
xn3 n_mid trig_n vdd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; half of xn1 sets the upper threshold
xp1 p_mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; twice the nmos for a centred trip
xp2 trig_n in p_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; as xp1
xp3 p_mid trig_n vss vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; half of xp1 sets the lower threshold

* OUTPUT DRIVER
xout_n out trig_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 16 fF load in about 40 ps
xout_p out trig_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u     ; matches the nmos edge

* WIRE ESTIMATES
c_wire_trig trig_n vss 1f
c_wire_out out vss 2f
.ends ref_buffer
