#!/usr/bin/env python3
"""Reference buffer layout."""

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIDTH = 24.6
GATE = 0.45  # from the edge of a device's active area to the centre of its gate contact

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("refbuf")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, wide, high=None):
    high = wide if high is None else high
    rect(layer, x - wide / 2, y - high / 2, x + wide / 2, y + high / 2)


def label(layer, name, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


# Devices

class Mos:
    """A kit transistor with the middle of its gates at x and its active area centred on y."""

    def __init__(self, kind, w, l, x, y, ng=1):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
            return sorted((box.bbox().to_dtype(layout.dbu) for box in region.each()), key=lambda box: box.left)
        active, gates, metal = boxes("Activ")[0], boxes("GatPoly"), boxes("Metal1")
        dx = snap(x - (gates[0].left + gates[-1].right) / 2)
        dy = snap(y - active.center().y)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        self.x, self.y = x, y
        self.bottom, self.top = active.bottom + dy, active.top + dy
        self.gates = [(gate.left + dx, gate.right + dx) for gate in gates]
        self.terminals = [(box.left + box.right) / 2 + dx for box in metal]
        self.L, self.R = self.terminals[0], self.terminals[-1]


def nmos(w, x, y, l=0.13, ng=1):
    return Mos("nmos", w, l, x, y, ng)


def pmos(w, x, y, l=0.13, ng=1):
    return Mos("pmos", w, l, x, y, ng)


def gate(dev, side, dx=0.0, distance=GATE):
    """Contact the gates of dev above (side 1) or below (-1), dx off their middle: the pad's centre on Metal1."""
    edge = dev.top if side > 0 else dev.bottom
    x, y = dev.x + dx, edge + side * distance
    for left, right in dev.gates:
        rect("GatPoly", left, edge, right, y)
    left = min(dev.gates[0][0], x - 0.15)
    right = max(dev.gates[-1][1], x + 0.15)
    rect("GatPoly", left, y - 0.15, right, y + 0.15)
    square("Cont", x, y, 0.16)
    square("Metal1", x, y, 0.30, 0.31)
    return x, y


def tap(kind, x, y, w, l):
    """A substrate (ptap1) or well (ntap1) tie centred on (x, y). An ntap1 is at least 0.52 um a side (NBL.a)."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x - w / 2), snap(y - l / 2)))))


def ring(x1, y1, x2, y2):
    """A ptap1 ring 0.3 um wide inside the box, its Metal1 closed at the corners."""
    side = 0.3
    for y in (y1, y2 - side):
        tap("ptap1", (x1 + x2) / 2, y + side / 2, x2 - x1, side)
        rect("Metal1", x1 + 0.02, y + 0.02, x2 - 0.02, y + side - 0.02)
    for x in (x1, x2 - side):
        tap("ptap1", x + side / 2, (y1 + y2) / 2, side, y2 - y1 - 2 * side)
        rect("Metal1", x + 0.02, y1 + 0.02, x + side - 0.02, y2 - 0.02)


# Wires

def via(x, y, low, high):
    """Cuts from metal `low` up to metal `high` (1 is Metal1) at (x, y), with pads that need no wire."""
    for level in range(low, high):
        square(["Via1", "Via2", "Via3", "Via4"][level - 1], x, y, 0.19)
    if low == 1:
        square("Metal1", x, y, 0.30, 0.31)
    for level in range(max(low, 2), high + 1):
        alone = low < level < high
        if level == 2:
            square("Metal2", x, y, *((0.38, 0.39) if alone else (0.20, 0.29)))
        elif level == 3:
            square("Metal3", x, y, *((0.56, 0.26) if alone else (0.29, 0.20)))
        else:
            square(METALS[level - 1], x, y, *((0.38, 0.39) if alone else (0.29, 0.20)))


def drop(x, y1, y2, low=1, high=3):
    """From metal `low` at (x, y1) to Metal2, along Metal2 to y2, and to metal `high` there."""
    via(x, y1, min(low, 2), max(low, 2))
    via(x, y2, min(high, 2), max(high, 2))
    bottom, top_ = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if top_ - bottom < 0.72:  # the least area of Metal2
        middle = (bottom + top_) / 2
        rect("Metal2", x - 0.13, middle - 0.28, x + 0.13, middle + 0.28)
    rect("Metal2", x - 0.10, bottom, x + 0.10, top_)


def track(y, x1, x2, layer="Metal3", wide=0.20):
    rect(layer, min(x1, x2) - 0.145, y - wide / 2, max(x1, x2) + 0.145, y + wide / 2)


def net(y, *points, high=3):
    """Tie terminals, each (x, y) on Metal1 or (x, y, 2) on Metal2, to one Metal3 track at y (or a Metal4 line)."""
    for x, y1, *low in points:
        drop(x, y1, y, low=low[0] if low else 1, high=high)
    if high == 3:
        track(y, min(point[0] for point in points), max(point[0] for point in points))


def tie(x, y):
    """A terminal on Metal1 up to the Metal3 rail over its row."""
    via(x, y, 1, 3)


def bridge(x1, x2, y, high=0.31):
    """Metal1 across from one terminal to the next."""
    rect("Metal1", x1 - 0.08, y - high / 2, x2 + 0.08, y + high / 2)


def strap(x1, x2, y1, y2):
    """Metal1 up from a terminal at x1 to one at x2 (within 0.1 um of each other)."""
    rect("Metal1", min(x1, x2) - 0.08, y1, max(x1, x2) + 0.08, y2)


def rail(name, y):
    rect("Metal3", 0, y - 0.15, WIDTH, y + 0.15)
    label("Metal3", name, 0.2, y)
    rails[name].append(y)


def column(x, y1, y2, layer="Metal4"):
    """A vertical line on Metal4 from y1 to y2, met by the tracks it crosses."""
    rect(layer, x - 0.15, y1 - 0.2, x + 0.15, y2 + 0.2)


def dummy(dev, side):
    """Tie a dummy's gate, source and drain together on Metal1 over the device."""
    x, y = gate(dev, side)
    low, high = (dev.bottom, y + 0.155) if side > 0 else (y - 0.155, dev.top)
    rect("Metal1", dev.L - 0.08, low, dev.R + 0.08, high)


rails = {"VDD": [], "VSS": []}


# ---------------------------------------------------------------------------------------------------------
# Power row: the tail and the sink with their foot switches, all with 10 um fingers
yn1 = 8.0
y_pdb, y_vss1, y_foot, y_out, y_vbn = 1.6, 4.0, 6.0, 10.0, 14.3
rail("VSS", y_vss1)
m8 = nmos(10, 2.4, yn1)                 # tail_foot pdb VSS
m5 = nmos(20, 4.6, yn1, l=0.5, ng=2)    # tail VBN tail_foot
m7 = nmos(90, 11.0, yn1, l=0.5, ng=9)   # OUT VBN sink_foot
m9 = nmos(60, 18.5, yn1, ng=6)          # sink_foot pdb VSS
for x in [m8.L] + m9.terminals[0::2]:
    tie(x, y_vss1)
net(y_foot, (m8.R, y_foot), (m5.L, y_foot), (m5.R, y_foot))
net(y_foot, *[(x, y_foot) for x in m7.terminals[1::2] + m9.terminals[1::2]])
net(y_out, *[(x, y_out) for x in m7.terminals[0::2]])
x_out = 15.0
track(y_out, m7.terminals[0], x_out)
# Contact xm5's gate left of its middle drain, which the tail takes straight up to the pair.
net(y_vbn, gate(m5, 1, -0.6), gate(m7, 1))
track(y_vbn, 0.145, m7.x)
label("Metal3", "VBN", 0.2, y_vbn)
x_pdb = 21.5
net(y_pdb, gate(m8, -1), gate(m9, -1))
track(y_pdb, m8.x, x_pdb)

# substrate ties
for x in (1.0, 22.8):
    tap("ptap1", x, y_vss1, 0.78, 0.3)
    tie(x, y_vss1)

# ---------------------------------------------------------------------------------------------------------
# Input pair in one row, dummy xm1 xm2 xm2 xm1 dummy, with the PD inverter's nmos beside it
yn2 = 21.0
y_vss2, y_tail, y_n1, y_n2, y_pdb2, y_pd = 17.0, 18.5, 22.0, 23.5, 21.0, 22.6
rail("VSS", y_vss2)
d0 = nmos(10, 3.0, yn2, l=1)
a1 = nmos(10, 5.2, yn2, l=1)     # n1 INN tail, first half of xm1
b1 = nmos(10, 7.4, yn2, l=1)     # n2 INP tail, first half of xm2
b2 = nmos(10, 9.6, yn2, l=1)     # n2 INP tail, second half of xm2
a2 = nmos(10, 11.8, yn2, l=1)    # n1 INN tail, second half of xm1
d1 = nmos(10, 14.0, yn2, l=1)
for device in (d0, d1):
    dummy(device, 1)
    tie(device.x, y_vss2)

# Ring the pair and its dummies with a substrate tie of their own, against the comparators' substrate noise
ring_left, ring_right = 1.5, 15.5
ring(ring_left, 15.2, ring_right, 27.3)
for x in (ring_left + 0.15, ring_right - 0.15):
    tie(x, y_vss2)

# tail, n1 and n2 of the pair
net(y_tail, (m5.x, 12.5), (a1.R, y_tail), (b1.L, y_tail), (b2.R, y_tail), (a2.L, y_tail))
net(y_n1, (a1.L, y_n1), (a2.R, y_n1))
x_n2 = 23.7
net(y_n2, (b1.R, y_n2), (b2.L, y_n2))
track(y_n2, b1.R, x_n2)

# gates of the pair
y_inp, y_inn = 27.3, 28.0
net(y_inp, gate(b1, 1), gate(b2, 1))
net(y_inn, gate(a1, 1), gate(a2, 1))
track(y_inp, 0.145, b1.x)
track(y_inn, 0.145, a1.x)
label("Metal3", "INP", 0.2, y_inp)
label("Metal3", "INN", 0.2, y_inn)

# PD inverter nmos
mi1n = nmos(0.5, 17.5, yn2)     # pdb PD VSS
strap(mi1n.L, mi1n.L, y_vss2, mi1n.top - 0.02)
tie(mi1n.L, y_vss2)
net(y_pdb2, (mi1n.R, y_pdb2))
track(y_pdb2, mi1n.R, x_pdb)
x_pd = 19.5
net(y_pd, gate(mi1n, 1))
track(y_pd, mi1n.x, x_pd)

# substrate tie
tap("ptap1", 22.8, y_vss2, 0.78, 0.3)
tie(22.8, y_vss2)

# ---------------------------------------------------------------------------------------------------------
# PMOS row: the mirror between two dummies, the output device in the mirror's 2 um fingers, a well tie, the
# output lift and the PD inverter's pmos
yp = 33.5
y_n2p, y_pdp, y_outp, y_vdd, y_pdbp = 30.5, 31.5, 33.0, 34.0, 35.8
rail("VDD", y_vdd)
rect("NWell", 0.4, 28.9, 22.4, 38.0)
d2 = pmos(2, 3.0, yp, l=0.5)
m3 = pmos(2, 4.4, yp, l=0.5)    # n1 n1 VDD
m4 = pmos(2, 5.8, yp, l=0.5)    # n2 n1 VDD
d3 = pmos(2, 7.2, yp, l=0.5)
m6 = pmos(24, 13.44, yp, l=0.5, ng=12)   # OUT n2 VDD
x_well = 19.54
m10 = pmos(2, 20.62, yp)        # OUT pdb VDD
mi1p = pmos(1, 21.65, yp)       # pdb PD VDD
for device in (d2, d3):
    dummy(device, 1)
    tie(device.x, y_vdd)
bridge(m3.R, m4.L, y_vdd)
for x in [(m3.R + m4.L) / 2, *m6.terminals[0::2], m10.L, mi1p.L]:
    tie(x, y_vdd)

# well ties at the mirror and beside the output device
tap("ntap1", 1.5, y_vdd, 1.0, 0.52)
tap("ntap1", x_well, yp, 0.52, 2.0)
for x in (1.5, x_well):
    tie(x, y_vdd)

# Tie the mirror gates and its diode under the row
pad3, pad4 = gate(m3, -1), gate(m4, -1)
rect("Metal1", m3.L - 0.08, pad3[1] - 0.15, pad4[0] + 0.15, pad3[1] + 0.15)
strap(m3.L, m3.L, pad3[1], m3.bottom + 0.3)
drop(m3.L, m3.bottom + 0.5, y_n1)
track(y_n1, m3.L, a1.L)

# Route n2, OUT, pdb and PD along the row
net(y_n2p, (m4.R, m4.bottom + 0.2), gate(m6, -1))
track(y_n2p, m4.R, x_n2)
net(y_outp, *[(x, y_outp) for x in m6.terminals[1::2]], (m10.R, y_outp))
net(y_pdbp, gate(m10, 1), (mi1p.R, mi1p.bottom + 0.3))
track(y_pdbp, m10.x, x_pdb)
net(y_pdp, gate(mi1p, -1))
track(y_pdp, mi1p.x, x_pd)

# ---------------------------------------------------------------------------------------------------------
# Miller capacitor and zero resistor. The capacitor's Metal5 plate is OUT and its TopMetal1 plate is zc,
# because LVS reads the top plate as the first terminal; zc comes up through a Metal5 island beside the plate.
x_cap, y_cap = 1.0, 40.6
cap = layout.create_cell("cmim", "SG13_dev", {"w": "21u", "l": "21u"})
top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(x_cap, y_cap))))
res = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "6u"})
x_res, y_res = 23.2, 41.0
top.insert(db.DCellInstArray(res.cell_index(), db.DTrans(db.DVector(x_res, y_res))))
y_rlow, y_rhigh = y_res - 0.28, y_res + 6.28
via(x_n2, y_rlow, 1, 4)
via(x_n2, y_rhigh, 1, 5)
rect("Metal5", x_n2 - 0.5, y_rhigh - 0.5, x_n2 + 0.5, y_rhigh + 0.5)
square("TopVia1", x_n2, y_rhigh, 0.42)
rect("TopMetal1", 20.0, y_rhigh - 0.9, x_n2 + 0.65, y_rhigh + 0.9)

# ---------------------------------------------------------------------------------------------------------
# Run the long nets on Metal4 columns
y_plate = y_cap - 0.3
for x, low, high, ys in ((x_out, y_out, y_plate, (y_out, y_outp)),
                         (x_pdb, y_pdb, y_pdbp, (y_pdb, y_pdb2, y_pdbp)),
                         (x_pd, y_pd, y_pdp, (y_pd, y_pdp)),
                         (x_n2, y_n2, y_rlow, (y_n2, y_n2p))):
    column(x, low, high)
    for y in ys:
        via(x, y, 3, 4)
via(x_out, y_plate, 4, 5)
label("Metal4", "OUT", x_out, y_outp + 2.0)
label("Metal4", "PD", x_pd, (y_pd + y_pdp) / 2)

# Tie the VSS rails with a Metal5 strap at the left edge
ys = rails["VSS"]
for y in ys:
    via(0.4, y, 3, 5)
rect("Metal5", 0.2, min(ys) - 0.2, 0.6, max(ys) + 0.2)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/refbuf/refbuf.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")
