"""Charge pump layout, drawn from the kit's PCells and standard cells.

Run under $PYTHON_EXE (which has the klayout module): `make layout` writes
build/gds/charge_pump.gds and, with --png, doc/plots/charge_pump_layout.png.
"""

import math
import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LAYERS = {  # kit layer numbers, from the kit's sg13g2.lyp
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3_text": (30, 25),
}
DIGITAL = re.compile(r"^(up|upb|dn|dnb)_drive$|^bleed_o(n|ff)$|^bitb?[0-5]$")  # switch drive, kept off analog nets

# Nets that each take a track of their own between rail screens, at the top of a row's analog
# tracks. On adjacent tracks the bleed gate picked up node A through the bleed devices' drain
# and source tracks, and node A the parking buffer's output, which moved the replica loop's
# bumps in the pump's output admittance down into the band of the memory fit.
QUIET = ("pbleed", "vbuf", "out")
SCREEN = "screen"


def drive_rank(net):
    """Order of the switch-drive tracks, which keeps each complementary pair apart."""
    for rank, pattern in enumerate(("up_drive", "dn_drive", "bit", "bleed_on", "bleed_off", "upb_drive", "dnb_drive")):
        if net.startswith(pattern):
            return rank
    return 0


CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}

# CURRENT ARRAYS
ROWS = 8                  # 8 x 8 = 64 places for 63 units and one spare, so slice 0 can sit mid-array
COLS = 8
SLICES = 6                # slice k holds 2**k units
TRACK_PITCH = 0.6         # second-metal tracks 0.3 um wide at 0.3 um spacing
TRACK_WIDTH = 0.3
TRACK_FIRST = 1.0         # first track centre above the unit's diffusion edge
DUMMY_TRACK = 2 * SLICES  # the dummies' source and drain go to the rail on this track
VIA = 0.19                # Via1 to Via4
CONT = 0.16               # contact size

# DEVICE ROWS
GAP = 1.2                 # diffusion to diffusion between devices of a row
FINGER_MAX = 0.0          # no folding: every slice is built from the unit devices of the replica
SPINE_PITCH = 1.6         # third-metal spines 0.3 um wide, far apart to cut coupling along the column
CHANNEL_PITCH = 0.8       # second-metal tracks of the rows
JOIN_PITCH = 1.2          # fourth-metal joins between the two spine columns
ROW_LIMIT = 120.0         # longest row of column A; longer slices wrap onto more rows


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
        self.pcells = {}
        self.stdcells = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2))   # the kit's 5 nm grid
        cell.shapes(self.layer[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    def stdcell(self, name):
        if not self.stdcells:
            lib = pya.Layout()
            lib.read(STDCELL_GDS)
            self.library = lib
        if name not in self.stdcells:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.library.cell(name))
            self.stdcells[name] = cell
        return self.stdcells[name]

    def place(self, parent, child, x, y, rotate=0):
        parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotate, False, pya.DVector(x, y))))

    def label(self, cell, text, x, y):
        cell.shapes(self.layer["Metal3_text"]).insert(pya.DText(text, x, y))

    def via(self, cell, cut, x, y, lower=(0.29, 0.29), upper=(0.29, 0.29)):
        """One cut centred at (x, y) with pads of the given size on both metals."""
        bottom, top = CUTS[cut]
        h = VIA / 2
        self.box(cell, cut, x - h, y - h, x + h, y + h)
        for metal, (w, t) in ((bottom, lower), (top, upper)):
            self.box(cell, metal, x - w / 2, y - t / 2, x + w / 2, y + t / 2)

    def stack(self, cell, x, y, first, last, pad=(0.29, 0.6)):
        """Vias from metal `first` up to metal `last`; lone middle pads meet the least area."""
        for level in range(first, last):
            lower = (0.29, 0.29) if level == first else pad
            upper = (0.29, 0.29) if level + 1 == last else pad
            self.via(cell, f"Via{level}", x, y, lower, upper)


def hline(dr, cell, layer, x1, x2, y, width=0.3):
    dr.box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(dr, cell, layer, x, y1, y2, width=0.3):
    dr.box(cell, layer, x - width / 2, y1, x + width / 2, y2)


# CURRENT ARRAYS

def unit_cell(dr, name, device, width, length, dummy=False):
    """One current unit with a poly head and a gate contact row above its diffusion.

    A dummy's head is tied on first metal to its source strip, which sits on the rail.
    """
    unit = dr.layout.create_cell(name)
    dev = dr.pcell(device, w=f"{width}u", l=f"{length}u", ng="1")
    dr.place(unit, dev, 0, 0)
    x1, x2 = 0.34, 0.34 + length                     # the PCell's gate edges
    dr.box(unit, "GatPoly", x1, width + 0.18, x2, width + 0.70)
    n = int((length - 0.14) // 0.36)                 # contacts at 0.36 um pitch, 0.07 um poly enclosure
    x0 = x1 + (length - (n - 1) * 0.36 - CONT) / 2
    for i in range(n):
        dr.box(unit, "Cont", x0 + i * 0.36, width + 0.37, x0 + i * 0.36 + CONT, width + 0.53)
    dr.box(unit, "Metal1", x0 - 0.07, width + 0.30, x0 + (n - 1) * 0.36 + CONT + 0.07, width + 0.60)
    if dummy:
        dr.box(unit, "Metal1", 0.07, width - 0.2, 0.23, width + 0.60)
        dr.box(unit, "Metal1", 0.07, width + 0.30, x0, width + 0.60)
    else:
        dr.via(unit, "Via1", 0.34 + length / 2, width + 0.45)
    return unit, 0.15, 0.34 + length + 0.19          # unit, source strip x, drain strip x


class CurrentArray:
    """8 x 8 common-centroid units and a dummy column at each end, with tracks and spines.

    Slice k's source and drain leave on third-metal spines at the array's right, which the
    slice rows reach on fourth metal.
    """

    def __init__(self, dr, top, name, device, width, length, pitch, well, y0, gate, rail):
        self.name, self.rail, self.gate = name, rail, gate
        unit, xs, xd = unit_cell(dr, f"{name}_unit", device, width, length)
        dummy = unit_cell(dr, f"{name}_dummy", device, width, length, dummy=True)[0]
        arr = dr.layout.create_cell(f"{name}_array")
        grid = slice_map()
        row_pitch = width + 2.6     # gate head, then a tap strip: latch-up allows no device far from a tap
        ncol = COLS + 2
        spine_x0 = ncol * pitch + 0.8
        for r in range(ROWS):
            y = r * row_pitch
            for col in range(ncol):
                x = col * pitch
                k = grid.get((r, col - 1)) if 1 <= col <= COLS else None
                dr.place(arr, unit if k is not None else dummy, x, y)
                src, drn = (k, SLICES + k) if k is not None else (DUMMY_TRACK, DUMMY_TRACK)
                for strip, track in ((xs, src), (xd, drn)):
                    dr.via(arr, "Via1", x + strip, y + TRACK_FIRST + track * TRACK_PITCH)

            # gate line of the row on second metal, over the dummies' heads too
            hline(dr, arr, "Metal2", -1.2, ncol * pitch, y + width + 0.45)
            dr.via(arr, "Via2", -1.0, y + width + 0.45)
            strip = dr.pcell("ntap1" if well else "ptap1", w=f"{round(ncol * pitch + 2.4, 2)}u", l="0.78u")
            dr.place(arr, strip, -1.62, y + width + 0.95)
            for track in range(DUMMY_TRACK + 1):
                yt = y + TRACK_FIRST + track * TRACK_PITCH
                xe = spine_x0 + track * TRACK_PITCH
                dr.box(arr, "Metal2", -0.2, yt - TRACK_WIDTH / 2, xe + 0.2, yt + TRACK_WIDTH / 2)
                dr.via(arr, "Via2", xe, yt)

        # the dummies' rail reaches the tap ring through a via stack on the ring's lower bar
        height = ROWS * row_pitch
        xe = spine_x0 + DUMMY_TRACK * TRACK_PITCH
        dr.via(arr, "Via2", xe, -1.2, lower=(0.6, 0.29))
        dr.via(arr, "Via1", xe, -1.2, upper=(0.6, 0.29))
        ring(dr, arr, -2.4, -1.6, xe + 1.6, height + 0.8, well)
        dr.place(top, arr, 0, y0)

        self.spine_x = {f"{name}_source{k}": spine_x0 + k * TRACK_PITCH for k in range(SLICES)}
        self.spine_x.update({f"{name}_drain{k}": spine_x0 + (SLICES + k) * TRACK_PITCH for k in range(SLICES)})
        self.spine_x[rail] = xe
        self.spine_y = (y0 + (-1.2 if True else 0), y0 + height)
        self.gate_x = -1.0
        self.gate_y = (y0 + width + 0.30, y0 + (ROWS - 1) * row_pitch + width + 0.60)
        self.top, self.bottom = y0 + height + 0.8, y0 - 1.6
        self.needs = {}

    def reach(self, net, y):
        """A fourth-metal line at y arrives on this net's spine."""
        lo, hi = self.needs.get(net, (y, y))
        self.needs[net] = (min(lo, y), max(hi, y))

    def finish(self, dr, top):
        for net, x in self.spine_x.items():
            lo, hi = self.needs.get(net, (self.spine_y[0], self.spine_y[1]))
            vline(dr, top, "Metal3", x, min(lo - 0.3, self.spine_y[0]), max(hi + 0.3, self.spine_y[1]))
        vline(dr, top, "Metal3", self.gate_x, min(self.gate_y[0], self.needs.get(self.gate, (0, 0))[0] - 0.3),
              max(self.gate_y[1], self.needs.get(self.gate, (0, 0))[1] + 0.3))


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


# DEVICES OF A ROW

class Mos:
    def __init__(self, kind, d, g, s, w, l, ng):
        self.kind, self.nets, self.w, self.l, self.ng = kind, (d, g, s), w, l, ng

    @property
    def finger(self):
        return round(self.w / self.ng, 3)

    @property
    def height(self):
        return self.finger

    @property
    def width(self):
        return self.ng * (self.l + 0.38) + 0.30


def folded(kind, d, g, s, w, l, ng, finger_max=FINGER_MAX):
    """A slice device with its unit fingers joined in powers of two up to finger_max."""
    fold = 1
    while ng % (2 * fold) == 0 and w / ng * 2 * fold <= finger_max + 1e-9:
        fold *= 2
    return Mos(kind, d, g, s, round(w, 3), l, ng // fold)


class Res:
    def __init__(self, kind, a, b, w, l):
        self.kind, self.nets, self.w, self.l = kind, (a, b), w, l

    @property
    def height(self):
        return self.l + 0.41

    @property
    def width(self):
        return self.w


class Std:
    """A kit standard cell with the via points of its pins, from the kit's LEF."""
    PINS = {
        "sg13g2_inv_1": (1.44, {"A": (0.4675, 1.685), "Y": (0.97, 1.9)}),
        "sg13g2_mux2_1": (4.8, {"S": (0.87, 1.685), "A0": (2.33, 1.66), "A1": (2.865, 1.6), "X": (4.36, 2.6)}),
        "sg13g2_buf_4": (3.84, {"A": (2.925, 1.68), "X": (0.66, 1.68)}),
        "sg13g2_tiehi": (1.92, {"L_HI": (1.4425, 2.54)}),
        "sg13g2_tielo": (1.92, {"L_LO": (1.44, 0.86)}),
    }

    def __init__(self, kind, **pins):
        self.kind, self.pins = kind, pins
        self.width = self.PINS[kind][0]
        self.height = 3.78


class Row:
    """Devices side by side over a tap strip, gates joined below, a channel of tracks above.

    Every source and drain strip rises on first metal to its net's second-metal track, and
    every gate rises on third metal from its contact bar, so the two never cross on one layer.
    """

    def __init__(self, name, well, items, nets_first=()):
        self.name, self.well, self.items = name, well, items
        self.nets_first = list(nets_first)
        self.rail = "vdd" if well else "vss"

    def measure(self):
        if isinstance(self.items[0], Std):
            self.length = 1.6 + sum(item.width for item in self.items) + 0.6
            self.hmax = 3.78
        else:
            self.length = 1.6 + sum(item.width + GAP for item in self.items)
            self.hmax = max(item.height for item in self.items)
        nets = [self.rail] + self.nets_first
        for item in self.items:
            for net in (item.pins.values() if isinstance(item, Std) else item.nets):
                if net not in nets:
                    nets.append(net)

        # switch drive above the rail's track, which screens it from the analog tracks; each
        # quiet net on its own between rail screens, the last of them beside the rail's track
        order = nets
        if not isinstance(self.items[0], Std):
            analog = [n for n in nets[1:] if not DIGITAL.match(n)]
            order = [n for n in analog if n not in QUIET]
            for net in (n for n in QUIET if n in analog):
                order += ([SCREEN] if order else []) + [net]
            nets = [n for n in order if n != SCREEN] + [self.rail] + sorted((n for n in nets if DIGITAL.match(n)), key=drive_rank)
            order += [self.rail] + nets[len(nets) - sum(1 for n in nets if DIGITAL.match(n)):]
        self.nets, self.order = nets, order
        self.depth = 2.8                                   # tap strip and gate bars below y0
        self.channel = self.hmax + 1.2                     # first track above y0
        self.height = self.depth + self.channel + len(order) * CHANNEL_PITCH + 0.3

    def place(self, x0, y0):
        self.x0, self.y0 = x0, y0
        ys = [y0 + self.channel + i * CHANNEL_PITCH for i in range(len(self.order))]
        self.track = {net: y for net, y in zip(self.order, ys) if net != SCREEN}
        self.screens = [y for net, y in zip(self.order, ys) if net == SCREEN]
        self.taps = {net: [] for net in self.nets}        # x of every via on a track
        self.top = y0 + self.channel + len(self.order) * CHANNEL_PITCH
        self.bottom = y0 - self.depth

    def strip_up(self, dr, cell, x, y, net):
        vline(dr, cell, "Metal1", x, y, self.track[net], 0.16)
        dr.via(cell, "Via1", x, self.track[net])
        self.taps[net].append(x)

    def gate_up(self, dr, cell, x, y, net, m1=(0.29, 0.29)):
        dr.via(cell, "Via1", x, y, lower=m1, upper=(0.29, 0.6))
        dr.via(cell, "Via2", x, y, lower=(0.29, 0.6), upper=(0.3, 0.29))
        vline(dr, cell, "Metal3", x, y, self.track[net])
        dr.via(cell, "Via2", x, self.track[net], upper=(0.3, 0.29))
        self.taps[net].append(x)

    def draw(self, dr, cell):
        x0, y0 = self.x0, self.y0
        std = isinstance(self.items[0], Std)
        if not std:
            tap = dr.pcell("ntap1" if self.well else "ptap1", w=f"{round(self.length, 2)}u", l="0.78u")
            dr.place(cell, tap, x0, y0 - 2.3)
            self.gate_up(dr, cell, x0 + 0.6, y0 - 1.91, self.rail)
            # screens: second-metal lines the row's length, on the rail's third-metal riser
            for y in self.screens:
                dr.via(cell, "Via2", x0 + 0.6, y, upper=(0.3, 0.29))
                hline(dr, cell, "Metal2", x0 + 0.45, x0 + self.length, y)
        x = x0 + 1.6
        for item in self.items:
            if isinstance(item, Mos):
                self.draw_mos(dr, cell, item, x)
                x += item.width + GAP
            elif isinstance(item, Res):
                self.draw_res(dr, cell, item, x)
                x += item.width + GAP
            else:
                self.draw_std(dr, cell, item, x)
                x += item.width
        if std:
            # rails of the abutted cells, joined to the row's tracks at its left end
            dr.box(cell, "Metal1", x0, y0 - 0.22, x, y0 + 0.22)
            dr.box(cell, "Metal1", x0, y0 + 3.56, x, y0 + 4.0)
            dr.box(cell, "NWell", x0, y0 + 1.9, x, y0 + 4.2)
            self.gate_up(dr, cell, x0 + 0.6, y0, "vss")
            self.gate_up(dr, cell, x0 + 1.2, y0 + 3.78, "vdd")
        elif self.well:
            dr.box(cell, "NWell", x0 - 0.5, y0 - 2.8, x0 + self.length + 0.5, y0 + self.hmax + 0.6)
        for net, xs in self.taps.items():
            if xs:
                hline(dr, cell, "Metal2", min(xs) - 0.2, max(xs) + 0.2, self.track[net])

    def draw_mos(self, dr, cell, mos, x):
        y0 = self.y0
        dev = dr.pcell("pmos" if mos.kind == "p" else "nmos", w=f"{mos.w}u", l=f"{mos.l}u", ng=f"{mos.ng}")
        dr.place(cell, dev, x, y0)
        d, g, s = mos.nets
        pitch = mos.l + 0.38
        for i in range(mos.ng + 1):
            self.strip_up(dr, cell, x + i * pitch + 0.15, y0 + mos.finger - 0.1, s if i % 2 == 0 else d)

        # gate bar below the diffusion, at least one contact wide
        g1, g2 = x + 0.34, x + 0.34 + (mos.ng - 1) * pitch + mos.l
        if g2 - g1 < 0.30:
            mid = (g1 + g2) / 2
            g1, g2 = mid - 0.15, mid + 0.15
        dr.box(cell, "GatPoly", g1, y0 - 0.70, g2, y0 - 0.10)
        n = max(1, int((g2 - g1 - 0.14 - CONT) // 0.36) + 1)
        c0 = (g1 + g2) / 2 - ((n - 1) * 0.36 + CONT) / 2
        for i in range(n):
            dr.box(cell, "Cont", c0 + i * 0.36, y0 - 0.53, c0 + i * 0.36 + CONT, y0 - 0.37)
        dr.box(cell, "Metal1", min(g1, c0 - 0.07), y0 - 0.61, max(g2, c0 + (n - 1) * 0.36 + CONT + 0.07), y0 - 0.29)
        self.gate_up(dr, cell, (g1 + g2) / 2, y0 - 0.45, g)

    def draw_res(self, dr, cell, res, x):
        y0 = self.y0
        dev = dr.pcell(res.kind, w=f"{res.w}u", l=f"{res.l}u", b="0")
        dr.place(cell, dev, x, y0)
        a, b = res.nets
        self.strip_up(dr, cell, x + res.w / 2, y0 + res.l + 0.28, a)
        self.gate_up(dr, cell, x + res.w / 2, y0 - 0.28, b, m1=(0.29, 0.26))

    def draw_std(self, dr, cell, std, x):
        dr.place(cell, dr.stdcell(std.kind), x, self.y0)
        for pin, net in std.pins.items():
            px, py = Std.PINS[std.kind][1][pin]
            dr.via(cell, "Via1", x + px, self.y0 + py, lower=(0.21, 0.29), upper=(0.21, 0.69))
            dr.via(cell, "Via2", x + px, self.y0 + py, lower=(0.21, 0.69), upper=(0.2, 0.29))
            vline(dr, cell, "Metal3", x + px, self.y0 + py, self.track[net], 0.2)
            dr.via(cell, "Via2", x + px, self.track[net], upper=(0.2, 0.29))
            self.taps[net].append(x + px)


def wrap(name, well, items, limit=ROW_LIMIT):
    """Rows of at most `limit` um from the items in order; a longer device is split in parallel parts."""
    parts = []
    for item in items:
        pieces = 1
        while isinstance(item, Mos) and item.width / pieces + GAP > limit - 1.6:
            pieces *= 2
        if pieces == 1:
            parts.append(item)
        else:
            d, g, s = item.nets
            parts += [Mos(item.kind, d, g, s, round(item.w / pieces, 3), item.l, item.ng // pieces)] * pieces
    rows, current, length = [], [], 1.6
    for item in parts:
        if current and length + item.width + GAP > limit:
            rows.append(current)
            current, length = [], 1.6
        current.append(item)
        length += item.width + GAP
    rows.append(current)
    return [Row(f"{name}{i}", well, row) for i, row in enumerate(rows)]


# ROWS OF THE PUMP

def slice_rows(k):
    """The switches, cascodes and bleed of slice k, NMOS rows then PMOS rows."""
    u = 2 ** k
    n = lambda name: f"s{k}_{name}"  # noqa: E731
    t, tb = f"bit{k}", f"bitb{k}"
    pl, nl = n("pcas_local"), n("ncas_local")
    up_s, up_d, dn_s, dn_d = f"up_source{k}", f"up_drain{k}", f"dn_source{k}", f"dn_drain{k}"
    small = lambda kind, d, g, s: Mos(kind, d, g, s, 0.3, 0.13, 1)  # noqa: E731
    nrows = wrap(f"slice{k}_n", False, [
        small("n", pl, t, "pcas"),
        small("n", nl, t, "ncas"),
        small("n", nl, tb, "vss"),
        small("n", n("up_steered"), tb, "vbuf"),
        small("n", up_d, tb, "vbuf"),
        small("n", n("bleed_steered"), tb, "vbuf"),
        small("n", n("bleed_drain"), tb, "vbuf"),
        folded("n", "out", nl, n("dn_steered"), 2 * u, 1.0, u),
        folded("n", "vdd", nl, n("dn_dumped"), 2 * u, 1.0, u),
        small("n", n("dn_steered"), tb, "vbuf"),
        small("n", dn_d, tb, "vbuf"),
        folded("n", n("dn_steered"), "dn_drive", dn_d, 1 * u, 0.13, u),
        folded("n", n("dn_dumped"), "dnb_drive", dn_d, 1 * u, 0.13, u),
        folded("n", dn_s, t, "vss", 1 * u, 0.13, u),
    ])
    prows = wrap(f"slice{k}_p", True, [
        folded("p", up_s, tb, "vdd", 2 * u, 0.13, u),
        folded("p", n("up_steered"), "upb_drive", up_d, 2 * u, 0.13, u),
        folded("p", n("up_dumped"), "up_drive", up_d, 2 * u, 0.13, u),
        small("p", n("up_steered"), t, "vbuf"),
        small("p", up_d, t, "vbuf"),
        folded("p", "out", pl, n("up_steered"), 2 * u, 0.5, 2 * u),
        folded("p", "vss", pl, n("up_dumped"), 2 * u, 0.5, 2 * u),
        small("p", pl, tb, "pcas"),
        small("p", pl, t, "vdd"),
        small("p", nl, tb, "ncas"),
        small("p", n("dn_steered"), t, "vbuf"),
        small("p", dn_d, t, "vbuf"),
        folded("p", n("bleed_source"), tb, "vdd", 0.5 * u, 0.13, u),
        folded("p", n("bleed_drain"), "pbleed", n("bleed_source"), 2.32 * u, 5.0, u, finger_max=2.32),
        folded("p", n("bleed_steered"), "bleed_on", n("bleed_drain"), 0.5 * u, 0.13, u),
        folded("p", n("bleed_dumped"), "bleed_off", n("bleed_drain"), 0.5 * u, 0.13, u),
        small("p", n("bleed_steered"), t, "vbuf"),
        small("p", n("bleed_drain"), t, "vbuf"),
        folded("p", "out", pl, n("bleed_steered"), 0.5 * u, 0.5, u),
        folded("p", "vss", pl, n("bleed_dumped"), 0.5 * u, 0.5, u),
    ])
    return nrows + prows


def replica_rows():
    """Eight units, folded exactly as the slices of eight units and more."""
    u = 8
    nrow = Row("replica_n", False, [
        folded("n", "replica", "ncas", "rep_dn_steered", 2 * u, 1.0, u),
        folded("n", "rep_dn_steered", "vdd", "rep_dn_drain", 1 * u, 0.13, u),
        Mos("n", "rep_dn_drain", "ib", "rep_dn_source", 12 * u, 12.0, u),
        folded("n", "rep_dn_source", "vdd", "vss", 1 * u, 0.13, u),
    ])
    prow = Row("replica_p", True, [
        folded("p", "rep_up_source", "vss", "vdd", 2 * u, 0.13, u),
        Mos("p", "rep_up_drain", "pbias", "rep_up_source", 10 * u, 5.0, u),
        folded("p", "rep_up_steered", "vss", "rep_up_drain", 2 * u, 0.13, u),
        folded("p", "replica", "pcas", "rep_up_steered", 2 * u, 0.5, 2 * u),
    ])
    return nrow, prow


def reference_rows():
    nrow = Row("reference_n", False, [
        Mos("n", "ib", "ncas", "ref_steered", 7.2, 1.0, 4),
        Mos("n", "ref_steered", "vdd", "ref_drain", 3.6, 0.13, 4),
        Mos("n", "ref_drain", "ib", "ref_source", 44.2, 12.0, 4),
        Mos("n", "ref_source", "vdd", "vss", 3.6, 0.13, 4),
        Mos("n", "pmir", "ib", "vss", 24, 12.0, 2),
        Mos("n", "ncas", "ncas", "vss", 0.5, 3.0, 1),
        Mos("n", "ntail", "ntail", "vss", 12, 12.0, 1),
        Mos("n", "pcas", "ib", "vss", 12, 12.0, 1),
        Mos("n", "pbleed", "ncas", "bref_sink_steered", 2, 1.0, 1),
        Mos("n", "bref_sink_steered", "vdd", "bref_sink_drain", 1, 0.13, 1),
        Mos("n", "bref_sink_drain", "ib", "bref_sink_source", 12, 12.0, 1),
        Mos("n", "bref_sink_source", "vdd", "vss", 1, 0.13, 1),
    ])
    prow = Row("reference_p", True, [
        Mos("p", "pmir", "pmir", "vdd", 8, 2.0, 2),
        Mos("p", "ncas", "pmir", "vdd", 4, 2.0, 1),
        Mos("p", "ntail", "pmir", "vdd", 4, 2.0, 1),
        Mos("p", "pcas", "pcas", "vdd", 1, 2.0, 1),
        Mos("p", "bref_source", "vss", "vdd", 2, 0.13, 1),
        Mos("p", "bref_drain", "pbleed", "bref_source", 10, 5.0, 1),
        Mos("p", "bref_steered", "vss", "bref_drain", 2, 0.13, 1),
        Mos("p", "pbleed", "pcas", "bref_steered", 2, 0.5, 2),
    ])
    return nrow, prow


def amplifier_rows(name, inp, inn, out):
    """The rail-to-rail amplifier of the replica loop or of the parking buffer."""
    n = lambda net: f"{name}_{net}"  # noqa: E731
    nrow = Row(f"{name}_n", False, [
        Mos("n", n("tail_n"), "ntail", "vss", 24, 12.0, 2),
        Mos("n", n("n_a"), inp, n("tail_n"), 16, 1.0, 2),
        Mos("n", n("n_b"), inn, n("tail_n"), 16, 1.0, 2),
        Mos("n", n("n_c"), n("n_c"), "vss", 1, 2.0, 1),
        Mos("n", out, n("n_c"), "vss", 1, 2.0, 1),
        Mos("n", n("p_a"), n("p_a"), "vss", 1, 2.0, 1),
        Mos("n", n("p_b"), n("p_b"), "vss", 1, 2.0, 1),
        Mos("n", out, n("p_a"), "vss", 1, 2.0, 1),
        Mos("n", n("p_c"), n("p_b"), "vss", 1, 2.0, 1),
    ])
    prow = Row(f"{name}_p", True, [
        Mos("p", n("tail_p"), "pmir", "vdd", 8, 2.0, 2),
        Mos("p", n("n_a"), n("n_a"), "vdd", 16, 1.0, 2),
        Mos("p", n("n_b"), n("n_b"), "vdd", 16, 1.0, 2),
        Mos("p", out, n("n_a"), "vdd", 16, 1.0, 2),
        Mos("p", n("n_c"), n("n_b"), "vdd", 16, 1.0, 2),
        Mos("p", n("p_a"), inp, n("tail_p"), 8, 1.0, 2),
        Mos("p", n("p_b"), inn, n("tail_p"), 8, 1.0, 2),
        Mos("p", n("p_c"), n("p_c"), "vdd", 16, 1.0, 2),
        Mos("p", out, n("p_c"), "vdd", 16, 1.0, 2),
    ])
    return nrow, prow


def driver_row():
    cells = [Std("sg13g2_tiehi", L_HI="steer_high"), Std("sg13g2_tielo", L_LO="steer_low")]
    for k in range(SLICES):
        cells.append(Std("sg13g2_inv_1", Y=f"bitb{k}", A=f"t{k}"))
        cells.append(Std("sg13g2_inv_1", Y=f"bit{k}", A=f"bitb{k}"))
    for line, tied in (("up", "steer_low"), ("upb", "steer_high"), ("dn", "steer_low"), ("dnb", "steer_high")):
        cells.append(Std("sg13g2_mux2_1", X=f"{line}_gated", A0=tied, A1=line, S="en"))
        cells.append(Std("sg13g2_buf_4", X=f"{line}_drive", A=f"{line}_gated"))
    cells.append(Std("sg13g2_inv_1", Y="bleed_on", A="en"))
    cells.append(Std("sg13g2_inv_1", Y="bleed_off", A="bleed_on"))
    return Row("drivers", False, cells, nets_first=["vdd"])


def resistor_row():
    return Row("resistors", False, [
        Res("rppd", "pbias_drive", "pbias", 2.0, 0.5),
        Res("rhigh", "replica", "rep_zero", 0.5, 10.0),
        Res("rhigh", "vbuf", "out_mean", 0.5, 31.0),
    ])


# CAPACITORS

class Cap:
    """A MIM capacitor whose plates leave on fifth-metal lines toward their spines.

    The bottom plate's line leaves the plate directly, and the top plate comes down through
    TopVia1 onto a fifth-metal island beside the plate.
    """

    def __init__(self, top_net, bottom_net, size):
        self.top_net, self.bottom_net, self.size = top_net, bottom_net, round(size, 2)

    def lines(self, y):
        return [(self.bottom_net, y + 0.8), (self.top_net, y + 3.85)]

    def draw(self, dr, cell, x, y, side, spine_x):
        size = self.size
        dr.place(cell, dr.pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
        edge = x - 0.6 if side < 0 else x + size + 0.6
        (_, yb), (_, yt) = self.lines(y)
        island = edge + side * 2.0
        far = edge + side * 4.0
        dr.box(cell, "TopMetal1", x + size / 2, yt - 0.82, far, yt + 0.82)
        dr.box(cell, "Metal5", island, yt - 0.85, far, yt + 0.85)
        mid = (island + far) / 2
        dr.box(cell, "TopVia1", mid - 0.21, yt - 0.21, mid + 0.21, yt + 0.21)
        for net, yy, start in ((self.bottom_net, yb, edge - side * 0.3), (self.top_net, yt, mid)):
            xs = spine_x[net]
            hline(dr, cell, "Metal5", start, xs, yy, 0.4)
            dr.via(cell, "Via4", xs, yy, lower=(0.29, 0.6), upper=(0.4, 0.4))
            dr.via(cell, "Via3", xs, yy, lower=(0.3, 0.29), upper=(0.29, 0.6))


class Spines:
    """Vertical third-metal spines, one slot a net, slots shared where nets do not overlap."""

    def __init__(self, x0, wide=()):
        self.x0 = x0
        self.span = {}
        self.wide = list(wide)

    def need(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    def assign(self):
        """Analog nets first, then the ground spine as a screen, then the switch drive."""
        self.x = {}
        x = self.x0 + 0.3
        for net in self.wide:
            if net in self.span:
                self.x[net] = x + 0.85
                x += 2.5
        groups = ([n for n in self.span if not DIGITAL.match(n) and n != "vss"],
                  [n for n in self.span if n == "vss"], [n for n in self.span if DIGITAL.match(n)])
        for group in groups:
            slots = []
            for net in sorted(group, key=lambda n: (self.span[n][0], drive_rank(n))):
                if net in self.x:
                    continue
                lo, hi = self.span[net]
                for slot in slots:
                    if slot[1] + 1.0 < lo:
                        slot[1] = hi
                        self.x[net] = slot[0]
                        break
                else:
                    slots.append([x, hi])
                    self.x[net] = x
                    x += SPINE_PITCH
        self.x1 = x
        return self.x

    def draw(self, dr, cell):
        for net, (lo, hi) in self.span.items():
            vline(dr, cell, "Metal3", self.x[net], lo - 0.3, hi + 0.3, 2.0 if net in self.wide else 0.3)


PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "t0", "t1", "t2", "t3", "t4", "t5", "en", "ib", "out"]
PROBED = ["pbias", "pbias_drive", "replica", "rep_zero", "vbuf", "out_mean", "pbleed"]


def row_nets(rows):
    count = {}
    for row in rows:
        for net in row.nets:
            count[net] = count.get(net, 0) + 1
    return count


def build():
    dr = Drawing()
    top = dr.layout.create_cell("charge_pump")
    up = CurrentArray(dr, top, "up", "pmos", 10, 5, 6.4, True, 0.0, "pbias", "vdd")
    dn = CurrentArray(dr, top, "dn", "nmos", 12, 12, 13.4, False, -125.0, "ib", "vss")
    array_of = {net: arr for arr in (up, dn) for net in arr.spine_x if net not in ("vdd", "vss")}

    # ROWS
    # Column A holds the slices and, next to them, the replica that copies them; column B the
    # reference, amplifiers, drivers and resistors. Each column has its own spines.
    # The replica and its amplifier sit at the bottom, next to the joins of the two spine
    # columns, because every femtofarad on the replica's midpoint adds to the pole that its
    # 33 kOhm load makes.
    column_a = list(replica_rows())
    for k in range(SLICES):
        column_a += slice_rows(k)
    column_b = list(amplifier_rows("amp", "replica", "out_mean", "pbias_drive")) + [resistor_row()]
    column_b += list(amplifier_rows("buffer", "out", "vbuf", "vbuf"))
    column_b += list(reference_rows()) + [driver_row()]
    xa = 160.0
    y = -124.0
    for row in column_a:
        row.measure()
        row.place(xa, y + row.depth)
        y = row.top + 1.0
    width_a = max(row.length for row in column_a)
    y = -124.0
    for row in column_b:
        row.measure()
        row.place(0.0, y + row.depth)
        y = row.top + 1.0
    width_b = max(row.length for row in column_b)
    bottom = min(row.bottom for row in column_a + column_b) - 2.0
    upper = max(row.top for row in column_a + column_b) + 2.0

    # CAPACITORS
    # Column A carries the slices' cascode-gate capacitors, column B those of the bias lines.
    caps_a = []
    for k in range(SLICES):
        units = 2 ** k
        caps_a.append(Cap("vdd", f"s{k}_pcas_local", 5.77 * math.sqrt(units)))
        caps_a.append(Cap(f"s{k}_ncas_local", "vss", 8.16 * math.sqrt(units)))
    caps_b = [Cap("ncas", "vss", 15), Cap("vdd", "pcas", 15), Cap("ib", "vss", 60), Cap("vdd", "pbleed", 30),
              Cap("rep_zero", "out_mean", 63), Cap("out_mean", "vss", 26), Cap("vbuf", "vss", 36)]
    place_a, place_b = [], []
    y = -123.0
    for cap in caps_a:
        place_a.append((xa + width_a - cap.size, y))
        y += cap.size + 3.0
    y = -123.0
    for cap in caps_b:
        place_b.append((5.0, y))
        y += cap.size + 3.0

    # SPINES
    count_a, count_b = row_nets(column_a), row_nets(column_b)
    shared = set(count_a) & (set(count_b) | {"pbias", "ib", "vdd", "vss"})
    spines_a = Spines(xa + width_a + 6.0, wide=["out"])
    for row in column_a:
        for net in row.nets:
            if net in array_of:
                array_of[net].reach(net, row.track[net])
            elif count_a[net] > 1 or net in shared or net in PORTS or net in PROBED:
                spines_a.need(net, row.track[net])
    for cap, (x, y) in zip(caps_a, place_a):
        for net, yy in cap.lines(y):
            spines_a.need(net, yy)
    specials = {"pbias": upper + 1.0, "vdd": upper + 1.8, "ib": bottom - 1.0, "vss": bottom - 1.8}
    for net, yy in specials.items():
        spines_a.need(net, yy)
    spines_a.assign()
    xb = spines_a.x1 + 40.0
    spines_b = Spines(spines_a.x1 + 4.0)
    for row in column_b:
        row.x0 = xb
        for net in row.nets:
            if count_b[net] > 1 or net in shared or net in PORTS or net in PROBED:
                spines_b.need(net, row.track[net])
    for cap, (x, y) in zip(caps_b, place_b):
        for net, yy in cap.lines(y):
            spines_b.need(net, yy)
    joins = sorted((set(spines_a.span) & set(spines_b.span)) | {"vdd", "vss", "ib", "pbias"})
    joins = [n for n in joins if not DIGITAL.match(n) and n != "vss"] + ["vss"] + sorted((n for n in joins if DIGITAL.match(n)), key=drive_rank)
    for i, net in enumerate(joins):
        yy = bottom - 4.0 - i * JOIN_PITCH
        spines_a.need(net, yy)
        spines_b.need(net, yy)
    y_res = bottom - 6.0 - len(joins) * JOIN_PITCH
    spines_b.need("rep_zero", y_res + 2.0)
    spines_b.need("out_mean", y_res - 1.5)
    spines_a.assign()
    spines_b.x0 = spines_a.x1 + 4.0
    xs_b = spines_b.assign()
    xb = spines_b.x1 + 3.0
    for row in column_b:
        row.x0 = xb

    # DRAWING
    for row in column_a + column_b:
        row.draw(dr, top)
    for row in column_a:
        for net, yy in row.track.items():
            if not row.taps[net]:
                continue
            if net in array_of:
                arr = array_of[net]
                hline(dr, top, "Metal2", xa - 1.2, min(row.taps[net]), yy)
                dr.via(top, "Via2", xa - 1.0, yy, upper=(0.6, 0.29))
                dr.via(top, "Via3", xa - 1.0, yy, lower=(0.6, 0.29), upper=(0.29, 0.29))
                hline(dr, top, "Metal4", arr.spine_x[net], xa - 1.0, yy)
                dr.via(top, "Via3", arr.spine_x[net], yy, lower=(0.3, 0.29))
            elif net in spines_a.span:
                xs = spines_a.x[net]
                hline(dr, top, "Metal2", max(row.taps[net]), xs + 0.15, yy)
                dr.via(top, "Via2", xs, yy, upper=(0.3 if net != "out" else 2.0, 0.29))
    for row in column_b:
        for net, yy in row.track.items():
            if row.taps[net] and net in spines_b.span:
                xs = xs_b[net]
                hline(dr, top, "Metal2", xs - 0.15, min(row.taps[net]), yy)
                dr.via(top, "Via2", xs, yy, upper=(0.3, 0.29))
    for cap, (x, y) in zip(caps_a, place_a):
        cap.draw(dr, top, x, y, +1, spines_a.x)
    for cap, (x, y) in zip(caps_b, place_b):
        cap.draw(dr, top, xb + x, y, -1, xs_b)
    for i, net in enumerate(joins):
        yy = bottom - 4.0 - i * JOIN_PITCH
        hline(dr, top, "Metal4", spines_a.x[net], xs_b[net], yy)
        dr.via(top, "Via3", spines_a.x[net], yy, lower=(0.3, 0.29))
        dr.via(top, "Via3", xs_b[net], yy, lower=(0.3, 0.29))

    # array gates and rails on fourth metal above and below the rows
    for arr, gate_y, rail_y in ((up, specials["pbias"], specials["vdd"]), (dn, specials["ib"], specials["vss"])):
        arr.reach(arr.gate, gate_y)
        arr.reach(arr.rail, rail_y)
        for net, x, yy in ((arr.gate, arr.gate_x, gate_y), (arr.rail, arr.spine_x[arr.rail], rail_y)):
            hline(dr, top, "Metal4", x, spines_a.x[net], yy)
            dr.via(top, "Via3", x, yy, lower=(0.3, 0.29))
            dr.via(top, "Via3", spines_a.x[net], yy, lower=(0.3, 0.29))
        arr.finish(dr, top)
    spines_a.draw(dr, top)
    spines_b.draw(dr, top)

    # hold resistor, 300 um, along the bottom
    x_right = xb + 40.0
    dr.place(top, dr.pcell("rhigh", w="0.5u", l="300u", b="0"), x_right, y_res, rotate=1)
    for x, yy, net in ((x_right + 0.28, y_res - 1.5, "out_mean"), (x_right - 300.28, y_res + 2.0, "rep_zero")):
        dr.via(top, "Via1", x, y_res + 0.25, lower=(0.26, 0.29))
        dr.via(top, "Via2", x, y_res + 0.25, lower=(0.29, 0.6))
        vline(dr, top, "Metal3", x, min(yy, y_res + 0.25), max(yy, y_res + 0.25))
        dr.via(top, "Via2", x, yy, upper=(0.3, 0.29))
        hline(dr, top, "Metal2", x, xs_b[net], yy)
        dr.via(top, "Via2", xs_b[net], yy, upper=(0.3, 0.29))
    ptap = dr.pcell("ptap1", w="304u", l="0.78u")
    dr.place(top, ptap, x_right - 302.0, y_res - 3.5)

    # PORTS
    for net in PORTS + PROBED:
        spines = spines_a if net in spines_a.span else spines_b
        x = spines.x[net]
        dr.label(top, net, x, spines.span[net][1])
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
    dr, top = build()[:2]
    os.makedirs(os.path.dirname(out), exist_ok=True)
    dr.layout.write(out)
    if "--png" in argv:
        save_png(dr, top, "doc/plots/charge_pump_layout.png")


if __name__ == "__main__":
    main(sys.argv)
