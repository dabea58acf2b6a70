mmd_cell testbench: one 2/3 cell, divide by 2 and 3 from the prescaler, highest input frequency

.param fin=2g
.param tper={1/fin}
.param ptop=0 ; ratio bit level, set from the control block
.param amp=0.18

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vpre vdd_pre 0 {vdd}
ipre vdd_pre ib_pre 10u
iodiv vdd_pre ib_odiv 10u
ib0 vdd ib_dut 10u
ib1 vdd ib_next 10u
ib2 vdd ib_prev 10u
ib3 vdd ib_fast 10u
ib4 vdd ib_fnext 10u
ib5 vdd ib_fprev 10u

* TANK STIMULUS, 3.6 GHZ, 50 OHM PER SIDE
* 0.18 V peak per side. The div2 bench takes the prescaler down to the oscillator's lowest swing.
vtank_p tank_sp 0 dc {vdd_osc} sin({vdd_osc} {amp} 3.6g 0 0 0)
vtank_n tank_sn 0 dc {vdd_osc} sin({vdd_osc} {amp} 3.6g 0 0 180)
rtank_p tank_sp tank_p 50
rtank_n tank_sn tank_n 50

* PRESCALER AND ITS OTHER LOAD, THE OUTPUT DIVIDER
xpre vdd_pre 0 tank_p tank_n ib_pre ckp ckn div2
xodiv vdd_pre 0 ckp ckn ib_odiv odiv_p odiv_n div2

* RATIO BIT THROUGH A KIT BUFFER
vp pin 0 {ptop}
xpbuf pbit pin vdd_pre 0 sg13g2_buf_1

* CELL UNDER TEST FROM THE PRESCALER, LAST IN ITS CHAIN SO MI IS TIED HIGH
* Loads are the next cell on fo and the previous cell on mo.
xdut vdd 0 ckp ckn vdd 0 pbit fop fon mop mon ib_dut mmd_cell
xnext vdd 0 fop fon vdd 0 0 nfop nfon nmop nmon ib_next mmd_cell
xprev vdd 0 ckp ckn mop mon 0 pfop pfon pmop pmon ib_prev mmd_cell

* SPEED TEST CELL
* The prescaler cannot run above its own range, so this copy takes a CML-like clock
* (0.95 V common mode, 0.4 V peak to peak per side, 50 Ohm, 60 ps edges) swept in frequency.
vckp sp 0 pulse(0.75 1.15 0 60p 60p {tper/2-60p} {tper})
vckn sn 0 pulse(1.15 0.75 0 60p 60p {tper/2-60p} {tper})
rsp sp fckp 50
rsn sn fckn 50
xfast vdd_pre 0 fckp fckn vdd 0 pbit ffop ffon fmop fmon ib_fast mmd_cell
xfnext vdd_pre 0 ffop ffon vdd 0 0 gfop gfon gmop gmon ib_fnext mmd_cell
xfprev vdd_pre 0 fckp fckn fmop fmon 0 hfop hfon hmop hmon ib_fprev mmd_cell

.options method=trap
.control
let freqs = vector(5)
let freqs[0] = 2e9
let freqs[1] = 2.5e9
let freqs[2] = 3e9
let freqs[3] = 3.5e9
let freqs[4] = 4e9
let fmax = 0
let ratio2 = 0
let ratio3 = 0
let supply = 0

let ip = 0
while ip < 2
  let j = 0
  let jstop = 1 + 4*ip
  while j < jstop
    let f = freqs[j]
    let t = 1/f
    alterparam fin = $&f
    let pv = ip*1.2
    alterparam ptop = $&pv
    reset
    let tstop = 40*t + 12n
    let tstep = 1/3.6e9/50
    tran $&tstep $&tstop 0 $&tstep

    * RISING EDGES OF BOTH CELL OUTPUTS AFTER 8 NS
    * Crossings are found on whole vectors of neighbouring points. A control loop
    * over the points costs time in the square of their number.
    let va = v(fop) - v(fon)
    let vb = v(ffop) - v(ffon)
    let n = length(time)
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let late = t1 gt 8n
    let a0 = va[0,n-2]
    let a1 = va[1,n-1]
    let b0 = vb[0,n-2]
    let b1 = vb[1,n-1]
    let a_rise = (a0 lt 0) and (a1 ge 0) and late
    let b_rise = (b0 lt 0) and (b1 ge 0) and late
    let a_time = t0 + (t1-t0)*(-a0)/((a1-a0)*a_rise + (1-a_rise))
    let b_time = t0 + (t1-t0)*(-b0)/((b1-b0)*b_rise + (1-b_rise))
    let ca = floor(mean(a_rise)*(n-1) + 0.5)
    let cb = floor(mean(b_rise)*(n-1) + 0.5)
    let ta1 = vecmin(a_time*a_rise + (1-a_rise))
    let ta2 = vecmax(a_time*a_rise)
    let tb1 = vecmin(b_time*b_rise + (1-b_rise))
    let tb2 = vecmax(b_time*b_rise)

    * RATIOS, PRESCALER CELL IN UNITS OF ITS 1.8 GHZ CLOCK
    let ra = 0
    if ca > 2
      let ra = (ta2-ta1)*1.8e9/(ca-1)
    end
    let rb = 0
    if cb > 2
      let rb = (tb2-tb1)/t/(cb-1)
    end
    if j = 0
      if ip = 0
        let ratio2 = ra
        let supply = -mean(vsup#branch)*mean(v(vdd))
      else
        let ratio3 = ra
      end
    end
    if ip = 1
      if abs(rb - 3) < 0.01
        let fmax = f
      end
    end
    let j = j + 1
  end
  let ip = ip + 1
end
let fmax_ghz = fmax/1e9
let power_mw = supply*1000/3
echo "ratio_p0 = $&ratio2"
echo "ratio_p1 = $&ratio3"
echo "fmax_div3_ghz = $&fmax_ghz"
echo "cell_power_mw = $&power_mw"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
