bias testbench: output currents into diode loads, compliance at 1.14 V, supply current

* SUPPLIES
* The compliance copy runs at the lowest vdd of the range (1.14 V) at every corner.
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vlow vdd_low 0 {min(vdd, 1.14)}

* REFERENCE
xbandgap vdd_osc 0 vref bandgap

* DEVICE UNDER TEST
* Every output feeds the diode-connected input NMOS of its block, through a 0 V ammeter.
xbias vdd 0 vref o_vco o_pre o_odiv o_mmd0 o_mmd1 o_mmd2 o_mmd3 o_mmdx o_c2c o_cp o_pst bias
vm_vco o_vco d_vco 0
xd_vco d_vco d_vco 0 0 sg13_lv_nmos w=2u l=1u
vm_pre o_pre d_pre 0
xd_pre d_pre d_pre 0 0 sg13_lv_nmos w=2u l=1u
vm_odiv o_odiv d_odiv 0
xd_odiv d_odiv d_odiv 0 0 sg13_lv_nmos w=2u l=1u
vm_mmd0 o_mmd0 d_mmd0 0
xd_mmd0 d_mmd0 d_mmd0 0 0 sg13_lv_nmos w=2u l=1u
vm_mmd1 o_mmd1 d_mmd1 0
xd_mmd1 d_mmd1 d_mmd1 0 0 sg13_lv_nmos w=2u l=1u
vm_mmd2 o_mmd2 d_mmd2 0
xd_mmd2 d_mmd2 d_mmd2 0 0 sg13_lv_nmos w=2u l=1u
vm_mmd3 o_mmd3 d_mmd3 0
xd_mmd3 d_mmd3 d_mmd3 0 0 sg13_lv_nmos w=2u l=1u
vm_mmdx o_mmdx d_mmdx 0
xd_mmdx d_mmdx d_mmdx 0 0 sg13_lv_nmos w=2u l=1u
vm_c2c o_c2c d_c2c 0
xd_c2c d_c2c d_c2c 0 0 sg13_lv_nmos w=2u l=1u
vm_cp o_cp d_cp 0
xd_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=1u
vm_pst o_pst d_pst 0
xd_pst d_pst d_pst 0 0 sg13_lv_nmos w=2u l=1u

* COMPLIANCE COPY
* Ten outputs on diodes, the last forced through 100 Ohm by a swept source.
xcopy vdd_low 0 vref c_vco c_pre c_odiv c_mmd0 c_mmd1 c_mmd2 c_mmd3 c_mmdx c_c2c c_cp c_pst bias
xc_vco c_vco c_vco 0 0 sg13_lv_nmos w=2u l=1u
xc_pre c_pre c_pre 0 0 sg13_lv_nmos w=2u l=1u
xc_odiv c_odiv c_odiv 0 0 sg13_lv_nmos w=2u l=1u
xc_mmd0 c_mmd0 c_mmd0 0 0 sg13_lv_nmos w=2u l=1u
xc_mmd1 c_mmd1 c_mmd1 0 0 sg13_lv_nmos w=2u l=1u
xc_mmd2 c_mmd2 c_mmd2 0 0 sg13_lv_nmos w=2u l=1u
xc_mmd3 c_mmd3 c_mmd3 0 0 sg13_lv_nmos w=2u l=1u
xc_mmdx c_mmdx c_mmdx 0 0 sg13_lv_nmos w=2u l=1u
xc_c2c c_c2c c_c2c 0 0 sg13_lv_nmos w=2u l=1u
vm_copy c_cp e_cp 0
xc_cp e_cp e_cp 0 0 sg13_lv_nmos w=2u l=1u
rforce c_pst force 100
vforce force 0 0.6

.control
* OPERATING POINT
op
echo "vref_v = $&v(vref)"
let imin = 1
let imax = 0
foreach name vco pre odiv mmd0 mmd1 mmd2 mmd3 mmdx c2c cp pst
  let current = i(vm_$name)
  if current < imin
    let imin = current
  end
  if current > imax
    let imax = current
  end
end
let ib_min = 1e6*imin
let ib_max = 1e6*imax
let supply_ua = -1e6*i(vsup)
let power_uw = supply_ua*v(vdd)
let neighbour = i(vm_copy)
let diode_v = v(o_pst)
echo "ib_min_ua = $&ib_min"
echo "ib_max_ua = $&ib_max"
echo "diode_v = $&diode_v"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
let mirror_vsd = v(vdd) - v(xbias.s0)
echo "mirror_vsd_v = $&mirror_vsd"
set reference = "$&neighbour"

* COMPLIANCE
* Output held at 0.30 V and at 1.14 - 0.30 V, the 100 Ohm drop taken off the source.
dc vforce 0.299 0.839 0.54
let reference = $reference
let error = 100*(i(vforce)/reference - 1)
let comp_low = error[0]
let comp_high = error[1]
echo "comp_err_0v30_pct = $&comp_low"
echo "comp_err_0v84_pct = $&comp_high"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
