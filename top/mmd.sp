.subckt mmd vdd vss inp inn r0 r1 r2 r3 r4 en ib0 ib1 ib2 ib3 ibx out

* 2/3 CELLS
xcell0 vdd vss inp inn mo1p mo1n p0 fo0p fo0n mo0p mo0n ib0 mmd_cell
xcell1 vdd vss fo0p fo0n mo2p mo2n p1 fo1p fo1n mo1p mo1n ib1 mmd_cell
xcell2 vdd vss fo1p fo1n mi2p mi2n p2 fo2p fo2n mo2p mo2n ib2 mmd_cell
xcell3 vdd vss c3p c3n vdd vss p3 fo3p fo3n mo3p mo3n ib3 mmd_cell ; last cell, modulus input held at 1

* EXTENSION, CELL 3 CLOCK GATE, RETIMING AND OUTPUT
xextend vdd vss inp inn mo1p mo1n mo3p mo3n fo2p fo2n fo3p fo3n mi2p mi2n c3p c3n p0 p1 p2 p3 r0 r1 r2 r3 r4 en ibx out mmd_extend

* WIRE ESTIMATES
cin_p inp vss 4f
cin_n inn vss 4f
cfo0_p fo0p vss 2f
cfo0_n fo0n vss 2f
cmo1_p mo1p vss 3f
cmo1_n mo1n vss 3f
cfo2_p fo2p vss 3f
cfo2_n fo2n vss 3f
cmo3_p mo3p vss 3f
cmo3_n mo3n vss 3f
.ends mmd
