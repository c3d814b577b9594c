# qdiv layout: run with klayout -zz -r layout/qdiv.py from the project's root
import os

import pya

OUT = "build/gds/qdiv.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qdiv")
half = layout.create_cell("qdiv_half")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def label(name, text, x, y, half_size=0.2):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - half_size, y - half_size, x + half_size, y + half_size))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, pcell, x, y, mirrored=False):
    trans = pya.DTrans(pya.DTrans.M90, x, y) if mirrored else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


def via(cell, x, y, lower, upper):
    """Vias at (x, y) from metal lower up to metal upper, with a landing on each metal between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        if VIAS[level] == "TopVia1":
            rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect(cell, "Metal5", x - 0.36, y - 0.36, x + 0.36, y + 0.36)
            rect(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            continue
        rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METALS[level], METALS[level + 1]):
            pad = 0.155 if metal == "Metal1" else 0.19
            rect(cell, metal, x - pad, y - pad, x + pad, y + pad)


def via_block(cell, x1, y1, x2, y2, lower, upper):
    """As many vias as fit in a box, on every level from lower to upper, with the box on each metal."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        rect(cell, METALS[level], x1, y1, x2, y2)
        rect(cell, METALS[level + 1], x1, y1, x2, y2)
        columns = max(1, int((x2 - x1 - 0.29) / 0.42) + 1)
        rows = max(1, int((y2 - y1 - 0.29) / 0.42) + 1)
        for column in range(columns):
            for row in range(rows):
                x = (x1 + x2) / 2 + (column - (columns - 1) / 2) * 0.42
                y = (y1 + y2) / 2 + (row - (rows - 1) / 2) * 0.42
                rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# MOS units with the schematic's 2 um fingers
# The kit's nmos leaves its gates apart, so each unit gets a poly bar over the fingers with a
# Metal1 gate bar on it. Sources go up to Metal2 in the lower band, drains in the upper one.
# The bands are narrow and 1.1 um apart because every fF between a drain bar and st or sl
# costs the latch swing at slow.
FINGER = 2.0
SOURCE_BAR = (0.05, 0.45)
DRAIN_BAR = (1.55, 1.95)
GATE_Y = 2.38


class Unit:
    def __init__(self, cell, x0, y0, ng, length, mirrored=False, bars=True, gate_reach=(), model="nmos"):
        pitch = length + 0.38
        self.width = ng * pitch + 0.30
        self.x0, self.y0, self.x1 = x0, y0, x0 + self.width
        place(cell, device(model, w=f"{ng * FINGER:g}u", l=f"{length:g}u", ng=ng), x0 + self.width if mirrored else x0, y0, mirrored)

        def along(offset):
            return x0 + self.width - offset if mirrored else x0 + offset

        strips = [along(0.15 + k * pitch) for k in range(ng + 1)]
        self.sources, self.drains = strips[0::2], strips[1::2]
        fingers = [along(0.34 + length / 2 + k * pitch) for k in range(ng)]

        # poly bar and gate contacts
        reach = max(0.15, length / 2)
        rect(cell, "GatPoly", min(fingers) - reach, y0 + FINGER + 0.18, max(fingers) + reach, y0 + FINGER + 0.58)
        for x in fingers:
            rect(cell, "Cont", x - 0.08, y0 + 2.30, x + 0.08, y0 + 2.46)
        left = min(fingers + [x - 0.1 for x in gate_reach]) - 0.13
        right = max(fingers + [x + 0.1 for x in gate_reach]) + 0.13
        rect(cell, "Metal1", left, y0 + 2.25, right, y0 + 2.51)

        # strips to Metal2
        for x in self.sources:
            self._strip_vias(cell, x, y0 + 0.10, 0.15)
        for x in self.drains:
            self._strip_vias(cell, x, y0 + 1.61, 1.66)
        if bars:
            self.bar(cell, SOURCE_BAR)
            self.bar(cell, DRAIN_BAR)

    def _strip_vias(self, cell, x, patch_y, via_y):
        rect(cell, "Metal1", x - 0.145, patch_y, x + 0.145, patch_y + 0.29)
        rect(cell, "Via1", x - 0.095, self.y0 + via_y, x + 0.095, self.y0 + via_y + 0.19)

    def bar(self, cell, band):
        rect(cell, "Metal2", self.x0, self.y0 + band[0], self.x1, self.y0 + band[1])


def stub(cell, x, y1, y2, width=0.3):
    rect(cell, "Metal3", x - width / 2, y1, x + width / 2, y2)


# floorplan heights
TAIL_ROWS = [1.4, 4.8, 8.2, 11.6]
CLOCK_TRACKS = {"gckp": 14.95, "gckn": 16.15}
CLOCK_BAND = (14.35, 16.75)
CK_ROW, D_ROW, L_ROW = 17.4, 20.8, 24.2
# Each quadrature track runs between vss shields, so all four see the same neighbours.
# Without them the ends of the band differ: ip and qn had one quadrature neighbour and qp
# and in two, about 4.8 fF each, and the nominal spacing at slow went from 0.37 to 1.1 deg.
SIGNAL_PITCH = 1.9
SIGNAL_BASE = 27.6
SIGNAL_ORDER = ["ip", "qp", "in", "qn"]
SIGNAL_TRACKS = {net: SIGNAL_BASE + SIGNAL_PITCH / 2 + n * SIGNAL_PITCH for n, net in enumerate(SIGNAL_ORDER)}
SHIELDS = [SIGNAL_BASE + n * SIGNAL_PITCH for n in range(5)]
BAND_TOP = SHIELDS[-1] + 0.5
LOAD_LANDING = BAND_TOP + 0.55
VDD_RAIL = (LOAD_LANDING + 0.45, LOAD_LANDING + 2.05)
LOAD_Y = VDD_RAIL[1] + 0.6
LOAD_LENGTH = 50.0
LOAD_TOP = LOAD_Y + LOAD_LENGTH

# substrate ring centre line, and the ib riser on the master side
RING_X = 35.7
IB_X = -31.3

# core columns of the master, outermost first; the slave is the mirror image
COLUMNS = [-15.0, -11.0, -7.0, -3.0]
# Stub offsets in a column. The switch drain and the two gate stubs share x where their
# heights part, to keep the output stub clear of its complement and of st and sl.
OFFSETS = {"dG": -1.5, "out": 0.0, "ckD": 0.75, "ckG": 1.5, "lG": 1.5}

# Roles of the latch nets in each column. Columns i and 3 - i are mirror images with p and n
# swapped, so op and on get the same wiring.
ROLES = [
    {"ck": "ck", "ckD": "st", "dG": "dp", "out": "on", "lG": "op", "load": "on"},
    {"ck": "ckb", "ckD": "sl", "dG": "dn", "out": "op", "lG": "on", "load": "vdd"},
    {"ck": "ck", "ckD": "st", "dG": "dp", "out": "on", "lG": "op", "load": "vdd"},
    {"ck": "ckb", "ckD": "sl", "dG": "dn", "out": "op", "lG": "on", "load": "op"},
]

# stubs that reach the shared tracks: (role, x in master coordinates, signal or clock)
taps = []


def build_half():
    cell = half

    # tail rows: 12 units of ng=10 make the 240u/0.5u tail, three to a row so that the
    # tails of master and slave sit side by side with mref between them
    tail_x = [-31.0, -21.5, -12.0]
    for y0 in TAIL_ROWS:
        units = [Unit(cell, x, y0, 10, 0.5, bars=False) for x in tail_x]
        rect(cell, "Metal2", -RING_X - 0.15, y0 + SOURCE_BAR[0], -1.0, y0 + SOURCE_BAR[1])
        rect(cell, "Metal2", units[0].x0, y0 + DRAIN_BAR[0], -2.5, y0 + DRAIN_BAR[1])
        rect(cell, "Metal1", IB_X - 0.2, y0 + 2.25, -1.0, y0 + 2.51)
        via_block(cell, -RING_X - 0.25, y0 + SOURCE_BAR[0], -RING_X + 0.25, y0 + SOURCE_BAR[1], "Metal1", "Metal2")
        via(cell, IB_X, y0 + GATE_Y, "Metal1", "Metal3")
    stub(cell, IB_X, TAIL_ROWS[0] + GATE_Y - 0.19, CLOCK_BAND[1])

    # core rows
    ck_units, d_units, l_units = [], [], []
    for index, cx in enumerate(COLUMNS):
        mirrored = index >= 2
        sign = -1 if mirrored else 1

        def at(key):
            return cx + sign * OFFSETS[key]

        ck_units.append(Unit(cell, cx - 1.68, CK_ROW, 6, 0.13, mirrored, bars=False, gate_reach=[at("ckG")]))
        d_units.append(Unit(cell, cx - 1.425, D_ROW, 5, 0.13, mirrored, bars=False, gate_reach=[at("dG")]))
        l_units.append(Unit(cell, cx - 1.17, L_ROW, 4, 0.13, mirrored, bars=False, gate_reach=[at("lG")]))

    # shared source bars, drain bars split by column
    for units, row in ((ck_units, CK_ROW), (d_units, D_ROW), (l_units, L_ROW)):
        rect(cell, "Metal2", units[0].x0, row + SOURCE_BAR[0], units[-1].x1, row + SOURCE_BAR[1])
        for unit in units:
            unit.bar(cell, DRAIN_BAR)

    for index, cx in enumerate(COLUMNS):
        sign = -1 if index >= 2 else 1
        role = ROLES[index]

        def at(key):
            return cx + sign * OFFSETS[key]

        # tail straps from every tail row up to the clock switches, 0.8 um for the 1.4 mA
        stub(cell, cx, TAIL_ROWS[0] + DRAIN_BAR[0], CK_ROW + SOURCE_BAR[1], 0.8)
        for y0 in TAIL_ROWS:
            via_block(cell, cx - 0.4, y0 + DRAIN_BAR[0], cx + 0.4, y0 + DRAIN_BAR[1], "Metal2", "Metal3")
        via_block(cell, cx - 0.4, CK_ROW + SOURCE_BAR[0], cx + 0.4, CK_ROW + SOURCE_BAR[1], "Metal2", "Metal3")

        # clock gate down across both clock tracks
        x = at("ckG")
        via(cell, x, CK_ROW + GATE_Y, "Metal1", "Metal3")
        stub(cell, x, CLOCK_BAND[0], CK_ROW + GATE_Y + 0.19)
        taps.append((role["ck"], x, "clock"))

        # switch drain up to the d sources (st) or the l sources (sl)
        x = at("ckD")
        target = D_ROW if role["ckD"] == "st" else L_ROW
        stub(cell, x, CK_ROW + DRAIN_BAR[0], target + SOURCE_BAR[1], 0.5)
        via_block(cell, x - 0.25, CK_ROW + DRAIN_BAR[0], x + 0.25, CK_ROW + DRAIN_BAR[1], "Metal2", "Metal3")
        via_block(cell, x - 0.25, target + SOURCE_BAR[0], x + 0.25, target + SOURCE_BAR[1], "Metal2", "Metal3")

        # output: d and l drains, up through the signal band
        x = at("out")
        reach = LOAD_LANDING + 0.2 if role["load"] in ("op", "on") else BAND_TOP
        stub(cell, x, D_ROW + DRAIN_BAR[0], reach, 0.5)
        for row in (D_ROW, L_ROW):
            via_block(cell, x - 0.25, row + DRAIN_BAR[0], x + 0.25, row + DRAIN_BAR[1], "Metal2", "Metal3")
        taps.append((role["out"], x, "signal"))

        # d and l gates up through the signal band
        for key, row in (("dG", D_ROW), ("lG", L_ROW)):
            x = at(key)
            via(cell, x, row + GATE_Y, "Metal1", "Metal3")
            stub(cell, x, row + GATE_Y - 0.19, BAND_TOP)
            taps.append((role[key], x, "signal"))

    # Each 100u load is two 50u segments joined at the top, interleaved rn rp rn rp. The
    # second pair of heads adds 1.3 % (355.5 against 351.0 ohm at tt), while one 100u strip
    # would double the cell's height.
    for cx in COLUMNS:
        place(cell, device("rsil", w="2u", l=f"{LOAD_LENGTH:g}u"), cx - 1.0, LOAD_Y)
    head_low = LOAD_Y - 0.20
    head_high = LOAD_TOP + 0.20
    for index, cx in enumerate(COLUMNS):
        end = ROLES[index]["load"]
        if end == "vdd":
            via_block(cell, cx - 0.8, head_low - 0.13, cx + 0.8, head_low + 0.13, "Metal1", "Metal2")
        else:
            # The output drops on Metal1 under the vdd rail to its stub.
            rect(cell, "Metal1", cx - 0.4, LOAD_LANDING - 0.2, cx + 0.4, head_low + 0.13)
            via_block(cell, cx - 0.25, LOAD_LANDING - 0.2, cx + 0.25, LOAD_LANDING + 0.2, "Metal1", "Metal3")
    # top jumpers: rn from column 0 to 2 on the heads, rp from 1 to 3 one step higher
    rect(cell, "Metal2", COLUMNS[0] - 0.6, head_high - 0.2, COLUMNS[2] + 0.6, head_high + 0.2)
    for cx in (COLUMNS[0], COLUMNS[2]):
        via_block(cell, cx - 0.8, head_high - 0.13, cx + 0.8, head_high + 0.13, "Metal1", "Metal2")
    raised = head_high + 0.75
    rect(cell, "Metal2", COLUMNS[1] - 0.6, raised - 0.2, COLUMNS[3] + 0.6, raised + 0.2)
    for cx in (COLUMNS[1], COLUMNS[3]):
        rect(cell, "Metal1", cx - 0.8, head_high - 0.1, cx + 0.8, raised + 0.2)
        via_block(cell, cx - 0.8, raised - 0.2, cx + 0.8, raised + 0.2, "Metal1", "Metal2")


build_half()
place(top, half, 0, 0)
place(top, half, 0, 0, mirrored=True)

# current reference between the two tails, diode-connected through a Metal2 tab
Unit(top, -1.91, TAIL_ROWS[1], 4, 0.5)
rect(top, "Metal2", -0.19, TAIL_ROWS[1] + DRAIN_BAR[1], 0.19, TAIL_ROWS[1] + GATE_Y + 0.19)
rect(top, "Via1", -0.095, TAIL_ROWS[1] + GATE_Y - 0.095, 0.095, TAIL_ROWS[1] + GATE_Y + 0.095)
for y0 in TAIL_ROWS:
    rect(top, "Metal2", -1.0, y0 + SOURCE_BAR[0], 1.0, y0 + SOURCE_BAR[1])
    rect(top, "Metal1", -1.0, y0 + 2.25, 1.0, y0 + 2.51)

# substrate ring, and a wide tie under the clock tracks so both see the same ground
TOP_RING = LOAD_TOP + 2.9
ring_width = 0.6
inner = RING_X - ring_width / 2
place(top, device("ptap1", w=f"{2 * inner:g}u", l=f"{ring_width:g}u"), -inner, 0.0)
place(top, device("ptap1", w=f"{2 * inner:g}u", l=f"{ring_width:g}u"), -inner, TOP_RING)
place(top, device("ptap1", w=f"{2 * inner:g}u", l="1.7u"), -inner, CLOCK_BAND[0] + 0.35)
for x in (-RING_X - ring_width / 2, RING_X - ring_width / 2):
    place(top, device("ptap1", w=f"{ring_width:g}u", l=f"{TOP_RING + ring_width:g}u"), x, 0.0)
for y1, y2 in ((0.05, 0.55), (TOP_RING + 0.05, TOP_RING + 0.55), (CLOCK_BAND[0] + 0.52, CLOCK_BAND[0] + 1.88)):
    rect(top, "Metal1", -RING_X - 0.25, y1, RING_X + 0.25, y2)
for x in (-RING_X, RING_X):
    rect(top, "Metal1", x - 0.25, 0.05, x + 0.25, TOP_RING + 0.55)
label("Metal1", "vss", 0.0, 0.3, 0.1)

# master and slave nets of each latch role
NETS = {
    "master": {"op": "ip", "on": "in", "dp": "qn", "dn": "qp", "ck": "gckp", "ckb": "gckn"},
    "slave": {"op": "qp", "on": "qn", "dp": "ip", "dn": "in", "ck": "gckn", "ckb": "gckp"},
}

# quadrature tracks between vss shields
signal_left = min(x for _, x, kind in taps if kind == "signal") - 0.6
for net, y in SIGNAL_TRACKS.items():
    rect(top, "Metal4", signal_left, y - 0.15, -signal_left, y + 0.15)
    label("Metal4", net, signal_left + 0.4, y, 0.1)
for y in SHIELDS:
    rect(top, "Metal4", -RING_X - 0.2, y - 0.15, RING_X + 0.2, y + 0.15)
    for x in (-RING_X, RING_X):
        via(top, x, y, "Metal1", "Metal4")

# Each clock track runs from its own cap and feed resistor to the far latch's last switch
# only, so the two run side by side over the latches alone.
clock_reach = max(abs(x) for _, x, kind in taps if kind == "clock") + 0.3
rect(top, "Metal4", -32.9, CLOCK_TRACKS["gckp"] - 0.3, clock_reach, CLOCK_TRACKS["gckp"] + 0.3)
rect(top, "Metal4", -clock_reach, CLOCK_TRACKS["gckn"] - 0.3, 32.9, CLOCK_TRACKS["gckn"] + 0.3)

for side, sign in (("master", 1), ("slave", -1)):
    for role, x, kind in taps:
        net = NETS[side][role]
        via(top, sign * x, (SIGNAL_TRACKS if kind == "signal" else CLOCK_TRACKS)[net], "Metal3", "Metal4")

# supply rail under the loads, ending short of rtop's feed on the right
rect(top, "Metal2", -RING_X + 1.3, VDD_RAIL[0], RING_X - 2.3, VDD_RAIL[1])
for index, cx in enumerate(COLUMNS):
    if ROLES[index]["load"] == "vdd":
        for x in (cx, -cx):
            rect(top, "Metal2", x - 0.8, VDD_RAIL[0], x + 0.8, LOAD_Y - 0.01)
label("Metal2", "vdd", 0.0, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)

# clock coupling caps beside the loads; each bottom plate drops on Metal5 to its clock track
CAP_X = 24.5
place(top, device("cmim", w="11u", l="11u"), -CAP_X - 5.5, LOAD_Y + 0.6)
place(top, device("cmim", w="11u", l="11u"), CAP_X - 5.5, LOAD_Y + 0.6)
for x, net in ((-CAP_X, "gckp"), (CAP_X, "gckn")):
    rect(top, "Metal5", x - 0.5, CLOCK_TRACKS[net] - 0.3, x + 0.5, LOAD_Y + 0.1)
    via_block(top, x - 0.5, CLOCK_TRACKS[net] - 0.3, x + 0.5, CLOCK_TRACKS[net] + 0.3, "Metal4", "Metal5")
label("TopMetal1", "ckp", -CAP_X, LOAD_Y + 6.1)
label("TopMetal1", "ckn", CAP_X, LOAD_Y + 6.1)

# ib hold cap and vck decoupling cap above them
upper_y = LOAD_Y + 0.6 + 11 + 2.6 + 0.6
place(top, device("cmim", w="10u", l="10u"), -CAP_X - 5.0, upper_y)
place(top, device("cmim", w="10u", l="10u"), CAP_X - 5.0, upper_y)

# ib: riser from the tail gates to the hold cap's top plate
ib_y = upper_y + 5.0
stub(top, IB_X, CLOCK_BAND[1] - 0.5, ib_y + 0.2)
via(top, IB_X, ib_y, "Metal3", "TopMetal1")
rect(top, "TopMetal1", IB_X, ib_y - 0.82, -CAP_X - 3.0, ib_y + 0.82)
label("Metal3", "ib", IB_X, CK_ROW + 1.0, 0.1)

# bias divider and the gate feeds: rbp and rbn beside the caps, rbot and rtop outermost
RBP_X = 32.5
ROUTER_X = 34.0
RTOP_LENGTH = 9.9
VCK_Y = TOP_RING - 1.0
for x in (-RBP_X, RBP_X):
    place(top, device("rppd", w="0.5u", l="40u"), x - 0.25, LOAD_Y)
place(top, device("rppd", w="0.5u", l="50u"), -ROUTER_X - 0.25, LOAD_Y)
place(top, device("rppd", w="0.5u", l=f"{RTOP_LENGTH:g}u"), ROUTER_X - 0.25, LOAD_Y)

# The gate-side heads drop on Metal1 under the vdd rail, whose Metal2 would crowd their vias.
for x, net in ((-RBP_X, "gckp"), (RBP_X, "gckn")):
    rect(top, "Metal1", x - 0.23, LOAD_LANDING - 0.2, x + 0.23, LOAD_Y - 0.13)
    via(top, x, LOAD_LANDING, "Metal1", "Metal3")
    stub(top, x, CLOCK_TRACKS[net] - 0.3, LOAD_LANDING + 0.2)
    via(top, x, CLOCK_TRACKS[net], "Metal3", "Metal4")
    via(top, x, LOAD_Y + 40.28, "Metal1", "Metal3")
    stub(top, x, LOAD_Y + 40.1, VCK_Y + 0.2)
    via(top, x, VCK_Y, "Metal3", "Metal4")

# rbot: bottom to the ring, top to vck
rect(top, "Metal1", -RING_X, LOAD_Y - 0.43, -ROUTER_X + 0.23, LOAD_Y - 0.13)
via(top, -ROUTER_X, LOAD_TOP + 0.28, "Metal1", "Metal4")
# rtop: bottom down to the power-down switch, top to vck
via(top, ROUTER_X, LOAD_Y - 0.28, "Metal1", "Metal2")
via(top, ROUTER_X, LOAD_Y + RTOP_LENGTH + 0.28, "Metal1", "Metal3")
stub(top, ROUTER_X, LOAD_Y + RTOP_LENGTH + 0.1, VCK_Y + 0.2)
via(top, ROUTER_X, VCK_Y, "Metal3", "Metal4")
rect(top, "Metal4", -ROUTER_X - 0.2, VCK_Y - 0.3, ROUTER_X + 0.2, VCK_Y + 0.3)
rect(top, "Metal4", -ROUTER_X - 0.2, VCK_Y, -ROUTER_X + 0.2, LOAD_TOP + 0.28)

# power-down switch under the rail's right end, its well tap on the left
# The upper strips go up into the rail as vdd and the lower ones across to rtop's feed
# (vtop). The gate goes up on the right to the pd pin.
SWITCH_X, SWITCH_Y, SWITCH_FINGERS = 22.6, 32.6, 16
gate_x = SWITCH_X + SWITCH_FINGERS * (0.13 + 0.38) + 0.85
switch = Unit(top, SWITCH_X, SWITCH_Y, SWITCH_FINGERS, 0.13, bars=False, gate_reach=[gate_x], model="pmos")
tap_x = SWITCH_X - 1.7
place(top, device("ntap1", w="1u", l=f"{FINGER:g}u"), tap_x, SWITCH_Y)
rect(top, "NWell", tap_x - 0.24, SWITCH_Y - 0.31, switch.x1 + 0.31, SWITCH_Y + FINGER + 0.31)
via_block(top, tap_x + 0.15, SWITCH_Y + 1.2, tap_x + 0.85, SWITCH_Y + 1.75, "Metal1", "Metal2")
rect(top, "Metal2", tap_x, SWITCH_Y + DRAIN_BAR[0], switch.x1, VDD_RAIL[0] + 0.4)
rect(top, "Metal2", switch.x0, SWITCH_Y + SOURCE_BAR[0], ROUTER_X + 0.19, SWITCH_Y + SOURCE_BAR[1])
rect(top, "Metal2", ROUTER_X - 0.19, SWITCH_Y + SOURCE_BAR[0], ROUTER_X + 0.19, LOAD_Y - 0.1)
via(top, gate_x, SWITCH_Y + GATE_Y, "Metal1", "Metal3")
label("Metal3", "pd", gate_x, SWITCH_Y + GATE_Y, 0.1)

# vck cap top plate up to the vck line, both upper caps' bottom plates to the top ring
rect(top, "TopMetal1", CAP_X - 0.82, upper_y + 9.0, CAP_X + 0.82, VCK_Y + 0.82)
via(top, CAP_X, VCK_Y, "Metal4", "TopMetal1")
for x in (-CAP_X + 3.5, CAP_X - 3.5):
    rect(top, "Metal5", x - 0.5, upper_y + 10.0, x + 0.5, TOP_RING + 0.3)
    via(top, x, TOP_RING + 0.3, "Metal1", "Metal5")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
