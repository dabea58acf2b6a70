charge pump replica loop gain and margin, path from the mean of out, idle power and leakage with en low

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iib vdd ib 10u

* LOGIC INPUTS
* Levels are set by alter in the control block. Every input reaches the pump through 50 Ohm.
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
xdut vdd 0 up upb dn dnb t0 t1 t2 t3 t4 t5 en ib out charge_pump
vout out 0 0.6

* REPLICA LOOP PROBE
* A voltage source across the link between the replica amplifier and pbias, and a current
* source into pbias, both 0 at DC. The link carries no current, so the DC runs see the cell
* as it is.
vprobe xdut.pbias xdut.pbias_drive dc 0 ac 0
iprobe 0 xdut.pbias dc 0 ac 0

* MEAN PATH PROBE
* Capacitors that hold the pump's copies of node A's mean (out_mean and pbias) at their
* operating point in AC. They are 1e-18 F except in the held runs, where they are 1 F.
cmean_hold xdut.out_mean 0 1e-18
cbias_hold xdut.pbias 0 1e-18

* KNOWN NETWORKS
* Two one-state networks with known values, each a 100 ns mean of the driven node and a
* current into that node proportional to the mean. The first takes its mean through 1 MOhm
* into 100 fF from the driven node itself and feeds back 2 uS, so its path is a low-pass of
* 3 uS. The second takes a high-pass mean (100 fF into 1 MOhm) from a copy of the driven node
* and feeds back 1.5 uS. The worst of the first lies at DC and of the second at the top of
* the band.
vcheck_a check_a 0 dc 0.6 ac 0
rcheck_a check_a check_a_mean 1meg
ccheck_a check_a_mean 0 100f
gcheck_a 0 check_a check_a_mean 0 2u
ccheck_a_hold check_a_mean 0 1e-18
vcheck_b check_b 0 dc 0.6 ac 0
echeck_b check_b_copy 0 check_b 0 1
ccheck_b check_b_copy check_b_mean 100f
rcheck_b check_b_mean 0 1meg
gcheck_b 0 check_b check_b_mean 0 1.5u
ccheck_b_hold check_b_mean 0 1e-18

.nodeset v(xdut.pbias)=0.62 v(xdut.pbias_drive)=0.62 v(xdut.replica)=0.3 v(xdut.rep_zero)=0.3 v(xdut.vbuf)=0.3 v(xdut.out_mean)=0.3
.csparam high = {vdd}

* Each analysis starts its operating point afresh, and nearly all of them end in dynamic gmin
* stepping with up to itl2 iterations at each gmin value. ngspice's 50 with noopiter gives
* the same figures as 200 in less time. A point that reaches ngspice's transient fallback is
* not settled, so the logs must be searched for "Transient op" after any change here.
.options itl2=50 noopiter

.control
set high = "$&high"
setplot new
set result = $curplot

* IDLE POWER AND LEAKAGE
* Static power at code 40 with up and dn both off, bleed included. With en low, out must draw
* nothing.
alter vt3 dc = $high
alter vt5 dc = $high
op
let power = -1e6 * v(vdd) * i(vsupply)
set power_uw = "$&power"
destroy $curplot
setplot $result
alter ven dc = 0
dc vout 0.3 0.9 0.3
let leak = 1e9 * vecmax(abs(i(vout)))
set leak_na = "$&leak"
destroy $curplot
setplot $result
alter ven dc = $high

* REPLICA LOOP
* Loop gain at pbias from two AC runs at code 63 with the pumps idle: a voltage across the
* link (vprobe), then a current into pbias (iprobe). The amplifier output is a current source
* whose input depends on pbias alone, so the gain follows exactly from v(pbias) of the first
* run and the probe current of the second. The figures are the worst of out at 0.3, 0.6 and
* 0.9 V.
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $high
end
set gain_worst = 1000
set margin_worst = 1000
set crossing_worst = 0
foreach level 0.3 0.6 0.9
  alter vout dc = $level
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 10 100 1g
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 10 100 1g
  let sum = {$voltage_run}.v(xdut.pbias) - i(vprobe)
  let loop = -sum / (1 + sum)
  let loop_db = db(loop)
  let loop_deg = 180 * cph(loop) / pi
  let hertz = real(frequency)
  let margin = -1000
  let crossing = 0
  let index = 1
  while index < length(loop_db)
    if (loop_db[index - 1] >= 0) & (loop_db[index] < 0)
      let fraction = loop_db[index - 1] / (loop_db[index - 1] - loop_db[index])
      let margin = 180 + loop_deg[index - 1] + fraction * (loop_deg[index] - loop_deg[index - 1])
      let crossing = 1e-6 * (hertz[index - 1] + fraction * (hertz[index] - hertz[index - 1]))
    end
    let index = index + 1
  end
  let gain = loop_db[0]
  if gain < $gain_worst
    set gain_worst = "$&gain"
  end
  if margin < $margin_worst
    set margin_worst = "$&margin"
  end
  if crossing > $crossing_worst
    set crossing_worst = "$&crossing"
  end
  echo "replica loop with out at $level V: $&gain dB, $&margin deg at $&crossing MHz"
  set current_run = $curplot
  setplot $result
  destroy $voltage_run
  destroy $current_run
end

* MEAN PATH
* Code 55, the highest in use, with the pumps idle and the bleed flowing, as in lock. Out
* carries 1 V of AC, first with the pump as it is and then with out_mean and pbias held. The
* held current is what out drives at once (junctions, wires, gates, the bleed cascode), and
* the difference is the path through the mean. A mean filter hung on out still shows in
* full, as its conductance at low frequency, because the held run loads out with it. The
* path is given as the charge of one reference cycle for 100 mV, the worst from 15 Hz to
* 15 MHz, a decade above the loop's 1.5 MHz crossover. The known networks run beside it in
* the same analyses.
alter vt3 dc = 0
alter iprobe ac = 0
alter vcheck_a ac = 1
alter vcheck_b ac = 1
set mean_path_failed = 0
foreach level 0.6 0.3 0.9
  alter vout dc = $level
  alter vout ac = 1
  alter cmean_hold = 1e-18
  alter cbias_hold = 1e-18
  alter ccheck_a_hold = 1e-18
  alter ccheck_b_hold = 1e-18
  ac dec 10 15 15meg
  set free_run = $curplot
  alter cmean_hold = 1
  alter cbias_hold = 1
  alter ccheck_a_hold = 1
  alter ccheck_b_hold = 1
  ac dec 10 15 15meg
  set held_run = $curplot
  let hertz = real(frequency)
  let charge_scale = 1e15 * 0.1 / 150e6
  let path = {$free_run}.i(vout) - i(vout)
  let path_check_a = {$free_run}.i(vcheck_a) - i(vcheck_a)
  let path_check_b = {$free_run}.i(vcheck_b) - i(vcheck_b)

  * Memory state fitted at 1.5 MHz: the path less its DC value is g s tau / (1 + s tau).
  let fit = 50
  let omega = 2 * pi * hertz[fit]
  foreach name path path_check_a path_check_b
    let {$name}_fc = charge_scale * vecmax(abs({$name}))
    let inverse = 1 / ({$name}[fit] - {$name}[0])
    let {$name}_g = 1 / real(inverse)
    let {$name}_tau = -1 / (omega * {$name}_g * imag(inverse))
  end
  let path_dc_fc = charge_scale * real(path[0])

  * Known answers: worst 2 fC at DC and 0.994418 fC at 15 MHz, g -3 and +1.5 uS, tau 100 ns.
  let error = abs(path_check_a_fc / 2 - 1) + abs(path_check_b_fc / 0.994418 - 1)
  let error = error + abs(path_check_a_g / -3u - 1) + abs(path_check_b_g / 1.5u - 1)
  let error = error + abs(path_check_a_tau / 100n - 1) + abs(path_check_b_tau / 100n - 1)
  if not (error < 1e-3)
    echo "mean path: the known networks read $&path_check_a_fc and $&path_check_b_fc fC, g $&path_check_a_g and $&path_check_b_g S, tau $&path_check_a_tau and $&path_check_b_tau s"
    set mean_path_failed = 1
  end
  echo "mean path with out at $level V: worst $&path_fc fC, DC $&path_dc_fc fC, g $&path_g S, tau $&path_tau s"
  if $level = 0.6
    set mean_path_fc = "$&path_fc"
    set mean_path_dc_fc = "$&path_dc_fc"
    set memory_conductance_s = "$&path_g"
    set memory_time_s = "$&path_tau"
  end
  if $level = 0.3
    set mean_path_low_fc = "$&path_fc"
  end
  if $level = 0.9
    set mean_path_high_fc = "$&path_fc"
  end
  setplot $result
  destroy $free_run
  destroy $held_run
end

* FIGURES
echo "power_uw = $power_uw"
echo "leak_na = $leak_na"
echo "replica_loop_gain_db = $gain_worst"
echo "replica_phase_margin_deg = $margin_worst"
echo "replica_crossover_mhz = $crossing_worst"
if $mean_path_failed = 0
  echo "mean_path_fc = $mean_path_fc"
  echo "mean_path_dc_fc = $mean_path_dc_fc"
  echo "mean_path_low_fc = $mean_path_low_fc"
  echo "mean_path_high_fc = $mean_path_high_fc"
  echo "memory_conductance_s = $memory_conductance_s"
  echo "memory_time_s = $memory_time_s"
end

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
