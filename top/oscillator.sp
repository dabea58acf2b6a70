.subckt oscillator vdd vdd_osc vss vtune en k0 k1 k2 k3 k4 ib tp tn
* The band code rises with frequency while a set bank bit lowers it, so each bit is inverted
* at 1.2 V by a kit inverter before its level shifter.

* BAND CODE INVERSION
xinv_0 kb0 k0 vdd vss sg13g2_inv_1
xinv_1 kb1 k1 vdd vss sg13g2_inv_1
xinv_2 kb2 k2 vdd vss sg13g2_inv_1
xinv_3 kb3 k3 vdd vss sg13g2_inv_1
xinv_4 kb4 k4 vdd vss sg13g2_inv_1

* LEVEL SHIFTERS
xls_0 vdd vdd_osc vss kb0 c0 level_shifter
xls_1 vdd vdd_osc vss kb1 c1 level_shifter
xls_2 vdd vdd_osc vss kb2 c2 level_shifter
xls_3 vdd vdd_osc vss kb3 c3 level_shifter
xls_4 vdd vdd_osc vss kb4 c4 level_shifter
xls_en vdd vdd_osc vss en en_osc level_shifter

* CORE, BANK AND COIL
xcore vdd_osc vss tp tn vtune en_osc ib vco
xbank vdd_osc vss tp tn c0 c1 c2 c3 c4 vco_bank
xcoil tp tn vdd_osc coil
ctank_wire_p tp vss 5f ; wire estimate, core to bank and coil
ctank_wire_n tn vss 5f ; wire estimate
.ends oscillator
