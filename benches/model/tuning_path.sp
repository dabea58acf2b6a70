tuning path from vtune to the gate-source voltage of each varactor group, AC at three voltages
@PRELUDE@
.include @ROOT@/top/oscillator.sp

* REFERENCES
@BIAS@

* OSCILLATOR AND PRESCALER
@OSCILLATOR@
xprescaler vdd 0 tp tn ib_pre pre_p pre_n div2
cpre_p pre_p 0 45f                 ; mmd and output divider inputs
cpre_n pre_n 0 45f
@TIES@

* TUNING INPUT
vtune vtune 0 dc @VTUNE@ ac 1

.control
* The runs 25 mV either side give each group's share of the gain.
alter vtune dc = @VTUNE@ - 0.025
ac dec 10 10 1e9
set low_run = $curplot
alter vtune dc = @VTUNE@
ac dec 10 10 1e9
set mid_run = $curplot
alter vtune dc = @VTUNE@ + 0.025
ac dec 10 10 1e9
set high_run = $curplot

foreach run $low_run $mid_run $high_run
  setplot $run
  foreach group 1 2 3 4
    let vgs{$group} = (v(xoscillator.xcore.gate_{$group}p) - v(vtune)) / v(vtune)
  end
end

* one table, low, middle and high run with groups 1 to 4 in each
setplot $high_run
foreach group 1 2 3 4
  let low{$group} = {$low_run}.vgs{$group}
  let mid{$group} = {$mid_run}.vgs{$group}
end
wrdata @OUT@ low1 low2 low3 low4 mid1 mid2 mid3 mid4 vgs1 vgs2 vgs3 vgs4
quit
.endc
.end
