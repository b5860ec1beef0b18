#!/usr/bin/env python3
# Ring core layout
import math
import os

import klayout.db as db

OUT = "build/gds/ring.gds"

layout = db.Layout()
layout.dbu = 0.001


def layer(number, purpose):
    return layout.layer(number, purpose)


NWELL = layer(64, 20)
DIFF = layer(65, 20)
TAP = layer(65, 44)
POLY = layer(66, 20)
LICON = layer(66, 44)
NPC = layer(95, 20)
LI = layer(67, 20)
MCON = layer(67, 44)
M1 = layer(68, 20)
VIA1 = layer(68, 44)
M2 = layer(69, 20)
VIA2 = layer(69, 44)
M3 = layer(70, 20)
VIA3 = layer(70, 44)
M4 = layer(71, 20)
CAPM = layer(89, 44)
NSDM = layer(93, 44)
PSDM = layer(94, 20)
LVTN = layer(125, 44)
M1_PIN = layer(68, 16)
M1_LABEL = layer(68, 5)

SD = 0.29        # licon 0.17 with 0.06 to each gate (licon.11)
GAP = 0.40       # gate strap clear of the other group's end caps (poly.2)
STRAP = 0.35     # licon 0.17 with 0.09 of poly (licon.8a)
ENDCAP = 0.13    # poly.8
TAP_WIDTH = 0.41
RING_Y = 1.10    # diff to the guard ring, past the gate strap and its met1 bus
RING_X = 1.00    # left side leaves room for the gate bus via
RING_XR = 0.60
RING_GAP = 0.65  # nsdm of neighbouring rings 0.38 apart (nsdm.1)
WIRE = 0.30
CUT_LICON = 0.17
CUT_MCON = 0.17
CUT_VIA1 = 0.15
CUT_VIA2 = 0.20
CUT_VIA3 = 0.20


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, lay, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(lay).insert(db.DBox(x1, y1, x2, y2))


def cut(cell, lay, xc, yc, size):
    x1 = snap(xc - size / 2)
    y1 = snap(yc - size / 2)
    cell.shapes(lay).insert(db.DBox(x1, y1, x1 + size, y1 + size))


def fit(length, size, space):
    return max(1, int(math.floor((length - size) / (size + space) + 1e-6)) + 1)


def cuts(cell, lay, x1, y1, x2, y2, size, space):
    """Cuts centred in a box; returns the span they cover."""
    nx, ny = fit(x2 - x1, size, space), fit(y2 - y1, size, space)
    spanx = nx * size + (nx - 1) * space
    spany = ny * size + (ny - 1) * space
    sx = snap((x1 + x2 - spanx) / 2)
    sy = snap((y1 + y2 - spany) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            cell.shapes(lay).insert(db.DBox(x, y, x + size, y + size))
    return sx, sy, sx + spanx, sy + spany


def via1_pad(cell, xc, yc):
    cut(cell, VIA1, xc, yc, CUT_VIA1)
    box(cell, M1, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
    box(cell, M2, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)


def via2_pad(cell, xc, yc):
    cut(cell, VIA2, xc, yc, CUT_VIA2)
    box(cell, M2, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box(cell, M3, xc - 0.18, yc - 0.18, xc + 0.18, yc + 0.18)


def hline(cell, lay, x1, x2, y, width=WIRE):
    box(cell, lay, x1, y - width / 2, x2, y + width / 2)


def vline(cell, lay, x, y1, y2, width=WIRE):
    box(cell, lay, x - width / 2, y1, x + width / 2, y2)


def fingers(cell, x0, y0, wf, l, gates, cols, tracks, kind, stretch=None, gate_via=True):
    """One diffusion with gates across it; returns x1, column centres and gate bus ends."""
    pitch = SD + l
    x1 = x0 + len(cols) * SD + len(gates) * l
    box(cell, DIFF, x0, y0, x1, y0 + wf)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wf + 0.125)
    if kind == "plvt":
        box(cell, LVTN, x0 - 0.25, y0 - 0.25, x1 + 0.25, y0 + wf + 0.25)

    # draw source and drain columns
    centres = []
    for i, net in enumerate(cols):
        xc = x0 + i * pitch + SD / 2
        centres.append(xc)
        _, cy1, _, cy2 = cuts(cell, LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y0 + wf - 0.06,
                              CUT_LICON, CUT_LICON)
        ly1, ly2 = cy1 - 0.08, cy2 + 0.08
        if ly2 - ly1 < 0.40:
            ly1, ly2 = (ly1 + ly2) / 2 - 0.20, (ly1 + ly2) / 2 + 0.20
        box(cell, LI, xc - 0.085, ly1, xc + 0.085, ly2)
        _, my1, _, my2 = cuts(cell, MCON, xc - 0.085, ly1, xc + 0.085, ly2, CUT_MCON, 0.19)
        top = my2 + 0.06
        if stretch and net in stretch:
            top = max(top, stretch[net])
        box(cell, M1, xc - 0.13, my1 - 0.06, xc + 0.13, top)
        for track_net, yt in tracks:
            if track_net == net:
                cut(cell, VIA1, xc, yt, CUT_VIA1)

    # draw gates and their straps
    buses = {}
    for side in sorted(set(gates)):
        xs = [x0 + SD + k * pitch for k, s in enumerate(gates) if s == side]
        sx1, sx2 = min(xs), max(xs) + l
        if sx2 - sx1 < 0.5:
            mid = (sx1 + sx2) / 2
            sx1, sx2 = mid - 0.25, mid + 0.25
        if side == "b":
            sy1, sy2 = y0 - GAP - STRAP, y0 - GAP
        else:
            sy1, sy2 = y0 + wf + GAP, y0 + wf + GAP + STRAP
        box(cell, POLY, sx1, sy1, sx2, sy2)
        cx1, cy1, cx2, cy2 = cuts(cell, LICON, sx1 + 0.08, sy1 + 0.09, sx2 - 0.08, sy2 - 0.09,
                                  CUT_LICON, CUT_LICON)
        box(cell, NPC, cx1 - 0.1, cy1 - 0.1, cx2 + 0.1, cy2 + 0.1)
        box(cell, LI, sx1, cy1, sx2, cy2)
        cuts(cell, MCON, sx1, cy1, sx2, cy2, CUT_MCON, 0.19)
        yc = (sy1 + sy2) / 2
        box(cell, M1, x0 - 0.6, yc - 0.16, sx2 + 0.1, yc + 0.16)
        if gate_via:
            cut(cell, VIA1, x0 - 0.4, yc, CUT_VIA1)
        buses[side] = (x0 - 0.4, yc)
    for k, side in enumerate(gates):
        gx = x0 + SD + k * pitch
        ylo = y0 - GAP - STRAP if side == "b" else y0 - ENDCAP
        yhi = y0 + wf + GAP + STRAP if side == "t" else y0 + wf + ENDCAP
        box(cell, POLY, gx, ylo, gx + l, yhi)
    return x1, centres, buses


def ring(cell, x1, y1, x2, y2, kind):
    """Tap ring around the inner box, on li; ties go where a supply line crosses it."""
    t = TAP_WIDTH
    implant = PSDM if kind == "p" else NSDM
    sides = [(x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
             (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box(cell, TAP, sx1, sy1, sx2, sy2)
        box(cell, implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        cuts(cell, LICON, sx1 + 0.2, sy1 + 0.12, sx2 - 0.2, sy2 - 0.12, CUT_LICON, CUT_LICON)
        box(cell, LI, sx1 + 0.06, sy1 + 0.06, sx2 - 0.06, sy2 - 0.06)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        cuts(cell, LICON, sx1 + 0.12, sy1 + 0.2, sx2 - 0.12, sy2 - 0.2, CUT_LICON, CUT_LICON)
        box(cell, LI, sx1 + 0.06, sy1 - t + 0.06, sx2 - 0.06, sy2 + t - 0.06)
    return x1 - t, y1 - t, x2 + t, y2 + t


def tie(cell, xc, yc):
    cut(cell, MCON, xc, yc, CUT_MCON)
    via1_pad(cell, xc, yc)


def ringed_row(cell, x0, y0, wf, l, gates, cols, tracks, kind, tie_net, stretch=None):
    x1, centres, buses = fingers(cell, x0, y0, wf, l, gates, cols, tracks, kind, stretch)
    outer = ring(cell, x0 - RING_X, y0 - RING_Y, x1 + RING_XR, y0 + wf + RING_Y,
                 "p" if kind == "n" else "n")
    for net, yt in tracks:
        if net == tie_net:
            tie(cell, outer[0] + TAP_WIDTH / 2, yt)
    return x1, centres, buses, outer


# Draw a stage: input pair, cross pair, triode and diode loads, each A/B common centroid
def draw_stage(cell):
    exits = []
    x0 = 1.5
    edge = 0.0

    # draw the input pair, ABBA on one diffusion
    y0 = 1.51
    wf = 3.6
    tracks = [("on", y0 + 1.3), ("vss", y0 + 1.8), ("op", y0 + 2.3)]
    x1, _, buses, outer = ringed_row(cell, x0, y0, wf, 0.30, ["b", "t", "t", "b"],
                                     ["on", "vss", "op", "vss", "on"], tracks, "n", "vss")
    exits += [(y, net, x1) for net, y in tracks]
    exits += [(buses["b"][1], "gA", buses["b"][0]), (buses["t"][1], "gB", buses["t"][0])]
    well_y1 = outer[3] + 0.78

    # draw the cross pair, ABBA three times, standard Vt
    pmos = []
    y0 = well_y1 + 0.2 + TAP_WIDTH + RING_Y
    wf = 8.0
    tracks = [("op", y0 + 2.0), ("vdd", y0 + 4.0), ("on", y0 + 6.0)]
    x1, _, buses, outer = ringed_row(cell, x0, y0, wf, 0.20, ["b", "t", "t", "b"] * 3,
                                     ["op"] + ["vdd", "on", "vdd", "op"] * 3, tracks, "p", "vdd")
    pmos.append(outer)
    exits += [(y, net, x1) for net, y in tracks]
    exits += [(buses["b"][1], "on", buses["b"][0]), (buses["t"][1], "op", buses["t"][0])]

    # draw the triode loads on vctl
    y0 = outer[3] + RING_GAP + TAP_WIDTH + RING_Y
    wf = 1.5
    tracks = [("op", y0 + 0.25), ("vdd", y0 + 0.75), ("on", y0 + 1.25)]
    x1, _, buses, outer = ringed_row(cell, x0, y0, wf, 0.35, ["b", "b", "b", "b"],
                                     ["op", "vdd", "on", "vdd", "op"], tracks, "plvt", "vdd")
    pmos.append(outer)
    exits += [(y, net, x1) for net, y in tracks]
    exits += [(buses["b"][1], "vctl", buses["b"][0])]

    # draw the diode loads, standard Vt
    y0 = outer[3] + RING_GAP + TAP_WIDTH + RING_Y
    wf = 3.0
    tracks = [("op", y0 + 1.0), ("vdd", y0 + 1.5), ("on", y0 + 2.0)]
    x1, _, buses, outer = ringed_row(cell, x0, y0, wf, 0.20, ["b", "t", "t", "b"],
                                     ["op", "vdd", "on", "vdd", "op"], tracks, "p", "vdd")
    pmos.append(outer)
    exits += [(y, net, x1) for net, y in tracks]
    exits += [(buses["b"][1], "op", buses["b"][0]), (buses["t"][1], "on", buses["t"][0])]

    box(cell, NWELL, min(o[0] for o in pmos) - 0.2, well_y1,
        max(o[2] for o in pmos) + 0.2, max(o[3] for o in pmos) + 0.2)

    # run every exit to the stage edge on met2
    for y, _, xend in exits:
        hline(cell, M2, edge, xend + 0.16, y)
    return [(y, net) for y, net, _ in exits]


# Draw a band bank: four MIMs in a row, each switch and keeper under its bottom plate
CAPS = [(4.0, 4.0, 1.2, 1), (4.0, 8.0, 2.4, 1), (8.0, 8.0, 4.8, 2), (8.0, 16.0, 9.6, 4)]
CAP_X0 = 2.5
CAP_GAP = 2.2      # bottom plates 1.2 apart (capm.2b) with 0.5 of plate beyond each capm
PLATE = 0.5
Y_SWITCH = 1.51
Y_BITS = [6.02, 6.62, 7.22, 7.82]
Y_KEEPER = 10.08
Y_MIM = 13.5
MIM_BUS = 1.0


def draw_bank(cell):
    exits = []
    caps = []
    x = CAP_X0
    for w, l, _, _ in CAPS:
        caps.append((x, x + w, l))
        x += w + CAP_GAP

    # draw switches, one ring around all four
    tracks = [("vss", Y_SWITCH + 0.35), ("d", Y_SWITCH + 0.85)]
    rows = []
    for (cx1, _, _), (_, _, w, nf) in zip(caps, CAPS):
        x0 = cx1 + 0.2
        cols = ["vss", "d"] if nf == 1 else ["vss"] + ["d", "vss"] * (nf // 2)
        x1, _, buses = fingers(cell, x0, Y_SWITCH, w / nf, 0.15, ["t"] * nf, cols, tracks, "n",
                                gate_via=False)
        hline(cell, M2, x0, x1 + 0.5, tracks[1][1])
        cut(cell, VIA2, x1 + 0.3, tracks[1][1], CUT_VIA2)
        rows.append((x0, x1, buses["t"]))
    outer = ring(cell, rows[0][0] - RING_X, Y_SWITCH - RING_Y, rows[-1][1] + RING_XR,
                 Y_SWITCH + 2.4 + RING_Y, "p")
    tie(cell, outer[0] + TAP_WIDTH / 2, tracks[0][1])
    hline(cell, M2, 0.0, rows[-1][1] + 0.16, tracks[0][1])
    exits.append((tracks[0][1], "vss"))

    # draw keepers, one ring and well around all four
    keepers = []
    for cx1, _, _ in caps:
        x0 = cx1 + 0.2
        stretch = {"out": Y_KEEPER + 0.42 + RING_Y + TAP_WIDTH + 0.66, "d": Y_KEEPER + 1.06}
        x1, centres, buses = fingers(cell, x0, Y_KEEPER, 0.42, 1.0, ["b"], ["d", "out"], [], "p",
                                     stretch, gate_via=False)
        keepers.append((x0, x1, centres, buses["b"]))
    kouter = ring(cell, keepers[0][0] - RING_X, Y_KEEPER - RING_Y, keepers[-1][1] + RING_XR,
                  Y_KEEPER + 0.42 + RING_Y, "n")
    box(cell, NWELL, kouter[0] - 0.2, kouter[1] - 0.2, kouter[2] + 0.2, kouter[3] + 0.2)
    y_vdd = Y_KEEPER + 0.21
    tie(cell, kouter[0] + TAP_WIDTH / 2, y_vdd)
    hline(cell, M2, 0.0, kouter[0] + 0.5, y_vdd)
    exits.append((y_vdd, "vdd"))

    # join keeper drains to the bottom plates, sources to the output line
    y_out = kouter[3] + 0.5
    for _, _, centres, _ in keepers:
        yd = Y_KEEPER + 0.9
        cut(cell, VIA1, centres[0], yd, CUT_VIA1)
        cut(cell, VIA2, centres[0], yd, CUT_VIA2)
        box(cell, M2, centres[0] - 0.185, yd - 0.185, centres[0] + 0.185, yd + 0.185)
        cut(cell, VIA1, centres[1], y_out, CUT_VIA1)
    hline(cell, M2, 0.0, keepers[-1][2][1] + 0.16, y_out)
    exits.append((y_out, "out"))

    # join both gates of each bit to its bit line
    for k, ((_, _, sbus), (_, _, _, kbus)) in enumerate(zip(rows, keepers)):
        xg = sbus[0]
        vline(cell, M1, xg, sbus[1] - 0.16, kbus[1] + 0.16)
        cut(cell, VIA1, xg, Y_BITS[k], CUT_VIA1)
        hline(cell, M2, 0.0, xg + 0.16, Y_BITS[k])
        exits.append((Y_BITS[k], f"b{k}"))

    # draw MIMs: met3 bottom plate reaching down over its switch, met4 top plate
    for cx1, cx2, l in caps:
        box(cell, M3, cx1 - PLATE, Y_SWITCH + 0.35, cx2 + PLATE, Y_MIM + l + PLATE)
        box(cell, CAPM, cx1, Y_MIM, cx2, Y_MIM + l)
        box(cell, M4, cx1, Y_MIM, cx2, Y_MIM + l)
        cuts(cell, VIA3, cx1 + 0.2, Y_MIM + 0.2, cx2 - 0.2, Y_MIM + l - 0.2, CUT_VIA3, 0.8)
    box(cell, M4, 0.0, Y_MIM, caps[-1][1], Y_MIM + MIM_BUS)
    return exits


# Place stage 1 mirrored left of a shared channel, stage 2 right, one bank a quadrant
PITCH = 1.0        # channel lines 0.7 apart keep the output coupling low
CHANNEL = ["b0", "b1", "vss", "o1n", "o1p", "vctl", "o2p", "o2n", "vdd", "b2", "b3"]
XV = {net: (k - 5) * PITCH for k, net in enumerate(CHANNEL)}
STAGE_X = 6.6
JOG_X = {"gA": 5.4, "gB": 6.1}
CROSS_Y = {(2, "gA"): -1.0, (1, "gA"): -1.7, (2, "gB"): -2.4, (1, "gB"): -3.1}
BANK_X = 5.6
BANK_YTOP = 31.1
BANK_YBOT = -4.5
ROLES = {1: {"op": "o1p", "on": "o1n", "gA": "o2n", "gB": "o2p"},
         2: {"op": "o2p", "on": "o2n", "gA": "o1p", "gB": "o1n"}}
BANKS = [("o1p", -1, 1), ("o2p", 1, 1), ("o1n", -1, -1), ("o2n", 1, -1)]


def main():
    top = layout.create_cell("ring")
    stage = layout.create_cell("ring_stage")
    bank = layout.create_cell("ring_bank")
    stage_exits = draw_stage(stage)
    bank_exits = draw_bank(bank)
    landings = {net: [] for net in CHANNEL}

    # place the stages and run their lines into the channel
    for number, sign in ((1, -1), (2, 1)):
        trans = db.DTrans(db.DTrans.M90 if sign < 0 else db.DTrans.R0, db.DVector(sign * STAGE_X, 0))
        top.insert(db.DCellInstArray(stage.cell_index(), trans))
        for y, role in stage_exits:
            net = ROLES[number].get(role, role)
            if role in JOG_X:
                # cross to the other stage's output on met3, below the core
                xj = sign * JOG_X[role]
                yc = CROSS_Y[(number, role)]
                hline(top, M2, sign * STAGE_X, xj - sign * 0.2, y)
                via2_pad(top, xj, y)
                vline(top, M3, xj, yc - 0.15, y + 0.15)
                hline(top, M3, xj + sign * 0.15, XV[net] - sign * 0.3, yc)
                via2_pad(top, XV[net], yc)
                cut(top, VIA1, XV[net], yc, CUT_VIA1)
                landings[net].append(yc)
                continue
            hline(top, M2, sign * STAGE_X, XV[net] - sign * 0.16, y)
            cut(top, VIA1, XV[net], y, CUT_VIA1)
            landings[net].append(y)

    # place the banks, run their lines and top plates into the channel
    for out, sx, sy in BANKS:
        rotation = {(1, 1): db.DTrans.R0, (-1, 1): db.DTrans.M90,
                    (1, -1): db.DTrans.M0, (-1, -1): db.DTrans.R180}[(sx, sy)]
        y_base = BANK_YTOP if sy > 0 else BANK_YBOT
        top.insert(db.DCellInstArray(bank.cell_index(),
                                     db.DTrans(rotation, db.DVector(sx * BANK_X, y_base))))
        for y, role in bank_exits:
            net = out if role == "out" else role
            yw = y_base + sy * y
            hline(top, M2, sx * BANK_X, XV[net] - sx * 0.16, yw)
            cut(top, VIA1, XV[net], yw, CUT_VIA1)
            landings[net].append(yw)
        ys = y_base + sy * (Y_MIM + MIM_BUS / 2)
        box(top, M4, sx * BANK_X, ys - MIM_BUS / 2, XV[out] - sx * 0.3, ys + MIM_BUS / 2)
        via2_pad(top, XV[out], ys)
        cut(top, VIA1, XV[out], ys, CUT_VIA1)
        cut(top, VIA3, XV[out], ys, CUT_VIA3)
        box(top, M3, XV[out] - 0.25, ys - 0.25, XV[out] + 0.25, ys + 0.25)
        landings[out].append(ys)

    # draw the channel and label the ports
    for net in CHANNEL:
        y1, y2 = min(landings[net]) - 0.3, max(landings[net]) + 0.3
        vline(top, M1, XV[net], y1, y2)
        ypin = y2 - 0.3
        box(top, M1_PIN, XV[net] - 0.15, ypin - 0.3, XV[net] + 0.15, ypin + 0.3)
        top.shapes(M1_LABEL).insert(db.DText(net, db.DTrans(db.DVector(XV[net], ypin))))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box_um = top.dbbox()
    print(f"wrote {OUT}: {box_um.width():.1f} x {box_um.height():.1f} um")


main()
