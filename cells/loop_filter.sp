.subckt loop_filter a vtune vss
* R1 and R3 are rppd like the bias resistor, so R times pump current tracks over corners.
* rppd w = 1 um measured 257 Ohm/um plus 70 Ohm of heads at typical.

* ZERO
xr1 a nz vss rppd w=1u l=46.44u b=0            ; R1 12 kOhm, zero at 0.33 MHz with C1
xc1a nz vss cap_cmim w=57.74u l=57.74u          ; C1 40 pF as eight 5 pF plates
xc1b nz vss cap_cmim w=57.74u l=57.74u
xc1c nz vss cap_cmim w=57.74u l=57.74u
xc1d nz vss cap_cmim w=57.74u l=57.74u
xc1e nz vss cap_cmim w=57.74u l=57.74u
xc1f nz vss cap_cmim w=57.74u l=57.74u
xc1g nz vss cap_cmim w=57.74u l=57.74u
xc1h nz vss cap_cmim w=57.74u l=57.74u

* SECOND POLE
xc2 a vss cap_cmim w=24.5u l=24.5u              ; C2 0.9 pF; the drawn pump adds 0.73 to 0.80 pF of its own at node A, about 1.6 pF in all

* THIRD POLE
xr3 a vtune vss rppd w=1u l=23.08u b=0          ; R3 6 kOhm
xc3 vtune vss cap_cmim w=18.25u l=18.25u        ; C3 0.5 pF, R3 corner near 22 MHz with 0.71 pF of varactor load

* WIRE ESTIMATE
cw_a a vss 20f                                  ; node A routing to pump, preset and filter
cw_v vtune vss 15f                              ; vtune routing to the varactors
.ends loop_filter
