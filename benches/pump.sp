charge pump DC mismatch over every DAC code and 0.3 to 0.9 V out

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iib vdd ib 10u

* LOGIC INPUTS
* DC levels through 50 Ohm, set by alter in the control block
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
ven en_src 0 {vdd}
vt0 t0_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
vt4 t4_src 0 0
vt5 t5_src 0 0
rup up_src up 50
rupb upb_src upb 50
rdn dn_src dn 50
rdnb dnb_src dnb 50
ren en_src en 50
rt0 t0_src t0 50
rt1 t1_src t1 50
rt2 t2_src t2 50
rt3 t3_src t3 50
rt4 t4_src t4 50
rt5 t5_src t5 50

* PUMP
* In the loop the filter holds out. Here a source holds it, so i(vout) is the pump current.
xdut vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 en ib out charge_pump
vout out 0 0.6

.control
* Results of each sweep are copied into one result plot, and the sweep plot is dropped.
op
let high = v(vdd)
set high = "$&high"
setplot new
set result = $curplot

* IDLE POWER AND LEAKAGE
* Static power at code 40 with up and dn both off. With en low, out must draw nothing.
alter vt3 dc = $high
alter vt5 dc = $high
op
let power = -1e6 * v(vdd) * i(vsupply)
set power_uw = "$&power"
alter ven dc = 0
dc vout 0.3 0.9 0.3
let leak = 1e9 * vecmax(abs(i(vout)))
set leak_na = "$&leak"
destroy $curplot
setplot $result
alter ven dc = $high
alter vt3 dc = 0
alter vt5 dc = 0

* SLICE CURRENTS
* One slice enabled at a time. At DC the slices share only gate nodes held by the bias and
* the replica loop, so the current of any code is the sum of its slices. The direct run at
* code 63 below checks that sum.
foreach sign 1 -1
  if $sign > 0
    set direction = up
    alter vup dc = $high
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $high
  else
    set direction = dn
    alter vup dc = 0
    alter vupb dc = $high
    alter vdn dc = $high
    alter vdnb dc = 0
  end
  foreach bit 0 1 2 3 4 5
    alter vt$bit dc = $high
    dc vout 0.3 0.9 0.05
    set sweep = $curplot
    setplot $result
    let {$direction}{$bit} = $sign * {$sweep}.i(vout)
    destroy $sweep
    alter vt$bit dc = 0
  end
end

* DIRECT RUN AT CODE 63
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $high
end
dc vout 0.3 0.9 0.05
set sweep = $curplot
setplot $result
let idn63 = -{$sweep}.i(vout)
destroy $sweep
alter vup dc = $high
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $high
dc vout 0.3 0.9 0.05
set sweep = $curplot
setplot $result
let iup63 = {$sweep}.i(vout)
destroy $sweep
let sum_up = up0 + up1 + up2 + up3 + up4 + up5
let sum_dn = dn0 + dn1 + dn2 + dn3 + dn4 + dn5
let sum_error = vecmax(100 * abs(sum_up - iup63) / iup63)
let sum_error_dn = vecmax(100 * abs(sum_dn - idn63) / idn63)
if sum_error_dn > sum_error
  let sum_error = sum_error_dn
end

* EVERY CODE
let mismatch_pct = 0
let worst_code = 0
let icp_ua = vector(64)
let code = 1
while code < 64
  let iup = 0 * up0
  let idn = 0 * dn0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    if floor(code / weight) - 2 * floor(code / (2 * weight)) > 0.5
      let iup = iup + up{$bit}
      let idn = idn + dn{$bit}
    end
    let weight = 2 * weight
  end
  let mismatch = vecmax(200 * abs(iup - idn) / (iup + idn))
  if mismatch > mismatch_pct
    let mismatch_pct = mismatch
    let worst_code = code
  end
  let icp_ua[code] = 0.5e6 * (iup[6] + idn[6])
  let code = code + 1
end

* FIGURES
let icp_code1_ua = icp_ua[1]
let icp_code24_ua = icp_ua[24]
let icp_code32_ua = icp_ua[32]
let icp_code55_ua = icp_ua[55]
let icp_code63_ua = icp_ua[63]
echo "mismatch_pct = $&mismatch_pct"
echo "worst_code = $&worst_code"
echo "icp_code1_ua = $&icp_code1_ua"
echo "icp_code24_ua = $&icp_code24_ua"
echo "icp_code32_ua = $&icp_code32_ua"
echo "icp_code55_ua = $&icp_code55_ua"
echo "icp_code63_ua = $&icp_code63_ua"
echo "sum_error_pct = $&sum_error"
echo "power_uw = $power_uw"
echo "leak_na = $leak_na"
.endc

.end
