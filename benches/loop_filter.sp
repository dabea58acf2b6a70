loop filter impedance at node A

xdut a vtune 0 loop_filter
iin 0 a dc 0 ac 1
cload vtune 0 0.71p                             ; oscillator's vtune input at lock, 0.68 to 0.73 pF over corners

.control
ac dec 50 1e3 1e9
let z = v(a)
let zm = mag(z)
let zp = 180/pi*cph(z)
let zr = real(z)
let h3 = mag(v(vtune)/v(a))
meas ac zm_lo find zm at=1e4
let c_total_pf = 1e12/(2*pi*1e4*zm_lo)
meas ac pm_peak max zp from=1e5 to=1e8
meas ac f3 when h3=0.7071
meas ac re_mid find zr at=3e6
let phase_boost_deg = pm_peak + 90
* R3 corner: -3 dB of vtune against node A, which is not a pole of the whole loop
let r3_corner_mhz = f3/1e6
let r_mid_kohm = re_mid/1e3
print c_total_pf phase_boost_deg r3_corner_mhz r_mid_kohm

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
