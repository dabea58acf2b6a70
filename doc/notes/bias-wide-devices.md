The first bias mirror used single-finger lv PMOS devices of 40 to 80 um width. The unit device then ran with only 0.05 to 0.11 V across it, so the amplifier output moved 0.15 V away from its load diode and vr sat 5 mV below vref.

- Cause: the lv PMOS model gives a threshold of 0.55 V for a single 80 um finger against 0.35 V for a 10 um finger (a 20 um finger already carries 13% less current than two 10 um fingers would). The cascode at l = 1 um also had a higher threshold than the l = 2 um bias diode, so the 0.15 V set by xrb did not reach the mirror devices.
- Fix: every wide device is fingered at 10 um or less (ng = 8 for the 80 um devices), and the cascodes use the same length as the bias diode xmb2 with their bodies on their sources. The unit device now measures 0.145 V across it at typical and vr is within 0.4 mV of vref.

We keep every lv finger at or below 10 um in both cells.
