#!/usr/bin/env python3
"""Sense core layout: the conveyor pair (two ccii and their conveyor_bias) and the latch."""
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

# Each cell is a row of NMOS below and a row of PMOS above (mirrored), facing one wiring channel. A
# device, or a group of matched devices, is drawn from the kit's multi-finger PCells. The gate poly is
# joined along the far side to a contact beside the first strip. Strips on the row's supply run out of
# the far side onto a wide Metal2 rail, two vias each. The other strips reach Metal2 bars on the channel
# side, one bar a net, and each bar and gate has one pin wire into the channel (Metal2 from the NMOS
# row, Metal4 from the PMOS row) that stops at its net's Metal3 track.
#
# Matched devices are typed as patterns of finger pairs, one letter a drain strip (a word of letters is
# one PCell, d a dummy): each device then has as many fingers pointing each way. The J sources of both
# conveyors and the bias reference are one group at the centre of the pair, whose source strips sit on a
# rail of their own fed straight from the VDD port; M2a/M2b, M3a/M4 and M3b/M5 are common-centroid
# groups within each conveyor; conveyor B is conveyor A's mirror image. The latch's cross-coupled NMOS
# and PMOS pairs are one-finger PCells in the rows A B B A | B A A B, and its B half is the mirror image
# of the A half with every net exchanged for its twin, down to twisted pairs of tracks. The script checks
# the centroids and finger directions of every matched group that it placed, and stops where they differ.
#
# Placement and track heights are typed below, and sizes come from the netlists, so a resize redraws.
# Next to each CELL.gds the script writes CELL_supply.sp, the resistance of the supply wiring that it
# drew, at the kit's worst-case sheet and via resistance; extraction is capacitance only.

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}

# Wiring rules used below (um): vias 0.19 with 0.05 end caps, metals 0.2 wide and 0.21 apart
# (Metal1 0.18; 0.24 beside a line wider than 0.39), Metal1 0.09 um2 and Metal2..4 0.144 um2 at least.
VIA = 0.19
VIA_SPACE = 0.22
WIRE = 0.20
PAD_W = 0.29          # Metal1 pad around a via: 0.05 on two sides
PAD_H = 0.35          # strip and gate pads: tall enough for Metal1's minimum area
STACK_H = 0.72        # Metal2..4 pads of a via stack: 0.2 wide needs 0.72 for 0.144 um2
CAP = 0.145           # wire end past a via centre: half a via and its 0.05 end cap
GATE_OFFSET = 0.51    # gate contact left of the first strip: two 0.2 wires 0.21 apart, with margin
BAR0 = 0.35           # first channel-side bar above the active
BAR_PITCH = 0.60
TRACK_PITCH = 0.42    # Metal3 tracks: 0.2 wide, 0.21 apart
TRACK_SPACE = 0.30    # between two tracks' ends on one height
UNIT_GAP = 0.30       # between PCells (two facing PMOS actives: their pSD merges)
GROUP_GAP = 0.50
RAIL_W = 2.2          # Metal2 supply rails, the tie strip under their outer part
RAIL_SPACE = 0.30     # rail to the gate wiring on the far side (0.24 beside a wide line)
STRAP_W = 0.60        # Metal2 strap from a follower's drain bar to the VDD rail
ISLAND_GAP = 3.5      # an NWell on another net: 1.8 um from the main well, with the enclosures

# Worst-case resistances, "SG13G2 Process Specification" (Rev. 1.2): section 2.13 (sheet
# resistance, maximum), section 2.14 (via resistance, maximum). Ohm per square and per via.
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
R_VIA = 20.0

STRIP_W = 0.16        # the PCells' Metal1 strips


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
    """The top cell's transistors by hierarchical name (XA.XJ), with nets (XA.S, or a port's net)."""
    devices = {}

    def walk(cell, prefix, netmap):
        for inst, nodes, model, params in subckts[cell][1]:
            nets = [netmap.get(n, prefix + n) for n in nodes]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices[prefix + inst] = Mos(prefix + inst, model[-4:], *nets, value(params["w"]) * 1e6,
                                             value(params["l"]) * 1e6, int(params.get("ng", 1)))
            elif model in subckts:
                walk(model, prefix + inst + ".", dict(zip(subckts[model][0], nets)))
            else:
                raise ValueError(f"{cell}: no subcircuit or kit device {model} for {inst}")

    ports = subckts[top][0]
    walk(top, "", {p: p for p in ports})
    return ports, devices


def cell_netlist(top, files):
    return flatten(read_subckts([os.path.join(ROOT, "spice", f) for f in files]), top)


# ---- Units and groups ------------------------------------------------------------------------

class Unit:
    """One PCell of nf equal fingers; strip k carries strips[k] (nf + 1 strips), finger k (between
    strips k and k + 1) belongs to owners[k]. flip draws it mirrored left to right."""

    def __init__(self, kind, wf, l, gate, strips, owners, dummy=False):
        self.kind, self.wf, self.l, self.gate = kind, snap(wf), l, gate
        self.strips, self.owners, self.dummy = strips, owners, dummy
        self.nf = len(owners)
        self.flip = False
        self.word = False           # a word of a pattern: placed on the pitch of the word before it
        self.x = 0.0


class Group:
    """Units side by side that share a gate net and one set of channel-side bars.

    pins: the strip of a bar's net that takes its channel pin, "first" or "last" in the group's order."""

    def __init__(self, units, pins=None):
        self.units, self.pins = units, dict(pins or {})


def mos_unit(mos, rail, nf=None):
    """A device, or nf of its fingers, as one PCell; a terminal on the row's rail on the even strips."""
    nf = nf or mos.ng
    common, own = (mos.d, mos.s) if mos.d == rail and mos.s != rail else (mos.s, mos.d)
    strips = [common if k % 2 == 0 else own for k in range(nf + 1)]
    return Unit(mos.kind, mos.w / mos.ng, mos.l, mos.g, strips, [mos.name] * nf)


def dummy_unit(like, rail):
    """A one-finger dummy of like's finger, every terminal on the row's rail."""
    return Unit(like.kind, like.wf, like.l, rail, [rail, rail], ["dummy"], dummy=True)


def whole(mos, rail, pins=None):
    return Group([mos_unit(mos, rail)], pins)


def pattern(devs, text, rail, pins=None):
    """A matched group typed as a pattern, for example "d ABBA d".

    Each letter is one drain strip of the device devs[letter] between two of its fingers, which
    therefore point opposite ways. A word of letters is one PCell, whose devices share its gate and
    its other strips; the space between two words is one finger pair left out, so that the strips
    of the whole group keep one pitch. d is a one-finger dummy on the row's rail."""
    units, count = [], {}
    for word in text.split():
        if word == "d":
            units.append(None)
            continue
        mos = [devs[c] for c in word]
        first = mos[0]
        if any((m.kind, m.g, m.s, round(m.l, 6), round(m.w / m.ng, 6))
               != (first.kind, first.g, first.s, round(first.l, 6), round(first.w / first.ng, 6)) for m in mos):
            raise ValueError(f"pattern {text!r}: its devices differ in kind, gate, source or finger")
        strips = [first.s]
        for m in mos:
            strips += [m.d, first.s]
            count[m.name] = count.get(m.name, 0) + 2
        units.append(Unit(first.kind, first.w / first.ng, first.l, first.g, strips,
                          [m.name for m in mos for _ in (0, 1)]))
        units[-1].word = True
    like = next(u for u in units if u)
    for m in devs.values():
        if m.name in count and count[m.name] != m.ng:
            raise ValueError(f"pattern {text!r} draws {count[m.name]} fingers of {m.name}, the netlist {m.ng}")
    return Group([u or dummy_unit(like, rail) for u in units], pins)


def singles(devs, text, rail):
    """A matched group of one-finger PCells, one per letter of devs, each its own group (with a gate of
    its own); d is a one-finger dummy on the rail."""
    groups = [Group([mos_unit(devs[c], rail, nf=1)]) if c != "d" else None for c in text.split()]
    like = next(g for g in groups if g).units[0]
    return [g or Group([dummy_unit(like, rail)]) for g in groups]


# ---- PCells ---------------------------------------------------------------------------------

class PcellCache:
    """One PCell variant per size, and its strips, poly and outline read from its own shapes."""

    def __init__(self, layout):
        self.ly, self.cache, self.geo = layout, {}, {}

    def get(self, name, **params):
        key = (name,) + tuple(sorted(params.items()))
        if key not in self.cache:
            self.cache[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.ly.layer(*LAYERS[layer]))).merged()
        return sorted((p.bbox().to_dtype(self.ly.dbu) for p in region.each()), key=lambda b: b.left)

    def geometry(self, u):
        """The unit's PCell facing up (channel side at the active's top): strips, gate contact, span."""
        key = (u.kind, u.wf, u.l, u.nf)
        if key not in self.geo:
            pc = self.get(u.kind, w=f"{snap(u.wf * u.nf):g}u", l=f"{u.l:g}u", ng=u.nf)
            strips = self.boxes(pc, "Metal1")
            polys = self.boxes(pc, "GatPoly")
            act = db.Region(pc.begin_shapes_rec(self.ly.layer(*LAYERS["Activ"]))).bbox().to_dtype(self.ly.dbu)
            if len(strips) != u.nf + 1 or len(polys) != u.nf:
                raise ValueError(f"unexpected PCell {key}")
            gx = snap(strips[0].center().x - GATE_OFFSET)
            pb = min(p.bottom for p in polys)
            self.geo[key] = {"cell": pc, "strips": strips, "polys": polys, "top": act.top, "pb": pb,
                             "gate": (gx, snap(pb - 0.15)), "span": (gx - 0.15, act.right)}
        return self.geo[key]

    def width(self, u):
        left, right = self.geometry(u)["span"]
        return right - left


def strip_x(cells, u, k):
    """Strip k's centre from the unit's left edge, unflipped."""
    geo = cells.geometry(u)
    return geo["strips"][k].center().x - geo["span"][0]


def place(cells, items, x, gap=GROUP_GAP, unit_gap=UNIT_GAP):
    """Groups (and float gaps) left to right from x; returns the end. Words of a pattern that follow
    each other are two strip pitches apart, strip to strip."""
    for it in items:
        if isinstance(it, float):
            x += it
            continue
        prev = None
        for u in it.units:
            if prev is not None and u.word:
                pitch = strip_x(cells, prev, 1) - strip_x(cells, prev, 0)
                x = prev.x + strip_x(cells, prev, prev.nf) + 2 * pitch - strip_x(cells, u, 0)
            u.x = snap(x)
            x += cells.width(u) + unit_gap
            prev = u if u.word else None
        x += gap - unit_gap
    return x - gap


def end_left(cells, items, x):
    """Places items so that the last ends at x."""
    place(cells, items, x - place(cells, items, 0.0))


def centre(cells, g, xc):
    """Shifts a placed group so that the middle of its outermost device strips lies on xc."""
    real = [u for u in g.units if not u.dummy]
    lo = real[0].x + strip_x(cells, real[0], 0)
    hi = real[-1].x + strip_x(cells, real[-1], real[-1].nf)
    shift = xc - (lo + hi) / 2
    for u in g.units:
        u.x = snap(u.x + shift)


def mirror(cells, groups, xc, twin_dev, twin_net):
    """The mirror image about x = xc of placed groups, on the twin devices and nets."""
    out = []
    for g in groups:
        units = []
        for u in g.units:
            t = Unit(u.kind, u.wf, u.l, twin_net(u.gate), [twin_net(n) for n in u.strips],
                     [o if o == "dummy" else twin_dev(o) for o in u.owners], u.dummy)
            t.flip = not u.flip
            t.x = snap(2 * xc - u.x - cells.width(u))
            units.append(t)
        out.append(Group(units, {twin_net(n): which for n, which in g.pins.items()}))
    return out


def unit_trans(cells, u, y_face, pmos):
    """NMOS faces up with its active's top on y_face; PMOS is mirrored and faces down."""
    geo = cells.geometry(u)
    left, right = geo["span"]
    dx = u.x + right if u.flip else u.x - left
    dy = y_face + geo["top"] if pmos else y_face - geo["top"]
    return db.DCplxTrans(1.0, 180.0 if u.flip else 0.0, pmos != u.flip, db.DVector(dx, dy))


# ---- Drawing ---------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell
        self.idx = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, trans=None):
        b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.idx[layer]).insert(trans * b if trans is not None else b)

    def via(self, layer, x, y, trans=None):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, trans)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.idx[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def stack(self, x, y):
        """Via2 and Via3 on a PMOS pin's Metal2, their Metal3 pad reaching up, away from the channel."""
        self.via("Via2", x, y)
        self.via("Via3", x, y)
        self.box("Metal3", x - WIRE / 2, y - CAP, x + WIRE / 2, y - CAP + STACK_H)


class Network:
    """Resistors of the drawn supply wiring, and the device fingers on it (tap lines)."""

    def __init__(self):
        self.res, self.taps, self.count = [], [], 0

    def node(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def add(self, a, b, ohms):
        self.res.append((a, b, ohms))

    def ladder(self, layer, width, points, name):
        """A wire along x; points (x, node, ohms) join it at x through ohms, (x, node, None) is the wire
        itself at x. Returns the wire's node at each x."""
        xs = sorted(set(snap(x) for x, _, _ in points))
        at = {x: self.node(name) for x in xs}
        named = set()
        for x, node, ohms in points:
            if ohms is None and snap(x) not in named:
                at[snap(x)] = node
                named.add(snap(x))
        for x, node, ohms in points:
            if node != at[snap(x)]:
                # a second wire node at one x (a feed under the port) is the same point
                self.add(at[snap(x)], node, ohms if ohms is not None else 1e-3)
        for a, b in zip(xs, xs[1:]):
            self.add(at[a], at[b], SHEET[layer] * (b - a) / width)
        return at

    def write(self, path, cell):
        with open(path, "w") as f:
            f.write(f"* {cell}: resistance of the drawn supply wiring, written by layout/sense_core.py from what it\n"
                    "* drew, at the worst-case sheet and via resistance; '*tap NODE TERMINAL KIND D G S W L' is a\n"
                    "* finger whose drain or source (TERMINAL) lies on the wiring at NODE; VDD and VSS are the ports\n")
            for tap in self.taps:
                f.write("*tap " + " ".join(str(v) for v in tap) + "\n")
            for k, (a, b, ohms) in enumerate(self.res):
                f.write(f"R{k + 1} {a} {b} {ohms:.6g}\n")


class Drawing:
    """One cell being drawn: its rows, pins into the channel, supply wiring and placed fingers."""

    def __init__(self, layout, cells, name, devs):
        self.ly, self.cells, self.devs = layout, cells, devs
        self.top = layout.create_cell(name)
        self.cv = Canvas(layout, self.top)
        self.pins = []              # (net, x, y, kind): "n"/"p" a bar's pin, "gaten"/"gatep" a gate contact
        self.fingers = []           # (owner, x, direction) of every placed finger
        self.rail_strips = {}       # row -> [(x, node, ohms)]: strips joined to the row's rail
        self.straps = []            # (x, y, node): bars of VDD on the NMOS row, strapped to the VDD rail
        self.over_pins = []         # (net, x, y): pins of the nets carried over the rows
        self.net = Network()

    def tap_fingers(self, u, k, node):
        """Tap lines for the fingers beside strip k of unit u that have their drain or source there."""
        for f in (k - 1, k):
            if 0 <= f < u.nf:
                m = self.devs[u.owners[f]]
                if m.d in ("VDD", "VSS") and m.s in ("VDD", "VSS"):
                    continue
                term = "s" if u.strips[k] == m.s else "d"
                self.net.taps.append((node, term, m.kind, m.d, m.g, m.s, f"{u.wf:g}", f"{u.l:g}"))

    def draw_group(self, g, row, y_face, rail, rail_via_y):
        """A group's PCells, gate wiring, strips on the rail and channel-side bars; pins into the channel.

        The gate poly of each PCell is joined on the far side to one contact beside its first strip; a
        group of several PCells joins those contacts with a Metal2 bus, and the first contact's wire
        takes the gate into the channel. Strips on the row's rail run out of the far side to two vias
        in the rail. The other strips reach bars on the channel side, one Metal2 bar a net, the longest
        nearest the active; each bar has one channel pin."""
        cv, cells, pmos = self.cv, self.cells, row == "p"
        sign = -1 if pmos else 1
        strips_of, gates = {}, []
        for u in g.units:
            geo = cells.geometry(u)
            t = unit_trans(cells, u, y_face, pmos)
            inv = t.inverted()
            self.top.insert(db.DCellInstArray(geo["cell"].cell_index(), t))
            gx, gy = geo["gate"]
            pb = geo["pb"]
            cv.box("GatPoly", gx - 0.15, pb - 0.30, geo["polys"][-1].right, pb, t)
            cv.box("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08, t)
            cv.box("Metal1", gx - PAD_W / 2, gy - PAD_H / 2, gx + PAD_W / 2, gy + PAD_H / 2, t)
            if u.dummy:
                s0 = geo["strips"][0]
                cv.box("Metal1", gx - PAD_W / 2, gy - PAD_H / 2, s0.right, s0.bottom + 0.10, t)
            else:
                cv.via("Via1", gx, gy, t)
                gates.append(t * db.DPoint(gx, gy))
            xs = [snap((t * db.DPoint(b.center().x, 0)).x) for b in geo["strips"]]
            for k, owner in enumerate(u.owners):
                m = self.devs.get(owner)
                if m and m.s != m.d:
                    s, d = (xs[k], xs[k + 1]) if u.strips[k] == m.s else (xs[k + 1], xs[k])
                    self.fingers.append((owner, snap((s + d) / 2), 1 if d > s else -1))
            yv = [(inv * db.DPoint(0, rail_via_y - sign * n * (VIA + VIA_SPACE))).y for n in (0, 1)]
            for k, (net, b) in enumerate(zip(u.strips, geo["strips"])):
                if net == rail or u.dummy:
                    cx = b.center().x
                    cv.box("Metal1", b.left, b.bottom - 0.3, b.right, b.bottom + 0.01, t)
                    cv.box("Metal1", cx - PAD_W / 2, min(yv) - CAP, cx + PAD_W / 2, b.bottom - 0.3, t)
                    cv.box("Metal1", cx - PAD_W / 2, min(yv) - CAP, cx + PAD_W / 2, max(yv) + CAP, t)
                    for y in yv:
                        cv.via("Via1", cx, y, t)
                    if not u.dummy:
                        node = self.net.node("t")
                        ohms = SHEET["Metal1"] * (0.3 / STRIP_W + (b.bottom - 0.3 - max(yv)) / PAD_W) + R_VIA / 2
                        self.rail_strips.setdefault(row, []).append((xs[k], node, ohms))
                        self.tap_fingers(u, k, node)
                else:
                    strips_of.setdefault(net, []).append((u, t, b, xs[k], k))
        if len(gates) > 1:
            cv.box("Metal2", min(p.x for p in gates) - CAP, gates[0].y - WIRE / 2,
                   max(p.x for p in gates) + CAP, gates[0].y + WIRE / 2)
        if gates:
            first = gates[-1] if g.units[0].flip else gates[0]
            gate = next(u.gate for u in g.units if not u.dummy)
            self.pins.append((gate, snap(first.x), snap(first.y), "gate" + row))
        spans = {n: (min(s[3] for s in v), max(s[3] for s in v)) for n, v in strips_of.items()}
        # the longest bar nearest the active; between equal ones, the group's order, which a mirror image keeps
        first = {n: min(g.units.index(u) * 1000 + k for u, _, _, _, k in v) for n, v in strips_of.items()}
        order = sorted(spans, key=lambda n: (spans[n][0] - spans[n][1], first[n]))
        for k, net in enumerate(order):
            for u, t, b, x, _ in strips_of[net]:
                ly = self.cells.geometry(u)["top"] + BAR0 + k * BAR_PITCH
                cx = b.center().x
                cv.box("Metal1", b.left, b.top - 0.01, b.right, ly, t)
                cv.box("Metal1", cx - PAD_W / 2, ly - PAD_H / 2, cx + PAD_W / 2, ly + PAD_H / 2, t)
                cv.via("Via1", cx, ly, t)
            y = snap(y_face + sign * (BAR0 + k * BAR_PITCH))
            lo, hi = spans[net]
            if hi - lo < STACK_H:
                # a short bar as a square pad, for Metal2's minimum area
                cv.box("Metal2", (lo + hi) / 2 - 0.195, y - 0.195, (lo + hi) / 2 + 0.195, y + 0.195)
            cv.box("Metal2", lo - CAP, y - WIRE / 2, hi + CAP, y + WIRE / 2)
            which = g.pins.get(net, "first")
            x = lo if (which == "first") != g.units[0].flip else hi
            if not pmos and any(a - 0.5 < x < b + 0.5 for a, b in (spans[n] for n in order[k + 1:])):
                raise ValueError(f"{net}: its pin at x = {x} would cross a bar further out")
            if net in ("VDD", "VSS"):
                if pmos or net == "VSS":
                    raise ValueError(f"{net} on the channel side of the {row} row")
                points = []
                for u, t, b, xs_, sk in strips_of[net]:
                    node = self.net.node("t")
                    ohms = SHEET["Metal1"] * abs(y - (t * db.DPoint(0, b.top)).y) / STRIP_W + R_VIA
                    points.append((xs_, node, ohms))
                    self.tap_fingers(u, sk, node)
                end = self.net.node("s")
                points.append((x, end, 1e-3))
                self.net.ladder("Metal2", WIRE, points, "b")
                self.straps.append((x, y, end))
            else:
                self.pins.append((net, x, y, row))

    def channel(self, tracks, y0, ports, xc, over=(), bridges=None, y_bridge=None):
        """Metal3 tracks at typed heights from y0 up, and each pin's vertical wire to its net's track.

        NMOS pins reach their track on Metal2 going up, PMOS pins on Metal4 going down. "P/Q" on one
        height and "Q/P" on a higher one is a twisted pair: P's pins left of the centre xc and Q's right
        of it on the first, the others on the second, so that each net's wiring is its twin's mirror
        image; one net changes height near the centre on Metal2, the other on Metal4, and the next pair
        up the other way round. A port with a single pin has no track: its label sits on the pin. The
        PMOS gates of the nets in over are joined on Metal5 above the PMOS row. A net N in bridges = {N:
        (x_a, x_b)} has two tracks, N< for its pins left of x_b and N> for the others, joined at x_a and
        x_b by Metal4 wires up to a Metal5 wire at y_bridge, over the PMOS row."""
        cv = self.cv
        height, twists = {}, []
        for t, line in enumerate(tracks):
            for item in line.split():
                left, _, right = item.partition("/")
                for net, side in ((left, "L"), (right, "R")) if right else ((left, ""),):
                    if (net, side) in height:
                        raise ValueError(f"{net} has two tracks")
                    height[(net, side)] = snap(y0 + t * TRACK_PITCH)
                lower = [u for u in range(t) if f"{right}/{left}" in tracks[u].split()]
                if right and lower:
                    twists.append((right, left, snap(y0 + lower[0] * TRACK_PITCH), snap(y0 + t * TRACK_PITCH)))
        twists.sort(key=lambda tw: tw[2])
        bridges = bridges or {}
        pins_of = {}
        for net, x, y, kind in self.pins:
            if net in bridges:
                net += "<" if x < bridges[net][1] else ">"
            pins_of.setdefault(net, []).append((x, y, kind))
        for net, (x_a, x_b) in bridges.items():
            pins_of[net + "<"].append((x_a, None, "bridge"))
            pins_of[net + ">"].append((x_b, None, "bridge"))
        if ("VDD", "") in height:
            for x, y, _ in self.straps:
                pins_of.setdefault("VDD", []).append((x, None, "strap"))
        for net in over:
            self.over(net, pins_of.pop(net, []))
        # jogs: a Metal2 wire at x2 between the heights, and on Metal4 a wire up at x4 and over to x_far
        jog, paths = {}, []
        for k, (p, q, y_low, y_high) in enumerate(twists):
            s = -1 if k % 2 == 0 else 1
            x2, x4, x_far = xc - 0.3 * s, xc + 0.3 * s, xc - 0.9 * s
            metal2, metal4 = (p, q) if s > 0 else (q, p)
            jog[(metal2, "L")] = jog[(metal2, "R")] = x2
            jog[(metal4, "L")], jog[(metal4, "R")] = (x_far, x4) if s > 0 else (x4, x_far)
            paths.append((x2, x4, x_far, y_low, y_high))
        pieces = {}
        for net, pins in pins_of.items():
            if (net, "") in height:
                pieces[(net, "")] = pins
            elif (net, "L") in jog:
                pieces[(net, "L")] = [p for p in pins if p[0] < xc] + [(jog[(net, "L")], None, "jog")]
                pieces[(net, "R")] = [p for p in pins if p[0] > xc] + [(jog[(net, "R")], None, "jog")]
            elif len(pins) == 1 and net in ports:
                x, y, kind = pins[0]
                if kind.startswith("gate"):
                    cv.box("Metal2", x - WIRE / 2, y - CAP, x + WIRE / 2,
                           y - CAP + STACK_H * (1 if kind == "gaten" else -1))
            else:
                raise ValueError(f"{net} has {len(pins)} pins and no track: {pins}")
        spans = {key: (min(x for x, _, _ in pins) - CAP, max(x for x, _, _ in pins) + CAP)
                 for key, pins in pieces.items()}
        for key in height:
            if key not in spans:
                raise ValueError(f"the track of {key[0]} joins no pins")
        for key, (a, b) in spans.items():
            if b - a < STACK_H:
                a, b = (a + b - STACK_H) / 2, (a + b + STACK_H) / 2
            spans[key] = (snap(a), snap(b))
        by_height = {}
        for key, y in height.items():
            by_height.setdefault(y, []).append(key)
        for y, keys in by_height.items():
            keys.sort(key=lambda k: spans[k][0])
            for k1, k2 in zip(keys, keys[1:]):
                if spans[k1][1] + TRACK_SPACE > spans[k2][0]:
                    raise ValueError(f"the tracks of {k1[0]} {spans[k1]} and {k2[0]} {spans[k2]} overlap at y = {y}")
        for key, (a, b) in spans.items():
            ty = height[key]
            cv.box("Metal3", a, ty - WIRE / 2, b, ty + WIRE / 2)
            for x, y, kind in pieces[key]:
                if kind == "strap":
                    cv.via("Via2", x, ty)
                elif kind in ("n", "gaten"):
                    top = max(ty + CAP, y + STACK_H - CAP)
                    cv.box("Metal2", x - WIRE / 2, y - CAP, x + WIRE / 2, top)
                    cv.via("Via2", x, ty)
                elif kind == "bridge":
                    cv.via("Via3", x, ty)
                    cv.box("Metal4", x - WIRE / 2, ty - CAP, x + WIRE / 2, y_bridge + CAP)
                    cv.via("Via4", x, y_bridge)
                elif kind in ("p", "gatep"):
                    if kind == "gatep":
                        cv.box("Metal2", x - WIRE / 2, self.y_pin_p - CAP, x + WIRE / 2, y + CAP)
                        y = self.y_pin_p
                    cv.stack(x, y)
                    bottom = min(ty - CAP, y + CAP - STACK_H)
                    cv.box("Metal4", x - WIRE / 2, bottom, x + WIRE / 2, y + CAP)
                    cv.via("Via3", x, ty)
        for x2, x4, x_far, y_low, y_high in paths:
            cv.via("Via2", x2, y_low)
            cv.via("Via2", x2, y_high)
            cv.box("Metal2", x2 - WIRE / 2, y_low - 0.15, x2 + WIRE / 2, y_high + 0.15)
            cv.via("Via3", x4, y_low)
            cv.via("Via3", x_far, y_high)
            cv.box("Metal4", x4 - CAP, y_low - WIRE / 2, x4 + CAP, y_low + WIRE / 2)
            cv.box("Metal4", x4 - WIRE / 2, y_low - WIRE / 2, x4 + WIRE / 2, y_high + WIRE / 2)
            cv.box("Metal4", min(x4, x_far) - CAP, y_high - WIRE / 2, max(x4, x_far) + CAP, y_high + WIRE / 2)
        for net, (x_a, x_b) in bridges.items():
            cv.box("Metal5", x_a - CAP, y_bridge - WIRE / 2, x_b + CAP, y_bridge + WIRE / 2)

    def over(self, net, pins):
        """A net of PMOS gates wired on Metal5 above the PMOS row's far side: a stack on each gate contact."""
        cv = self.cv
        if not pins or any(kind != "gatep" for _, _, kind in pins):
            raise ValueError(f"{net}: only PMOS gates can be wired over the PMOS row")
        y5 = snap(max(y for _, y, _ in pins) + 0.6)
        for x, y, _ in pins:
            for layer in ("Metal2", "Metal3"):
                cv.box(layer, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
            cv.via("Via2", x, y)
            cv.via("Via3", x, y)
            cv.box("Metal4", x - WIRE / 2, y - 0.195, x + WIRE / 2, y5 + CAP)
            cv.via("Via4", x, y5)
        xs = [x for x, _, _ in pins]
        cv.box("Metal5", min(xs) - CAP, y5 - WIRE / 2, max(xs) + CAP, y5 + WIRE / 2)
        self.over_pins += [(net, x, y) for x, y, _ in pins]

    def label(self, net, x, y, layer="Metal2"):
        self.cv.box(f"{layer}.pin", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.cv.text(f"{layer}.text", net, x, y)


def far_side(cells, u, y_face, pmos):
    """The far-side extent of a unit (its gate contact's wiring and poly bar), in the cell."""
    geo = cells.geometry(u)
    gx, gy = geo["gate"]
    low = min(gy - CAP, geo["pb"] - 0.30)
    return snap(y_face + (geo["top"] - low) if pmos else y_face - (geo["top"] - low))


def via_array(cv, layer, x0, x1, y0, y1):
    """Vias of layer filling a box, on a 0.41 um pitch; returns how many."""
    pitch = VIA + VIA_SPACE
    nx = max(1, int((x1 - x0 - VIA - 0.1) / pitch) + 1)
    ny = max(1, int((y1 - y0 - VIA - 0.1) / pitch) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            cv.via(layer, snap(cx + (i - (nx - 1) / 2) * pitch), snap(cy + (j - (ny - 1) / 2) * pitch))
    return nx * ny


class Tie:
    """A well island's own tie, 1 um square, in the PMOS row beside its device."""

    def __init__(self, net):
        self.net, self.x = net, 0.0


def place_row(cells, items, x):
    """Groups, ties and float gaps left to right from x; returns the end."""
    for it in items:
        if isinstance(it, float):
            x += it
        elif isinstance(it, Tie):
            it.x = snap(x)
            x += 1.0 + GROUP_GAP
        else:
            x = place(cells, [it], x) + GROUP_GAP
    return x - GROUP_GAP


def groups_of(items):
    return [it for it in items if isinstance(it, Group)]


def extent(cells, items):
    xs = []
    for it in items:
        if isinstance(it, Tie):
            xs += [it.x, it.x + 1.0]
        elif isinstance(it, Group):
            for u in it.units:
                xs += [u.x, u.x + cells.width(u)]
    return min(xs), max(xs)


def draw_cell(layout, cells, name, devs, spec):
    """Both rows, the channel, rails, ties, wells, straps, labels and the supply network."""
    d = Drawing(layout, cells, name, devs)
    cv = d.cv
    nrow, prow = spec["nrow"], spec["prow"]
    x0 = min(extent(cells, nrow)[0], extent(cells, prow)[0]) - 1.0
    x1 = max(extent(cells, nrow)[1], extent(cells, prow)[1]) + 1.0
    xc = spec.get("centre", (x0 + x1) / 2)

    # NMOS row, active tops on y = 0, VSS rail below
    n_units = [u for g in groups_of(nrow) for u in g.units]
    n_edge = snap(min(far_side(cells, u, 0.0, False) for u in n_units) - RAIL_SPACE)
    for g in groups_of(nrow):
        d.draw_group(g, "n", 0.0, "VSS", n_edge - 0.30)

    # channel height from the typed tracks and the PMOS bars
    bars_p = max(len({n for u in g.units for n in u.strips if n != "VDD" and not u.dummy}) for g in groups_of(prow))
    bar_n = max([y for _, _, y, k in d.pins if k == "n"] + [BAR0])
    y0 = snap(bar_n + 0.45)
    d.y_pin_p = snap(y0 + (len(spec["tracks"]) - 1) * TRACK_PITCH + 0.60)
    y_pface = snap(d.y_pin_p + BAR0 + bars_p * BAR_PITCH)

    # PMOS row, mirrored, VDD rail above
    p_units = [u for g in groups_of(prow) for u in g.units]
    p_edge = snap(max(far_side(cells, u, y_pface, True) for u in p_units) + RAIL_SPACE)
    for g in groups_of(prow):
        d.draw_group(g, "p", y_pface, "VDD", p_edge + 0.30)
    row_top = max(far_side(cells, u, y_pface, True) for u in p_units)
    for tie in [it for it in prow if isinstance(it, Tie)]:
        ty = snap(y_pface + 0.3)
        cx, cy = tie.x + 0.5, ty + 0.5
        layout_tie = cells.get("ntap1", w="1u", l="1u")
        d.top.insert(db.DCellInstArray(layout_tie.cell_index(), db.DTrans(db.DVector(tie.x, ty))))
        cv.box("Metal1", cx - PAD_W / 2, cy - PAD_H / 2, cx + PAD_W / 2, cy + PAD_H / 2)
        cv.via("Via1", cx, cy)
        cv.box("Metal2", cx - WIRE / 2, cy - CAP, cx + WIRE / 2, cy - CAP + STACK_H)
        d.pins.append((tie.net, cx, cy, "p"))

    d.channel(spec["tracks"], y0, spec["ports"], xc, spec.get("over", ()), spec.get("bridges"), snap(row_top + 1.2))

    # rails: Metal2, the tie strip under their outer part, the tie joined to its rail at the centre
    n_rail = (snap(n_edge - RAIL_W), n_edge)
    cv.box("Metal2", x0, n_rail[0], x1, n_rail[1])
    ptap = cells.get("ptap1", w=f"{snap(x1 - x0 - 0.4):g}u", l="0.78u")
    py = snap(n_edge - RAIL_W + 0.15)
    d.top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DVector(x0 + 0.2, py))))
    via_array(cv, "Via1", xc - 1.0, xc + 1.0, py + 0.09, py + 0.69)
    cv.box("Metal2", xc - 1.2, py, xc + 1.2, n_rail[1])          # the tie's own tab on the rail
    p_rail = (p_edge, snap(p_edge + RAIL_W))
    ny = snap(p_rail[1] - 1.1)
    cuts = sorted(spec.get("islands", []))
    stretches, a = [], x0
    for i0, i1 in cuts:
        stretches.append((a, i0 - ISLAND_GAP + 0.5))
        a = i1 + ISLAND_GAP - 0.5
    stretches.append((a, x1))
    for s0, s1 in stretches:
        ntap = cells.get("ntap1", w=f"{snap(s1 - s0 - 0.4):g}u", l="1u")
        d.top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(s0 + 0.2, ny))))
        cv.box("NWell", s0 - 0.1, y_pface - 0.5, s1 + 0.1, ny + 1.24)
        via_array(cv, "Via1", (s0 + s1) / 2 - 0.6, (s0 + s1) / 2 + 0.6, ny + 0.03, ny + 0.97)
        cv.box("Metal2", (s0 + s1) / 2 - 0.8, p_rail[0], (s0 + s1) / 2 + 0.8, ny + 1.0)
    for i0, i1 in cuts:
        cv.box("NWell", i0, y_pface - 0.5, i1, row_top + 0.2)

    # the VDD rail in pieces, each fed from the port on a Metal3 bar over the centre
    splits = spec.get("vdd_split", [])
    edges = [x0] + [e for a, b in splits for e in (a - 0.6, a, b, b + 0.6)] + [x1]
    pieces = [(edges[k], edges[k + 1]) for k in range(0, len(edges), 2)]
    for a, b in pieces:
        cv.box("Metal2", a, p_rail[0], b, p_rail[1])
    feeds = []
    if splits:
        bar = (pieces[0][1] - 1.5, pieces[-1][0] + 1.5)
        cv.box("Metal3", bar[0], p_rail[0], bar[1], p_rail[1])
        for a, b in pieces:
            fx = b - 0.75 if b <= xc else a + 0.75 if a >= xc else xc
            n = via_array(cv, "Via2", fx - 0.6, fx + 0.6, p_rail[0] + 0.2, p_rail[1] - 0.2)
            feeds.append((a, b, fx, n))
        d.label("VDD", xc, (p_rail[0] + p_rail[1]) / 2, "Metal3")
    else:
        d.label("VDD", xc, (p_rail[0] + p_rail[1]) / 2)
    d.label("VSS", xc, n_edge - 0.3)

    # straps from the NMOS row's VDD bars to the rail
    for x, y, node in d.straps:
        cv.box("Metal2", x - STRAP_W / 2, y - WIRE / 2, x + STRAP_W / 2, p_rail[0] + 0.5)

    # supply network
    net = d.net
    net.ladder("Metal2", RAIL_W, d.rail_strips.get("n", []) + [(xc, "VSS", None)], "vss")
    if feeds:
        net.ladder("Metal3", RAIL_W, [(xc, "VDD", None)] + [(fx, f"feed{k}", None) for k, (_, _, fx, _) in enumerate(feeds)],
                   "pin")
    for k, (a, b) in enumerate(pieces):
        points = [p for p in d.rail_strips.get("p", []) if a <= p[0] <= b]
        points += [(x, node, SHEET["Metal2"] * (p_rail[0] + 0.5 - y) / STRAP_W)
                   for x, y, node in d.straps if a <= x <= b]
        if feeds:
            fx, n = feeds[k][2], feeds[k][3]
            points.append((fx, f"feed{k}", R_VIA / n))
        else:
            points.append((xc, "VDD", None))
        net.ladder("Metal2", RAIL_W, points, f"vdd{k}_")

    # labels of the other ports, on one of their pins
    for port in spec["ports"]:
        if port in ("VDD", "VSS"):
            continue
        cands = [(x, y) for n, x, y, _ in d.pins if n == port] + [(x, y) for n, x, y in d.over_pins if n == port]
        if not cands:
            raise ValueError(f"{name}: port {port} has no pin")
        x, y = max(cands) if port in spec.get("right_ports", ()) else min(cands)
        d.label(port, x, y)
    check_matching(d.fingers, spec["matched"], spec.get("balanced", ()))
    return d


def check_matching(fingers, matched, balanced=()):
    """Each matched set of devices shares one centroid, and each of their fingers (and those of the
    balanced devices) points as often one way as the other; stops on the first that does not."""
    where = {}
    for owner, x, direction in fingers:
        where.setdefault(owner, []).append((x, direction))
    for names in matched:
        centres = {}
        for n in names:
            if n not in where:
                raise ValueError(f"matched device {n} is not placed")
            centres[n] = sum(x for x, _ in where[n]) / len(where[n])
        if max(centres.values()) - min(centres.values()) > 0.002:
            raise ValueError("centroids differ: " + ", ".join(f"{n} {c:.4f}" for n, c in centres.items()))
    for n in sorted(set(n for names in matched for n in names) | set(balanced)):
        if n not in where:
            raise ValueError(f"device {n} is not placed")
        if sum(direction for _, direction in where[n]):
            ways = sum(1 for _, direction in where[n] if direction > 0)
            raise ValueError(f"{n}: {ways} fingers point one way, {len(where[n]) - ways} the other")


# ---- The conveyor pair ----------------------------------------------------------------------

def conveyor_pair(layout, cells):
    """Conveyor A, the bias and conveyor B, the mirror image of A, about the bias's centre.

    The J sources of both conveyors and the bias reference (M) are one interdigitated group at the
    centre, whose source strips have a rail of their own fed straight from the VDD port. Within each
    conveyor the ratioed devices are common-centroid groups, M2a/M2b above the Z mirror's M3b/M5 and
    the X loop's M3a/M4. Each follower M1 takes its drain current from the VDD rail on a strap. The
    bias's PMOS devices that are not in the J group lie above the followers."""
    ports, devs = cell_netlist("conveyor_pair", ("conveyor_pair.sp", "ccii.sp", "conveyor_bias.sp"))
    a = {k[3:]: v for k, v in devs.items() if k.startswith("XA.")}
    b = {k[6:]: v for k, v in devs.items() if k.startswith("XBIAS.")}

    # conveyor A, from the cell's outer edge inwards
    nrow_a = [whole(a["XM1"], "VSS", {"XA.S": "last", "VDD": "first"}),
              whole(a["XMwr"], "VSS"), whole(a["XMis"], "VSS"),
              pattern({"A": a["XM3a"], "B": a["XM4"]}, "d BBABABB d", "VSS"),
              pattern({"A": a["XM3b"], "B": a["XM5"]}, "d ABBA d", "VSS")]
    prow_a = [whole(a["XMoff"], "VDD"),
              pattern({"A": a["XM2a"], "B": a["XM2b"]}, "d BABBBBABBABBBBAB d", "VDD", {"DL": "last"})]
    # the bias: the J group and the island of XMs at the centre, the rest above the followers
    jgroup = pattern({"A": a["XJ"], "B": devs["XB.XJ"], "M": b["XMref"]},
                     "d MMMBABAAM MBBABAMMM d", "VDD", {"DLB": "last", "XBIAS.D": "last"})
    pleft = [whole(b[n], "VDD") for n in ("XM2r", "XJ1r")]
    pright = [whole(b[n], "VDD") for n in ("XIp", "XGoff", "XMpn", "XCc1")]
    island, tie = whole(b["XMs"], "VDD"), Tie("XBIAS.D")
    nbias = [whole(b[n], "VSS") for n in ("XCy1", "XM1r", "XMnr", "XMnd", "XMnip", "XMstart", "XIn", "XYoff",
                                          "XS1a", "XS1b", "XS2a", "XS2b", "XS3a", "XS3b", "XS4a", "XS4b", "XCy2")]

    x0 = 3.0
    end_n = place_row(cells, nrow_a, x0)
    place_row(cells, prow_a, end_n - place_row(cells, prow_a, 0.0))
    strap_x = nrow_a[0].units[0].x + strip_x(cells, nrow_a[0].units[0], 1) + STRAP_W / 2 + 0.6
    place(cells, pleft, strap_x)
    w_jgroup = place(cells, [jgroup], 0.0)
    w_island = place_row(cells, [island, 0.2, tie], 0.0)
    w_nbias = place(cells, nbias, 0.0)
    xc = snap(end_n + GROUP_GAP + max(w_nbias / 2, w_jgroup / 2 + GROUP_GAP + 2 * ISLAND_GAP + w_island))
    place(cells, [jgroup], xc - w_jgroup / 2)
    centre(cells, jgroup, xc)
    j_end = jgroup.units[-1].x + cells.width(jgroup.units[-1])
    end_isl = place_row(cells, [island, 0.2, tie], j_end + GROUP_GAP + ISLAND_GAP)
    place(cells, nbias, xc - w_nbias / 2)
    place(cells, pright, 2 * xc - strap_x - place(cells, pright, 0.0))

    # conveyor B, the mirror image of A
    twin_dev = lambda n: "XB." + n[3:] if n.startswith("XA.") else n
    nets = {}
    for name, m in devs.items():
        if name.startswith("XA."):
            t = devs[twin_dev(name)]
            for na, nb in ((m.d, t.d), (m.g, t.g), (m.s, t.s)):
                if nets.setdefault(na, nb) != nb:
                    raise ValueError(f"conveyor B is no mirror image of A at {name}")
    twin_net = lambda n: nets.get(n, n)
    nrow_b = mirror(cells, groups_of(nrow_a), xc, twin_dev, twin_net)
    prow_b = mirror(cells, groups_of(prow_a), xc, twin_dev, twin_net)

    jx = (jgroup.units[0].x - 0.6, j_end + 0.6)
    return dict(ports=ports, devs=devs, centre=xc,
                nrow=groups_of(nrow_a) + nbias + nrow_b,
                prow=pleft + groups_of(prow_a) + [jgroup, island, tie] + prow_b + pright,
                islands=[(island.units[0].x - 0.5, end_isl + 0.5)], vdd_split=[jx],
                tracks=TRACKS_PAIR,
                matched=[("XA.XJ", "XB.XJ", "XBIAS.XMref"), ("XA.XM2a", "XA.XM2b"), ("XB.XM2a", "XB.XM2b"),
                         ("XA.XM3a", "XA.XM4"), ("XB.XM3a", "XB.XM4"), ("XA.XM3b", "XA.XM5"), ("XB.XM3b", "XB.XM5")],
                balanced=("XA.XM1", "XB.XM1"), right_ports={"DLB", "ZB", "WDB"})


TRACKS_PAIR = [
    "Y",
    "XA.S XB.S",
    "DA DAB",
    "XA.DB XB.DB",
    "DL DLB",
    "ND",
    "EN",
    "G",
    "XBIAS.D",
    "XBIAS.SR",
    "XBIAS.ENB",
    "VDD",
    "XBIAS.S1 XBIAS.S2 XBIAS.S3 XBIAS.S4",
]


# ---- The latch ------------------------------------------------------------------------------

# the latch's two sides, device for device (XEQ joins them and is its own twin)
LATCH_TWINS = {"XRA": "XRB", "XNA": "XNB", "XPA": "XPB", "XSAP": "XSBP", "XSAN": "XSBN", "XEQ": "XEQ"}
# the logic after the detectors, beyond the B half: the NOR SR latch, DONE and the output buffer
LOGIC_N = ("XN2N1", "XN2N2", "XN1N2", "XN1N1", "XDNN1", "XDNN2", "XDIN", "XON1", "XON2")
LOGIC_P = ("XN2P1", "XN2P2", "XN1P2", "XN1P1", "XDNP1", "XDNP2", "XDIP", "XOP2", "XOP1")
CENTRE_GAP = 1.5          # each side of the centre, kept free for the twisted pairs' jogs
LOGIC_GAP = 3.0           # B half to the logic: the B half's outer end sees as little of it as the A half's
                          # sees of the cell's edge


def latch(layout, cells):
    """The A half and its mirror image about the centre, then the logic beyond the B half.

    The cross-coupled NMOS and PMOS pairs are one-finger PCells in the rows A B B A | B A A B at the
    centre, each PMOS finger above its NMOS twin; A's and B's fingers then share one centroid, point
    as often each way, and each half is the other's mirror image with A and B exchanged. Each half
    holds its reset device, half of XEQ and its detector; the detectors' outputs S and R go to the SR
    latch, DONE and the output buffer, which lie together beyond the B half, so that no net of the
    logic but S runs over the cross-coupled pairs."""
    ports, devs = cell_netlist("latch", ("latch.sp",))
    m = devs
    ncross = singles({"A": m["XNA"], "B": m["XNB"]}, "d A B B A", "VSS")
    pcross = singles({"A": m["XPA"], "B": m["XPB"]}, "d A B B A", "VDD")
    nhalf = [whole(m["XSAN"], "VSS")] + ncross
    phalf = [whole(m[n], "VDD") for n in ("XSAP", "XRA")] + [Group([mos_unit(m["XEQ"], "VDD", nf=1)])] + pcross
    xc = 100.0
    end_left(cells, nhalf, xc - CENTRE_GAP)
    for gp, gn in zip(pcross, ncross):
        up, un = gp.units[0], gn.units[0]
        up.x = snap(un.x + strip_x(cells, un, 0) - strip_x(cells, up, 0))
    end_left(cells, phalf[:-len(pcross)], pcross[0].units[0].x - GROUP_GAP)

    twins = {**LATCH_TWINS, **{b: a for a, b in LATCH_TWINS.items()}}
    nets = {}
    for a, b in twins.items():
        if a != "XEQ":
            for na, nb in ((m[a].d, m[b].d), (m[a].g, m[b].g), (m[a].s, m[b].s)):
                if nets.setdefault(na, nb) != nb:
                    raise ValueError(f"latch: {b} is no mirror image of {a}")
    twin_net = lambda n: nets.get(n, n)
    nmirror = mirror(cells, nhalf, xc, lambda n: twins.get(n, n), twin_net)
    pmirror = mirror(cells, phalf, xc, lambda n: twins.get(n, n), twin_net)

    logic_n = [whole(m[n], "VSS") for n in LOGIC_N]
    logic_p = [whole(m[n], "VDD") for n in LOGIC_P]
    right = max(u.x + cells.width(u) for g in nmirror + pmirror for u in g.units) + LOGIC_GAP
    place(cells, logic_n, right)
    place(cells, logic_p, right)
    groups = nhalf + phalf + nmirror + pmirror + logic_n + logic_p
    shift = 3.0 - min(u.x for g in groups for u in g.units)
    for g in groups:
        for u in g.units:
            u.x = snap(u.x + shift)
    placed = {o for g in groups for u in g.units for o in u.owners}
    missing = sorted(set(devs) - placed)
    if missing:
        raise ValueError(f"latch: devices not placed: {missing}")
    # S leaves the A half over the PMOS row on Metal5, from the cell's outer edge to the gap before the logic
    bridges = {"S": (snap(3.0 - 2.5), snap(right + shift - LOGIC_GAP / 2))}
    return dict(ports=ports, devs=devs, centre=xc + shift,
                nrow=nhalf + nmirror + logic_n, prow=phalf + pmirror + logic_p,
                tracks=TRACKS_LATCH, over=("SAE",), bridges=bridges,
                matched=[("XNA", "XNB"), ("XPA", "XPB")], balanced=("XRA", "XRB"), right_ports={"ZB"})


TRACKS_LATCH = [
    "Z/ZB QN",
    "ZB/Z N2 N1 DN1 DONE N3",
    "S< R",
    "S> DONEB DOUT",
    "QO",
    "A/B",
    "",
    "B/A",
]


def write(name, maker, outdir):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = PcellCache(layout)
    spec = maker(layout, cells)
    d = draw_cell(layout, cells, name, spec["devs"], spec)
    path = os.path.join(outdir, f"{name}.gds")
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False     # plain cells: the GDS reads the same without the kit's library
    layout.write(path, opts)
    d.net.write(os.path.join(outdir, f"{name}_supply.sp"), name)
    return d, path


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
    view.save_image(png, pixels, int(pixels * box.height() / box.width()) + 20)


def main(argv=None):
    """Writes CELL.gds and CELL_supply.sp (the resistance of the supply wiring drawn) of each cell into --out, and
    the picture of both into --png.

        python3 layout/sense_core.py [--out build/gds] [--png doc/sense_core_layout.png]
    """
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    ap.add_argument("--png", default=None)
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    paths = []
    for name, maker in (("conveyor_pair", conveyor_pair), ("latch", latch)):
        d, path = write(name, maker, args.out)
        b = d.top.dbbox()
        print(f"{path}: {b.width():.2f} x {b.height():.2f} um")
        paths.append(path)
    if args.png:
        picture(paths, args.png)
        print(f"{args.png}: {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
