The first closed loop through `d_cosim` stopped dividing after one divider edge, and the modulator's ratio read as zero.

- Cause: the reset of the modulator was a level that was already low when Icarus started, so no falling edge reached the asynchronous reset and every register stayed unknown. The MASH also loaded its integer pipeline in reset from a value that the spread register was itself being reset to, which is unknown in the same event. Icarus passes unknown bits to ngspice as zeros, so the divider loaded a ratio of 0.
- Fix: the benches drive the reset high, then low for 0.4 ns, then high, so the reset has an edge. The MASH takes the programmed integer (`ratio_rst`) as its reset value and no longer depends on the spread register during reset.

Two more facts of `d_cosim` cost us a run each, and the wrappers say so where they are used:

- The first node of an input or output vector is its highest bit.
- For about 0.1 ns near 1 ns the outputs pass through the unknown level, which the dac bridge turns into a short pulse to 0.6 V. The loop bench ignores divider edges before 2 ns. The divider's first true edge comes at least 12 prescaler periods after reset.
