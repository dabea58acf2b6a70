mmd_extend testbench: whole divider chain, ratio steps, output gate

.include top/mmd.sp

.param tper={1/1.8g}
.param amp=0.14
.param ratio_delay=0.5n

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vlogic vddl 0 {vdd}
ib0 vdd ib_0 10u
ib1 vdd ib_1 10u
ib2 vdd ib_2 10u
ib3 vdd ib_3 10u
ibx vdd ib_x 10u

* TANK STIMULUS, 3.6 GHZ, 50 OHM PER SIDE
* 0.14 V peak per side, about the vco bench's swing_end_min_v at slow (0.137 V, band 0 at
* 0.3 V, which no target at that corner uses).
vtank_p tank_sp 0 dc {vdd_osc} sin({vdd_osc} {amp} 3.6g 0 0 0)
vtank_n tank_sn 0 dc {vdd_osc} sin({vdd_osc} {amp} 3.6g 0 0 180)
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
* A shift register clocked by out plays the ratios below, one per period, and then holds 12.
* Each stage is a digital flip-flop whose initial state is its bit of the sequence, and
* the last stage drives the kit buffers ratio_delay after each rising edge of out. The
* divider runs each value two periods later, so the periods run
*   12 12 9 16 9 12 8 16 8 12 11 12 13 8 9 31 16 12 24 12 16 9 24 12 12
* The single 3-cell periods between 4-cell ones (16 12 24, 24 12 16, 16 9 24) are
* sequences that the modulator never gives between means of 11.67 and 12.27.
vconst_low const_low 0 0
vconst_high const_high 0 {vdd}
aconst [const_low const_low const_high const_high const_low] [const0 const1 const2 const3 const4] to_digital
aout [out] [out_d] to_digital

* SHIFT REGISTER, ONE CHAIN A BIT
aseq0_0 const0 out_d null null seq0_0 seqb0_0 ratio_ff0
aseq0_1 seq0_0 out_d null null seq0_1 seqb0_1 ratio_ff0
aseq0_2 seq0_1 out_d null null seq0_2 seqb0_2 ratio_ff0
aseq0_3 seq0_2 out_d null null seq0_3 seqb0_3 ratio_ff1
aseq0_4 seq0_3 out_d null null seq0_4 seqb0_4 ratio_ff0
aseq0_5 seq0_4 out_d null null seq0_5 seqb0_5 ratio_ff0
aseq0_6 seq0_5 out_d null null seq0_6 seqb0_6 ratio_ff0
aseq0_7 seq0_6 out_d null null seq0_7 seqb0_7 ratio_ff0
aseq0_8 seq0_7 out_d null null seq0_8 seqb0_8 ratio_ff0
aseq0_9 seq0_8 out_d null null seq0_9 seqb0_9 ratio_ff1
aseq0_10 seq0_9 out_d null null seq0_10 seqb0_10 ratio_ff1
aseq0_11 seq0_10 out_d null null seq0_11 seqb0_11 ratio_ff0
aseq0_12 seq0_11 out_d null null seq0_12 seqb0_12 ratio_ff1
aseq0_13 seq0_12 out_d null null seq0_13 seqb0_13 ratio_ff0
aseq0_14 seq0_13 out_d null null seq0_14 seqb0_14 ratio_ff1
aseq0_15 seq0_14 out_d null null seq0_15 seqb0_15 ratio_ff0
aseq0_16 seq0_15 out_d null null seq0_16 seqb0_16 ratio_ff0
aseq0_17 seq0_16 out_d null null seq0_17 seqb0_17 ratio_ff0
aseq0_18 seq0_17 out_d null null seq0_18 seqb0_18 ratio_ff0
aseq0_19 seq0_18 out_d null null seq0_19 seqb0_19 ratio_ff0
aseq0_20 seq0_19 out_d null null seq0_20 seqb0_20 ratio_ff1
aseq0_21 seq0_20 out_d null null seq0_21 seqb0_21 ratio_ff0
aseq0_22 seq0_21 out_d null null seq0_22 seqb0_22 ratio_ff1
aseq0_23 seq0_22 out_d null null seq0_23 seqb0_23 ratio_ff0
aseq0_24 seq0_23 out_d null null rd0 seqb0_24 ratio_ff0

aseq1_0 const1 out_d null null seq1_0 seqb1_0 ratio_ff0
aseq1_1 seq1_0 out_d null null seq1_1 seqb1_1 ratio_ff0
aseq1_2 seq1_1 out_d null null seq1_2 seqb1_2 ratio_ff0
aseq1_3 seq1_2 out_d null null seq1_3 seqb1_3 ratio_ff0
aseq1_4 seq1_3 out_d null null seq1_4 seqb1_4 ratio_ff0
aseq1_5 seq1_4 out_d null null seq1_5 seqb1_5 ratio_ff0
aseq1_6 seq1_5 out_d null null seq1_6 seqb1_6 ratio_ff0
aseq1_7 seq1_6 out_d null null seq1_7 seqb1_7 ratio_ff0
aseq1_8 seq1_7 out_d null null seq1_8 seqb1_8 ratio_ff0
aseq1_9 seq1_8 out_d null null seq1_9 seqb1_9 ratio_ff1
aseq1_10 seq1_9 out_d null null seq1_10 seqb1_10 ratio_ff0
aseq1_11 seq1_10 out_d null null seq1_11 seqb1_11 ratio_ff0
aseq1_12 seq1_11 out_d null null seq1_12 seqb1_12 ratio_ff0
aseq1_13 seq1_12 out_d null null seq1_13 seqb1_13 ratio_ff0
aseq1_14 seq1_13 out_d null null seq1_14 seqb1_14 ratio_ff1
aseq1_15 seq1_14 out_d null null seq1_15 seqb1_15 ratio_ff0
aseq1_16 seq1_15 out_d null null seq1_16 seqb1_16 ratio_ff0
aseq1_17 seq1_16 out_d null null seq1_17 seqb1_17 ratio_ff0
aseq1_18 seq1_17 out_d null null seq1_18 seqb1_18 ratio_ff0
aseq1_19 seq1_18 out_d null null seq1_19 seqb1_19 ratio_ff0
aseq1_20 seq1_19 out_d null null seq1_20 seqb1_20 ratio_ff0
aseq1_21 seq1_20 out_d null null seq1_21 seqb1_21 ratio_ff0
aseq1_22 seq1_21 out_d null null seq1_22 seqb1_22 ratio_ff0
aseq1_23 seq1_22 out_d null null seq1_23 seqb1_23 ratio_ff0
aseq1_24 seq1_23 out_d null null rd1 seqb1_24 ratio_ff0

aseq2_0 const2 out_d null null seq2_0 seqb2_0 ratio_ff1
aseq2_1 seq2_0 out_d null null seq2_1 seqb2_1 ratio_ff1
aseq2_2 seq2_1 out_d null null seq2_2 seqb2_2 ratio_ff0
aseq2_3 seq2_2 out_d null null seq2_3 seqb2_3 ratio_ff0
aseq2_4 seq2_3 out_d null null seq2_4 seqb2_4 ratio_ff0
aseq2_5 seq2_4 out_d null null seq2_5 seqb2_5 ratio_ff1
aseq2_6 seq2_5 out_d null null seq2_6 seqb2_6 ratio_ff0
aseq2_7 seq2_6 out_d null null seq2_7 seqb2_7 ratio_ff1
aseq2_8 seq2_7 out_d null null seq2_8 seqb2_8 ratio_ff0
aseq2_9 seq2_8 out_d null null seq2_9 seqb2_9 ratio_ff1
aseq2_10 seq2_9 out_d null null seq2_10 seqb2_10 ratio_ff0
aseq2_11 seq2_10 out_d null null seq2_11 seqb2_11 ratio_ff0
aseq2_12 seq2_11 out_d null null seq2_12 seqb2_12 ratio_ff1
aseq2_13 seq2_12 out_d null null seq2_13 seqb2_13 ratio_ff1
aseq2_14 seq2_13 out_d null null seq2_14 seqb2_14 ratio_ff0
aseq2_15 seq2_14 out_d null null seq2_15 seqb2_15 ratio_ff1
aseq2_16 seq2_15 out_d null null seq2_16 seqb2_16 ratio_ff0
aseq2_17 seq2_16 out_d null null seq2_17 seqb2_17 ratio_ff0
aseq2_18 seq2_17 out_d null null seq2_18 seqb2_18 ratio_ff0
aseq2_19 seq2_18 out_d null null seq2_19 seqb2_19 ratio_ff1
aseq2_20 seq2_19 out_d null null seq2_20 seqb2_20 ratio_ff0
aseq2_21 seq2_20 out_d null null seq2_21 seqb2_21 ratio_ff0
aseq2_22 seq2_21 out_d null null seq2_22 seqb2_22 ratio_ff0
aseq2_23 seq2_22 out_d null null seq2_23 seqb2_23 ratio_ff1
aseq2_24 seq2_23 out_d null null rd2 seqb2_24 ratio_ff1

aseq3_0 const3 out_d null null seq3_0 seqb3_0 ratio_ff1
aseq3_1 seq3_0 out_d null null seq3_1 seqb3_1 ratio_ff1
aseq3_2 seq3_1 out_d null null seq3_2 seqb3_2 ratio_ff1
aseq3_3 seq3_2 out_d null null seq3_3 seqb3_3 ratio_ff1
aseq3_4 seq3_3 out_d null null seq3_4 seqb3_4 ratio_ff0
aseq3_5 seq3_4 out_d null null seq3_5 seqb3_5 ratio_ff1
aseq3_6 seq3_5 out_d null null seq3_6 seqb3_6 ratio_ff1
aseq3_7 seq3_6 out_d null null seq3_7 seqb3_7 ratio_ff1
aseq3_8 seq3_7 out_d null null seq3_8 seqb3_8 ratio_ff0
aseq3_9 seq3_8 out_d null null seq3_9 seqb3_9 ratio_ff1
aseq3_10 seq3_9 out_d null null seq3_10 seqb3_10 ratio_ff1
aseq3_11 seq3_10 out_d null null seq3_11 seqb3_11 ratio_ff1
aseq3_12 seq3_11 out_d null null seq3_12 seqb3_12 ratio_ff1
aseq3_13 seq3_12 out_d null null seq3_13 seqb3_13 ratio_ff1
aseq3_14 seq3_13 out_d null null seq3_14 seqb3_14 ratio_ff1
aseq3_15 seq3_14 out_d null null seq3_15 seqb3_15 ratio_ff1
aseq3_16 seq3_15 out_d null null seq3_16 seqb3_16 ratio_ff1
aseq3_17 seq3_16 out_d null null seq3_17 seqb3_17 ratio_ff0
aseq3_18 seq3_17 out_d null null seq3_18 seqb3_18 ratio_ff1
aseq3_19 seq3_18 out_d null null seq3_19 seqb3_19 ratio_ff1
aseq3_20 seq3_19 out_d null null seq3_20 seqb3_20 ratio_ff1
aseq3_21 seq3_20 out_d null null seq3_21 seqb3_21 ratio_ff0
aseq3_22 seq3_21 out_d null null seq3_22 seqb3_22 ratio_ff1
aseq3_23 seq3_22 out_d null null seq3_23 seqb3_23 ratio_ff1
aseq3_24 seq3_23 out_d null null rd3 seqb3_24 ratio_ff1

aseq4_0 const4 out_d null null seq4_0 seqb4_0 ratio_ff0
aseq4_1 seq4_0 out_d null null seq4_1 seqb4_1 ratio_ff0
aseq4_2 seq4_1 out_d null null seq4_2 seqb4_2 ratio_ff1
aseq4_3 seq4_2 out_d null null seq4_3 seqb4_3 ratio_ff0
aseq4_4 seq4_3 out_d null null seq4_4 seqb4_4 ratio_ff1
aseq4_5 seq4_4 out_d null null seq4_5 seqb4_5 ratio_ff0
aseq4_6 seq4_5 out_d null null seq4_6 seqb4_6 ratio_ff1
aseq4_7 seq4_6 out_d null null seq4_7 seqb4_7 ratio_ff0
aseq4_8 seq4_7 out_d null null seq4_8 seqb4_8 ratio_ff1
aseq4_9 seq4_8 out_d null null seq4_9 seqb4_9 ratio_ff1
aseq4_10 seq4_9 out_d null null seq4_10 seqb4_10 ratio_ff0
aseq4_11 seq4_10 out_d null null seq4_11 seqb4_11 ratio_ff0
aseq4_12 seq4_11 out_d null null seq4_12 seqb4_12 ratio_ff0
aseq4_13 seq4_12 out_d null null seq4_13 seqb4_13 ratio_ff0
aseq4_14 seq4_13 out_d null null seq4_14 seqb4_14 ratio_ff0
aseq4_15 seq4_14 out_d null null seq4_15 seqb4_15 ratio_ff0
aseq4_16 seq4_15 out_d null null seq4_16 seqb4_16 ratio_ff0
aseq4_17 seq4_16 out_d null null seq4_17 seqb4_17 ratio_ff1
aseq4_18 seq4_17 out_d null null seq4_18 seqb4_18 ratio_ff0
aseq4_19 seq4_18 out_d null null seq4_19 seqb4_19 ratio_ff0
aseq4_20 seq4_19 out_d null null seq4_20 seqb4_20 ratio_ff0
aseq4_21 seq4_20 out_d null null seq4_21 seqb4_21 ratio_ff1
aseq4_22 seq4_21 out_d null null seq4_22 seqb4_22 ratio_ff0
aseq4_23 seq4_22 out_d null null seq4_23 seqb4_23 ratio_ff0
aseq4_24 seq4_23 out_d null null rd4 seqb4_24 ratio_ff0
adac [rd0 rd1 rd2 rd3 rd4] [ra0 ra1 ra2 ra3 ra4] to_analog
xb0 r0 ra0 vddl 0 sg13g2_buf_1
xb1 r1 ra1 vddl 0 sg13g2_buf_1
xb2 r2 ra2 vddl 0 sg13g2_buf_1
xb3 r3 ra3 vddl 0 sg13g2_buf_1
xb4 r4 ra4 vddl 0 sg13g2_buf_1
.model to_digital adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=80p t_fall=80p)
.model ratio_ff0 d_dff(clk_delay={ratio_delay} set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=10p fall_delay=10p)
.model ratio_ff1 d_dff(clk_delay={ratio_delay} set_delay=0.1n reset_delay=0.1n ic=1 rise_delay=10p fall_delay=10p)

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
wrdata mmd_extend.txt v(vdd) vin v(out) v(r0) v(r1) v(r2) v(r3) v(r4) vrt v(xmmd.xextend.outraw)
let vs = mean(v(vdd))
meas tran isup avg i(vsup) from=20n to=207n
let power_mw = -isup*vs*1000
echo "power_mw = $&power_mw"

* CPU TIME
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
