# Charge pump layout: the current-source arrays

`layout/charge_pump.py` (`make layout`) draws the first part of the drawn pump: the up
current devices (sg13_lv_pmos 10/5 um) and the down current devices (sg13_lv_nmos
12/12 um) of the six DAC slices. Each is an 8 x 8 array of units, 63 for the slices and
one spare beside slice 0 near the centre, with a dummy column at each end. Slices 1 to 5
sit on pairs of places reflected through the array's centre, so their centroids are the
array's. Each row has its gate line, thirteen second-metal tracks (source and drain of each
slice, and the dummies' rail), and a tap strip; third-metal spines join the rows.

Runs made on 2026-12-22, by hand, on `build/gds/charge_pump.gds` (not part of CI):
- the kit's KLayout DRC deck (`run_drc.py --no_density`): no violations;
- the kit's KLayout LVS deck with `--net_only --combine_devices`: one PMOS per slice with
  W = 10, 20, 40, 80, 160 and 320 um (L = 5 um), one NMOS per slice with W = 12 to 384 um
  (L = 12 um), dummies with source and drain on their rail, gates on pbias and ib, and one
  ring net per array. No comparison with the schematic was run: the rest of the pump is not
  drawn.

## Failures met and their fixes

- Every array landed on top of the other: `pya.DTrans(x, y)` with two numbers is not a
  displacement. Fix: `pya.DTrans(pya.DVector(x, y))`.
- The array's own offset was overwritten by the row loop's variable of the same name. Fix:
  the offset is `y0`.
- pSD.b (0.26 um between the PMOS units' pSD): unit pitch 6.3 to 6.4 um.
- LU.a and LU.b: devices more than the latch-up distance from a tap with only a ring
  round the array. Fix: a tap strip above every row, with the gate lines joined on third
  metal so that the strips cross no gate wire.
- M2.d: the lone second-metal pad of the gate's via stack was below the least area. Fix: a
  0.29 x 0.6 um pad.
- pSD.b at the ring's corners of the NMOS array: side bars 0.45 um from the end bars, with
  first metal over the gap to close the ring.
