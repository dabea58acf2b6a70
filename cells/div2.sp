.subckt div2 vdd vss inp inn ib outp outn
* Junction areas come from the kit's own calculation (as = 0), which uses the 0.34 um
* extension and shares the inner diffusions of multi-finger devices.

* TAIL MIRROR
xdiode ib ib vss vss sg13_lv_nmos w=1u l=0.26u ng=1               ; 10 uA at 10 uA/um, twice minimum length
xtail_master tail_master ib vss vss sg13_lv_nmos w=100u l=0.26u ng=20 ; 1:100, 1 mA per latch
xtail_slave tail_slave ib vss vss sg13_lv_nmos w=100u l=0.26u ng=20   ; same as master

* CLOCK BIAS
* The clock gates sit one replica Vgs plus a tail headroom drop above vss. The replica has
* the clock pair's length, so the point follows its threshold over the corners.
xbias_top vdd clock_bias vss rppd w=0.5u l=28u b=0                 ; 14.6 kOhm, about 28 uA into the replica
xbias_drop clock_bias replica vss rppd w=0.5u l=15u b=0            ; 7.8 kOhm, 0.2 V of tail headroom
xreplica replica replica vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; clock-device length
xbias_cap clock_bias vss cap_cmim w=8u l=8u                        ; 96 fF against clock feedthrough

* INPUT COUPLING
* The coupling passes about 0.75 of the input to the clock gates, because the oscillator can
* give as little as 0.14 V per side at slow. A swing of 0.6 V per side at fast takes a gate
* to 1.28 V.
xcouple_p inp clock_p cap_cmim w=8u l=8u                           ; 96 fF, against about 30 fF of gates and wire
xcouple_n inn clock_n cap_cmim w=8u l=8u                           ; same
xbias_p clock_bias clock_p vss rhigh w=0.5u l=12u b=0              ; about 35 kOhm, corner near 40 MHz
xbias_n clock_bias clock_n vss rhigh w=0.5u l=12u b=0              ; same

* MASTER LATCH
* Tracks while clock_p is high. The hold pair is three times the data pair. A weaker hold
* lets the output divider follow its 1.8 GHz clock as a ring, a stronger one costs the
* prescaler its sensitivity at 4 GHz.
xclock_mt track_master clock_p tail_master vss sg13_lv_nmos w=10u l=0.13u ng=5 ; short and narrow for a small gate load on the tank
xclock_mh hold_master clock_n tail_master vss sg13_lv_nmos w=10u l=0.13u ng=5  ; same
xdata_mp master_n outn track_master vss sg13_lv_nmos w=8u l=0.13u ng=4  ; inverted feedback from the slave
xdata_mn master_p outp track_master vss sg13_lv_nmos w=8u l=0.13u ng=4  ; same
xhold_mp master_n master_p hold_master vss sg13_lv_nmos w=24u l=0.13u ng=12 ; three times the data pair
xhold_mn master_p master_n hold_master vss sg13_lv_nmos w=24u l=0.13u ng=12 ; same
xload_mp vdd master_p vss rppd w=4u l=11u b=0                        ; 730 Ohm, 0.65 V swing at 1 mA
xload_mn vdd master_n vss rppd w=4u l=11u b=0                        ; same

* SLAVE LATCH
xclock_st track_slave clock_n tail_slave vss sg13_lv_nmos w=10u l=0.13u ng=5  ; as in the master
xclock_sh hold_slave clock_p tail_slave vss sg13_lv_nmos w=10u l=0.13u ng=5   ; same
xdata_sp outn master_p track_slave vss sg13_lv_nmos w=8u l=0.13u ng=4   ; follows the master
xdata_sn outp master_n track_slave vss sg13_lv_nmos w=8u l=0.13u ng=4   ; same
xhold_sp outn outp hold_slave vss sg13_lv_nmos w=24u l=0.13u ng=12      ; as in the master
xhold_sn outp outn hold_slave vss sg13_lv_nmos w=24u l=0.13u ng=12      ; same
xload_sp vdd outp vss rppd w=4u l=11u b=0                            ; 730 Ohm, sets the output swing
xload_sn vdd outn vss rppd w=4u l=11u b=0                            ; same

* WIRE ESTIMATES
cwire_mp master_p vss 4f                                           ; wire estimate, latch to latch
cwire_mn master_n vss 4f                                           ; wire estimate
cwire_op outp vss 8f                                               ; wire estimate, feedback and output
cwire_on outn vss 8f                                               ; wire estimate
cwire_cp clock_p vss 3f                                            ; wire estimate, to both clock pairs
cwire_cn clock_n vss 3f                                            ; wire estimate
.ends div2
