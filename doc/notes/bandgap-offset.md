The first bandgap run at typical gave vref = 0.621 V with 2.2 mV between nodes a and b, where the loop should hold them equal. That error alone moves the PTAT current by 4%.

- Cause: the second-stage NMOS (xm5) has its drain at about 0.92 V while the amplifier load (xm3) sits at 0.32 V. Long lv NMOS devices still show strong drain-induced barrier lowering, so xm5 needed 35 mV less gate voltage than the load, and the first stage only has a gain of about 30 with its load near the edge of saturation.
- Fix: we moved the amplifier inputs to taps at 0.75 of R2 instead of 0.5, which scales the input error down, and trimmed xm5 from 5.4 um to 3.9 um so that g2 equals n1 at balance. The bandgap testbench prints the residual as ab_offset_mv.

An operating-point sweep over temperature at tt showed a slope of +79 ppm/K from -40 to 125 C, so R1 was raised by 10% (l = 57.5 um). vref then moved by less than 1 mV over the range, and R3 was scaled for 0.600 V.

Over the start-up ramp the core stays at zero current until vdd_osc is up, with pg following the rail, and the hv start-up PMOS then lifts g2. In that interval the mirror PMOS and the sense PMOS see the whole supply (up to 1.575 V) from source to drain, above the 1.32 V limit of lv devices. It lasts about 0.3 us per power-up and never occurs in operation, but it is a stress that a layout review should accept or remove with an hv cascode.
