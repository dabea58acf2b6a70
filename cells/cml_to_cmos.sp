.subckt cml_to_cmos vdd vss inp inn ib out
* Junction areas come from the kit's own calculation (as = 0), which uses the 0.34 um
* extension and shares the inner diffusions of multi-finger devices.

* BIAS SINK
* The stages below are self-biased, so ib only ends in its diode here.
xdiode ib ib vss vss sg13_lv_nmos w=1u l=0.26u ng=1          ; 10 uA, keeps the bias PMOS in saturation

* INPUT COUPLING
xcouple_p inp gate_p cap_cmim w=8u l=8u                         ; 96 fF, large against the 10 fF stage input
xcouple_n inn gate_n cap_cmim w=8u l=8u                         ; same

* SELF-BIASED FIRST STAGE
* Each inverter is held at its own trip point by the feedback resistor, so the input
* crossings land at the mean of the CML swing whatever the corner.
xfirst_pn first_p gate_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; small input load on the divider
xfirst_pp first_p gate_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; twice the NMOS, trip near mid-supply
xfirst_nn first_n gate_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same as the p side
xfirst_np first_n gate_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; same
xfeed_p first_p gate_p vss rhigh w=0.5u l=25u b=0                 ; about 74 kOhm, high-pass well below 880 MHz
xfeed_n first_n gate_n vss rhigh w=0.5u l=25u b=0                 ; same

* SECOND STAGE, CROSS-COUPLED
xsecond_pn second_p first_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; restores full swing
xsecond_pp second_p first_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; same ratio as the first stage
xsecond_nn second_n first_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same
xsecond_np second_n first_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; same
xcross_2pn second_n second_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; a third of the stage, pulls the two sides into antiphase
xcross_2pp second_n second_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; same
xcross_2nn second_p second_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same
xcross_2np second_p second_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; same

* THIRD STAGE, CROSS-COUPLED
xthird_pn third_p second_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; fanout 3 into the driver
xthird_pp third_p second_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; twice the NMOS
xthird_nn third_n second_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; same
xthird_np third_n second_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; same
xcross_3pn third_n third_p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; a third of the stage
xcross_3pp third_n third_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; same
xcross_3nn third_p third_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same
xcross_3np third_p third_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; same

* OUTPUT DRIVER
* The n side drives a copy of the driver with no load so that both sides of the
* cross-coupled stages see the same capacitance.
xdrive_n out third_p vss vss sg13_lv_nmos w=6u l=0.13u ng=3       ; 115 fF (buf_8 input and wire) in about 100 ps
xdrive_p out third_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6      ; twice the NMOS
xdummy_n dummy third_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3     ; load match for third_n
xdummy_p dummy third_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6    ; same

* WIRE ESTIMATES
cwire_gp gate_p vss 2f                                          ; wire estimate
cwire_gn gate_n vss 2f                                          ; wire estimate
cwire_tp third_p vss 3f                                         ; wire estimate, to the driver
cwire_tn third_n vss 3f                                         ; wire estimate
cwire_out out vss 5f                                            ; wire estimate inside the cell
.ends cml_to_cmos
