charge pump DC currents, bleed and mismatch over every DAC code from 0.3 to 0.9 V out

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iib vdd ib 10u

* LOGIC INPUTS
* Each input is the larger of a manual level, set by alter in the control block, and the
* level that the selector asks for. Selector value k enables slice floor(k/3) (6 meaning all
* six) in state k mod 3 (up on, both off, dn on). A negative k asks for nothing, so the
* manual levels alone apply. Every input reaches the pump through 50 Ohm. The idle state sits
* between the other two, because that order needed gmin stepping at 9 of the 21 selector
* steps at typical, against 14 with idle last.
vselect select 0 -1
vup up_manual 0 0
vdn dn_manual 0 0
ven en_src 0 {vdd}
vt0 t0_manual 0 0
vt1 t1_manual 0 0
vt2 t2_manual 0 0
vt3 t3_manual 0 0
vt4 t4_manual 0 0
vt5 t5_manual 0 0
bslice slice 0 v = floor((v(select) + 0.5) / 3)
bstate state 0 v = v(select) - 3 * floor((v(select) + 0.5) / 3)
bup up_src 0 v = max(v(up_manual), {vdd} * (abs(v(state)) < 0.5))
bupb upb_src 0 v = {vdd} - v(up_src)
bdn dn_src 0 v = max(v(dn_manual), {vdd} * (abs(v(state) - 2) < 0.5))
bdnb dnb_src 0 v = {vdd} - v(dn_src)
bt0 t0_src 0 v = max(v(t0_manual), {vdd} * ((abs(v(slice)) < 0.5) + (abs(v(slice) - 6) < 0.5)))
bt1 t1_src 0 v = max(v(t1_manual), {vdd} * ((abs(v(slice) - 1) < 0.5) + (abs(v(slice) - 6) < 0.5)))
bt2 t2_src 0 v = max(v(t2_manual), {vdd} * ((abs(v(slice) - 2) < 0.5) + (abs(v(slice) - 6) < 0.5)))
bt3 t3_src 0 v = max(v(t3_manual), {vdd} * ((abs(v(slice) - 3) < 0.5) + (abs(v(slice) - 6) < 0.5)))
bt4 t4_src 0 v = max(v(t4_manual), {vdd} * ((abs(v(slice) - 4) < 0.5) + (abs(v(slice) - 6) < 0.5)))
bt5 t5_src 0 v = max(v(t5_manual), {vdd} * ((abs(v(slice) - 5) < 0.5) + (abs(v(slice) - 6) < 0.5)))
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

* Guesses for the replica loop's nodes. Without them a few operating points, each the first
* of a selector step, found no Newton solution and ended in ngspice's transient fallback,
* which leaves the replica midpoint unsettled.
.nodeset v(xdut.pbias)=0.62 v(xdut.pbias_drive)=0.62 v(xdut.replica)=0.3 v(xdut.rep_zero)=0.3 v(xdut.vbuf)=0.3 v(xdut.out_mean)=0.3

* Newton fails from the last point at most selector steps, which then end in dynamic gmin
* stepping with up to itl2 iterations at each gmin value, so a large itl2 mostly buys time.
* noopiter skips the plain attempt from the junction guess, which saved no gmin stepping in
* the runs made for it. After any change here the logs must be searched for "Transient op",
* because a point that reaches ngspice's transient fallback is not settled.
.options itl2=50 noopiter

.control
* Results are copied into one result plot, and each analysis plot is dropped.
setplot new
set result = $curplot

* SLICE CURRENTS
* One nested sweep runs every slice in every state, out from 0.3 to 0.9 V in 13 steps. The
* bleed flows in all three states, so the idle current is taken from the other two. At DC
* the slices share only gate nodes held by the bias and the replica loop, so the currents of
* any code are the sums of its slices. The last slice number (6) is code 63 itself, which
* checks those sums. Each selector step starts a new operating point, and those 21
* operating points take most of the run.
dc vout 0.3 0.9 0.05 vselect 0 20 1
set sweep = $curplot
setplot $result
let out_v = {$sweep}.v(out)[0, 12]
foreach bit 0 1 2 3 4 5 6
  let first = 39 * $bit
  let up_on = {$sweep}.i(vout)[first, first + 12]
  let idle = {$sweep}.i(vout)[first + 13, first + 25]
  let dn_on = {$sweep}.i(vout)[first + 26, first + 38]
  let up{$bit} = up_on - idle
  let dn{$bit} = idle - dn_on
  let bleed{$bit} = idle
end
destroy $sweep
let sum_up = up0 + up1 + up2 + up3 + up4 + up5
let sum_dn = dn0 + dn1 + dn2 + dn3 + dn4 + dn5
let sum_bleed = bleed0 + bleed1 + bleed2 + bleed3 + bleed4 + bleed5
let sum_error = vecmax(100 * abs(sum_up - up6) / up6)
let sum_error_dn = vecmax(100 * abs(sum_dn - dn6) / dn6)
let sum_error_bleed = vecmax(100 * abs(sum_bleed - bleed6) / bleed6)
if sum_error_dn > sum_error
  let sum_error = sum_error_dn
end
if sum_error_bleed > sum_error
  let sum_error = sum_error_bleed
end

* EVERY CODE
* The bleed of a code is likewise the sum of its slices, over the pump current of the same
* code at the same output voltage. The bleed extremes cover the codes in use (24 to 55).
let mismatch_pct = 0
let worst_code = 0
let worst_out_v = 0
let bleed_ratio_min = 1
let bleed_ratio_max = 0
let icp_ua = vector(64)
let code = 1
while code < 64
  let iup = 0 * up0
  let idn = 0 * dn0
  let ibleed = 0 * bleed0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    if floor(code / weight) - 2 * floor(code / (2 * weight)) > 0.5
      let iup = iup + up{$bit}
      let idn = idn + dn{$bit}
      let ibleed = ibleed + bleed{$bit}
    end
    let weight = 2 * weight
  end
  let mismatch = 200 * abs(iup - idn) / (iup + idn)
  if vecmax(mismatch) > mismatch_pct
    let mismatch_pct = vecmax(mismatch)
    let worst_code = code
    let point = 0
    while point < length(mismatch)
      if mismatch[point] >= mismatch_pct
        let worst_out_v = out_v[point]
      end
      let point = point + 1
    end
  end
  let icp_ua[code] = 0.5e6 * (iup[6] + idn[6])
  let ratio = 2 * ibleed / (iup + idn)
  if (code >= 24) & (code <= 55)
    if vecmin(ratio) < bleed_ratio_min
      let bleed_ratio_min = vecmin(ratio)
    end
    if vecmax(ratio) > bleed_ratio_max
      let bleed_ratio_max = vecmax(ratio)
    end
  end
  if (code = 24) | (code = 33) | (code = 55)
    set code = "$&code"
    let ratio{$code} = ratio
  end
  let code = code + 1
end

* FIGURES
* Bleed at codes 24 and 55 with out at 0.3 V (low) and 0.9 V (high), and code 33 at 0.6 V.
let bleed_ratio_code24_low = ratio24[0]
let bleed_ratio_code24_high = ratio24[12]
let bleed_ratio_code33 = ratio33[6]
let bleed_ratio_code55_low = ratio55[0]
let bleed_ratio_code55_high = ratio55[12]
let icp_code1_ua = icp_ua[1]
let icp_code24_ua = icp_ua[24]
let icp_code32_ua = icp_ua[32]
let icp_code55_ua = icp_ua[55]
let icp_code63_ua = icp_ua[63]
echo "mismatch_pct = $&mismatch_pct"
echo "worst_code = $&worst_code"
echo "worst_out_v = $&worst_out_v"
echo "icp_code1_ua = $&icp_code1_ua"
echo "icp_code24_ua = $&icp_code24_ua"
echo "icp_code32_ua = $&icp_code32_ua"
echo "icp_code55_ua = $&icp_code55_ua"
echo "icp_code63_ua = $&icp_code63_ua"
echo "sum_error_pct = $&sum_error"
echo "bleed_ratio_code24_low = $&bleed_ratio_code24_low"
echo "bleed_ratio_code24_high = $&bleed_ratio_code24_high"
echo "bleed_ratio_code33 = $&bleed_ratio_code33"
echo "bleed_ratio_code55_low = $&bleed_ratio_code55_low"
echo "bleed_ratio_code55_high = $&bleed_ratio_code55_high"
echo "bleed_ratio_min = $&bleed_ratio_min"
echo "bleed_ratio_max = $&bleed_ratio_max"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
