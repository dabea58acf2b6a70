coil differential inductance and Q

xcoil a b ct coil
vct ct 0 0
iin b a dc 0 ac 1

.control
ac lin 1 3.6e9 3.6e9
let z = v(a) - v(b)
let omega = 2 * pi * 3.6e9
* apparent values, the plate capacitance to substrate included
let l_apparent_nh = 1e9 * imag(z) / omega
let q_apparent = imag(z) / real(z)
let r_parallel_ohm = mag(z) ^ 2 / real(z)
print l_apparent_nh q_apparent r_parallel_ohm

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
