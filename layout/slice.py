#!/usr/bin/env python3
"""Comparator slice layout."""

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIDTH = 10.0
GATE = 0.45  # from the edge of a device's active area to the centre of its gate contact

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("slice")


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


def join_gates(low, high):
    """Run the poly of a gate from the device below to the one above (a CMOS pair)."""
    for left, right in low.gates:
        rect("GatPoly", left, low.top, right, high.bottom)


def tap(kind, x, y, w, l):
    """A substrate (ptap1) or well (ntap1) tie centred on (x, y). An ntap1 is at least 0.52 um a side (NBL.a)."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x - w / 2), snap(y - l / 2)))))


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


def line(name, y):
    rect("Metal4", 0, y - 0.15, WIDTH, y + 0.15)
    label("Metal4", name, 0.2, y)


def well(y1, y2):
    rect("NWell", 0, y1, WIDTH, y2)


rails = {"VDD": [], "VSS": []}

# ---------------------------------------------------------------------------------------------------------
# SR latch. Columns 0 and 5 are the input inverters (SN = OUTN, RN = OUTP), 1 and 2 the NOR of QN, 3 and 4 the
# NOR of Q. The nmos row is below, the pmos row above; qnstack and qstack are bridges in the pmos row.
ys_n, ys_p = 2.05, 3.35
xs = [2.25, 3.35, 4.45, 5.55, 6.65, 7.75]
rail("VSS", ys_n)
rail("VDD", ys_p)

n_inv_s = nmos(0.3, xs[0], ys_n)    # xm2: set SN VSS
n_set = nmos(0.2, xs[1], ys_n)      # xm11: QN set VSS
n_q = nmos(0.2, xs[2], ys_n)        # xm12: QN Q VSS
n_qn = nmos(0.2, xs[3], ys_n)       # xm8: Q QN VSS
n_reset = nmos(0.2, xs[4], ys_n)    # xm7: Q reset VSS
n_inv_r = nmos(0.3, xs[5], ys_n)    # xm4: reset RN VSS
p_inv_s = pmos(0.15, xs[0], ys_p)   # xm1: set SN VDD
p_set = pmos(0.6, xs[1], ys_p)      # xm9: qnstack set VDD
p_q = pmos(0.6, xs[2], ys_p)        # xm10: QN Q qnstack
p_qn = pmos(0.6, xs[3], ys_p)       # xm6: Q QN qstack
p_reset = pmos(0.6, xs[4], ys_p)    # xm5: qstack reset VDD
p_inv_r = pmos(0.15, xs[5], ys_p)   # xm3: reset RN VDD
for low, high in zip([n_inv_s, n_set, n_q, n_qn, n_reset, n_inv_r], [p_inv_s, p_set, p_q, p_qn, p_reset, p_inv_r]):
    join_gates(low, high)
bridge(n_q.R, n_qn.L, ys_n)         # VSS
for x in [n_inv_s.L, n_set.L, (n_q.R + n_qn.L) / 2, n_reset.R, n_inv_r.R]:
    tie(x, ys_n)
for x in [p_inv_s.L, p_set.L, p_reset.R, p_inv_r.R]:
    tie(x, ys_p)
for x in (0.9, 9.1):
    tap("ptap1", x, ys_n, 0.78, 0.3)
    tie(x, ys_n)
tap("ntap1", 8.9, 4.7, 0.52, 0.52)      # away from the nmos rows (nBuLay), down to the VDD rail
drop(8.9, 4.7, ys_p)
bridge(p_set.R, p_q.L, ys_p)        # qnstack
bridge(p_qn.R, p_reset.L, ys_p)     # qstack
bridge(n_set.R, n_q.L, ys_n)        # QN
bridge(n_qn.R, n_reset.L, ys_n)     # Q
channel = (n_set.top + p_set.bottom) / 2
# set: the inverter's output up its right side, across to the gate of column 1
strap(n_inv_s.R, p_inv_s.R, n_inv_s.bottom + 0.02, p_inv_s.top - 0.02)
pad = gate(n_set, 1)
rect("Metal1", n_inv_s.R, pad[1] - 0.1, pad[0], pad[1] + 0.1)
# reset: the same, mirrored
strap(n_inv_r.L, p_inv_r.L, n_inv_r.bottom + 0.02, p_inv_r.top - 0.02)
pad = gate(n_reset, 1)
rect("Metal1", pad[0], pad[1] - 0.1, n_inv_r.L, pad[1] + 0.1)
# QN: from the nmos bridge up to the pmos output of column 2; Q mirrored
middle_qn = (n_set.R + n_q.L) / 2
middle_q = (n_qn.R + n_reset.L) / 2
strap(middle_qn, middle_qn, ys_n, channel + 0.1)
rect("Metal1", middle_qn - 0.08, channel - 0.1, p_q.R + 0.08, channel + 0.1)
strap(p_q.R, p_q.R, channel - 0.1, p_q.bottom + 0.1)
strap(middle_q, middle_q, ys_n, channel + 0.1)
rect("Metal1", p_qn.L - 0.08, channel - 0.1, middle_q + 0.08, channel + 0.1)
strap(p_qn.L, p_qn.L, channel - 0.1, p_qn.bottom + 0.1)
# cross-coupling under the nmos row: QN to the gate of column 3, Q to the gate of column 2 and to DOUT
y_q, y_qn = 0.45, 0.87
net(y_qn, (middle_qn, ys_n), gate(n_qn, -1))
net(y_q, (middle_q, ys_n), gate(n_q, -1))
label("Metal3", "DOUT", middle_q, y_q)
# the inputs: gates contacted above the pmos row
pad_sn = gate(p_inv_s, 1)
pad_rn = gate(p_inv_r, 1)

# ---------------------------------------------------------------------------------------------------------
# Comparator, mirrored about x = 5.
yc_p, yc_n, yc_i, yc_t = 6.1, 8.1, 11.02, 14.67
y_clk = 5.0
line("CLK", y_clk)

# pmos row: precharge of xp, OUTN, the latch pmos, the tail precharge, and their mirror images
rail("VDD", yc_p)
well(ys_p - 0.61, yc_p + 0.51)
m12 = pmos(0.15, 1.7, yc_p)   # xp CLK VDD
m10 = pmos(0.15, 2.8, yc_p)   # OUTN CLK VDD
m8 = pmos(0.4, 3.9, yc_p)     # OUTN OUTP VDD
m16 = pmos(0.15, 5.0, yc_p)   # tail CLK VDD
m9 = pmos(0.4, 6.1, yc_p)     # OUTP OUTN VDD
m11 = pmos(0.15, 7.2, yc_p)   # OUTP CLK VDD
m13 = pmos(0.15, 8.3, yc_p)   # xn CLK VDD
bridge(m12.R, m10.L, yc_p)    # VDD
bridge(m8.R, m16.L, yc_p)     # VDD
bridge(m11.R, m13.L, yc_p)    # VDD
for x in [(m12.R + m10.L) / 2, (m8.R + m16.L) / 2, m9.L, (m11.R + m13.L) / 2]:
    tie(x, yc_p)
bridge(m10.R, m8.L, yc_p)     # OUTN
bridge(m9.R, m11.L, yc_p)     # OUTP
clk = [gate(m12, -1), gate(m10, -1), gate(m16, -1, -0.25), gate(m11, -1), gate(m13, -1)]
net(y_clk, *clk, high=4)
# OUTN and OUTP down to the SR latch's inputs
x_outn, x_outp = (m10.R + m8.L) / 2, (m9.R + m11.L) / 2
y_out = 4.45
net(y_out, (x_outn, yc_p), pad_sn)
net(y_out, (x_outp, yc_p), pad_rn)
# the tail precharge's drain: under the row to both edges of the cell, and up both edges to the tail row
y_tail, x_edges = 5.45, (0.4, 9.6)
net(y_tail, (m16.R, yc_p))
track(y_tail, *x_edges)

# latch nmos, on the pmos of the latch, with their gates cross-coupled between the rows
rail("VSS", yc_n)
m6 = nmos(0.4, 3.9, yc_n)     # OUTN OUTP xp
m7 = nmos(0.4, 6.1, yc_n)     # OUTP OUTN xn
join_gates(m8, m6)
join_gates(m9, m7)
strap(m8.L, m6.L, m8.top - 0.02, m6.bottom + 0.02)   # OUTN
strap(m9.R, m7.R, m9.top - 0.02, m7.bottom + 0.02)   # OUTP
pad_left = gate(m8, 1, 0.25, 0.65)
pad_right = gate(m9, 1, -0.25, 0.65)
# OUTN to the gates of m7 and m9, OUTP to those of m6 and m8: two tracks as far from the rails below and above
net(7.5, (m8.L, 7.2), pad_right)
net(6.7, (m9.R, 7.0), pad_left)
for x in (2.4, 7.6):
    tap("ptap1", x, yc_n, 0.78, 0.3)
    tie(x, yc_n)

# input and reference pairs: dummy m1 m2 m4 m3 dummy
rail("VSS", yc_i)
d0 = nmos(0.5, 2.25, yc_i)
m1 = nmos(0.5, 3.35, yc_i)    # xp INP tail
m2 = nmos(0.5, 4.45, yc_i)    # xn INN tail
m4 = nmos(0.5, 5.55, yc_i)    # xn REFP tail
m3 = nmos(0.5, 6.65, yc_i)    # xp REFN tail
d1 = nmos(0.5, 7.75, yc_i)
for dummy in (d0, d1):        # gate, source and drain on VSS
    x, y = gate(dummy, 1)
    rect("Metal1", dummy.L - 0.08, dummy.bottom, dummy.R + 0.08, y + 0.155)
    tie(dummy.x, yc_i)
bridge(m1.R, m2.L, yc_i)      # tail
bridge(m2.R, m4.L, yc_i)      # xn
bridge(m4.R, m3.L, yc_i)      # tail
x_tail_l, x_tail_r = (m1.R + m2.L) / 2, (m4.R + m3.L) / 2

# xp and xn between the latch nmos and the pairs: two tracks of the same length between two VSS shields,
# mirror images of each other in the channel; each net has two drops from the pairs and two from below
y_xp, y_xn = 9.19, 9.61
net(y_xp, (m12.L, yc_p), (m6.R, yc_n + 0.1), (m1.L, yc_i), (m3.R, yc_i))
track(y_xp, m12.L, m13.R)
net(y_xn, (m13.R, yc_p), (m7.L, yc_n + 0.1), (m2.R, yc_i), (m4.L, yc_i))
track(y_xn, m12.L - 0.35, m13.R + 0.35)  # 0.7 um longer: xp's outer drains face the dummies (about 0.2 fF more)
rail("VSS", y_xp - 0.47)
rail("VSS", y_xn + 0.47)

# INN, tail, INP and REFP and REFN between the pairs and the tail row; the tail between INN and INP
in_p, in_n, ref_p, ref_n = gate(m1, 1), gate(m2, 1), gate(m4, 1), gate(m3, 1)
y_inn, y_tail2, y_inp, y_ref = in_n[1], in_n[1] + 0.45, in_n[1] + 0.95, in_n[1] + 1.45
line("INN", y_inn)
line("INP", y_inp)
via(*in_n, 1, 4)
net(y_inp, in_p, high=4)

# tail row: the kickback capacitors and the clocked tail (two fingers, source, tail, source). The tail's drain
# drops on the column of the right tail bridge, which lies midway between the REFP and REFN gates.
rail("VSS", yc_t)
m14 = nmos(1.0, 2.1, yc_t, l=0.5)    # VSS REFP VSS
m5 = nmos(1.0, 6.1, yc_t, ng=2)      # tail CLK VSS
m15 = nmos(1.0, 7.9, yc_t, l=0.5)    # VSS REFN VSS
for x in [m14.L, m14.R, m5.L, m5.R, m15.L, m15.R]:
    tie(x, yc_t)
net(y_tail2, (x_tail_l, yc_i), (x_tail_r, yc_i), (m5.terminals[1], yc_t))
track(y_tail2, *x_edges)
for x in x_edges:
    drop(x, y_tail, y_tail2, low=3)
for x in (3.45, 4.65):
    tap("ptap1", x, yc_t, 0.5, 0.5)
    tie(x, yc_t)
cap_p, cap_n = gate(m14, -1), gate(m15, -1)
# CLK of the tail: a second CLK line, joined to the first by Metal5 at the left edge
clk_tail = gate(m5, 1, 0, 0.35)
y_clk2 = clk_tail[1]
line("CLK", y_clk2)
via(*clk_tail, 1, 4)
for y in (y_clk, y_clk2):
    via(0.3, y, 4, 5)
rect("Metal5", 0.1, y_clk - 0.2, 0.5, y_clk2 + 0.2)

# Shield the reference lines from the tail's clock line with a VSS line. Next to CLK, REFCP alone picked up
# 1.3 fF a slice, so every clock edge of the 31 slices kicked REFCP and not REFCN, and the centre slices
# flipped 4 to 8 mV late on the macro's ramp.
y_shield = y_clk2 + 0.55
rect("Metal4", 0, y_shield - 0.15, WIDTH, y_shield + 0.15)
via(8.9, y_shield, 4, 5)

# ---------------------------------------------------------------------------------------------------------
# Selector. Six transmission gates in columns: REFCP REFUP REFDP to REFP, REFCN REFUN REFDN to REFN.
xt = [0.72, 2.32, 3.92, 5.52, 7.12, 8.72]
lines = ["REFCP", "REFUP", "REFDP", "REFCN", "REFUN", "REFDN"]
yt_n, yt_p = 16.37, 19.17
tg_n = [nmos(1.2, x, yt_n) for x in xt]
tg_p = [pmos(2.4, x, yt_p) for x in xt]
well(yt_p - 1.51, 24.92)
y_lines = [16.37, 16.92, 17.47, 18.02, 18.57, 19.12]
for name, y in zip(lines, y_lines):
    line(name, y)
y_bus = 19.67
for column, (n, p) in enumerate(zip(tg_n, tg_p)):
    drop(n.L, yt_n, yt_p, high=2)                   # REFxx, nmos to pmos
    via(p.L, yt_p, 1, 2)
    drop(n.L, yt_n, y_lines[column], high=4)
    drop(n.R, yt_n, y_bus)                          # REFP or REFN
    via(p.R, yt_p, 1, 2)
track(y_bus, tg_n[0].R, tg_n[2].R)
track(y_bus, tg_n[3].R, tg_n[5].R)
# REFP and REFN down the outer columns to the pairs and the kickback capacitors
net(y_ref, (tg_n[0].R, yt_n), ref_p, cap_p)
net(y_ref, (tg_n[5].R, yt_n), ref_n, cap_n)
# nmos gates over to a lane right of each column; pmos gates contacted above
lanes = []
for n in tg_n:
    x, y = gate(n, 1)
    rect("Metal1", x, y - 0.1, x + 0.75, y + 0.1)
    lanes.append((x + 0.75, y))
pads = [gate(p, 1, -0.2) for p in tg_p]

# three inverters over the first three columns: centreb to centre, upb to up, downb to down
yl_p, yl_n = 24.42, 25.42
rail("VDD", yl_p)
rail("VSS", yl_n)
inv_p = [pmos(0.3, x, yl_p) for x in xt[:3]]
inv_n = [nmos(0.15, x, yl_n) for x in xt[:3]]
for p, n in zip(inv_p, inv_n):
    join_gates(p, n)
    tie(p.L, yl_p)
    tie(n.L, yl_n)
    strap(p.R, n.R, p.bottom + 0.02, n.top - 0.02)
tap("ntap1", 6.6, yl_p, 0.52, 0.52)
tie(6.6, yl_p)
tap("ptap1", 8.3, yl_n, 0.78, 0.3)
tie(8.3, yl_n)
y_gates = [21.27, 21.69, 22.11, 22.53, 22.95, 23.37]   # centreb centre upb up downb down
y_mid = (yl_p + yl_n) / 2
for k in range(3):
    x, y = gate(inv_p[k], -1, -0.2)
    drop(x, y, pads[k][1], high=2)                   # the inverter's input down to the pmos gate
    via(*pads[k], 1, 2)
    net(y_gates[2 * k], (x, y_gates[2 * k], 2), pads[k + 3])  # ... and to the pmos gate of column k + 3
    x_out = inv_p[k].R + 0.01
    net(y_gates[2 * k + 1], (x_out, y_mid), lanes[k], lanes[k + 3])

# two inverters and three NANDs: A B NAND_U NAND_D NAND_C, their inputs contacted under the nmos row
y2_n, y2_p = 28.37, 29.32
rail("VSS", y2_n)
rail("VDD", y2_p)
well(y2_p - 0.46, y2_p + 0.61)
x2 = [1.005, 2.105, 3.205, 4.305, 5.405, 6.505, 7.605, 8.705]
n2 = [nmos(0.15, x, y2_n) for x in x2]
p2 = [pmos(0.3, x, y2_p) for x in x2]
for n, p in zip(n2, p2):
    join_gates(n, p)
ins = [gate(n, -1, -0.2) for n in n2]
outs = []
for k in (0, 1):                                     # inverters: A (SEL1 to sel1b), B (SEL0 to sel0b)
    tie(n2[k].L, y2_n)
    tie(p2[k].L, y2_p)
    strap(n2[k].R, p2[k].R, n2[k].bottom + 0.02, p2[k].top - 0.02)
    outs.append(n2[k].R + 0.01)
for k in (2, 4, 6):                                  # NANDs: column k the lower input, k + 1 the upper
    bottom, upper = n2[k], n2[k + 1]
    tie(bottom.L, y2_n)
    bridge(bottom.R, upper.L, y2_n)                  # the stack node
    tie(p2[k].R, y2_p)
    tie(p2[k + 1].L, y2_p)
    strap(upper.R, p2[k + 1].R, upper.bottom + 0.02, p2[k + 1].top + 0.5)
    strap(p2[k].L, p2[k].L, p2[k].bottom + 0.02, p2[k].top + 0.5)
    rect("Metal1", p2[k].L - 0.08, p2[k].top + 0.3, p2[k + 1].R + 0.08, p2[k].top + 0.5)
    outs.append(upper.R + 0.01)
y2_mid = (y2_n + y2_p) / 2
ya, yb, yc, yd = 26.07, 26.49, 26.91, 27.33
net(yd, ins[0], ins[5])                              # SEL1: A and NAND_D's upper input
net(ya, ins[1], ins[2])                              # SEL0: B and NAND_U's lower input
net(yb, (outs[0], y2_mid), ins[3])                   # sel1b to NAND_U's upper input
net(yc, (outs[1], y2_mid), ins[4])                   # sel0b to NAND_D's lower input
net(ya, (outs[2], y2_mid), ins[7])                   # upb to NAND_C's upper input
drop(5.775, ya, y_gates[2], low=3)                   # ... and down to its gate line
net(yb, (outs[3], y2_mid), ins[6])                   # downb to NAND_C's lower input
drop(ins[6][0], ins[6][1], y_gates[4])               # ... and down to its gate line
drop(outs[4], y2_mid, y_gates[0])                    # centreb down to its gate line
track(y_gates[0], outs[4], pads[3][0])
track(y_gates[2], 5.775, pads[4][0])
track(y_gates[4], ins[6][0], pads[5][0])
tap("ntap1", 1.0, 30.27, 1.0, 0.52)                  # the well of the pmos row, tied above it
strap(p2[0].L, p2[0].L, p2[0].top - 0.1, 30.27)
label("Metal3", "SEL1", ins[0][0], yd)
label("Metal3", "SEL0", ins[1][0], ya)

# ---------------------------------------------------------------------------------------------------------
# VDD and VSS rails tied by Metal5 straps at the right edge
for name, x in (("VDD", 9.6), ("VSS", 8.9)):
    ys = rails[name]
    for y in ys:
        via(x, y, 3, 5)
    rect("Metal5", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/slice/slice.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")
