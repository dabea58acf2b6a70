oscillator wrapper: tuning points, device stress, tail current and power

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vpre vdd_pre 0 {vdd}

* BIAS AND CONTROLS
ibias vdd ib dc 10u
ven en_src 0 dc {vdd}
ren en_src en 1k
vk0 k0_src 0 dc 0
vk1 k1_src 0 dc 0
vk2 k2_src 0 dc 0
vk3 k3_src 0 dc 0
vk4 k4_src 0 dc 0
rk0 k0_src k0 1k
rk1 k1_src k1 1k
rk2 k2_src k2 1k
rk3 k3_src k3 1k
rk4 k4_src k4 1k
vtune_src vtune_in 0 dc 0.6 ac 1
rtune vtune_in vtune 1k

* OSCILLATOR
.include top/oscillator.sp
xosc vdd vdd_osc 0 vtune en k0 k1 k2 k3 k4 ib tp tn oscillator

* PRESCALER LOAD
* Its outputs carry 45 fF per side for the mmd and output divider inputs.
ipre vdd_pre ib_pre dc 10u
xpre vdd_pre 0 tp tn ib_pre pre_p pre_n div2
cpre_p pre_p 0 45f
cpre_n pre_n 0 45f

* START-UP
* A noiseless simulator holds the symmetric core at its balanced point, so the tank starts from 0.2 V.
.ic v(tp)=1.6 v(tn)=1.4

.options method=trap
.control
set noaskquit
op
let vdd_level = v(vdd)
let osc_level = v(vdd_osc)
set vdd_v = "$&vdd_level"
set vosc_v = "$&osc_level"

* results live in the constants plot, which every analysis keeps
setplot const
let freq = vector(9)
let cin = vector(3)
let vbc_forward_max_v = -10
let vce_peak_v = 0
let vce_dc_v = 0
let tail_min_ma = 100
let tail_max_ma = 0
let tail_mid_ma = 0
let swing_end_min_v = 100
let power_mw = 0
let varactor_oxide_max_v = 0

* vtune input capacitance at the bias point, 1 MHz
let index = 0
foreach tune 0.3 0.6 0.9
  alter vtune_src dc = $tune
  ac lin 1 1e6 1e6
  let const.cin[const.index] = abs(imag(i(vtune_src)))/(2*3.14159265*1e6)
  let const.index = const.index + 1
end

* tuning points, 35 cycles after 8 ns of start-up, differential peak over the last 3 ns
let const.index = 0
foreach code 0 15 31
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alter vk0 dc = bit0*$vdd_v
  alter vk1 dc = bit1*$vdd_v
  alter vk2 dc = bit2*$vdd_v
  alter vk3 dc = bit3*$vdd_v
  alter vk4 dc = bit4*$vdd_v
  foreach tune 30 60 90
    let tune_v = $tune/100
    alter vtune_src dc = tune_v
    tran 5p 20n 0 5p
    let vd = v(tp) - v(tn)
    meas tran t_start when vd=0 rise=1 td=8n
    meas tran t_stop when vd=0 rise=36 td=8n
    let f_ghz = 35/(t_stop - t_start)/1e9
    let const.freq[const.index] = f_ghz
    let const.index = const.index + 1
    echo "f_code{$code}_tune{$tune}_ghz = $&f_ghz"

    * stress from 2 ns on, after the step that the initial condition leaves
    let vbc_p = v(xosc.xcore.base_p) - v(tp)
    let vbc_n = v(xosc.xcore.base_n) - v(tn)
    let vce_p = v(tp) - v(xosc.xcore.emitter)
    let vce_n = v(tn) - v(xosc.xcore.emitter)
    meas tran vbc_p_max max vbc_p from=2n
    meas tran vbc_n_max max vbc_n from=2n
    meas tran vce_p_max max vce_p from=2n
    meas tran vce_n_max max vce_n from=2n
    meas tran vce_avg avg vce_p from=t_start to=t_stop
    let oxide_p = abs(v(xosc.xcore.gate_p) - v(vtune))
    let oxide_n = abs(v(xosc.xcore.gate_n) - v(vtune))
    meas tran oxide_p_max max oxide_p from=2n
    meas tran oxide_n_max max oxide_n from=2n
    meas tran swing max vd from=17n to=20n
    * collector current from the drop on the coil's 2.26 Ohm halves
    let drop = 2*v(vdd_osc) - v(xosc.xcoil.na) - v(xosc.xcoil.nb)
    meas tran drop_avg avg drop from=t_start to=t_stop
    let tail_ma = drop_avg/2.26*1e3
    let const.vbc_forward_max_v = max(const.vbc_forward_max_v, max(vbc_p_max, vbc_n_max))
    let const.vce_peak_v = max(const.vce_peak_v, max(vce_p_max, vce_n_max))
    let const.vce_dc_v = max(const.vce_dc_v, vce_avg)
    let const.varactor_oxide_max_v = max(const.varactor_oxide_max_v, max(oxide_p_max, oxide_n_max))
    let const.tail_min_ma = min(const.tail_min_ma, tail_ma)
    let const.tail_max_ma = max(const.tail_max_ma, tail_ma)
    let const.swing_end_min_v = min(const.swing_end_min_v, swing)
    if $code = 15
      if $tune = 60
        meas tran iosc_avg avg i(vosc) from=t_start to=t_stop
        meas tran ivdd_avg avg i(vdd) from=t_start to=t_stop
        let const.power_mw = (abs(iosc_avg)*$vosc_v + (abs(ivdd_avg) + 10e-6)*$vdd_v)*1e3
        let const.tail_mid_ma = tail_ma
      end
    end
  end
end

setplot const
let kvco_code0_mhz_per_v = (freq[2] - freq[0])/0.6*1e3
let kvco_code15_mhz_per_v = (freq[5] - freq[3])/0.6*1e3
let kvco_code31_mhz_per_v = (freq[8] - freq[6])/0.6*1e3
let f_low_ghz = freq[0]
let f_high_ghz = freq[8]
let vtune_cin_low_ff = cin[0]*1e15
let vtune_cin_mid_ff = cin[1]*1e15
let vtune_cin_high_ff = cin[2]*1e15
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "kvco_code0_mhz_per_v = $&kvco_code0_mhz_per_v"
echo "kvco_code15_mhz_per_v = $&kvco_code15_mhz_per_v"
echo "kvco_code31_mhz_per_v = $&kvco_code31_mhz_per_v"
echo "vbc_forward_max_v = $&vbc_forward_max_v"
echo "vce_peak_v = $&vce_peak_v"
echo "vce_dc_v = $&vce_dc_v"
echo "varactor_oxide_max_v = $&varactor_oxide_max_v"
echo "tail_mid_ma = $&tail_mid_ma"
echo "tail_min_ma = $&tail_min_ma"
echo "tail_max_ma = $&tail_max_ma"
echo "swing_end_min_v = $&swing_end_min_v"
echo "power_mw = $&power_mw"
echo "vtune_cin_low_ff = $&vtune_cin_low_ff"
echo "vtune_cin_mid_ff = $&vtune_cin_mid_ff"
echo "vtune_cin_high_ff = $&vtune_cin_high_ff"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
