The first whole sign-off run stopped the `loop` bench at typical with "the modulator's ratios differ from its cycle model", after both runs had finished.

- Cause: the bench read the ratio bits 0.5 ns after each divider edge. In the transistor run the bits reach the divider 1.2 to 1.3 ns after the edge (adc bridge, `d_cosim`, dac bridge and kit buffer), so one value was read before it had changed and the sequence looked shifted by one. The divider itself counted the right ratios: the oscillator cycles in the ten periods were exactly twice the modulator's ratios set two edges before.
- Fix: the bits are read halfway between divider edges, where they have settled whatever the logic's delay inside its 1.5 ns window. The same run's waveforms, analysed again, give no count error.

The same analysis showed that the charge taken from the filter voltages was noise. The varactors put about 43 mV of the oscillator's swing on vtune, and one sample per cycle of that node moved the charge by several fC. The voltages are now averaged over 1.4 ns (about five oscillator periods), and a test holds a 40 mV ripple at 3.6 GHz to under 0.5 fC of error.
