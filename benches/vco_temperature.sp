oscillator gain of band 15 at both ends of the temperature range

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vpre vdd_pre 0 {vdd}

* BIAS
xbandgap vdd_osc 0 vref bandgap
xbias vdd 0 vref ib ib_pre ib_odiv ib_mmd0 ib_mmd1 ib_mmd2 ib_mmd3 ib_mmdx ib_c2c ib_cp ib_pst bias

* CONTROLS
* Band 15 is code 01111.
ven en_src 0 dc {vdd}
ren en_src en 1k
vk0 k0_src 0 dc {vdd}
vk1 k1_src 0 dc {vdd}
vk2 k2_src 0 dc {vdd}
vk3 k3_src 0 dc {vdd}
vk4 k4_src 0 dc 0
rk0 k0_src k0 1k
rk1 k1_src k1 1k
rk2 k2_src k2 1k
rk3 k3_src k3 1k
rk4 k4_src k4 1k

* TUNING INPUT
vtune_src vtune_in 0 dc 0.6
rtune vtune_in vtune 1k
ctune vtune 0 0.5p

* OSCILLATOR
.include top/oscillator.sp
xosc vdd vdd_osc 0 vtune en k0 k1 k2 k3 k4 ib tp tn oscillator

* PRESCALER AND ITS LOAD
xpre vdd_pre 0 tp tn ib_pre pre_p pre_n div2
cpre_p pre_p 0 45f
cpre_n pre_n 0 45f

* START-UP
ikick tn tp pulse(0 10m 10p 10p 10p 40p 1)

.options method=trap
.control
set noaskquit
setplot const
let freq = vector(6)
let slot = 0

* Process and supplies stay at the corner's, only the temperature moves.
foreach temperature -40 125
  if $temperature < 0
    set side = cold
  else
    set side = hot
  end
  option temp = $temperature
  foreach tune 450 600 750
    let tune_v = $tune/1000
    alter vtune_src dc = tune_v
    tran 5p 6.2n 0 5p
    let vd = v(tp) - v(tn)
    meas tran t_start when vd=0 rise=1 td=3n
    meas tran t_stop when vd=0 rise=10 td=3n
    let f_ghz = 9/(t_stop - t_start)/1e9
    let const.freq[const.slot] = f_ghz
    let const.slot = const.slot + 1
    echo "f_{$side}_tune{$tune}_ghz = $&f_ghz"
  end
end

setplot const
let kvco_cold_mhz_per_v = (freq[2] - freq[0])/0.3*1e3
let kvco_hot_mhz_per_v = (freq[5] - freq[3])/0.3*1e3
let kvco_hot_over_cold = kvco_hot_mhz_per_v/kvco_cold_mhz_per_v
let centre_drift_mhz = (freq[4] - freq[1])*1e3
echo "kvco_cold_mhz_per_v = $&kvco_cold_mhz_per_v"
echo "kvco_hot_mhz_per_v = $&kvco_hot_mhz_per_v"
echo "kvco_hot_over_cold = $&kvco_hot_over_cold"
echo "centre_drift_mhz = $&centre_drift_mhz"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
