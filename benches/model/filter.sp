loop filter parts from the admittances at node A and at vtune
@PRELUDE@

xfilter a vtune 0 loop_filter
va a 0 dc 0.6 ac 1
vt vtune 0 dc 0.6 ac 0

.control
ac lin 1 @LOW@ @LOW@
let a_low_re = -real(i(va))
let a_low_im = -imag(i(va))
echo "a_low_re = $&a_low_re"
echo "a_low_im = $&a_low_im"
ac lin 1 @HIGH@ @HIGH@
let a_high_re = -real(i(va))
let a_high_im = -imag(i(va))
echo "a_high_re = $&a_high_re"
echo "a_high_im = $&a_high_im"
alter va ac = 0
alter vt ac = 1
ac lin 1 @HIGH@ @HIGH@
let vtune_high_re = -real(i(vt))
let vtune_high_im = -imag(i(vt))
echo "vtune_high_re = $&vtune_high_re"
echo "vtune_high_im = $&vtune_high_im"
quit
.endc
.end
