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
* The step limit is 15 ps and not the print step, which gives the same counts, edges and
* power in about half the time.
tran 5.5p 250n 0 15p
* FIGURES
* benches/mmd_extend_post.py reads these waveforms and prints the counts, edges and times. The
* same loops over every time point in the control language took several CPU minutes.
let vin = v(inp) - v(inn)
let vrt = v(xmmd.xextend.rtp) - v(xmmd.xextend.rtn)
set wr_singlescale
wrdata mmd_extend.txt v(vdd) vin v(out) v(r0) v(r1) v(r2) v(r3) v(r4) vrt
let vs = mean(v(vdd))
meas tran isup avg i(vsup) from=20n to=207n
let power_mw = -isup*vs*1000
echo "power_mw = $&power_mw"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
