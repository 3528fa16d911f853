#!/usr/bin/env python3
"""Sense core layout: the conveyor pair (two ccii and their conveyor_bias) and the latch.

Each cell is two rows of transistors, NMOS below and PMOS above (mirrored), with one wiring
channel between them. Every device is drawn finger by finger, each finger a PCell of the kit
(ng=1), so that matched devices can be interleaved in common centroid; LVS merges the parallel
fingers back into the schematic's device. Every terminal of a finger goes straight into the
channel on its own vertical wire (Metal2 from the NMOS row, Metal4 from the PMOS row) and meets
its net's horizontal Metal3 track there. Substrate and well ties are strips along the outer edges.

The offset of the extracted core follows femtofarads of difference between its two sides, so the
two sides' tracks lie in mirror order, every vertical wire crosses the whole channel, and the latch
is drawn as two mirror-image halves (doc/failures.rst, "Sense core layout").

Sizes come from the spice netlists, so a resize redraws.

    python3 layout/sense_core.py [--out build/gds] [--png doc/sense_core_layout.png]
"""
import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}

# Wiring rules used below (um): vias 0.19 with 0.05 end caps, metals 0.2 wide and 0.21 apart,
# Metal1 0.09 um2 and Metal2..4 0.144 um2 of area at least.
VIA = 0.19
WIRE = 0.20
PAD_W = 0.29          # Metal1 pad on a contact strip: 0.05 around a via, and wide enough for M1 spacing
PAD_H = 0.35          # ... tall enough for Metal1's minimum area
STACK_H = 0.72        # Metal2/Metal3 pads of a via stack: 0.2 wide needs 0.72 for 0.144 um2
CAP = 0.145           # wire end past a via centre: half a via and its 0.05 end cap
TRACK_PITCH = 0.42    # Metal3 tracks: 0.2 wide, 0.21 apart; vias on neighbours 0.22 apart
GATE_OFFSET = 0.51    # gate wire left of the source strip: two 0.2 wires 0.21 apart, with margin
UNIT_GAP = 0.30       # between fingers' outlines (keeps pSD 0.31 and wires 0.21 apart)
GROUP_GAP = 0.80
TAP_GAP = 0.80        # tie strip to the nearest device outline (pSD of the tie to NMOS active)
CHANNEL_MARGIN = 1.0
ISLAND_GAP = 3.5      # an NWell on another net: 1.8 um from the main well, with the enclosures


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


# ---- Netlists ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not m:
        raise ValueError(f"can't read the value {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def read_subckts(paths):
    """Subcircuits of the given files: name -> (ports, [(instance, nodes, model, params)])."""
    subckts, current = {}, None
    for path in paths:
        with open(path) as f:
            for raw in f:
                line = raw.split(";")[0].strip()
                if not line or line.startswith("*"):
                    continue
                words = line.split()
                key = words[0].lower()
                if key == ".subckt":
                    current = words[1]
                    subckts[current] = (words[2:], [])
                elif key == ".ends":
                    current = None
                elif current and key.startswith("x"):
                    nodes = [w for w in words[1:] if "=" not in w]
                    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                    subckts[current][1].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


class Mos:
    def __init__(self, name, kind, d, g, s, b, w, l, ng):
        self.name, self.kind = name, kind
        self.d, self.g, self.s, self.b = d, g, s, b
        self.w, self.l, self.ng = w, l, ng


def flatten(subckts, top):
    """The top cell's transistors with hierarchical names (XA.XJ) and nets (XA.S, or a port's net)."""
    devices = []

    def walk(cell, prefix, netmap):
        ports, elements = subckts[cell]
        for inst, nodes, model, params in elements:
            nets = [netmap.get(n, prefix + n) for n in nodes]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices.append(Mos(prefix + inst, model[-4:], *nets,
                                   value(params["w"]) * 1e6, value(params["l"]) * 1e6,
                                   int(params.get("ng", 1))))
            elif model in subckts:
                sub_ports = subckts[model][0]
                walk(model, prefix + inst + ".", dict(zip(sub_ports, nets)))
            else:
                raise ValueError(f"{cell}: no subcircuit or kit device {model} for {inst}")

    ports = subckts[top][0]
    walk(top, "", {p: p for p in ports})
    return ports, devices


# ---- Fingers -------------------------------------------------------------------------------

class Finger:
    """One finger of a device (or a dummy) with its three terminals' nets."""

    def __init__(self, kind, w, l, g, s, d, owner, flip=False):
        self.kind, self.w, self.l = kind, w, l
        self.g, self.s, self.d, self.owner = g, s, d, owner
        self.flip = flip            # drawn mirrored left to right: drain, source, gate


def fingers(dev, split=1):
    """The device as ng*split single-finger units, each w/(ng*split) wide."""
    n = dev.ng * split
    return [Finger(dev.kind, snap(dev.w / n), dev.l, dev.g, dev.s, dev.d, dev.name) for _ in range(n)]


def dummy(like, rail):
    return Finger(like.kind, like.w, like.l, rail, rail, rail, "dummy")


def common_centroid(side_a, side_b):
    """ABBA ABBA ... from two equal lists of fingers; the groups' centroids meet in the middle."""
    assert len(side_a) == len(side_b), "matched sides need equal finger counts"
    a, b, out = list(side_a), list(side_b), []
    pattern = "ABBA"
    i = 0
    while a or b:
        src = a if pattern[i % 4] == "A" else b
        if src:
            out.append(src.pop(0))
        i += 1
    return out


def spread(major, minor):
    """Fingers of a large and a small device of one side, the small ones spread evenly among the large."""
    out, n = [], len(major) + len(minor)
    step = n / max(len(minor), 1)
    slots = {int(step / 2 + k * step) for k in range(len(minor))}
    big, small = list(major), list(minor)
    for k in range(n):
        out.append(small.pop(0) if (k in slots and small) else big.pop(0))
    return out


def mirrored(left, twin):
    """A row half and its mirror image: the twin of each finger, flipped, in reverse order.

    twin(f) gives the finger of the other side's device. With every net of one side swapped for
    its twin's, the whole stretch is then symmetric about its middle, wires included."""
    return left + [twin(f) for f in reversed(left)]


def width(cells, fs):
    """Length of a stretch of fingers in a row."""
    total = 0.0
    for f in fs:
        left, right = unit_geometry(cells, f)["span"]
        total += right - left + UNIT_GAP
    return total


# ---- Drawing -------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell
        self.idx = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, trans=None):
        b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if trans is not None:
            b = trans * b
        self.cell.shapes(self.idx[layer]).insert(b)

    def via(self, layer, x, y, trans=None):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, trans)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.idx[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


class PcellCache:
    """One PCell variant per size; its outline and terminal strips read from its own shapes."""

    def __init__(self, layout):
        self.ly, self.cache = layout, {}

    def get(self, name, **params):
        key = (name,) + tuple(sorted(params.items()))
        if key not in self.cache:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        li = self.ly.layer(*LAYERS[layer])
        region = db.Region(cell.begin_shapes_rec(li)).merged()
        return sorted((p.bbox().to_dtype(self.ly.dbu) for p in region.each()), key=lambda b: b.left)


def unit_geometry(cells, f):
    """Place one finger's PCell at the origin and return it with the positions of its G, S, D vias.

    The finger faces up: the source and drain vias sit at the top of their strips, where the
    channel is; the gate poly is joined below the active to a pad left of the source strip."""
    pc = cells.get(f.kind, w=f"{f.w:g}u", l=f"{f.l:g}u", ng=1)
    strips = cells.boxes(pc, "Metal1")
    s, d = strips[0], strips[-1]
    poly = cells.boxes(pc, "GatPoly")[0]
    act = cells.boxes(pc, "Activ")[0]
    gx = snap(s.center().x - GATE_OFFSET)
    gy = snap(poly.bottom - 0.15)

    def strip_via(b):
        return snap(b.center().x), snap(max(b.top - CAP, b.center().y))

    geo = {
        "cell": pc, "act": act, "poly": poly, "gate": (gx, gy),
        "S": strip_via(s), "D": strip_via(d),
    }
    left = gx - 0.15
    right = max(act.right, d.center().x + PAD_W / 2)
    geo["span"] = (left, right)
    geo["top"] = act.top
    geo["bottom"] = gy - PAD_H / 2
    return geo


def draw_unit(cv, geo, trans):
    """The finger's PCell and its gate join, contact, Metal1 pads and first vias."""
    cv.cell.insert(db.DCellInstArray(geo["cell"].cell_index(), trans))
    poly, (gx, gy) = geo["poly"], geo["gate"]
    # poly from the pad to the gate's far side, under the gate's own extension
    cv.box("GatPoly", gx - 0.15, poly.bottom - 0.30, poly.right, poly.bottom, trans)
    cv.box("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08, trans)
    pads = [(gx, gy), geo["S"], geo["D"]]
    for x, y in pads:
        cv.box("Metal1", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2, trans)
        cv.via("Via1", x, y, trans)


class Row:
    """A row of fingers and ties facing the channel; collects the terminals to be wired."""

    def __init__(self, kind):
        self.kind = kind            # "nmos" faces up, "pmos" is mirrored and faces down
        self.items = []             # ("finger", Finger) or ("gap", width) or ("tap", net)
        self.island_from = None     # items from here on sit in an NWell of their own

    def group(self, fs, rail, dummies=True):
        """A run of fingers; a matched run gets a shorted dummy on the rail at each end."""
        if dummies and fs:
            fs = [dummy(fs[0], rail)] + fs + [dummy(fs[-1], rail)]
        self.items += [("finger", f) for f in fs] + [("gap", GROUP_GAP)]


def place_row(cv, cells, row, x0, y_face):
    """Draw the row from x0, every finger's channel side on y_face. Returns terminals and extent."""
    terms, x, lo, hi = [], x0, y_face, y_face
    mirror = row.kind == "pmos"
    main_end = None
    for k, (what, item) in enumerate(row.items):
        if k == row.island_from:
            main_end, lo_main, hi_main = x - UNIT_GAP, lo, hi
            x += ISLAND_GAP
            lo = hi = y_face
        if what == "gap":
            x += item
            continue
        if what == "tap":
            # a well tie of its own (an NWell island's bulk): one via at its Metal1's middle
            net, tw = item, 1.0
            tap = cells.get("ntap1", w="1u", l="1u")
            ty = y_face + 0.6 if mirror else y_face - 1.6
            cv.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x, ty))))
            cx, cy = x + tw / 2, ty + 0.5
            cv.box("Metal1", cx - PAD_W / 2, cy - PAD_H / 2, cx + PAD_W / 2, cy + PAD_H / 2)
            cv.via("Via1", cx, cy)
            terms.append((net, cx, cy))
            hi, lo = max(hi, ty + 1.0), min(lo, ty)
            x += tw + UNIT_GAP
            continue
        f = item
        geo = unit_geometry(cells, f)
        left, right = geo["span"]
        # PMOS rows are mirrored top to bottom; flipped fingers left to right as well
        dx = x + right if f.flip else x - left
        dy = y_face + geo["top"] if mirror else y_face - geo["top"]
        angle = 180.0 if f.flip else 0.0
        trans = db.DCplxTrans(1.0, angle, mirror != f.flip, db.DVector(dx, dy))
        draw_unit(cv, geo, trans)
        for net, (px, py) in ((f.g, geo["gate"]), (f.s, geo["S"]), (f.d, geo["D"])):
            p = trans * db.DPoint(px, py)
            terms.append((net, snap(p.x), snap(p.y)))
        far = (trans * db.DPoint(0, geo["bottom"] - 0.2)).y
        lo, hi = min(lo, far), max(hi, far)
        x += right - left + UNIT_GAP
    if main_end is None:
        return terms, x, lo, hi, None
    # an island's extent; the main row's reach stops where the island begins
    return terms, main_end, lo_main, hi_main, (main_end + ISLAND_GAP, x - UNIT_GAP, lo, hi)


def draw_cell(layout, cells, name, ports, nrow, prow, pairs):
    """Both rows, the channel's tracks and vertical wires, the tie strips and the port labels.

    pairs: the two sides' nets, innermost first. Their tracks sit in mirror order between VSS and
    VDD (... VSS a2 a1 | b1 b2 VDD), so that each net of one side has the same neighbours as its
    twin, and twins run the same length: the long tracks' coupling is then the same on both sides.
    The nets common to both sides go below VSS."""
    top = layout.create_cell(name)
    cv = Canvas(layout, top)
    x_port, x_tie, x0 = 0.2, 1.9, 3.0

    nets = []
    for r in (nrow, prow):
        for what, item in r.items:
            found = (item.g, item.s, item.d) if what == "finger" else (item,) if what == "tap" else ()
            nets += [n for n in found if n not in nets]
    nets += [p for p in ports if p not in nets]
    pairs = [(a, b) for a, b in pairs if a in nets and b in nets]
    sides = [a for a, _ in reversed(pairs)] + [b for _, b in pairs]
    order = [n for n in nets if n not in sides + ["VSS", "VDD"]] + ["VSS"] + sides + ["VDD"]
    track_y = {n: snap(CHANNEL_MARGIN + i * TRACK_PITCH) for i, n in enumerate(order)}
    # NMOS faces up at y=0, the PMOS row faces down from above the last track
    y_pface = snap(CHANNEL_MARGIN * 2 + (len(order) - 1) * TRACK_PITCH)
    nterms, nx, nlo, _, _ = place_row(cv, cells, nrow, x0, 0.0)
    pterms, px, _, phi, island = place_row(cv, cells, prow, x0, y_pface)

    span = {}

    def reach(net, x):
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))

    def stack(x, y):
        """Via1 to Via3 on a Metal1 pad, for a Metal4 wire."""
        for layer in ("Metal2", "Metal3"):
            cv.box(layer, x - WIRE / 2, y - STACK_H / 2, x + WIRE / 2, y + STACK_H / 2)
        for layer in ("Via2", "Via3"):
            cv.via(layer, x, y)

    # Every vertical wire crosses the whole channel, whatever its track: the two sides' tracks sit
    # at different heights, and wires that stopped at them would couple over different lengths.
    y_low, y_high = track_y[order[0]] - CAP, track_y[order[-1]] + CAP
    # NMOS: Metal2 up through the channel, Via2 onto the net's track
    for net, x, y in nterms:
        ty = track_y[net]
        cv.box("Metal2", x - WIRE / 2, y - CAP, x + WIRE / 2, y_high)
        cv.via("Via2", x, ty)
        reach(net, x)
    # PMOS: a via stack at the finger, Metal4 down through the channel, Via3 onto the net's track
    for net, x, y in pterms:
        ty = track_y[net]
        stack(x, y)
        cv.box("Metal4", x - WIRE / 2, y_low, x + WIRE / 2, y + CAP)
        cv.via("Via3", x, ty)
        reach(net, x)

    # tie strips along the outer edges, each wired to its rail at its left end
    right = snap(max(nx, px))
    ptap = cells.get("ptap1", w=f"{snap(right - x_tie + 1.0):g}u", l="0.78u")
    py0 = snap(nlo - TAP_GAP - 0.78)
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DVector(x_tie - 0.6, py0))))
    cy = py0 + 0.39
    cv.via("Via1", x_tie, cy)
    cv.box("Metal2", x_tie - WIRE / 2, cy - CAP, x_tie + WIRE / 2, track_y["VSS"] + CAP)
    cv.via("Via2", x_tie, track_y["VSS"])
    reach("VSS", x_tie)

    ntap = cells.get("ntap1", w=f"{snap(px - x_tie + 1.0):g}u", l="1u")
    ny0 = snap(phi + TAP_GAP)
    top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(x_tie - 0.6, ny0))))
    cy = ny0 + 0.5
    cv.via("Via1", x_tie, cy)
    stack(x_tie, cy)
    cv.box("Metal4", x_tie - WIRE / 2, track_y["VDD"] - CAP, x_tie + WIRE / 2, cy + CAP)
    cv.via("Via3", x_tie, track_y["VDD"])
    reach("VDD", x_tie)
    # one NWell over the PMOS row and its tie strip, 0.5 around every P+ active
    cv.box("NWell", x_tie - 0.9, y_pface - 0.5, px + 0.5, ny0 + 1.24)
    if island:
        xa, xb, _, ihi = island
        cv.box("NWell", xa - 0.2, y_pface - 0.5, xb + 0.5, ihi + 0.3)

    # ports: Metal2 under the left end of the track, labelled where the kit's LVS reads text
    for p in ports:
        ty = track_y[p]
        cv.box("Metal2", x_port, ty - WIRE / 2, x_port + 0.8, ty + WIRE / 2)
        cv.box("Metal2.pin", x_port, ty - WIRE / 2, x_port + 0.8, ty + WIRE / 2)
        cv.via("Via2", x_port + 0.4, ty)
        cv.text("Metal2.text", p, x_port + 0.4, ty)
        reach(p, x_port + 0.4)

    for a, b in pairs:
        if a in span and b in span:
            both = (min(span[a][0], span[b][0]), max(span[a][1], span[b][1]))
            span[a] = span[b] = both
    for net, (a, b) in span.items():
        ty = track_y[net]
        cv.box("Metal3", a - CAP, ty - WIRE / 2, b + CAP, ty + WIRE / 2)
    return top


# ---- The two cells -------------------------------------------------------------------------

def conveyor_pair(layout, cells):
    subckts = read_subckts([os.path.join(ROOT, "spice", f) for f in
                            ("conveyor_pair.sp", "ccii.sp", "conveyor_bias.sp")])
    ports, devs = flatten(subckts, "conveyor_pair")
    by = {d.name: d for d in devs}
    used = set()

    def take(*names, split=1):
        out = []
        for n in names:
            used.add(n)
            out += fingers(by[n], split)
        return out

    nrow, prow = Row("nmos"), Row("pmos")
    # PMOS: the J sources, then M2a/M2b of both conveyors, each side's M2a spread among its M2b
    prow.group(common_centroid(take("XA.XJ"), take("XB.XJ")), "VDD")
    side_a = spread(take("XA.XM2b"), take("XA.XM2a"))
    side_b = spread(take("XB.XM2b"), take("XB.XM2a"))
    prow.group(common_centroid(side_a, side_b), "VDD")
    # NMOS: the followers M1, then the Z mirrors (M3b diode and M5 output of each side)
    nrow.group(common_centroid(take("XA.XM1"), take("XB.XM1")), "VSS")
    za = take("XA.XM3b")[:1] + take("XA.XM5") + fingers(by["XA.XM3b"])[1:]
    zb = take("XB.XM3b")[:1] + take("XB.XM5") + fingers(by["XB.XM3b"])[1:]
    nrow.group(common_centroid(za, zb), "VSS")
    # the rest in netlist order, with no dummies; XMs sits in an NWell of its own (bulk D)
    island = [d for d in devs if d.kind == "pmos" and d.b != "VDD"]
    for d in devs:
        if d.name in used or d in island:
            continue
        (nrow if d.kind == "nmos" else prow).group(fingers(d), None, dummies=False)
    # the island at the row's end: its fingers and a tie to their bulk
    if island:
        prow.island_from = len(prow.items)
        for d in island:
            prow.items += [("finger", f) for f in fingers(d)]
        prow.items.append(("tap", island[0].b))
    pairs = [("DL", "DLB"), ("Z", "ZB"), ("XA.S", "XB.S"), ("XA.DB", "XB.DB"), ("DA", "DAB"), ("WD", "WDB")]
    return prow, nrow, ports, pairs


# The latch's two sides, device for device (XEQ joins them and is its own twin), and their nets.
LATCH_TWINS = {"XRA": "XRB", "XNA": "XNB", "XPA": "XPB", "XSAP": "XSBP", "XSAN": "XSBN",
               "XN1P1": "XN2P1", "XN1P2": "XN2P2", "XN1N1": "XN2N1", "XN1N2": "XN2N2"}
LATCH_NETS = [("A", "B"), ("Z", "ZB"), ("S", "R"), ("N1", "N2"), ("QO", "QN")]


def latch(layout, cells):
    """Two mirror-image halves about the cross-coupled pair, then the DONE gate and output buffer.

    The latch decides on a few fC: a femtofarad more from SAE to one side than to the other shifted
    its decision by 15 uA, so every wire of one side has its mirror image on the other."""
    subckts = read_subckts([os.path.join(ROOT, "spice", "latch.sp")])
    ports, devs = flatten(subckts, "latch")
    by = {d.name: d for d in devs}
    twins = {**LATCH_TWINS, **{b: a for a, b in LATCH_TWINS.items()}}
    swap = {**dict(LATCH_NETS), **{b: a for a, b in LATCH_NETS}}
    used = set()

    def part(name, n=None, split=1):
        """n fingers of the device (all of it by default), each 1/(ng*split) of its width."""
        d = by[name]
        used.add(name)
        n = d.ng * split if n is None else n
        return [Finger(d.kind, snap(d.w / (d.ng * split)), d.l, d.g, d.s, d.d, name) for _ in range(n)]

    def twin(f):
        nets = [swap.get(n, n) for n in (f.g, f.s, f.d)]
        if f.owner != "dummy" and twins.get(f.owner, f.owner) != f.owner:
            me, other = by[f.owner], by[twins[f.owner]]
            if [other.g, other.s, other.d] != nets or (me.w, me.l, me.ng) != (other.w, other.l, other.ng):
                raise ValueError(f"latch: {other.name} is no mirror image of {me.name}")
            used.add(other.name)
        return Finger(f.kind, f.w, f.l, *nets, twins.get(f.owner, f.owner), flip=True)

    def cross(a, b, rail):
        """Half of the cross-coupled pair's ABBA-BAAB, behind a dummy; each device in four fingers."""
        fa, fb = part(a, 2, 4), part(b, 2, 4)
        return [dummy(fa[0], rail), fa[0], fb[0], fb[1], fa[1]]

    nsym = mirrored(part("XN1N1") + part("XN1N2") + part("XSAN") + cross("XNA", "XNB", "VSS"), twin)
    psym = mirrored(part("XN1P1") + part("XN1P2") + part("XSAP") + part("XRA")
                    + cross("XPA", "XPB", "VDD") + part("XEQ", 1, 2), twin)
    # both rows mirror about the same line
    wn, wp = width(cells, nsym), width(cells, psym)
    nrow, prow = Row("nmos"), Row("pmos")
    nrow.items.append(("gap", snap(max(0.0, (wp - wn) / 2))))
    prow.items.append(("gap", snap(max(0.0, (wn - wp) / 2))))
    nrow.items += [("finger", f) for f in nsym] + [("gap", GROUP_GAP)]
    prow.items += [("finger", f) for f in psym] + [("gap", GROUP_GAP)]
    for d in devs:
        if d.name not in used:
            (nrow if d.kind == "nmos" else prow).group(fingers(d), None, dummies=False)
    return prow, nrow, ports, LATCH_NETS


def write(name, maker, outdir):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = PcellCache(layout)
    prow, nrow, ports, pairs = maker(layout, cells)
    top = draw_cell(layout, cells, name, ports, nrow, prow, pairs)
    path = os.path.join(outdir, f"{name}.gds")
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False     # plain cells: the GDS reads the same without the kit's library
    layout.write(path, opts)
    return layout, top, path


def picture(paths, png, pixels=1400):
    """Both cells one above the other, drawn by KLayout's own viewer with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    both = db.Layout()
    both.dbu = 0.001
    top = both.create_cell("sense_core")
    y = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cell = part.top_cells()[0]
        into = both.create_cell(cell.name)
        into.copy_tree(cell)
        box = into.dbbox()
        top.insert(db.DCellInstArray(into.cell_index(), db.DTrans(db.DVector(-box.left, y - box.bottom))))
        y += box.height() + 5.0
    index = view.create_layout(True)
    view.cellview(index).layout().assign(both)
    view.cellview(index).set_cell_name("sense_core")
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(pixels * box.height() / box.width()) + 20
    view.save_image(png, pixels, height)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    ap.add_argument("--png", default=None)
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    done = {}
    for name, maker in (("conveyor_pair", conveyor_pair), ("latch", latch)):
        layout, top, path = write(name, maker, args.out)
        b = top.dbbox()
        print(f"{path}: {b.width():.2f} x {b.height():.2f} um")
        done[name] = (layout, top)
    if args.png:
        picture([os.path.join(args.out, f"{name}.gds") for name in done], args.png)
        print(f"{args.png}: {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
