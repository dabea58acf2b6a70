The first level shifter (0.5 um latch PMOS, 8/4 um output inverter driven straight from the latch) took 3.3 ns to fall and reached only 1.13 V in a 150 MHz half period into the 320 um bank switch gate.

- Cause: the weak latch PMOS had to lift the large output inverter gate, and the output stage was too small for about 1 pF of hv gate.
- Fix: a small first buffer stage off the other latch node keeps the latch lightly loaded, and the output stage is 48/24 um. The bit 4 switch grew to 480 um for the bank Q at 125 C, so the testbench load follows it. Delay is now 1.0 to 1.4 ns at typical and up to 2.0 ns at the slow corner, and static current stays in the nA range. At the slow corner the output is still 0.1 V short of vdd_osc at the end of a 150 MHz half period, which is harmless for band bits that change only during calibration.
