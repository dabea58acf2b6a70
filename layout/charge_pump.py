"""Charge pump layout: the matched current-source arrays of the six DAC slices.

Run under $PYTHON_EXE (which has the klayout module): `make layout` writes
build/gds/charge_pump.gds and, with --png, doc/plots/charge_pump_layout.png.

What is drawn so far: the up current devices (sg13_lv_pmos 10/5 um) and the down current
devices (sg13_lv_nmos 12/12 um) of the six binary slices, each as 64 units in a
common-centroid 8 x 8 array with a column of dummies at each end, the gate line of each
array, the source and drain nets of every slice on second-metal tracks joined by
third-metal spines, and a tap ring around each array. The switches, cascodes, bleed,
replica, amplifiers, drivers and capacitors are not drawn yet, so the cell does not match
the schematic and is not signed off.
"""

import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LAYERS = {  # kit layer numbers, from the kit's sg13g2.lyp
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3_text": (30, 25),
}

ROWS = 8                  # 8 x 8 = 64 places for 63 units and one spare, so slice 0 can sit mid-array
COLS = 8
SLICES = 6                # slice k holds 2**k units
TRACK_PITCH = 0.6         # second-metal tracks 0.3 um wide at 0.3 um spacing
TRACK_WIDTH = 0.3
TRACK_FIRST = 1.0         # first track centre above the unit's diffusion edge
DUMMY_TRACK = 2 * SLICES  # the dummies' source and drain go to the rail on this track
VIA = 0.19                # Via1 and Via2 size
CONT = 0.16               # contact size


def slice_map():
    """Slice of each place (None for the spare), common centroid for slices 1 to 5.

    Places pair with their point reflection through the array's centre. Slice 5 takes the
    pairs on one colour of a checkerboard, slice 4 the even rows of the other colour, and
    the rest share the odd rows; slice 0 and the spare take the pair nearest the centre.
    """
    half = {}
    for r in range(ROWS // 2):
        for c in range(COLS):
            if (r + c) % 2 == 0:
                half[(r, c)] = 5
            elif r % 2 == 0:
                half[(r, c)] = 4
    for place, k in zip([(1, 0), (1, 4), (3, 0), (3, 6), (1, 2), (3, 2), (1, 6)],
                        [3, 3, 3, 3, 2, 2, 1]):
        half[place] = k
    half[(3, 4)] = 0
    grid = {}
    for (r, c), k in half.items():
        grid[(r, c)] = k
        grid[(ROWS - 1 - r, COLS - 1 - c)] = None if k == 0 else k
    counts = [sum(1 for v in grid.values() if v == k) for k in range(SLICES)]
    assert counts == [2 ** k for k in range(SLICES)], counts
    return grid


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*num) for name, num in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})

    def place(self, parent, child, x, y):
        parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def label(self, cell, text, x, y):
        cell.shapes(self.layer["Metal3_text"]).insert(pya.DText(text, x, y))

    def via(self, cell, cut, x, y):
        """One via centred at (x, y) with 0.05 um of both metals beyond it on every side."""
        lower, upper = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[cut]
        h = VIA / 2
        self.box(cell, cut, x - h, y - h, x + h, y + h)
        for metal in (lower, upper):
            self.box(cell, metal, x - h - 0.05, y - h - 0.05, x + h + 0.05, y + h + 0.05)


def unit_cell(dr, name, device, width, length):
    """One current unit with a poly head and a gate contact row above its diffusion."""
    unit = dr.layout.create_cell(name)
    dev = dr.pcell(device, w=f"{width}u", l=f"{length}u", ng="1")
    dr.place(unit, dev, 0, 0)
    x1, x2 = 0.34, 0.34 + length                     # the PCell's gate edges
    dr.box(unit, "GatPoly", x1, width + 0.18, x2, width + 0.70)
    n = int((length - 0.14) // 0.36)                 # contacts at 0.36 um pitch, 0.07 um poly enclosure
    x0 = x1 + (length - (n - 1) * 0.36 - CONT) / 2
    for i in range(n):
        dr.box(unit, "Cont", x0 + i * 0.36, width + 0.37, x0 + i * 0.36 + CONT, width + 0.53)
    return unit, 0.15, 0.34 + length + 0.19          # unit, source strip x, drain strip x


def current_array(dr, top, name, device, width, length, pitch, well, y0, gate, rail):
    """8 x 8 common-centroid units and a dummy column at each end, with tracks and spines."""
    unit, xs, xd = unit_cell(dr, f"{name}_unit", device, width, length)
    arr = dr.layout.create_cell(f"{name}_array")
    grid = slice_map()
    row_pitch = width + 2.6     # gate head, then a tap strip: latch-up allows no device far from a tap
    ncol = COLS + 2
    spine_x0 = ncol * pitch + 0.8
    for r in range(ROWS):
        y = r * row_pitch
        for col in range(ncol):
            x = col * pitch
            dr.place(arr, unit, x, 0 + y)
            k = grid.get((r, col - 1)) if 1 <= col <= COLS else None
            src, drn = (k, SLICES + k) if k is not None else (DUMMY_TRACK, DUMMY_TRACK)
            for strip, track in ((xs, src), (xd, drn)):
                yt = y + TRACK_FIRST + track * TRACK_PITCH
                dr.via(arr, "Via1", x + strip, yt)
        # gate line of the row over every head, dummies included, taken up to the third-metal join
        dr.box(arr, "Metal1", -1.2, y + width + 0.30, ncol * pitch, y + width + 0.60)
        dr.via(arr, "Via1", -1.0, y + width + 0.45)
        dr.via(arr, "Via2", -1.0, y + width + 0.45)
        dr.box(arr, "Metal2", -1.145, y + width + 0.15, -0.855, y + width + 0.75)  # second metal's least area
        strip = dr.pcell("ntap1" if well else "ptap1", w=f"{round(ncol * pitch + 2.4, 2)}u", l="0.78u")
        dr.place(arr, strip, -1.62 - 0.78 + 0.78, y + width + 0.95)
        for track in range(DUMMY_TRACK + 1):
            yt = y + TRACK_FIRST + track * TRACK_PITCH
            xe = spine_x0 + track * TRACK_PITCH
            dr.box(arr, "Metal2", -0.2, yt - TRACK_WIDTH / 2, xe + 0.2, yt + TRACK_WIDTH / 2)
            dr.via(arr, "Via2", xe, yt)
    height = ROWS * row_pitch
    for track in range(DUMMY_TRACK + 1):
        xe = spine_x0 + track * TRACK_PITCH
        dr.box(arr, "Metal3", xe - 0.15, -1.2 if track == DUMMY_TRACK else -0.5, xe + 0.15, height)
        net = rail if track == DUMMY_TRACK else f"{name}_{'source' if track < SLICES else 'drain'}{track % SLICES}"
        dr.label(arr, net, xe, height - 0.5)
    # the dummies' rail reaches the tap ring through a via stack on the ring's lower bar
    xe = spine_x0 + DUMMY_TRACK * TRACK_PITCH
    dr.via(arr, "Via2", xe, -1.2)
    dr.via(arr, "Via1", xe, -1.2)
    dr.label(arr, gate, -1.0, width + 0.45)
    # gate lines joined on third metal at the left end
    dr.box(arr, "Metal3", -1.15, width + 0.30, -0.85, (ROWS - 1) * row_pitch + width + 0.60)
    ring(dr, arr, -2.4, -1.6, spine_x0 + DUMMY_TRACK * TRACK_PITCH + 1.6, height + 0.8, well)
    dr.place(top, arr, 0, y0)


def ring(dr, cell, x1, y1, x2, y2, well):
    """Tap ring 0.78 um wide, n taps in an n-well around a PMOS array, p taps otherwise."""
    tap = "ntap1" if well else "ptap1"
    t = 0.78
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
                               (x1, y1 + t + 0.45, x1 + t, y2 - t - 0.45),
                               (x2 - t, y1 + t + 0.45, x2, y2 - t - 0.45)):
        bar = dr.pcell(tap, w=f"{round(bx2 - bx1, 2)}u", l=f"{round(by2 - by1, 2)}u")
        dr.place(cell, bar, bx1, by1)
    for bx1, bx2 in ((x1, x1 + t), (x2 - t, x2)):   # first metal over the corner gaps closes the ring
        dr.box(cell, "Metal1", bx1 + 0.1, y1 + 0.1, bx2 - 0.1, y2 - 0.1)
    if well:
        dr.box(cell, "NWell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def build():
    dr = Drawing()
    top = dr.layout.create_cell("charge_pump")
    # up array above the down array, tap rings 2 um apart
    current_array(dr, top, "up", "pmos", 10, 5, 6.4, True, y0=0.0, gate="pbias", rail="vdd")
    current_array(dr, top, "dn", "nmos", 12, 12, 13.4, False, y0=-125.0, gate="ib", rail="vss")
    return dr, top


def save_png(dr, top, path):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(dr.layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, 800)


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/charge_pump.gds"
    dr, top = build()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    dr.layout.write(out)
    if "--png" in argv:
        save_png(dr, top, "doc/plots/charge_pump_layout.png")


if __name__ == "__main__":
    main(sys.argv)
