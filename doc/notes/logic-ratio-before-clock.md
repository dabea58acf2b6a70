The first run of the logic against straight-line tuning curves stopped at 20 us, when the divider was first enabled, and never moved on.

- Cause: the divider ratio came from the MASH's own reset value, which is its `ratio_int` input loaded by an asynchronous reset. At time zero that input was still unknown when the reset was applied, and no `div_clk` edge ever came to load it again, because the testbench divider took its period from the unknown ratio. Silicon would not hang, but the model's divider reads the ratio in the same way.
- Fix: while the modulator is held in reset, the ratio output is the constant 12 and not the MASH register. The select is a `div_clk` flip-flop (`held_run`), so the output still changes only just after a divider edge.
