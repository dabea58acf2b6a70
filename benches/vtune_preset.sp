vtune preset: ladder taps, settling, comparator trips with and without the search offset, leakage

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}                               ; stimulus buffers, kept out of the preset current
vbias vbias 0 {vdd}

* REFERENCE AND BIAS
* ib comes from the bias cell, because the search offset is ib times an rppd resistor and
* holds its size only against the bias cell's own rppd resistor.
vref vref_src 0 0.6
rref vref_src vref 10k                          ; bandgap output impedance
xbias vbias 0 vref ib_vco ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib bias
rterm_vco ib_vco 0 60k
rterm_pre ib_pre 0 60k
rterm_odiv ib_odiv 0 60k
rterm_mmd0 ib_mmd0 0 60k
rterm_mmd1 ib_mmd1 0 60k
rterm_mmd2 ib_mmd2 0 60k
rterm_mmd3 ib_mmd3 0 60k
rterm_mmdx ib_mmdx 0 60k
rterm_c2c ib_c2c 0 60k
rterm_cp ib_cp 0 60k

* SELECT, ENABLE AND SEARCH
* The DC values serve the operating points, the PWL the transients.
vs0 s0_src 0 dc 0 pwl(0 0)
vs1 s1_src 0 dc 0 pwl(0 0)
vs2 s2_src 0 dc 0 pwl(0 0)
vs3 s3_src 0 dc 0 pwl(0 0)
vs4 s4_src 0 dc 0 pwl(0 0 1u 0 1.0001u {vdd})
ven en_src 0 dc {vdd} pwl(0 {vdd})
vsearch search_src 0 dc 0 pwl(0 0)
rs0 s0_src s0_in 50
rs1 s1_src s1_in 50
rs2 s2_src s2_in 50
rs3 s3_src s3_in 50
rs4 s4_src s4_in 50
ren en_src en_in 50
rsearch search_src search_in 50
xbs0 s0 s0_in vdig 0 sg13g2_buf_1
xbs1 s1 s1_in vdig 0 sg13g2_buf_1
xbs2 s2 s2_in vdig 0 sg13g2_buf_1
xbs3 s3 s3_in vdig 0 sg13g2_buf_1
xbs4 s4 s4_in vdig 0 sg13g2_buf_1
xben en en_in vdig 0 sg13g2_buf_1
xbsearch search search_in vdig 0 sg13g2_buf_1

* DEVICE UNDER TEST
xpreset vdd 0 vref s0 s1 s2 s3 s4 en search a_cell vtune cmp ib vtune_preset
vsense a_cell a 0                               ; current into node a

* LOADS
xfilter a vtune 0 loop_filter
cvar vtune 0 0.7p                               ; oscillator's vtune input, 0.68 to 0.72 pF measured at lock
xcmp_load cmp_next cmp vdig 0 sg13g2_buf_1      ; logic input on cmp
vdrive drive 0 dc 0.6 pwl(0 0.6)
rdrive drive vtune 1e12                         ; altered to 6 kOhm for the comparator and leakage runs

.options method=trap

.control
option noinit
let vdd_now = @vdd[dc]
let vhalf = vdd_now/2
let leak = vector(2)

* TAPS AT NODE A, EN = 1
let taps = vector(17)
let idd = vector(17)
let code = 0
while code < 17
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let lv0 = b0*vdd_now
  let lv1 = b1*vdd_now
  let lv2 = b2*vdd_now
  let lv3 = b3*vdd_now
  let lv4 = b4*vdd_now
  alter vs0 dc = $&lv0
  alter vs1 dc = $&lv1
  alter vs2 dc = $&lv2
  alter vs3 dc = $&lv3
  alter vs4 dc = $&lv4
  op
  let taps[code] = v(a)
  let idd[code] = -i(vdd)
  destroy
  let code = code + 1
end
let tap0_v = taps[0]
let tap4_v = taps[4]
let tap8_v = taps[8]
let tap12_v = taps[12]
let tap16_v = taps[16]
let step_mean_mv = 1000*(taps[16] - taps[0])/16
let mean_err_pct = 100*abs(step_mean_mv/37.5 - 1)
let steps = vector(16)
let k = 0
while k < 16
  let steps[k] = 1000*(taps[k+1] - taps[k])
  let k = k + 1
end
let single_err_pct = 100*vecmax(abs(steps/step_mean_mv - 1))
let step_ratio_err_pct = mean_err_pct
if single_err_pct > mean_err_pct
  let step_ratio_err_pct = single_err_pct
end
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let idd_ua = 1e6*vecmax(idd)
print tap0_v tap4_v tap8_v tap12_v tap16_v
print step_mean_mv step_min_mv step_max_mv mean_err_pct single_err_pct step_ratio_err_pct idd_ua

* SETTLING FROM TAP 0 TO TAP 16
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
tran 2n 9u 0 2n
let err_a = abs(v(a) - tap16_v)
let err_c1 = abs(i(vsense))*12k
let idx = vector(length(time))
let late_a = vecmax((err_a gt 1m)*idx)
let late_c1 = vecmax((err_c1 gt 1m)*idx)
let settle_a_us = 999
let settle_c1_us = 999
if late_a < length(time) - 1
  let settle_a_us = 1e6*(time[late_a + 1] - 1u)
end
if late_c1 < length(time) - 1
  let settle_c1_us = 1e6*(time[late_c1 + 1] - 1u)
end
let settle_us = settle_a_us
if settle_c1_us > settle_a_us
  let settle_us = settle_c1_us
end
let overshoot_mv = 1000*(vecmax(v(a)) - tap16_v)
let tail_err_mv = 1000*err_a[length(time) - 1]
print settle_a_us settle_c1_us settle_us overshoot_mv tail_err_mv
destroy

* LEAKAGE INTO NODE A, EN = 0
alter ven dc = 0
alter rdrive resistance = 6k
alter vs0 dc = 0
dc vdrive 0.3 0.9 0.01
let leak[0] = vecmax(abs(i(vsense)))
destroy
alter vs4 dc = $&vdd_now
dc vdrive 0.3 0.9 0.01
let leak[1] = vecmax(abs(i(vsense)))
destroy
let leak_na = 1e9*vecmax(leak)
print leak_na

* COMPARATOR TRIPS, EN = 0
* Each sweep runs 5 mV either side of the expected trip: the tap with search low (the
* window's taps 0 and 16, and tap 8), the midpoint below the tap with search high (the
* lowest, middle and highest taps that the search compares). A sweep whose output does
* not rise exactly once, from low, leaves its trip at 999.
compose trip_code values 0 8 16 1 8 16
compose trip_search values 0 0 0 1 1 1
let trips = vector(6)
let n = 0
while n < 6
  let code = trip_code[n]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let lv0 = b0*vdd_now
  let lv1 = b1*vdd_now
  let lv2 = b2*vdd_now
  let lv3 = b3*vdd_now
  let lv4 = b4*vdd_now
  let lvs = trip_search[n]*vdd_now
  alter vs0 dc = $&lv0
  alter vs1 dc = $&lv1
  alter vs2 dc = $&lv2
  alter vs3 dc = $&lv3
  alter vs4 dc = $&lv4
  alter vsearch dc = $&lvs
  let centre = taps[code]
  if trip_search[n] > 0.5
    let centre = (taps[code - 1] + taps[code])/2
  end
  let low = centre - 5m
  let high = centre + 5m
  dc vdrive $&low $&high 0.2m
  let above = v(cmp) gt vhalf
  let idx = vector(length(above))
  let first = vecmin(idx + (1 - above)*1e9)
  let trips[n] = 999
  if (first > 0) & (first < length(above))
    if abs(mean(above)*length(above) - length(above) + first) < 0.5
      let x0 = v(vtune)[first - 1]
      let x1 = v(vtune)[first]
      let y0 = v(cmp)[first - 1]
      let y1 = v(cmp)[first]
      let trips[n] = x0 + (vhalf - y0)*(x1 - x0)/(y1 - y0)
    end
  end
  destroy
  let n = n + 1
end
let cmp_tap0_mv = 1000*(trips[0] - taps[0])
let cmp_tap8_mv = 1000*(trips[1] - taps[8])
let cmp_tap16_mv = 1000*(trips[2] - taps[16])
let cmp_offset_mv = abs(cmp_tap0_mv)
if abs(cmp_tap8_mv) > cmp_offset_mv
  let cmp_offset_mv = abs(cmp_tap8_mv)
end
if abs(cmp_tap16_mv) > cmp_offset_mv
  let cmp_offset_mv = abs(cmp_tap16_mv)
end
let search_offset_mv = 1000*(taps[8] - trips[4])
let search_tap1_mv = 1000*(trips[3] - (taps[0] + taps[1])/2)
let search_tap8_mv = 1000*(trips[4] - (taps[7] + taps[8])/2)
let search_tap16_mv = 1000*(trips[5] - (taps[15] + taps[16])/2)
let err1 = abs(search_tap1_mv)/(500*(taps[1] - taps[0]))
let err8 = abs(search_tap8_mv)/(500*(taps[8] - taps[7]))
let err16 = abs(search_tap16_mv)/(500*(taps[16] - taps[15]))
let search_offset_err_pct = 100*err1
if err8 > err1
  let search_offset_err_pct = 100*err8
end
if 100*err16 > search_offset_err_pct
  let search_offset_err_pct = 100*err16
end
print cmp_tap0_mv cmp_tap8_mv cmp_tap16_mv cmp_offset_mv
print search_offset_mv search_tap1_mv search_tap8_mv search_tap16_mv search_offset_err_pct

* SEARCH DECISION TIME
* The window check leaves the tap at 16 or 0, and the search then asks for tap 8 with
* search high. vtune sits 2 mV past the trip, on the side that flips the comparator.
let delays = vector(2)
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter @vs0[pwl] = [ 0 0 ]
alter @vs1[pwl] = [ 0 0 ]
alter @vs2[pwl] = [ 0 0 ]
alter vs3 dc = 0
alter @vs3[pwl] = [ 0 0 100n 0 100.1n $&vdd_now ]
alter vs4 dc = $&vdd_now
alter @vs4[pwl] = [ 0 $&vdd_now 100n $&vdd_now 100.1n 0 ]
alter vsearch dc = 0
alter @vsearch[pwl] = [ 0 0 100n 0 100.1n $&vdd_now ]
alter @ven[pwl] = [ 0 0 ]
let vstart = trips[4] + 2m
alter vdrive dc = $&vstart
alter @vdrive[pwl] = [ 0 $&vstart ]
tran 0.5n 300n 0 0.5n
let idx = vector(length(time))
let settled = (v(cmp) gt vhalf)*(time gt 100n)
let delays[0] = 999
if (v(cmp)[0] < vhalf) & (v(cmp)[length(time) - 1] > vhalf)
  let delays[0] = 1e9*(time[vecmin(idx + (1 - settled)*1e9)] - 100n)
end
destroy
alter vs4 dc = 0
alter @vs4[pwl] = [ 0 0 ]
let vstart = trips[4] - 2m
alter vdrive dc = $&vstart
alter @vdrive[pwl] = [ 0 $&vstart ]
tran 0.5n 300n 0 0.5n
let idx = vector(length(time))
let settled = (v(cmp) lt vhalf)*(time gt 100n)
let delays[1] = 999
if (v(cmp)[0] > vhalf) & (v(cmp)[length(time) - 1] < vhalf)
  let delays[1] = 1e9*(time[vecmin(idx + (1 - settled)*1e9)] - 100n)
end
destroy
let rise_ns = delays[0]
let fall_ns = delays[1]
let search_delay_ns = vecmax(delays)
print rise_ns fall_ns search_delay_ns

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
