oscillator wrapper: tuning curves, local gain, coverage, prescaler count and device stress

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vpre vdd_pre 0 {vdd}

* BIAS
* The bias block's output is modelled as vref across its own 60 kOhm rppd, so the varactor
* ladder sees the same resistor corner as on chip at a fraction of the bandgap's cost.
vref_model vref 0 0.6
xr_unit vref unit_sense 0 rppd w=1u l=233u b=0
vunit unit_sense 0 0
fib vdd ib vunit 1
fpre vdd_pre ib_pre vunit 1

* CONTROLS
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

* TUNING INPUT
* The 0.5 pF is the loop filter's last capacitor, which holds vtune against the varactors'
* second-harmonic current. vsense reads the current into the oscillator's own port.
vtune_src vtune_in 0 dc 0.6 ac 1
rtune vtune_in vtune 1k
ctune vtune 0 0.5p
vsense vtune vtune_port dc 0

* OSCILLATOR
.include top/oscillator.sp
xosc vdd vdd_osc 0 vtune_port en k0 k1 k2 k3 k4 ib tp tn oscillator

* PRESCALER AND ITS LOAD
* Its outputs carry 45 fF per side for the mmd and output divider inputs.
xpre vdd_pre 0 tp tn ib_pre pre_p pre_n div2
cpre_p pre_p 0 45f
cpre_n pre_n 0 45f

* START-UP
* A noiseless simulator holds the symmetric core at its balanced point. A 0.4 pC kick across
* the tank starts it near its final swing and leaves the AC-coupled gates at their DC bias.
ikick tn tp pulse(0 10m 10p 10p 10p 40p 1)

* KLU gave the same figures as the default solver within 10 kHz and 0.02 points of linearity,
* for about a tenth less CPU. Only the vectors that the control block reads are kept, which
* takes a further sixth off and leaves every figure as it was.
.options method=trap klu
.save v(tp) v(tn) v(vtune_port) v(vdd) v(vdd_osc) i(vosc) i(vdd) i(vsense) v(pre_p) v(pre_n)
.save v(xosc.xcore.base_p) v(xosc.xcore.base_n) v(xosc.xcore.emitter) v(xosc.xcoil.na) v(xosc.xcoil.nb)
.save v(xosc.xcore.gate_1p) v(xosc.xcore.gate_2p) v(xosc.xcore.gate_3p) v(xosc.xcore.gate_4p)
.save v(xosc.xcore.gate_1n) v(xosc.xcore.gate_2n) v(xosc.xcore.gate_3n) v(xosc.xcore.gate_4n)
.control
set noaskquit
op
let vdd_level = v(vdd)
let osc_level = v(vdd_osc)
set vdd_v = "$&vdd_level"
set vosc_v = "$&osc_level"

* results live in the constants plot, which every analysis keeps
setplot const
let freq = vector(27)
let fixed = vector(2)
let cin = vector(5)
let leak = vector(5)
let slot = 0
let vbc_forward_max_v = -10
let vce_peak_v = 0
let vce_dc_v = 0
let tail_min_ma = 100
let tail_max_ma = 0
let tail_mid_ma = 0
let swing_end_min_v = 100
let power_mw = 0
let varactor_oxide_max_v = 0
let prescaler_count_errors = 0
let counter_check_errors = 0
let count_windows = 0
let count_point = 0

* VTUNE LOAD AND LEAKAGE
let index = 0
foreach tune 0.3 0.45 0.6 0.75 0.9
  alter vtune_src dc = $tune
  op
  let const.leak[const.index] = abs(i(vsense))
  ac lin 1 1e6 1e6
  let const.cin[const.index] = abs(imag(i(vsense)/v(vtune_port)))/(2*3.14159265*1e6)
  let const.index = const.index + 1
end

* TUNING TRANSFER
* Each group's gate-source voltage over vtune at 1.5 MHz against 10 Hz, AC at the operating
* point. Only the DC state of the bank differs between bands here. An AC sweep of two points
* gives one in ngspice, so the sweep has three.
setplot const
let group_gain_pct = vector(4)*0
let group_phase_deg = vector(4)*0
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
  foreach tune 0.3 0.45 0.6 0.75 0.9
    alter vtune_src dc = $tune
    ac lin 3 10 1.5e6
    let group = 0
    foreach gate 1 2 3 4
      let vgs = (v(xosc.xcore.gate_{$gate}p) - v(vtune_port))/v(vtune_port)
      let ratio = vgs[2]/vgs[0]
      let gain_pct = abs(mag(ratio) - 1)*100
      let phase_deg = abs(cph(ratio))*180/pi
      let const.group_gain_pct[group] = max(const.group_gain_pct[group], gain_pct)
      let const.group_phase_deg[group] = max(const.group_phase_deg[group], phase_deg)
      let group = group + 1
    end
  end
end
setplot const
let tuning_gain_error_pct = vecmax(group_gain_pct)
let tuning_phase_deg = vecmax(group_phase_deg)
let group = 0
foreach gate 1 2 3 4
  let gain_pct = group_gain_pct[group]
  let phase_deg = group_phase_deg[group]
  let group = group + 1
  echo "tuning_gain_group{$gate}_pct = $&gain_pct"
  echo "tuning_phase_group{$gate}_deg = $&phase_deg"
end
echo "tuning_gain_error_pct = $&tuning_gain_error_pct"
echo "tuning_phase_deg = $&tuning_phase_deg"

* TUNING PATH
* The same table as the model's tuning_path deck, band 15 at 0.6 V and 25 mV either side.
* klavet/tuning_path.py prints each group's gate pole and zero and the oscillator's own.
alter vk0 dc = $vdd_v
alter vk1 dc = $vdd_v
alter vk2 dc = $vdd_v
alter vk3 dc = $vdd_v
alter vk4 dc = 0
alter vtune_src dc = 0.575
ac dec 10 10 1e9
set low_run = $curplot
alter vtune_src dc = 0.6
ac dec 10 10 1e9
set mid_run = $curplot
alter vtune_src dc = 0.625
ac dec 10 10 1e9
set high_run = $curplot
foreach run $low_run $mid_run $high_run
  setplot $run
  foreach gate 1 2 3 4
    let vgs{$gate} = (v(xosc.xcore.gate_{$gate}p) - v(vtune_port))/v(vtune_port)
  end
end
setplot $high_run
foreach gate 1 2 3 4
  let low{$gate} = {$low_run}.vgs{$gate}
  let mid{$gate} = {$mid_run}.vgs{$gate}
end
wrdata tuning_path.txt low1 low2 low3 low4 mid1 mid2 mid3 mid4 vgs1 vgs2 vgs3 vgs4
shell python3 $ROOT/klavet/tuning_path.py tuning_path.txt

* TUNING CURVES
* Each point is its own run from the DC operating point. A ramp of vtune would drag the gate
* bias of every group through its 10 to 20 kOhm feed and skew the local gain by several percent.
foreach code 0 15 31 16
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
  if $code = 16
    set tunes = ( 300 900 )
  else
    set tunes = ( 300 375 450 525 600 675 750 825 900 )
  end
  foreach tune $tunes
    let tune_v = $tune/1000
    alter vtune_src dc = tune_v
    let const.count_point = 0
    if $code = 0
      if $tune = 300
        let const.count_point = 1
      end
      if $tune = 900
        let const.count_point = 1
      end
    end
    if $code = 31
      if $tune = 300
        let const.count_point = 1
      end
      if $tune = 900
        let const.count_point = 1
      end
    end
    if const.count_point = 1
      tran 5p 11n 0 5p
    else
      tran 5p 6.2n 0 5p
    end

    * frequency over 9 cycles from 3 ns, the same window at every point
    let vd = v(tp) - v(tn)
    meas tran t_start when vd=0 rise=1 td=3n
    meas tran t_stop when vd=0 rise=10 td=3n
    let f_ghz = 9/(t_stop - t_start)/1e9
    if $code = 16
      if $tune = 300
        let const.fixed[0] = f_ghz
      else
        let const.fixed[1] = f_ghz
      end
    else
      let const.freq[const.slot] = f_ghz
      let const.slot = const.slot + 1
    end
    echo "f_code{$code}_tune{$tune}_ghz = $&f_ghz"

    * stress from 2 ns on, after the kick
    let vbc_p = v(xosc.xcore.base_p) - v(tp)
    let vbc_n = v(xosc.xcore.base_n) - v(tn)
    let vce_p = v(tp) - v(xosc.xcore.emitter)
    let vce_n = v(tn) - v(xosc.xcore.emitter)
    meas tran vbc_p_max max vbc_p from=2n
    meas tran vbc_n_max max vbc_n from=2n
    meas tran vce_p_max max vce_p from=2n
    meas tran vce_n_max max vce_n from=2n
    meas tran vce_avg avg vce_p from=t_start to=t_stop
    let const.vbc_forward_max_v = max(const.vbc_forward_max_v, max(vbc_p_max, vbc_n_max))
    let const.vce_peak_v = max(const.vce_peak_v, max(vce_p_max, vce_n_max))
    let const.vce_dc_v = max(const.vce_dc_v, vce_avg)
    foreach group 1 2 3 4
      let oxide_p = abs(v(xosc.xcore.gate_{$group}p) - v(vtune_port))
      let oxide_n = abs(v(xosc.xcore.gate_{$group}n) - v(vtune_port))
      meas tran oxide_p_max max oxide_p from=2n
      meas tran oxide_n_max max oxide_n from=2n
      let const.varactor_oxide_max_v = max(const.varactor_oxide_max_v, max(oxide_p_max, oxide_n_max))
    end

    * swing per side, half the differential peak
    meas tran swing max vd from=t_start to=t_stop
    let const.swing_end_min_v = min(const.swing_end_min_v, swing/2)

    * collector current from the drop on the coil's 2.26 Ohm halves
    let drop = 2*v(vdd_osc) - v(xosc.xcoil.na) - v(xosc.xcoil.nb)
    meas tran drop_avg avg drop from=t_start to=t_stop
    let tail_ma = drop_avg/2.26*1e3
    let const.tail_min_ma = min(const.tail_min_ma, tail_ma)
    let const.tail_max_ma = max(const.tail_max_ma, tail_ma)
    if $code = 15
      if $tune = 600
        meas tran iosc_avg avg i(vosc) from=t_start to=t_stop
        meas tran ivdd_avg avg i(vdd) from=t_start to=t_stop
        let const.power_mw = (abs(iosc_avg)*$vosc_v + abs(ivdd_avg)*$vdd_v)*1e3
        let const.tail_mid_ma = tail_ma
      end
    end

    * PRESCALER COUNT
    * Rising edges in a window of 24 oscillator cycles from 3 ns. The same counter run on the
    * tank itself must find 24, which checks the counter against a known answer, and a window
    * that never ran counts as a counter error.
    if const.count_point = 1
      meas tran t_count_start when vd=0 rise=1 td=3n
      meas tran t_count_stop when vd=0 rise=25 td=3n
      let samples = length(time)
      let stamp = time[1,samples-1]
      let inside = (stamp ge t_count_start) * (stamp lt t_count_stop)
      let above = v(pre_p) gt v(pre_n)
      let rises = (above[1,samples-1] gt above[0,samples-2]) * inside
      let pre_count = floor(mean(rises)*length(rises) + 0.5)
      let above = vd gt 0
      let rises = (above[1,samples-1] gt above[0,samples-2]) * inside
      let tank_count = floor(mean(rises)*length(rises) + 0.5)
      echo "prescaler_edges_code{$code}_tune{$tune} = $&pre_count"
      let const.prescaler_count_errors = const.prescaler_count_errors + abs(pre_count - 12)
      let const.counter_check_errors = const.counter_check_errors + abs(tank_count - 24)
      let const.count_windows = const.count_windows + 1
    end
  end
end

* COUNT WINDOWS
let const.counter_check_errors = const.counter_check_errors + abs(const.count_windows - 4)

* LOCAL GAIN
* Chords of 75 mV between neighbouring points give the local gain at 0.4125 to 0.7875 V.
setplot const
let kvco_local_min_mhz_per_v = 1e6
let kvco_local_max_mhz_per_v = 0
let kvco_linearity_pct = 0
let band = 0
foreach code 0 15 31
  let base = 9*band
  let secant = (freq[base + 6] - freq[base + 2])/0.3*1e3
  echo "kvco_code{$code}_secant_mhz_per_v = $&secant"
  foreach step 0 1 2 3
    let low = base + 2*$step
    let step_gain = (freq[low + 2] - freq[low])/0.15*1e3
    let kvco_local_min_mhz_per_v = min(kvco_local_min_mhz_per_v, step_gain)
    let kvco_local_max_mhz_per_v = max(kvco_local_max_mhz_per_v, step_gain)
    echo "kvco_code{$code}_step{$step}_mhz_per_v = $&step_gain"
  end
  let departure = 0
  foreach chord 1 2 3 4 5 6
    let local = (freq[base + $chord + 1] - freq[base + $chord])/0.075*1e3
    let departure = max(departure, abs(local/secant - 1)*100)
  end
  echo "kvco_code{$code}_linearity_pct = $&departure"
  let kvco_linearity_pct = max(kvco_linearity_pct, departure)
  let band = band + 1
end

* COVERAGE AND OVERLAP
let f_low_ghz = freq[0]
let f_high_ghz = freq[26]
let width_15 = freq[17] - freq[9]
let width_16 = fixed[1] - fixed[0]
let band_overlap_min_pct = (freq[17] - fixed[0])/min(width_15, width_16)*100
let kvco_code0_mhz_per_v = (freq[8] - freq[0])/0.6*1e3
let kvco_code15_mhz_per_v = (freq[17] - freq[9])/0.6*1e3
let kvco_code31_mhz_per_v = (freq[26] - freq[18])/0.6*1e3
let vtune_cin_low_ff = cin[0]*1e15
let vtune_cin_tune450_ff = cin[1]*1e15
let vtune_cin_mid_ff = cin[2]*1e15
let vtune_cin_tune750_ff = cin[3]*1e15
let vtune_cin_high_ff = cin[4]*1e15
let vtune_leakage_na = vecmax(leak)*1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "band_overlap_min_pct = $&band_overlap_min_pct"
echo "kvco_code0_mhz_per_v = $&kvco_code0_mhz_per_v"
echo "kvco_code15_mhz_per_v = $&kvco_code15_mhz_per_v"
echo "kvco_code31_mhz_per_v = $&kvco_code31_mhz_per_v"
echo "kvco_local_min_mhz_per_v = $&kvco_local_min_mhz_per_v"
echo "kvco_local_max_mhz_per_v = $&kvco_local_max_mhz_per_v"
echo "kvco_linearity_pct = $&kvco_linearity_pct"
echo "prescaler_count_errors = $&prescaler_count_errors"
echo "counter_check_errors = $&counter_check_errors"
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
echo "vtune_cin_tune450_ff = $&vtune_cin_tune450_ff"
echo "vtune_cin_mid_ff = $&vtune_cin_mid_ff"
echo "vtune_cin_tune750_ff = $&vtune_cin_tune750_ff"
echo "vtune_cin_high_ff = $&vtune_cin_high_ff"
echo "vtune_leakage_na = $&vtune_leakage_na"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
