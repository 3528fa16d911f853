#!/usr/bin/env python3
"""Sense core layout: the conveyor pair (two ccii and their conveyor_bias) and the latch.

Each cell is two rows of transistors, NMOS below and PMOS above (mirrored), facing one wiring
channel between them. Every device, or each half of a matched device, is one multi-finger PCell
of the kit whose fingers share diffusion, strapped on the spot: its gate poly joined along the far
side to one contact left of the device; source strips on the row's rail (VSS for NMOS, VDD for
PMOS; a device with only its drain there is turned round) carried straight out of the far side onto
the tie strip; the other source strips joined by a Metal1 bar on the channel side, the drain strips
by a Metal2 bar over their channel-side ends. Each remaining terminal goes into the channel on one
short vertical wire (Metal2 from the NMOS row, Metal4 from the PMOS row) that stops at its own
net's Metal3 track, and a track runs only between the pins it joins. A net with one pin (a port on
one terminal) has no track: its label sits on the pin. Tracks share heights where their spans do
not overlap; the nets with more PMOS than NMOS pins fill the channel from the top and the others
from the bottom, and each goes to the free height that costs least in run beside other tracks,
vertical wire and channel height (assign_tracks).

Matched devices are drawn as mirror images. The conveyor pair is conveyor A, the bias, then
conveyor B, the mirror image of A about the centre of the two; each conveyor's devices lie
together, the ones on nets shared with the bias (Y, G, ND, EN) at its inner end; the Z mirror is
M3b, M5, M3b (two halves of M3b about M5, common centroid). The latch is its A half and the B half
as A's mirror image, the split XEQ and the cross-coupled pair (gate contacts facing each other) at
the centre, the DONE gate beyond the A end and the output buffer beyond the B end. Every group of
matched devices has a shorted dummy at each end. Twin nets (DL/DLB, XA.S/XB.S, A/B, ...) share a
track height, so their wiring is the same shape; A and B, whose spans overlap at the centre, lie
on neighbouring heights with an empty height on either side, their vertical wires reaching across
both heights, and SAE runs on Metal5 over the PMOS row, so that both see the same couplings.
Substrate and well ties are strips along the outer edges; the bias device XMs, whose bulk is its
source, sits in an NWell island of its own, the main well split around it.

The first drawing, one PCell per finger with every net on a Metal3 track along the whole row,
carried up to 200 fF of wiring on a conveyor node and 63 fF on each latch node, and the latch no
longer regenerated in time (doc/failures.rst, "Sense core layout").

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
    "Via4": (66, 0), "Metal5": (67, 0),
}

# Wiring rules used below (um): vias 0.19 with 0.05 end caps, metals 0.2 wide and 0.21 apart
# (Metal1 0.18), Metal1 0.09 um2 and Metal2..4 0.144 um2 of area at least.
VIA = 0.19
WIRE = 0.20
PAD_W = 0.29          # Metal1 pad around a via: 0.05 on two sides
PAD_H = 0.35          # gate pad: tall enough for Metal1's minimum area
STACK_H = 0.72        # Metal2/Metal3 pads of a via stack: 0.2 wide needs 0.72 for 0.144 um2
CAP = 0.145           # wire end past a via centre: half a via and its 0.05 end cap
TRACK_PITCH = 0.42    # Metal3 tracks: 0.2 wide, 0.21 apart; vias on neighbours 0.22 apart
TRACK_SPACE = 0.30    # between two tracks' ends on one height
GATE_OFFSET = 0.51    # gate contact left of the first strip: two 0.2 wires 0.21 apart, with margin
SBAR = 0.20           # source bar this far past the active's channel edge (Metal1 0.18 from the drains)
PIN_REACH = 0.60      # every pin's vertical wire ends this far past the active's channel edge
FIRST_TRACK = 0.60    # lowest track above the NMOS face: where the NMOS pins end
TOP_CLEAR = 1.10      # highest track to the PMOS face: the PMOS pins' Metal2 and Metal3 stay clear
UNIT_GAP = 0.30       # between devices' outlines (two facing PMOS actives: their pSD merges)
LATCH_GAP = 0.70      # the latch's devices further apart: its wires are mostly the vertical pieces,
                      # which couple less to their neighbours' this way (facing pSD 0.34 apart)
GROUP_GAP = 0.80
TAP_GAP = 0.80        # tie strip to the nearest device outline (pSD of the tie to NMOS active)
ISLAND_GAP = 3.5      # an NWell on another net: 1.8 um from the main well, with the enclosures
TIE_X = 1.1           # a well's tie wire this far left of the first device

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



# ---- Devices -------------------------------------------------------------------------------

class Dev:
    """One PCell: a whole device, a part of one, or a dummy; w is its total width over ng fingers."""

    def __init__(self, kind, w, l, ng, g, s, d, owner, flip=False, dummy=False):
        self.kind, self.w, self.l, self.ng = kind, snap(w), l, ng
        self.g, self.s, self.d, self.owner = g, s, d, owner
        self.flip = flip            # drawn mirrored left to right: the gate contact on the right
        self.dummy = dummy          # all three terminals on one rail, joined in Metal1

    def nets(self):
        return (self.s,) if self.dummy else (self.g, self.s, self.d)


def whole(mos, ng=None):
    """The device as one PCell, in its own fingers or in ng of them."""
    return Dev(mos.kind, mos.w, mos.l, ng or mos.ng, mos.g, mos.s, mos.d, mos.name)


def part(mos, n):
    """One of n equal parts of the device (n divides its fingers, or each part is one finger)."""
    ng = mos.ng // n if mos.ng % n == 0 else 1
    return Dev(mos.kind, mos.w / n, mos.l, ng, mos.g, mos.s, mos.d, mos.name)


def dummy(like, rail):
    """A one-finger dummy of like's finger, shorted to the rail."""
    return Dev(like.kind, like.w / like.ng, like.l, 1, rail, rail, rail, "dummy", dummy=True)


class PcellCache:
    """One PCell variant per size; its outline and terminal strips read from its own shapes."""

    def __init__(self, layout):
        self.ly, self.cache, self.geo = layout, {}, {}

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


def geometry(cells, dev):
    """The device's PCell facing up (channel side at the active's top) and where its straps go.

    Strips 0, 2, 4 ... are the source, 1, 3 ... the drain. The gate poly is joined below the active
    to one contact left of the first strip; the pins (G, S, D) are the tops of three Metal2 wires
    PIN_REACH above the active, the S and D ones on neighbouring strips in the device's middle."""
    key = (dev.kind, dev.w, dev.l, dev.ng, dev.dummy)
    if key in cells.geo:
        return cells.geo[key]
    pc = cells.get(dev.kind, w=f"{dev.w:g}u", l=f"{dev.l:g}u", ng=dev.ng)
    strips = cells.boxes(pc, "Metal1")
    polys = cells.boxes(pc, "GatPoly")
    act = db.Region(pc.begin_shapes_rec(cells.ly.layer(*LAYERS["Activ"]))).bbox().to_dtype(cells.ly.dbu)
    assert len(strips) == dev.ng + 1 and len(polys) == dev.ng, f"unexpected PCell {key}"
    top = act.top
    src, drn = strips[0::2], strips[1::2]
    k = (len(drn) - 1) // 2
    gx = snap(strips[0].center().x - GATE_OFFSET)
    pb = min(p.bottom for p in polys)
    gy = snap(pb - 0.15)
    y_e = snap(top + PIN_REACH)
    geo = {"cell": pc, "strips": strips, "src": src, "drn": drn, "polys": polys, "top": top,
           "pb": pb, "gate": (gx, gy), "sx": snap(src[k].center().x), "dx": snap(drn[k].center().x),
           "y_e": y_e, "span": (gx - 0.15, act.right), "bottom": min(gy - PAD_H / 2, pb - 0.30)}
    cells.geo[key] = geo
    return geo


def tied(dev, rail):
    """Which strips go to the row's tie strip on the far side: (source, drain)."""
    if rail is None:
        return False, False
    return dev.dummy or dev.s == rail, dev.dummy or dev.d == rail


def local_pins(geo, dev, rail):
    """The device's pins (net, x) at y_e in its own coordinates: the terminals not on the rail."""
    s_far, d_far = tied(dev, rail)
    pins = []
    if not dev.dummy:
        pins.append((dev.g, geo["gate"][0]))
    if not s_far:
        pins.append((dev.s, geo["sx"]))
    if not d_far:
        pins.append((dev.d, geo["dx"]))
    return pins


def draw_dev(cv, geo, dev, trans, rail=None, far_y=None):
    """The PCell and its straps; returns its pins (net, x, y) in the cell.

    Strips on the row's rail run straight out of the far side onto the tie strip at far_y."""
    cv.cell.insert(db.DCellInstArray(geo["cell"].cell_index(), trans))
    gx, gy = geo["gate"]
    top, pb, y_e = geo["top"], geo["pb"], geo["y_e"]
    src, drn = geo["src"], geo["drn"]
    s_far, d_far = tied(dev, rail)
    # gate: poly bar along the far side, one contact and its Metal1 pad
    cv.box("GatPoly", gx - 0.15, pb - 0.30, geo["polys"][-1].right, pb, trans)
    cv.box("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08, trans)
    cv.box("Metal1", gx - PAD_W / 2, gy - PAD_H / 2, gx + PAD_W / 2, gy + PAD_H / 2, trans)
    if s_far or d_far:
        y_far = (trans.inverted() * db.DPoint(0, far_y)).y
        for b in (src if s_far else []) + (drn if d_far else []):
            cv.box("Metal1", b.left, y_far, b.right, b.bottom + 0.01, trans)
    if not s_far:
        # source: strips carried past the active into one Metal1 bar
        sx = geo["sx"]
        ys = top + SBAR + 0.15
        for b in src:
            cv.box("Metal1", b.left, b.top - 0.01, b.right, top + SBAR + 0.01, trans)
        cv.box("Metal1", min(src[0].left, sx - PAD_W / 2), top + SBAR,
               max(src[-1].right, sx + PAD_W / 2), top + SBAR + 0.30, trans)
        cv.via("Via1", sx, ys, trans)
        # 0.27 wide: this short piece alone has Metal2's minimum area
        cv.box("Metal2", sx - 0.135, ys - CAP, sx + 0.135, y_e + CAP, trans)
    if dev.dummy:
        # the gate pad joined to the first strip: gate, source and drain on the rail
        s0 = src[0]
        cv.box("Metal1", gx - PAD_W / 2, gy - PAD_H / 2, s0.right, s0.bottom + 0.10, trans)
    else:
        cv.via("Via1", gx, gy, trans)
        cv.box("Metal2", gx - WIRE / 2, gy - CAP, gx + WIRE / 2, y_e + CAP, trans)
    if not d_far:
        # drain: a via on each strip's channel end, joined by a Metal2 bar
        yd = top - CAP
        for b in drn:
            cx = b.center().x
            cv.box("Metal1", cx - PAD_W / 2, top - PAD_H, cx + PAD_W / 2, top, trans)
            cv.via("Via1", cx, yd, trans)
        cv.box("Metal2", drn[0].center().x - CAP, yd - WIRE / 2, drn[-1].center().x + CAP, yd + WIRE / 2, trans)
        dx = geo["dx"]
        cv.box("Metal2", dx - WIRE / 2, yd - WIRE / 2, dx + WIRE / 2, y_e + CAP, trans)
    out = []
    for net, x in local_pins(geo, dev, rail):
        p = trans * db.DPoint(x, y_e)
        out.append((net, snap(p.x), snap(p.y)))
    return out


def width(cells, dev):
    left, right = geometry(cells, dev)["span"]
    return right - left


def lay(cells, items, x, leftward=False, gap=UNIT_GAP):
    """Devices (and float gaps) one after the other from x, rightward or leftward, gap apart.

    Returns [(dev, x_left)] and the far end. Leftward, the first item is the one nearest x."""
    out = []
    for it in items:
        if isinstance(it, float):
            x += -it if leftward else it
            continue
        w = width(cells, it)
        if leftward:
            out.append((it, x - w))
            x -= w + gap
        else:
            out.append((it, x))
            x += w + gap
    return out, x


def mirror(cells, placed, twins, xc):
    """The mirror image about x = xc of placed devices, each replaced by its twin."""
    out = []
    for (dev, x), tw in zip(placed, twins):
        if (tw.kind, tw.w, tw.l, tw.ng, tw.dummy) != (dev.kind, dev.w, dev.l, dev.ng, dev.dummy):
            raise ValueError(f"{tw.owner} is no mirror image of {dev.owner}")
        tw.flip = not dev.flip
        out.append((tw, snap(2 * xc - x - width(cells, dev))))
    return out


def row_trans(geo, dev, x, y_face, pmos):
    """NMOS faces up with its active's top on y_face; PMOS is mirrored and faces down."""
    left, right = geo["span"]
    dx = x + right if dev.flip else x - left
    dy = y_face + geo["top"] if pmos else y_face - geo["top"]
    return db.DCplxTrans(1.0, 180.0 if dev.flip else 0.0, pmos != dev.flip, db.DVector(dx, dy))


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


def channel_tracks(spans, pairs, quiet, upper, pins):
    """Track height per net: the nets with more PMOS than NMOS pins (upper) packed down from the
    top of the channel, the others up from the bottom, so that the vertical wires stay short."""
    lower = {n: iv for n, iv in spans.items() if n not in upper}
    high = {n: iv for n, iv in spans.items() if n in upper}
    low_t, nl = assign_tracks(lower, pairs, quiet, pins)
    high_t, nh = assign_tracks(high, pairs, quiet, pins)
    out = dict(low_t)
    out.update({n: nl + nh - 1 - t for n, t in high_t.items()})
    return out


# Costs that choose a track's height (fF, roughly): coupling per um run beside another track,
# vertical wire per pin and height, and a new height (every wire across the channel grows).
COUPLE_FF_UM = 0.07
STUB_FF = 0.042
NEW_HEIGHT_FF = 1.0


def assign_tracks(spans, pairs, quiet=(), pins=None):
    """Track index per net, from 0 outwards, and the number of heights taken.

    Twins share a height, or take neighbouring ones where their spans overlap. The quiet nets (a
    twin pair or a single net) are placed first, and the heights beside them stay empty along their
    span, so that they couple to no other track. The others go, longest first, to the free height
    that costs least: run beside other tracks, vertical wire length (pins), a new height."""
    heights = []                                # per height: [(left, right, is_track)]
    pins = pins or {}

    def free(t, iv):
        if t < 0:
            return True
        while len(heights) <= t:
            heights.append([])
        return all(iv[1] + TRACK_SPACE <= a or b + TRACK_SPACE <= iv[0] for a, b, _ in heights[t])

    def take(t, iv, real=True):
        if t >= 0:
            free(t, iv)
            heights[t].append((iv[0], iv[1], real))

    def beside(t, iv):
        run = 0.0
        for u in (t - 1, t + 1):
            if 0 <= u < len(heights):
                run += sum(max(0.0, min(iv[1], b) - max(iv[0], a)) for a, b, real in heights[u] if real)
        return run

    twin = {**dict(pairs), **{b: a for a, b in pairs}}
    groups, seen = [], set()
    order = [n for n in quiet if n in spans] + sorted(spans, key=lambda n: (spans[n][0] - spans[n][1], n))
    for net in order:
        if net in seen:
            continue
        g = [net] + ([twin[net]] if twin.get(net) in spans else [])
        seen.update(g)
        groups.append(g)
    track = {}
    for g in groups:
        ivs = [spans[n] for n in g]
        span = (min(a for a, _ in ivs), max(b for _, b in ivs))
        guard = g[0] in quiet
        apart = len(ivs) == 1 or ivs[0][1] + TRACK_SPACE <= ivs[1][0] or ivs[1][1] + TRACK_SPACE <= ivs[0][0]
        if guard:
            # a pair on neighbouring heights starts one height in, so that the empty height
            # outside it keeps the nearer one from the pins' pads at the channel's edge as well
            t = 0 if apart else 1
            while True:
                if apart and all(free(t, iv) for iv in ivs) and free(t - 1, span) and free(t + 1, span):
                    for n in g:
                        take(t, spans[n])
                        track[n] = t
                    take(t - 1, span, False)
                    take(t + 1, span, False)
                    break
                # twins that overlap: neighbouring heights, with an empty height on each side
                around = (t - 1, t + 2)
                if not apart and free(t, ivs[0]) and free(t + 1, ivs[1]) and all(free(u, span) for u in around):
                    take(t, ivs[0])
                    take(t + 1, ivs[1])
                    track[g[0]], track[g[1]] = t, t + 1
                    for u in around:
                        take(u, span, False)
                    break
                t += 1
            continue
        best = None
        top = len(heights)
        for t in range(top + 2):
            if apart:
                if not all(free(t, iv) for iv in ivs):
                    continue
                cost = sum(COUPLE_FF_UM * beside(t, iv) + STUB_FF * t * pins.get(n, 1) for n, iv in zip(g, ivs))
                need = t
            else:
                if not (free(t, ivs[0]) and free(t + 1, ivs[1])):
                    continue
                cost = (COUPLE_FF_UM * (beside(t, ivs[0]) + beside(t + 1, ivs[1]))
                        + STUB_FF * (t * pins.get(g[0], 1) + (t + 1) * pins.get(g[1], 1)))
                need = t + 1
            cost += NEW_HEIGHT_FF * max(0, need + 1 - top)
            if best is None or cost < best[0]:
                best = (cost, t)
        t = best[1]
        if apart:
            for n in g:
                take(t, spans[n])
                track[n] = t
        else:
            take(t, ivs[0])
            take(t + 1, ivs[1])
            track[g[0]], track[g[1]] = t, t + 1
    # the heights in use, the empty ones beside quiet tracks included
    return track, max([t + 1 for t, h in enumerate(heights) if h] + [0])


def draw_cell(layout, cells, name, ports, nrow, prow, pairs, islands=(), right_ports=(), quiet=(), over=()):
    """Both rows, the channel's tracks and vertical wires, ties, wells and port labels.

    nrow, prow: [(dev, x_left)], or (("tap", net), x_left) for an island's own well tie.
    islands: (x_from, x_to) of PMOS stretches in NWells of their own.
    right_ports: ports labelled at their rightmost pin (the mirrored side's), the others at their leftmost.
    quiet: nets with empty heights beside their tracks (channel_tracks).
    over: nets with PMOS pins only, wired on Metal5 over the PMOS row instead of in the channel."""
    top = layout.create_cell(name)
    cv = Canvas(layout, top)

    def extent(row):
        xs = []
        for dev, x in row:
            w = 1.0 if isinstance(dev, tuple) else width(cells, dev)
            xs += [x, x + w]
        return min(xs), max(xs)

    nx0, nx1 = extent(nrow)
    px0, px1 = extent(prow)
    x0 = min(nx0, px0)
    x_tie = snap(x0 - TIE_X)
    # stretches of the main well: the PMOS row less the islands
    cuts = sorted(islands)
    segments, a = [], x0
    for i0, i1 in cuts:
        segments.append((a, i0 - ISLAND_GAP))
        a = i1 + ISLAND_GAP + 1.0 + TIE_X
    segments.append((a, px1))

    # a device with its drain on the row's rail is drawn the other way round: source on the rail
    in_island = lambda x: any(i0 <= x <= i1 for i0, i1 in cuts)
    rails = {}
    for row, rail in ((nrow, "VSS"), (prow, "VDD")):
        for dev, x in row:
            if isinstance(dev, tuple):
                continue
            r = None if (rail == "VDD" and in_island(x)) else rail
            rails[id(dev)] = r
            if r and dev.d == r and dev.s != r:
                dev.s, dev.d = dev.d, dev.s

    # pin x positions first (they do not depend on the rows' heights), then tracks
    def pins_of(row, y_face, pmos, draw, far_y=None):
        pins, lo, hi = [], y_face, y_face
        for dev, x in row:
            if isinstance(dev, tuple):          # an island's well tie, inside the PMOS row
                net = dev[1]
                ty = y_face + 0.6
                cx, cy = x + 0.5, ty + 0.5
                if draw:
                    tap = cells.get("ntap1", w="1u", l="1u")
                    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x, ty))))
                    cv.box("Metal1", cx - PAD_W / 2, cy - PAD_H / 2, cx + PAD_W / 2, cy + PAD_H / 2)
                    cv.via("Via1", cx, cy)
                    cv.box("Metal2", cx - WIRE / 2, cy - STACK_H / 2, cx + WIRE / 2, cy + STACK_H / 2)
                pins.append((net, cx, cy))
                hi = max(hi, ty + 1.0)
                continue
            geo = geometry(cells, dev)
            trans = row_trans(geo, dev, x, y_face, pmos)
            rail = rails[id(dev)]
            if draw:
                pins += draw_dev(cv, geo, dev, trans, rail, far_y)
            else:
                for net, px in local_pins(geo, dev, rail):
                    pins.append((net, snap((trans * db.DPoint(px, geo["y_e"])).x), 0))
            far = (trans * db.DPoint(0, geo["bottom"] - 0.2)).y
            lo, hi = min(lo, far), max(hi, far)
        return pins, lo, hi

    npins, nlo, _ = pins_of(nrow, 0.0, False, False)
    ppins, _, _ = pins_of(prow, 0.0, True, False)
    tie_n = [("VSS", x_tie)]
    tie_p = [("VDD", snap(s0 - TIE_X)) for s0, _ in segments]
    spans, npin = {}, {}
    for net, x, *_ in npins + ppins + tie_n + tie_p:
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
        npin[net] = npin.get(net, 0) + 1
    # a net with one pin (a port on one terminal) needs no track: its label goes on the pin
    spans = {n: iv for n, iv in spans.items() if npin[n] > 1 and n not in over}
    if any(n in over for n, *_ in npins):
        raise ValueError(f"{name}: a net wired over the PMOS row has NMOS pins")
    for net, (a, b) in list(spans.items()):
        a, b = a - CAP, b + CAP
        if b - a < STACK_H:
            c = (a + b) / 2
            a, b = c - STACK_H / 2, c + STACK_H / 2
        spans[net] = (snap(a), snap(b))
    count = {}
    for net, *_ in npins + tie_n:
        count[net] = count.get(net, 0) - 1
    for net, *_ in ppins + tie_p:
        count[net] = count.get(net, 0) + 1
    upper = {n for n, c in count.items() if c > 0}
    track = channel_tracks(spans, pairs, quiet, upper, npin)
    ntracks = max(track.values()) + 1
    track_y = {n: snap(FIRST_TRACK + t * TRACK_PITCH) for n, t in track.items()}
    y_pface = snap(FIRST_TRACK + (ntracks - 1) * TRACK_PITCH + TOP_CLEAR)
    _, _, phi = pins_of(prow, y_pface, True, False)
    py0 = snap(nlo - TAP_GAP - 0.78)
    ny0 = snap(phi + TAP_GAP)

    npins, _, _ = pins_of(nrow, 0.0, False, True, py0 + 0.39)
    ppins, _, _ = pins_of(prow, y_pface, True, True, ny0 + 0.5)

    # substrate tie along the bottom, wired up to VSS's track on the left
    ptap = cells.get("ptap1", w=f"{snap(nx1 - x_tie + 1.0):g}u", l="0.78u")
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DVector(x_tie - 0.6, py0))))
    cy = py0 + 0.39
    cv.via("Via1", x_tie, cy)
    cv.box("Metal2", x_tie - WIRE / 2, cy - STACK_H / 2, x_tie + WIRE / 2, cy + STACK_H / 2)
    npins.append(("VSS", x_tie, cy))
    # well ties along the top, one strip and one wire to VDD per stretch of the main well
    for s0, s1 in segments:
        xt = snap(s0 - TIE_X)
        ntap = cells.get("ntap1", w=f"{snap(s1 - xt + 1.0):g}u", l="1u")
        top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(xt - 0.6, ny0))))
        cy = ny0 + 0.5
        cv.via("Via1", xt, cy)
        cv.box("Metal2", xt - WIRE / 2, cy - STACK_H / 2, xt + WIRE / 2, cy + STACK_H / 2)
        ppins.append(("VDD", xt, cy))
        cv.box("NWell", xt - 0.9, y_pface - 0.5, s1 + 0.5, ny0 + 1.24)
    for i0, i1 in cuts:
        cv.box("NWell", i0 - 0.2, y_pface - 0.5, i1 + 0.5, phi + 0.3)

    # Twins on neighbouring heights: each one's vertical wires reach across the other's height
    # too, so that both have the same wire lengths whichever of them lies higher.
    reach = {}
    twin = {**dict(pairs), **{b: a for a, b in pairs}}
    for net, t in track.items():
        other = twin.get(net)
        if other in track and abs(track[other] - t) == 1:
            reach[net] = (min(track_y[net], track_y[other]), max(track_y[net], track_y[other]))
    # NMOS pins: Metal2 up to the track; PMOS pins: a via stack, Metal4 down to the track
    for net, x, y in npins:
        if net not in track_y:
            continue
        ty = track_y[net]
        top_y = reach.get(net, (ty, ty))[1]
        if top_y > y:
            cv.box("Metal2", x - WIRE / 2, y - CAP, x + WIRE / 2, top_y + CAP)
        cv.via("Via2", x, ty)
    for net, x, y in ppins:
        if net not in track_y:
            continue
        ty = reach.get(net, (track_y[net],))[0]
        cv.via("Via3", x, track_y[net])
        # the stack's Metal3 pad reaches away from the channel, so the tracks can come close
        cv.box("Metal3", x - WIRE / 2, y - CAP, x + WIRE / 2, y - CAP + STACK_H)
        cv.via("Via2", x, y)
        cv.via("Via3", x, y)
        cv.box("Metal4", x - WIRE / 2, ty - CAP, x + WIRE / 2, max(y + CAP, ty - CAP + STACK_H))
    for net, (a, b) in spans.items():
        ty = track_y[net]
        cv.box("Metal3", a, ty - WIRE / 2, b, ty + WIRE / 2)
    # nets over the PMOS row: Metal4 up from each pin's stack to one Metal5 track over the devices
    y5 = snap(y_pface + 0.6)
    for k, net in enumerate(over):
        xs = [x for n, x, _ in ppins if n == net]
        ty = snap(y5 + k * TRACK_PITCH)
        for x, y in [(x, y) for n, x, y in ppins if n == net]:
            cv.box("Metal3", x - WIRE / 2, y - CAP, x + WIRE / 2, y - CAP + STACK_H)
            cv.via("Via2", x, y)
            cv.via("Via3", x, y)
            cv.box("Metal4", x - WIRE / 2, y - CAP, x + WIRE / 2, ty + CAP)
            cv.via("Via4", x, ty)
        cv.box("Metal5", min(xs) - CAP, ty - WIRE / 2, max(xs) + CAP, ty + WIRE / 2)

    # ports: labelled on the Metal2 of one of their pins
    for p in ports:
        cands = [(x, y) for n, x, y in npins + ppins if n == p]
        if not cands:
            raise ValueError(f"{name}: port {p} has no pin")
        x, y = max(cands) if p in right_ports else min(cands)
        cv.box("Metal2.pin", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        cv.text("Metal2.text", p, x, y)
    return top


# ---- The two cells -------------------------------------------------------------------------

def conveyor_side(by, p):
    """One conveyor's rows, in the order drawn from the cell's outer edge inwards.

    The devices on nets shared with the bias and the other conveyor (Y, G, ND, EN) sit at the inner
    end, their gate contacts facing inwards, so those nets' tracks stay short; the Z mirror lies
    under M2b (DB), M3a and M4 under M2a (DA), M1 under XJ."""
    m = {n: by[p + n] for n in ("XJ", "XM1", "XM2a", "XM2b", "XM3a", "XM4", "XMis", "XM3b", "XM5",
                                "XMoff", "XMwr")}
    j, m1, m2a, m2b = whole(m["XJ"]), whole(m["XM1"]), whole(m["XM2a"]), whole(m["XM2b"])
    for d in (j, m1, m2a, m2b):
        d.flip = True
    m3b, m5 = part(m["XM3b"], 2), whole(m["XM5"])
    nmos = [dummy(m3b, "VSS"), m3b, m5, part(m["XM3b"], 2), dummy(m3b, "VSS"), GROUP_GAP,
            whole(m["XM3a"]), whole(m["XM4"]), whole(m["XMwr"]), GROUP_GAP,
            dummy(m1, "VSS"), m1, dummy(m1, "VSS"), GROUP_GAP, whole(m["XMis"])]
    pmos = [dummy(m2b, "VDD"), m2b, m2a, dummy(m2a, "VDD"), GROUP_GAP,
            dummy(j, "VDD"), j, dummy(j, "VDD"), GROUP_GAP, whole(m["XMoff"])]
    return nmos, pmos


def conveyor_pair(layout, cells):
    subckts = read_subckts([os.path.join(ROOT, "spice", f) for f in
                            ("conveyor_pair.sp", "ccii.sp", "conveyor_bias.sp")])
    ports, devs = flatten(subckts, "conveyor_pair")
    by = {d.name: d for d in devs}
    x0 = 3.0
    bias = [d for d in devs if d.name.startswith("XBIAS.")]
    b = {d.name[len("XBIAS."):]: d for d in bias}
    island = [d for d in bias if d.kind == "pmos" and d.b != "VDD"]
    nbias = [whole(b[n]) for n in ("XIn", "XMstart", "XMnip", "XS1a", "XS1b", "XS2a", "XS2b", "XS3a",
                                   "XS3b", "XS4a", "XS4b", "XMnd", "XMnr", "XM1r", "XYoff")]
    # Y's decoupling at the two ends of the bias
    nbias = [whole(b["XCy1"])] + nbias + [whole(b["XCy2"])]
    pbias = [whole(b[n]) for n in ("XIp", "XGoff", "XMref", "XCc1", "XMpn", "XJ1r", "XM2r")]
    drawn = {d.owner for d in nbias + pbias} | {d.name for d in island}
    missing = [d.name for d in bias if d.name not in drawn]
    if missing:
        raise ValueError(f"conveyor_pair: bias devices not placed: {missing}")
    na, pa = conveyor_side(by, "XA.")
    nb, pb = conveyor_side(by, "XB.")
    na_at, na_end = lay(cells, na, x0)
    pa_at, pa_end = lay(cells, pa, x0)
    xb0 = max(na_end, pa_end) + GROUP_GAP
    # the bias between the conveyors; XMs (bulk on its source D) in an NWell island of its own
    nb_at, nb_end = lay(cells, nbias, xb0)
    pb_at, pb_end = lay(cells, pbias, xb0)
    isl_x0 = pb_end + ISLAND_GAP
    isl_at, isl_end = lay(cells, [whole(d) for d in island], isl_x0)
    tap_x = isl_end + 0.2
    isl_x1 = tap_x + 1.0
    bias_end = max(nb_end, isl_x1 + ISLAND_GAP + TIE_X + 1.0)
    # B's outline is A's mirror image, GROUP_GAP right of the bias
    a_end = max(na_end, pa_end) - UNIT_GAP
    xc = (a_end + bias_end + GROUP_GAP) / 2
    nrow = na_at + nb_at + mirror(cells, na_at, [d for d in nb if not isinstance(d, float)], xc)
    prow = (pa_at + pb_at + isl_at + [(("tap", island[0].b), tap_x)]
            + mirror(cells, pa_at, [d for d in pb if not isinstance(d, float)], xc))
    pairs = [("DL", "DLB"), ("Z", "ZB"), ("XA.S", "XB.S"), ("XA.DB", "XB.DB"), ("DA", "DAB"), ("WD", "WDB")]
    return dict(ports=ports, nrow=nrow, prow=prow, pairs=pairs, islands=[(isl_x0, isl_x1)],
                right_ports={"DLB", "ZB", "WDB"}, quiet=["XA.S", "Y", "G"])


# The latch's two sides, device for device (XEQ joins them and is its own twin), and their nets.
LATCH_TWINS = {"XRA": "XRB", "XNA": "XNB", "XPA": "XPB", "XSAP": "XSBP", "XSAN": "XSBN",
               "XN2P1": "XN1P1", "XN2P2": "XN1P2", "XN2N1": "XN1N1", "XN2N2": "XN1N2"}
LATCH_NETS = [("A", "B"), ("Z", "ZB"), ("S", "R"), ("N2", "N1"), ("QN", "QO")]
DONE_N, DONE_P = ("XDNN1", "XDNN2", "XDIN"), ("XDNP1", "XDNP2", "XDIP")


def latch(layout, cells):
    """The A half and its mirror image, the DONE gate beyond the A end and the output buffer beyond the B end.

    The A half holds the SR latch's N2 side, whose gate input S comes from the A side's detector;
    the cross-coupled pair and XEQ sit at the centre."""
    subckts = read_subckts([os.path.join(ROOT, "spice", "latch.sp")])
    ports, devs = flatten(subckts, "latch")
    by = {d.name: d for d in devs}
    twins = {**LATCH_TWINS, **{b: a for a, b in LATCH_TWINS.items()}}
    swap = {**dict(LATCH_NETS), **{b: a for a, b in LATCH_NETS}}

    def twin(d):
        nets = [swap.get(n, n) for n in (d.g, d.s, d.d)]
        owner = twins.get(d.owner, d.owner)
        if not d.dummy and owner != d.owner:
            o = by[owner]
            if [o.g, o.s, o.d] != nets or (o.w, o.l, o.ng) != (by[d.owner].w, by[d.owner].l, by[d.owner].ng):
                raise ValueError(f"latch: {owner} is no mirror image of {d.owner}")
        return Dev(d.kind, d.w, d.l, d.ng, *nets, owner, dummy=d.dummy)

    def two(name):
        """A 2 um device in two 1 um fingers, like the rest of its row."""
        return whole(by[name], 2 if by[name].w > 1.5 else None)

    xna, xpa = two("XNA"), whole(by["XPA"])
    xna.flip = xpa.flip = True                  # gate contacts (on the other side's node) at the centre
    # centre outwards
    nhalf = [xna, dummy(xna, "VSS"), whole(by["XSAN"]), whole(by["XN2N2"]), whole(by["XN2N1"])]
    phalf = [part(by["XEQ"], 2), xpa, dummy(xpa, "VDD"), two("XRA"), whole(by["XSAP"]),
             whole(by["XN2P2"]), whole(by["XN2P1"])]
    x_mid = 0.0
    n_at, n_end = lay(cells, nhalf, x_mid - GROUP_GAP / 2, leftward=True, gap=LATCH_GAP)
    p_at, p_end = lay(cells, phalf, x_mid - GROUP_GAP / 2, leftward=True, gap=LATCH_GAP)
    nrow = n_at + mirror(cells, n_at, [twin(d) for d in nhalf], x_mid)
    prow = p_at + mirror(cells, p_at, [twin(d) for d in phalf], x_mid)
    left = min(n_end, p_end) - GROUP_GAP + LATCH_GAP
    right = 2 * x_mid - left
    # the DONE gate and its inverter beyond the A end, the output buffer (QO) beyond the B end
    dn, _ = lay(cells, [whole(by[n]) for n in DONE_N], left, leftward=True, gap=LATCH_GAP)
    dp, _ = lay(cells, [whole(by[n]) for n in DONE_P], left, leftward=True, gap=LATCH_GAP)
    on, _ = lay(cells, [whole(by[n]) for n in ("XO1N", "XO2N")], right, gap=LATCH_GAP)
    op, _ = lay(cells, [whole(by[n]) for n in ("XO1P",)] + [two("XO2P")], right, gap=LATCH_GAP)
    nrow, prow = dn + nrow + on, dp + prow + op
    placed = {d.owner for d, _ in nrow + prow}
    missing = [d.name for d in devs if d.name not in placed]
    if missing:
        raise ValueError(f"latch: devices not placed: {missing}")
    # shift so that the cell starts where the conveyor pair does
    shift = 3.0 - min(x for _, x in nrow + prow)
    nrow = [(d, snap(x + shift)) for d, x in nrow]
    prow = [(d, snap(x + shift)) for d, x in prow]
    # QN, QO and R cross the latch, so they are no twins on the channel: QO (the longest) gets
    # empty heights beside it, the others go where they run beside the least
    pairs = [p for p in LATCH_NETS if p not in (("QN", "QO"), ("S", "R"))]
    # SAE over the PMOS row on Metal5: A and B lie on neighbouring heights, and a track beside
    # them would couple more to the nearer one, where SAE's edge would put a different charge
    return dict(ports=ports, nrow=nrow, prow=prow, pairs=pairs, right_ports={"ZB"},
                quiet=["A", "QO"], over=["SAE"])


def write(name, maker, outdir):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = PcellCache(layout)
    spec = maker(layout, cells)
    top = draw_cell(layout, cells, name, spec["ports"], spec["nrow"], spec["prow"], spec["pairs"],
                    spec.get("islands", ()), spec.get("right_ports", ()), spec.get("quiet", ()),
                    spec.get("over", ()))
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
