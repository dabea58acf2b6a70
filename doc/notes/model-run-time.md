# Loop model run time

The first complete model ran a calibration and lock at ratio 12 in 25.6 s of CPU, and a closed loop at 7 ms a reference cycle. The figures need 34 calibrations of about 90 000 reference cycles each, which would have taken over 12 minutes a corner.

- Cause: Icarus spends most of its time on statement overhead, not on arithmetic. A `for` loop over the three filter modes cost three times the written-out sum, and every pump pulse solved the divider's next edge again, four solutions a cycle where one is needed.
- Fix: the filter is written out for its integrating mode and two decaying modes, and keeps the time after which vtune is constant within a nanovolt, so a calibration at a held tap costs no exponentials. After a change of the pump current the next edge is solved only when it may be near (the remaining cycles at 1.25 times the present frequency). The phase is integrated with the curve's tangent at the middle of each piece and vtune integrated exactly, one curve evaluation a piece instead of three.

With these the closed loop costs about 0.5 ms a reference cycle and a calibration about 100 us a cycle, of which about 45 us is the logic itself. The Kvco measurement depends only on the band, so the figures run the band search alone for every case and the full calibration once for each band that it picks. The other cases load their own band and that trim through the overrides.

The figures still take more CPU than the 4 minutes a corner aimed at. On the hand-made typical set (`tests/cases/model_handmade.json`, `klavet.model.figures`, 4 runs side by side on a machine loaded to 12 to 18) they took 479 s of CPU and 410 s of wall time.

| Runs | Count | CPU, s |
|---|---|---|
| band search alone | 34 in one run | 87 |
| full calibration, lock and node A window | 11 | 199 |
| loaded band and trim, lock and node A window | 23 | 154 |
| spectrum and relock | 2 | 39 |

Most of it is the logic's own cycles during band search and the Kvco windows, and the 4096 cycles of lock detection in each case. Shortening either would change the calibration or the lock that the figures report.
