import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

PITCH = 6.4
TRACK = [0.34 + 0.44 * k for k in range(14)]
OUT = os.environ.get("LAYOUT_OUT", "build/gds")

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0),
}
PIN = {"metal3": (30, 2), "metal4": (50, 2)}
TEXT = {"metal3": (30, 25), "metal4": (50, 25)}

# nodes joined on metal1 without a track, within a row or across the boundary of two rows
LOCAL = {"tail", "q_stack", "qb_stack"}

# devices, top row first
# a row is a tie ("ptap", "ntap"), a region break ("nwell" or "pwell"), or a list of devices:
# (instance, kind, w, l, bottom net, gate net, top net, active x, gate pad side[, "drop"])
# "drop" moves the bottom contact one stub pitch down, clear of the stubs of its own row
# "link" joins the gate on metal1 to the pad of the same net straight above or below, so that
# the cross-coupled gates of a pair of rows cross the slice in different rows
# the two devices of a pair are mirror images about the centre of the slice
ROWS = [
    "pwell",
    "ptap",
    [("xpm.xw0", "n", 0.6, 0.13, "bl0", "wsel0", "wbl", 1.2, "l"),
     ("xpm.xw1", "n", 0.6, 0.13, "bl1", "wsel1", "wbl", 4.6, "r")],
    [("xpm.xwb0", "n", 0.6, 0.13, "blb0", "wsel0", "wblb", 1.2, "l"),
     ("xpm.xwb1", "n", 0.6, 0.13, "blb1", "wsel1", "wblb", 4.6, "r")],
    [("xwd.xe0", "n", 1.0, 0.13, "n0", "wr_en", "wbl", 1.0, "l"),
     ("xwd.xe1", "n", 1.0, 0.13, "n1", "wr_en", "wblb", 4.4, "r")],
    [("xwd.xd0", "n", 1.0, 0.13, "vss", "db", "n0", 1.0, "l"),
     ("xwd.xd1", "n", 1.0, 0.13, "vss", "d", "n1", 4.4, "r")],
    [("xwd.xdn", "n", 0.3, 0.13, "vss", "d", "db", 2.6, "l")],
    "ptap",
    "nwell",
    "ntap",
    [("xwd.xdp", "p", 0.6, 0.13, "vdd", "d", "db", 2.6, "l")],
    [("xpm.xp0", "p", 0.3, 0.13, "vdd", "pre_n", "bl0", 1.2, "l"),
     ("xpm.xp1", "p", 0.3, 0.13, "vdd", "pre_n", "bl1", 4.9, "r")],
    [("xpm.xpb0", "p", 0.3, 0.13, "vdd", "pre_n", "blb0", 1.2, "l"),
     ("xpm.xpb1", "p", 0.3, 0.13, "vdd", "pre_n", "blb1", 4.9, "r")],
    [("xpm.xe0", "p", 0.3, 0.13, "bl0", "eq_n", "blb0", 1.2, "l"),
     ("xpm.xe1", "p", 0.3, 0.13, "bl1", "eq_n", "blb1", 4.9, "r")],
    [("xpm.xm0", "p", 0.5, 0.13, "bl_mx", "mux0_n", "bl0", 1.2, "l"),
     ("xpm.xm1", "p", 0.5, 0.13, "bl_mx", "mux1_n", "bl1", 4.7, "r")],
    [("xpm.xmb0", "p", 0.5, 0.13, "blb0", "mux0_n", "blb_mx", 1.2, "l"),
     ("xpm.xmb1", "p", 0.5, 0.13, "blb1", "mux1_n", "blb_mx", 4.7, "r")],
    [("xpm.xpm", "p", 0.3, 0.13, "vdd", "pre_n", "bl_mx", 2.35, "l"),
     ("xpm.xpbm", "p", 0.3, 0.13, "vdd", "pre_n", "blb_mx", 3.75, "r")],
    [("xpm.xem", "p", 0.3, 0.13, "bl_mx", "eq_n", "blb_mx", 2.6, "l")],
    "ntap",
    "straps",
    "pwell",
    "ptap",
    "spacer",
    [("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 0.7, "l"),
     ("xsa.xiso1.xs", "n", 0.4, 0.13, "in1", "iso", "top1", 2.05, "l"),
     ("xsa.xiso2.xs", "n", 0.4, 0.13, "in2", "iso", "top2", 3.95, "r"),
     ("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 5.3, "r")],
    [("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 0.7, "l"),
     ("xsa.xaz1.xd", "n", 0.2, 0.13, "in1", "azb", "in1", 2.05, "l"),
     ("xsa.xaz2.xd", "n", 0.2, 0.13, "in2", "azb", "in2", 4.15, "r"),
     ("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 5.3, "r")],
    [("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 0.7, "l"),
     ("xsa.xaz1.xs", "n", 0.4, 0.13, "sa_outb", "az", "in1", 2.05, "l"),
     ("xsa.xaz2.xs", "n", 0.4, 0.13, "sa_out", "az", "in2", 3.95, "r"),
     ("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 5.3, "r")],
    [("dummy", "n", 0.4, 0.26, "vss", "vss", "vss", 0.7, "l"),
     ("xsa.xinv1.xn", "n", 0.8, 0.26, "vss", "in1", "sa_outb", 2.05, "l"),
     ("xsa.xinv2.xn", "n", 0.8, 0.26, "vss", "in2", "sa_out", 3.55, "r"),
     ("dummy", "n", 0.4, 0.26, "vss", "vss", "vss", 5.3, "r")],
    [("xsa.xcc2.xs", "n", 0.4, 0.13, "in1", "sa_en", "sa_out", 1.0, "l"),
     ("xsa.xcc1.xs", "n", 0.4, 0.13, "sa_outb", "sa_en", "in2", 5.0, "r")],
    "nwell",
    [("dummy", "p", 0.4, 0.26, "vdd", "vdd", "vdd", 0.7, "l"),
     ("xsa.xinv1.xp.a", "p", 0.8, 0.26, "vdd", "in1", "sa_outb", 2.05, "l"),
     ("xsa.xinv2.xp.a", "p", 0.8, 0.26, "vdd", "in2", "sa_out", 3.55, "r"),
     ("dummy", "p", 0.4, 0.26, "vdd", "vdd", "vdd", 5.3, "r")],
    [("dummy", "p", 0.4, 0.26, "vdd", "vdd", "vdd", 0.7, "l"),
     ("xsa.xinv1.xp.b", "p", 0.8, 0.26, "vdd", "in1", "sa_outb", 2.05, "l"),
     ("xsa.xinv2.xp.b", "p", 0.8, 0.26, "vdd", "in2", "sa_out", 3.55, "r"),
     ("dummy", "p", 0.4, 0.26, "vdd", "vdd", "vdd", 5.3, "r")],
    "ntap",
    # data latch
    [("dummy", "p", 0.4, 0.13, "vdd", "vdd", "vdd", 0.7, "l"),
     ("xdl.xr4", "p", 0.3, 0.13, "rst_mid", "dlat", "vdd", 2.05, "l"),
     ("xdl.xr3", "p", 0.3, 0.13, "set_mid", "dlat", "vdd", 4.05, "r"),
     ("dummy", "p", 0.4, 0.13, "vdd", "vdd", "vdd", 5.3, "r")],
    [("xdl.xr2", "p", 0.4, 0.13, "rst_n", "dlat", "vdd", 0.7, "l"),
     ("xdl.xp2", "p", 0.6, 0.13, "rst_n", "set_n", "vdd", 2.05, "l"),
     ("xdl.xp1", "p", 0.6, 0.13, "set_n", "rst_n", "vdd", 3.75, "r", "link"),
     ("xdl.xr1", "p", 0.4, 0.13, "set_n", "dlat", "vdd", 5.3, "r")],
    "pwell",
    [("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 0.7, "l"),
     ("xdl.xn2", "n", 0.8, 0.13, "rst_mid", "set_n", "rst_n", 2.05, "l", "link"),
     ("xdl.xn1", "n", 0.8, 0.13, "set_mid", "rst_n", "set_n", 3.55, "r"),
     ("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 5.3, "r")],
    [("dummy", "n", 0.3, 0.26, "vss", "vss", "vss", 0.68, "l"),
     ("xdl.xi2", "n", 1.0, 0.26, "tail", "sa_outb", "rst_mid", 1.93, "l"),
     ("xdl.xi1", "n", 1.0, 0.26, "tail", "sa_out", "set_mid", 3.47, "r"),
     ("dummy", "n", 0.3, 0.26, "vss", "vss", "vss", 5.42, "r")],
    [("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 0.7, "l"),
     ("xdl.xt.a", "n", 0.75, 0.13, "vss", "dlat", "tail", 2.05, "l"),
     ("xdl.xt.b", "n", 0.75, 0.13, "vss", "dlat", "tail", 3.6, "r"),
     ("dummy", "n", 0.4, 0.13, "vss", "vss", "vss", 5.3, "r")],
    [("xdl.xq.xnb", "n", 1.2, 0.13, "vss", "qb_int", "q_stack", 0.7, "l"),
     ("xdl.xq.xna", "n", 1.2, 0.13, "q", "set_n", "q_stack", 4.5, "r")],
    [("xdl.xqb.xna", "n", 0.8, 0.13, "qb_int", "rst_n", "qb_stack", 0.7, "l"),
     ("xdl.xqb.xnb", "n", 0.8, 0.13, "vss", "q", "qb_stack", 4.9, "r")],
    "ptap",
    "nwell",
    [("xdl.xqb.xpa", "p", 0.6, 0.13, "qb_int", "rst_n", "vdd", 0.7, "l"),
     ("xdl.xq.xpa", "p", 1.0, 0.13, "q", "set_n", "vdd", 4.7, "r")],
    [("xdl.xq.xpb", "p", 0.6, 0.13, "vdd", "qb_int", "q", 0.7, "l"),
     ("xdl.xqb.xpb", "p", 0.4, 0.13, "qb_int", "q", "vdd", 5.3, "r")],
    "ntap",
]

TRACKS = {
    "vss": [0, 13], "vdd": [1, 12],
    "bl0": [2], "blb0": [3], "blb1": [10], "bl1": [11], "d": [7],
    "wsel0": [4], "wsel1": [9], "wbl": [5], "wblb": [8], "wr_en": [6], "n0": [4], "n1": [9], "db": [6],
    "mux0_n": [4], "eq_n": [4, 9], "pre_n": [5, 8], "bl_mx": [6], "blb_mx": [7], "mux1_n": [9],
    "top1": [2], "in1": [3], "azb": [4, 9], "sa_en": [2, 11], "iso": [4, 9], "sa_outb": [5],
    "az": [6, 7], "sa_out": [8], "in2": [10], "top2": [11],
    "dlat": [2, 11], "rst_n": [3], "rst_mid": [4], "qb_int": [5], "q": [7], "set_mid": [9],
    "set_n": [10],
}
CONTROLS = ["wsel0", "wsel1", "wr_en", "pre_n", "eq_n", "mux0_n", "mux1_n", "iso", "az", "azb",
            "sa_en", "dlat"]

# lines with a rail at each row that uses them, so that no trunk of theirs runs beside a mux output
EVERY_ROW = {"pre_n", "eq_n"}

# rails of the amplifier's switch lines, placed about the middle of the capacitor pair so that
# their edges kick both top-plate islands and both bottom plates alike; their trunks are
# mirrored about the middle too, so that they run as far under either bottom plate
CENTRED = {"az": [0.0], "iso": [-1.71, 1.71]}

# the rails of such a line joined on metal5 over a vss track
JOINS = {"pre_n": 0, "eq_n": 13}

# trunks that span the same height, so that the rails crossing one cross both
MATCHED = [("bl_mx", "blb_mx")]

# vdd between each mux line and the mux output beside it, where both run; it takes a rail of its
# own within the mux rows
GUARDS = [("vdd", 5, "mux0_n", "bl_mx"), ("vdd", 8, "mux1_n", "blb_mx")]

TOP_PORTS = ["bl0", "blb0", "bl1", "blb1", "d"]
BOTTOM_PORTS = ["q"]

# room above the isolation row for the upper capacitor, below the plate straps
SPACER = 4.9

# vss between each inverter's input and output trunks, where both run
SHIELDS = [("vss", 4, "in1", "sa_outb"), ("vss", 9, "in2", "sa_out")]

SPACE = {"metal2": 0.21, "metal3": 0.21, "metal4": 0.21, "metal5": 0.25}
REGION_GAP = 0.6
TIE_HEIGHT = 1.0
CAP_SIDE = 3.6


def channel(w, l):
    offset = 0.34 if w >= 0.3 else 0.37
    return offset, 2 * offset + l


def grid(value):
    return round(value / 0.005) * 0.005


class Slice:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("sense_slice")
        self.wires = []
        self.rails = {}
        self.ends = {}
        self.reserved = []
        self.psd = []
        self.local = {}
        self.pads = []
        self.links = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(box)
        if net is not None:
            self.wires.append((layer, box, net))

    def square(self, layer, x, y, side, net=None):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)

    def stub(self, x, y, net):
        track = min(TRACKS[net], key=lambda k: abs(TRACK[k] - x))
        xt = TRACK[track]
        low, high = min(x, xt) - 0.1, max(x, xt) + 0.1
        if high - low < 0.5:
            if x < xt - 0.01 and high >= 0.5:
                low = high - 0.5
            elif x > xt + 0.01 and low <= PITCH - 0.5:
                high = low + 0.5
            elif low < PITCH / 2:
                high = low + 0.5
            else:
                low = high - 0.5
        self.box("metal2", low, y - 0.145, high, y + 0.145, net)
        self.square("via2", xt, y, 0.19)
        self.ends.setdefault((net, track), []).append(y)

    def pcell(self, name, params, trans):
        device = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))

    def device(self, entry, y0):
        name, kind, w, l, bottom, gate, top, x0, side, *options = entry
        offset, length = channel(w, l)
        model = "nmos" if kind == "n" else "pmos"
        # narrow devices get 0.3 um of active under their contacts, centred on the channel
        shift = max(w, 0.3) / 2 + w / 2
        self.pcell(model, {"w": f"{w}u", "l": f"{l}u"}, db.DCplxTrans(1, 90, False, x0 + shift, y0))
        if kind == "p":
            self.psd.append((x0 - 0.3, y0 - 0.18, x0 + w + 0.3, y0 + length + 0.18))

        # gate pad
        y_gate = y0 + offset + l / 2
        sign = -1 if side == "l" else 1
        edge = x0 if side == "l" else x0 + w
        x_pad = edge + sign * 0.42
        self.box("poly", edge + sign * 0.15, y0 + offset, edge + sign * 0.3, y0 + offset + l)
        self.square("poly", x_pad, y_gate, 0.30)
        self.square("cont", x_pad, y_gate, 0.16)
        self.box("metal1", x_pad - 0.145, y_gate - 0.16, x_pad + 0.145, y_gate + 0.16)
        if "link" in options:
            self.links.append((gate, x_pad, y_gate))
        else:
            self.square("via1", x_pad, y_gate, 0.19)
            self.stub(x_pad, y_gate, gate)
            self.pads.append((gate, x_pad, y_gate))

        # a dummy ties source, drain and gate together on metal1
        if name == "dummy":
            inner = x0 + 0.16 if side == "l" else x0 + w - 0.16
            self.box("metal1", x_pad - sign * 0.145, y0 + 0.07, inner, y0 + length - 0.07)
            return

        # source and drain fingers
        low, high = x0 + 0.145, x0 + w - 0.145
        y_bottom = y0 - 0.3 - (0.55 if "drop" in options else 0.0)
        for net, y_via, y_bar in ((bottom, y_bottom, y0 + 0.23), (top, y0 + length + 0.3, y0 + length - 0.23)):
            target = x0 + w / 2
            if net in TRACKS:
                target = TRACK[min(TRACKS[net], key=lambda k: abs(TRACK[k] - (x0 + w / 2)))]
            x = x0 + w / 2 if high < low else min(max(target, low), high)
            self.box("metal1", x - 0.145, y_via - 0.145 * (1 if y_via < y_bar else -1), x + 0.145, y_bar)
            if net in LOCAL:
                self.local.setdefault(net, []).append((x, y_via))
                continue
            self.square("via1", x, y_via, 0.19)
            self.stub(x, y_via, net)

    def join(self):
        # local nodes: a bar halfway between their contact levels
        for net, points in self.local.items():
            ys = sorted({y for _, y in points})
            y_bar = (ys[0] + ys[-1]) / 2
            xs = [x for x, _ in points]
            self.box("metal1", min(xs) - 0.145, y_bar - 0.145, max(xs) + 0.145, y_bar + 0.145)
            for x, y in points:
                self.box("metal1", x - 0.145, min(y, y_bar), x + 0.145, max(y, y_bar))
        self.local = {}

        # linked gates
        for net, x, y in self.links:
            y_other = min((other_y for other, other_x, other_y in self.pads
                           if other == net and abs(other_x - x) < 0.01), key=lambda other_y: abs(other_y - y))
            self.box("metal1", x - 0.145, min(y, y_other), x + 0.145, max(y, y_other))
        self.links = []

    def tie(self, y, kind):
        net = "vss" if kind == "ptap" else "vdd"
        self.box("activ", 0.3, y - 0.18, 6.1, y + 0.18)
        if kind == "ptap":
            self.box("psd", 0.2, y - 0.28, 6.2, y + 0.28)
        x = 0.46
        while x + 0.08 <= 6.0:
            self.square("cont", x, y, 0.16)
            x += 0.36
        self.box("metal1", 0.0, y - 0.145, PITCH, y + 0.145)
        for track in TRACKS[net]:
            self.square("via1", TRACK[track], y, 0.19)
            self.stub(TRACK[track], y, net)
        self.rail(net, y)

    def rail(self, net, y):
        self.box("metal4", 0.0, y - 0.15, PITCH, y + 0.15, net)
        self.rails.setdefault(net, []).append(y)

    def stack(self, x, y, net, x_top=None):
        x_top = x if x_top is None else x_top
        self.square("via3", x, y, 0.19)
        self.box("metal4", min(x, x_top) - 0.2, y - 0.2, max(x, x_top) + 0.2, y + 0.2, net)
        self.square("via4", x_top, y, 0.19)
        self.ends.setdefault((net, TRACKS[net][0]), []).append(y)
        self.reserved.append(y)

    def build(self):
        region, rows = -1, []
        for entry in ROWS:
            if entry in ("pwell", "nwell"):
                region += 1
                rows.append((entry, region, REGION_GAP if region else 0.0))
            elif entry in ("ptap", "ntap"):
                rows.append((entry, region, TIE_HEIGHT))
            elif entry == "straps":
                rows.append((entry, region, 1.6))
            elif entry == "spacer":
                rows.append((entry, region, SPACER))
            else:
                rows.append((entry, region, max(channel(d[2], d[3])[1] for d in entry) + 1.15))
        self.height = sum(height for _, _, height in rows)

        # rows, top first
        y, levels, wells, spans = self.height, [], {}, {}
        for entry, region, height in rows:
            bottom = y - height
            spans.setdefault(region, [bottom, y])[0] = bottom
            if entry == "nwell":
                wells[region] = True
            elif entry in ("ptap", "ntap"):
                self.tie(bottom + height / 2, entry)
            elif entry == "straps":
                self.straps = (bottom + 0.4, bottom + 1.15)
            elif isinstance(entry, list):
                y0 = bottom + 0.575
                self.psd = []
                for device in entry:
                    self.device(device, y0)
                    # the capacitor pair is centred on the isolation switches' top-plate side
                    if device[0] == "xsa.xiso1.xs":
                        self.middle = y0 + channel(device[2], device[3])[1] + 0.3
                if self.psd:
                    self.box("psd", min(b[0] for b in self.psd), self.psd[0][1],
                             max(b[2] for b in self.psd), self.psd[0][3])
                offset, length = channel(entry[0][2], entry[0][3])
                levels.append((y0 + offset + entry[0][3] / 2, y0 - 0.3, y0 + length + 0.3,
                               {d[5] for d in entry}))
            y = bottom
        self.spans = spans
        self.join()

        # wells
        for region, (low, high) in spans.items():
            if wells.get(region):
                self.box("nwell", 0.0, low, PITCH, high)

        self.capacitors()
        for net, offsets in CENTRED.items():
            for offset in offsets:
                self.rail(net, self.middle + offset)

        # other control rails at the first row that uses each line, or at every such row
        taken = [y for ys in self.rails.values() for y in ys] + self.reserved
        for net in CONTROLS:
            if net in CENTRED:
                continue
            placed = False
            for gate_y, low_y, high_y, gates in levels:
                if net not in gates or (placed and net not in EVERY_ROW):
                    continue
                free = [y for y in (gate_y, low_y, high_y) if all(abs(y - t) > 0.55 for t in taken)]
                if not free:
                    raise SystemExit(f"no room for the {net} rail")
                self.rail(net, free[0])
                taken.append(free[0])
                placed = True

        # a rail of each guard's net within the rows of the line it guards
        for net, track, line, _ in GUARDS:
            ys = self.ends[(line, TRACKS[line][0])]
            if any(min(ys) <= y <= max(ys) for y in self.rails[net]):
                continue
            free = [y for level in levels for y in level[:3]
                    if min(ys) <= y <= max(ys) and all(abs(y - t) > 0.55 for t in taken)]
            if not free:
                raise SystemExit(f"no room for the {net} rail beside {line}")
            self.rail(net, free[0])
            taken.append(free[0])

        # joins
        for net, track in JOINS.items():
            ys = self.rails[net]
            for y in ys:
                self.square("via4", TRACK[track], y, 0.19)
            self.box("metal5", TRACK[track] - 0.15, min(ys) - 0.15, TRACK[track] + 0.15, max(ys) + 0.15, net)

        # trunks
        for net, ys in self.rails.items():
            for track in TRACKS[net]:
                for y in ys:
                    self.square("via3", TRACK[track], y, 0.19)
                    self.ends.setdefault((net, track), []).append(y)
        trunks = {}
        for (net, track), ys in sorted(self.ends.items()):
            groups = [ys]
            if net in JOINS:
                nearest = [min(self.rails[net], key=lambda rail: abs(rail - y)) for y in ys]
                groups = [[y for y, rail in zip(ys, nearest) if rail == r] for r in self.rails[net]]
            for group in groups:
                low, high = min(group) - 0.15, max(group) + 0.15
                if net in ("vdd", "vss"):
                    low, high = 0.0, self.height
                if net in TOP_PORTS:
                    high = self.height
                if net in BOTTOM_PORTS:
                    low = 0.0
                if net in CENTRED:
                    low, high = min(low, 2 * self.middle - high), max(high, 2 * self.middle - low)
                if high - low < 0.75:
                    low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
                trunks.setdefault(net, []).append((track, low, high))
        for pair in MATCHED:
            low = min(low for net in pair for _, low, _ in trunks[net])
            high = max(high for net in pair for _, _, high in trunks[net])
            for net in pair:
                trunks[net] = [(track, low, high) for track, _, _ in trunks[net]]
        for net, pieces in trunks.items():
            for track, low, high in pieces:
                x = TRACK[track]
                self.box("metal3", x - 0.1, low, x + 0.1, high, net)

        # guards
        for net, track, line, output in GUARDS:
            (_, low, high), (_, output_low, output_high) = trunks[line][0], trunks[output][0]
            low, high = max(low, output_low), min(high, output_high)
            ys = [y for y in self.rails[net] if low <= y <= high]
            x = TRACK[track]
            self.box("metal3", x - 0.1, min([low] + [y - 0.15 for y in ys]), x + 0.1,
                     max([high] + [y + 0.15 for y in ys]), net)
            for y in ys:
                self.square("via3", x, y, 0.19)

        # shields
        for net, track, inner, outer in SHIELDS:
            x = TRACK[track]
            inner_ys, outer_ys = (self.ends[(name, TRACKS[name][0])] for name in (inner, outer))
            low = max(min(inner_ys), min(outer_ys)) - 0.15
            high = min(max(inner_ys), max(outer_ys)) + 0.15
            taps = [box.center().y for layer, box, other in self.wires
                    if layer == "metal2" and other == net and box.left < x - 0.1 and box.right > x + 0.1
                    and low < box.center().y < high]
            if not taps:
                raise SystemExit(f"no {net} stub under the shield on track {track}")
            self.box("metal3", x - 0.1, low, x + 0.1, high, net)
            for y in taps:
                self.square("via2", x, y, 0.19)

    def capacitors(self):
        # both top-plate islands sit in the gap between the capacitors, next to the isolation
        # row; their TopMetal1 tabs are offset in height to keep the wide TopMetal1 spacing
        island_top, island_bottom = self.middle + 1.14, self.middle - 1.14
        mim_top1 = island_top + 0.31 + 0.3 + 0.6
        mim_top2 = island_bottom - 0.31 - 0.3 - 0.6 - CAP_SIDE
        x_mim = (PITCH - CAP_SIDE) / 2
        if mim_top1 + CAP_SIDE + 0.6 > self.straps[0] - 0.5:
            raise SystemExit("the upper capacitor reaches the plate straps")
        for y_mim, plate, x_island, y_island, tm1 in (
                (mim_top1, "bl_mx", TRACK[3], island_top, (0.84, island_top - 0.63, 2.48, mim_top1 + 3.06)),
                (mim_top2, "blb_mx", TRACK[10], island_bottom, (3.92, mim_top2 + 0.54, 5.56, island_bottom + 0.63))):
            self.pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, db.DCplxTrans(1, 0, False, x_mim, y_mim))
            self.wires.append(("metal5", db.DBox(x_mim - 0.6, y_mim - 0.6, x_mim + CAP_SIDE + 0.6,
                                                 y_mim + CAP_SIDE + 0.6), plate))
            net = "top1" if plate == "bl_mx" else "top2"
            self.square("metal5", x_island, y_island, 0.62, net)
            self.square("topvia1", x_island, y_island, 0.42)
            self.box("topmetal1", *tm1)
            self.stack(TRACK[TRACKS[net][0]], y_island, net, x_island)

        # bottom plates reach the mux outputs over metal5
        y_bl, y_blb = self.straps
        x = TRACK[6]
        self.stack(x, y_bl, "bl_mx")
        self.box("metal5", 0.25, y_bl - 0.15, x + 0.2, y_bl + 0.15, "bl_mx")
        self.box("metal5", 0.25, mim_top1 + 2.0, 0.55, y_bl + 0.15, "bl_mx")
        self.box("metal5", 0.25, mim_top1 + 2.0, 1.0, mim_top1 + 2.3, "bl_mx")
        x = TRACK[7]
        self.stack(x, y_blb, "blb_mx")
        self.box("metal5", x - 0.2, y_blb - 0.15, 6.15, y_blb + 0.15, "blb_mx")
        self.box("metal5", 5.85, mim_top2 + 1.6, 6.15, y_blb + 0.15, "blb_mx")
        self.box("metal5", 5.4, mim_top2 + 1.6, 6.15, mim_top2 + 1.9, "blb_mx")

    def label(self, cell, layer, net, x, y, width, height):
        cell.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, x, y))

    def ports(self, cell, suffix="", offset=0.0, shared=True):
        for net in TOP_PORTS + BOTTOM_PORTS:
            x = TRACK[TRACKS[net][0]] + offset
            y = self.height - 0.3 if net in TOP_PORTS else 0.3
            self.label(cell, "metal3", net + suffix, x, y, 0.2, 0.6)
        if shared:
            for net in CONTROLS + ["vdd", "vss"]:
                self.label(cell, "metal4", net, PITCH / 2, self.rails[net][0], 0.6, 0.3)

    def check(self, copies=1):
        wires = [(layer, box.moved(db.DVector(PITCH * k, 0)), net)
                 for k in range(copies) for layer, box, net in self.wires]
        errors = []
        for i, (layer, box, net) in enumerate(wires):
            for other_layer, other, other_net in wires[i + 1:]:
                if layer != other_layer or net == other_net:
                    continue
                gap = max(other.left - box.right, box.left - other.right, other.bottom - box.top, box.bottom - other.top)
                if gap < SPACE[layer] - 1e-6:
                    errors.append(f"{layer} {net} {box} against {other_net} {other}")
        if errors:
            raise SystemExit("\n".join(errors[:20]))


def write(path, layout):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    piece = Slice(layout)
    piece.build()
    piece.check(copies=3)
    piece.ports(piece.cell)
    write(os.path.join(OUT, "sense_slice.gds"), layout)

    # three abutted slices, ports labelled in the array cell alone
    layout = db.Layout()
    layout.dbu = 0.001
    piece = Slice(layout)
    piece.build()
    array = layout.create_cell("sense_array")
    for k in range(3):
        array.insert(db.DCellInstArray(piece.cell.cell_index(), db.DTrans(PITCH * k, 0)))
        piece.ports(array, f"_{k}", PITCH * k, shared=(k == 0))
    write(os.path.join(OUT, "sense_array.gds"), layout)
    print(f"sense_slice {PITCH} x {piece.height:.2f} um")


if __name__ == "__main__":
    main()
