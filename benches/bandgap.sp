bandgap testbench: vref, line regulation, start-up from a supply ramp, supply current

* SUPPLY
* The ramp runs from 0 to vdd_osc in 1 us, so the transient starts from the zero-current state.
vsup vdd_osc 0 dc {vdd_osc} pwl(0 0 1u {vdd_osc})

* DEVICE UNDER TEST
xbandgap vdd_osc 0 vref bandgap

* LOAD
* Bias amplifier and preset buffer gates with their wire, both high impedance
cload vref 0 200f

.options method=trap

.control
* OPERATING POINT
op
let vref_v = v(vref)
let supply_ua = -1e6*i(vsup)
let power_uw = supply_ua*v(vdd_osc)
echo "vref_v = $&vref_v"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
let ab_offset = 1000*(v(xbandgap.a) - v(xbandgap.b))
echo "ab_offset_mv = $&ab_offset"
echo "startup_sense_v = $&v(xbandgap.sense)"
set vref_op = "$&vref_v"

* LINE REGULATION
dc vsup 1.425 1.575 0.15
let vref_low = v(vref)[0]
let vref_high = v(vref)[1]
let line_mv = 1000*(vref_high - vref_low)
echo "vref_1v425_v = $&vref_low"
echo "vref_1v575_v = $&vref_high"
echo "line_reg_mv = $&line_mv"

* START-UP
tran 2n 20u
let vref_v = $vref_op
let last = length(vref) - 1
let vref_end = vref[last]
let error = abs(vref - vref_v)
let start_ok = 0
* A zero-current operating point would also match, so vref must be up as well.
if abs(vref_end - vref_v) < 0.02*vref_v & vref_end > 0.5
  let start_ok = 1
end
* last sample outside 2% of the operating point
let settle_index = 0
let k = 0
while k <= last
  if error[k] > 0.02*vref_v
    let settle_index = k
  end
  let k = k + 1
end
let settle_us = 1e6*time[settle_index]
let peak_v = vecmax(vref)
echo "vref_end_v = $&vref_end"
echo "vref_peak_v = $&peak_v"
echo "settle_us = $&settle_us"
echo "startup_ok = $&start_ok"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
