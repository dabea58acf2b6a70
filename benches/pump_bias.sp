charge pump replica loop gain and margin, idle power and leakage with en low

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

* FIGURES
echo "power_uw = $power_uw"
echo "leak_na = $leak_na"
echo "replica_loop_gain_db = $gain_worst"
echo "replica_phase_margin_deg = $margin_worst"
echo "replica_crossover_mhz = $crossing_worst"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
