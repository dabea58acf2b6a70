preset taps at node A and the comparator's trip against vtune
@PRELUDE@

* REFERENCES
@BIAS@

* TAP SELECT AND ENABLE
vselect select 0 dc 0
@BITS@
ven en_source 0 dc {vdd}
ren en_source pst_en 50
vsearch search_source 0 dc 0
rsearch search_source pst_search 50

* PRESET, FILTER AND LOADS
xpreset vdd 0 vref s0 s1 s2 s3 s4 pst_en pst_search a vtune cmp ib_pst vtune_preset
xfilter a vtune 0 loop_filter
cvaractor vtune 0 @LOAD@
xcmp_load cmp_next cmp vdd_logic 0 sg13g2_buf_1

* NODE A DRIVE
* Open while the preset drives node A, 1 kOhm for the comparator sweeps.
vdrive drive 0 dc 0.6
rdrive drive a 1e12

.control
dc vselect 0 16 1
wrdata @TAPS@ v(a)
alter ven dc = 0
alter rdrive resistance = 1k
@SWEEPS@
quit
.endc
.end
