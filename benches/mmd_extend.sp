mmd_extend testbench: whole divider chain, ratio steps, output gate

.include top/mmd.sp

.param tper={1/1.8g}

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vddl 0 {vdd}
ib0 vdd ib_0 10u
ib1 vdd ib_1 10u
ib2 vdd ib_2 10u
ib3 vdd ib_3 10u
ibx vdd ib_x 10u

* TANK STIMULUS, 3.6 GHZ, 50 OHM PER SIDE
vtank_p tank_sp 0 dc {vdd_osc} sin({vdd_osc} 0.9 3.6g 0 0 0)
vtank_n tank_sn 0 dc {vdd_osc} sin({vdd_osc} 0.9 3.6g 0 0 180)
rtank_p tank_sp tank_p 50
rtank_n tank_sn tank_n 50

* PRESCALER AND ITS OTHER LOAD, THE OUTPUT DIVIDER
ipre vddl ib_pre 10u
iodiv vddl ib_odiv 10u
xpre vddl 0 tank_p tank_n ib_pre inp inn div2
xodiv vddl 0 inp inn ib_odiv odiv_p odiv_n div2

* DIVIDER UNDER TEST
xmmd vdd 0 inp inn r0 r1 r2 r3 r4 en ib_0 ib_1 ib_2 ib_3 ib_x out mmd

* OUTPUT LOAD, PFD CLOCK PIN, LOGIC BUFFER AND WIRE
xpfd pfd_q pfd_qn out vddl vddl vddl 0 sg13g2_dfrbp_1
xlogic logic_in out vddl 0 sg13g2_buf_1
cwire out 0 10f

* RATIO LOGIC STAND-IN
* The wanted ratio steps at fixed times. A register clocked by out takes it and drives the
* kit buffers 0.6 ns after each rising edge of out, inside the 0.2 to 1.5 ns window.
vwant0 want0 0 pwl(0.000n 0 20.000n 0 20.100n {vdd} 32.222n {vdd} 32.322n 0 45.556n 0 45.656n {vdd} 60.000n {vdd} 60.100n 0 86.667n 0 86.767n {vdd} 131.111n {vdd} 131.211n 0)
vwant1 want1 0 pwl(0.000n 0 20.000n 0 20.100n {vdd} 32.222n {vdd} 32.322n 0 96.667n 0 96.767n {vdd} 131.111n {vdd} 131.211n 0)
vwant2 want2 0 pwl(0.000n {vdd} 20.000n {vdd} 20.100n 0 32.222n 0 32.322n {vdd} 60.000n {vdd} 60.100n 0 96.667n 0 96.767n {vdd} 131.111n {vdd} 131.211n 0 148.889n 0 148.989n {vdd} 162.222n {vdd} 162.322n 0 188.889n 0 188.989n {vdd})
vwant3 want3 0 pwl(0.000n {vdd} 60.000n {vdd} 60.100n 0 77.778n 0 77.878n {vdd} 131.111n {vdd} 131.211n 0 148.889n 0 148.989n {vdd})
vwant4 want4 0 pwl(0.000n 0 60.000n 0 60.100n {vdd} 77.778n {vdd} 77.878n 0 96.667n 0 96.767n {vdd} 148.889n {vdd} 148.989n 0 162.222n 0 162.322n {vdd} 188.889n {vdd} 188.989n 0)
aout [out] [out_d] to_digital
awant [want0 want1 want2 want3 want4] [wd0 wd1 wd2 wd3 wd4] to_digital
aff0 wd0 out_d null null rd0 rdb0 ratio_ff0
aff1 wd1 out_d null null rd1 rdb1 ratio_ff0
aff2 wd2 out_d null null rd2 rdb2 ratio_ff1
aff3 wd3 out_d null null rd3 rdb3 ratio_ff1
aff4 wd4 out_d null null rd4 rdb4 ratio_ff0
adac [rd0 rd1 rd2 rd3 rd4] [ra0 ra1 ra2 ra3 ra4] to_analog
xb0 r0 ra0 vddl 0 sg13g2_buf_1
xb1 r1 ra1 vddl 0 sg13g2_buf_1
xb2 r2 ra2 vddl 0 sg13g2_buf_1
xb3 r3 ra3 vddl 0 sg13g2_buf_1
xb4 r4 ra4 vddl 0 sg13g2_buf_1
.model to_digital adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=80p t_fall=80p)
.model ratio_ff0 d_dff(clk_delay=0.5n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=10p fall_delay=10p)
.model ratio_ff1 d_dff(clk_delay=0.5n set_delay=0.1n reset_delay=0.1n ic=1 rise_delay=10p fall_delay=10p)

* ENABLE, LOW FROM 207 TO 240 NS
ven ena 0 pwl(0 {vdd} 207.2n {vdd} 207.3n 0 240n 0 240.1n {vdd})
xben en ena vddl 0 sg13g2_buf_1

.options method=trap
.control
tran 5.5p 250n
rusage totaltime
let tp = 1/1.8e9
let vs = mean(v(vdd))
let vo = v(out)
let vout = v(out) - vs/2
let r0v = v(r0)
let r1v = v(r1)
let r2v = v(r2)
let r3v = v(r3)
let r4v = v(r4)
let vin = v(inp) - v(inn)
let n = length(time)
let te = vector(400)
let ratio = vector(400)
let nedge = 0
let tin0 = 0
let trise = 0
let nrise = 0
let tlo = 0
let thigh_min = 1
let tfall = 0
let k = 1
while k < n
  if tin0 = 0
    if time[k] > 20n
      if vin[k-1] < 0
        if vin[k] >= 0
          let tin0 = time[k-1] + (time[k]-time[k-1])*(-vin[k-1])/(vin[k]-vin[k-1])
        end
      end
    end
  end
  if vo[k-1] < 0.1*vs
    if vo[k] >= 0.1*vs
      let tlo = time[k]
    end
  end
  if vout[k-1] < 0
    if vout[k] >= 0
      let tc = time[k-1] + (time[k]-time[k-1])*(-vout[k-1])/(vout[k]-vout[k-1])
      let te[nedge] = tc
      let rb = 0
      if r0v[k] > vs/2
        let rb = rb + 1
      end
      if r1v[k] > vs/2
        let rb = rb + 2
      end
      if r2v[k] > vs/2
        let rb = rb + 4
      end
      if r3v[k] > vs/2
        let rb = rb + 8
      end
      if r4v[k] > vs/2
        let rb = rb + 16
      end
      let ratio[nedge] = rb
      let nedge = nedge + 1
    end
  end
  if vo[k-1] < 0.9*vs
    if vo[k] >= 0.9*vs
      if tlo > 0
        let trise = trise + time[k] - tlo
        let nrise = nrise + 1
      end
    end
  end
  if vout[k-1] >= 0
    if vout[k] < 0
      if nedge > 0
        let tf = time[k]
        let hw = tf - te[nedge-1]
        if hw < thigh_min
          let thigh_min = hw
        end
      end
    end
  end
  let k = k + 1
end
echo "edges = $&nedge"
let j = 2
let bad = 0
let nstep = 0
while j < nedge - 1
  let cnt = floor((te[j+1] - te[j])/tp + 0.5)
  let want = ratio[j-1]
  let inside = 0
  if te[j] > 15n
    if te[j+1] < 207.2n
      let inside = 1
    end
  end
  if inside = 1
    let nstep = nstep + 1
    echo "count_$&nstep = $&cnt"
    echo "ratio_$&nstep = $&want"
    if cnt <> want
      let bad = bad + 1
    end
  end
  let j = j + 1
end
echo "miscounts = $&bad"
let vrt = v(xmmd.xextend.rtp) - v(xmmd.xextend.rtn)
let delay = 0
let nd = 0
let tin = 0
let k = 1
let j = 0
while k < n
  if vin[k-1] < 0
    if vin[k] >= 0
      let tin = time[k-1] + (time[k]-time[k-1])*(-vin[k-1])/(vin[k]-vin[k-1])
    end
  end
  if vrt[k-1] < 0
    if vrt[k] >= 0
      if time[k] > 20n
        let trt = tin
        let j = 1
      end
    end
  end
  if j = 1
    if vout[k-1] < 0
      if vout[k] >= 0
        let tc = time[k-1] + (time[k]-time[k-1])*(-vout[k-1])/(vout[k]-vout[k-1])
        let delay = delay + tc - trt
        let nd = nd + 1
        let j = 0
      end
    end
  end
  let k = k + 1
end
let delay_ns = delay/nd*1e9
let rise_ps = trise/nrise*1e12
let high_min_ns = thigh_min*1e9
let gated = 0
let j = 0
while j < nedge
  if te[j] > 225n
    if te[j] < 240n
      let gated = gated + 1
    end
  end
  let j = j + 1
end
meas tran isup avg i(vsup) from=20n to=207n
let power_mw = -isup*vs*1000
echo "power_mw = $&power_mw"
echo "rise_10_90_ps = $&rise_ps"
echo "delay_in_to_out_ns = $&delay_ns"
echo "out_high_min_ns = $&high_min_ns"
echo "edges_while_disabled = $&gated"
.endc
.end
