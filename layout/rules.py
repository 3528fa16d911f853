#!/usr/bin/env python3
"""The project's own layout rules: latch-up ties and wide-metal spacing, with klayout.db."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb

# Layer file of each kit, relative to $PDK_ROOT; layer numbers are read from it by name.
LAYER_FILES = {"ihp-sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}

# Layers the checks use, by their name in the layer file.
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block", "NWell.drawing",
          "PWell.drawing", "PWell.block", "IND.drawing", "TopMetal2.drawing"] + \
         [f"Metal{n}.drawing" for n in range(1, 6)]

LU_B_DISTANCE = 20.0      # um, LU.b
CIRCLE_POINTS = 128       # vertices of the 20 um disc; at most 6 nm short of the circle

# Wide-metal spacing: (rule, layer, space, line wider than, parallel run more than), in um.
WIDE_SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)] + \
    [(f"M{n}.{r}", f"Metal{n}", s, w, run)
     for n in range(2, 6) for r, s, w, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))] + \
    [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


class CannotCheck(Exception):
    """A file, cell or layer map that cannot be used; the command exits 2."""


def layer_map(kit, pdk_root):
    """Layer name -> (layer, datatype) for LAYERS, from the kit's KLayout layer file."""
    if kit not in LAYER_FILES:
        raise CannotCheck(f"unknown layer map: no layer file known for kit {kit}")
    path = Path(pdk_root) / LAYER_FILES[kit]
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CannotCheck(f"unknown layer map: cannot read {path}: {error}") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        layer, _, datatype = source.split("@")[0].partition("/")
        if name in LAYERS and layer.strip().isdigit() and datatype.strip().isdigit():
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise CannotCheck(f"unknown layer map: {path} lacks {', '.join(missing)}")
    return found


def read_top(path, cell_name):
    """The layout in path and its top cell (the named one, or the only one)."""
    if not Path(path).is_file():
        raise CannotCheck(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"{path}: unreadable: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CannotCheck(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotCheck(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CannotCheck(f"{path}: several top cells ({names}); choose one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise CannotCheck(f"{path}: cell {top.name} is empty")
    return layout, top


def check(path, cell_name=None, kit="ihp-sg13g2", pdk_root=None):
    """Violations in one file as (rule, layer, box in um, text), sorted.

    Checks, with rule names and values from "SG13G2 Layout Rules" (the kit's
    libs.doc/doc/SG13G2_os_layout_rules.pdf, Rev. 0.4):

      LU.b    (7.2.2)  every portion of N+Activ inside PWell lies within 20 um of a
                       substrate tie (pSD-PWell tie); derived layers as in 4.2
      M1.e    (5.16)   Metal1 space >= 0.22 um beside a line wider than 0.3 um, parallel run > 1 um
      M1.f    (5.16)   Metal1 space >= 0.6 um beside a line wider than 10 um, parallel run > 10 um
      Mn.e    (5.17)   Metal2..Metal5 space >= 0.24 um beside a line wider than 0.39 um, run > 1 um
      Mn.f    (5.17)   Metal2..Metal5 space >= 0.6 um beside a line wider than 10 um, run > 10 um
      TM2.bR  (5.25)   TopMetal2 space >= 5 um beside a line wider than 5 um, run > 50 um,
                       not checked inside IND (Note 1 of 5.25)

    The kit's KLayout deck (libs.tech/klayout/tech/drc) has these rules too (TM2.bR as a
    recommended rule), but its LU.b flags an N+ area only when no part of it reaches the
    grown ties, where here every part is measured, and its wide-metal checks do not flag a
    wide line facing another wide line or the two arms of a wide notch. The kit's deck
    reports nothing on the cases lub_long_active_fail, lub_diagonal_21.2_fail,
    m1e_two_wide_0.21_fail and m1e_notch_fail of tests/cases/rules.
    """
    layers = layer_map(kit, pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    layout, top = read_top(path, cell_name)
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*layers[name])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    def um(value):
        return round(value / dbu)

    violations = []
    # LU.b. Derived layers of 4.2 of the layout rules:
    #   PWell = NOT (NWell OR PWell:block) OR PWell:drawing
    #   nSD = NOT (pSD OR nSD:block) OR nSD:drawing; N+Activ = Activ AND nSD
    #   substrate tie = (Activ AND pSD) inside PWell
    world = kdb.Region(top.bbox().enlarged(1, 1))
    pwell = (world - region("NWell.drawing") - region("PWell.block")) + region("PWell.drawing")
    nsd = (world - region("pSD.drawing") - region("nSD.block")) + region("nSD.drawing")
    activ = region("Activ.drawing")
    n_active = activ & nsd & pwell
    ties = activ & region("pSD.drawing") & pwell
    # Everything within 20 um of a tie: the ties grown by a disc (Minkowski sum) whose
    # vertices lie on the 20 um circle, so the reach is never more than 20 um.
    radius = LU_B_DISTANCE / dbu
    disc = kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                        for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(disc) if not ties.is_empty() else kdb.Region()
    for far in (n_active - reach).each_merged():
        violations.append(("LU.b", "Activ", far.bbox(),
                           f"N+Activ in PWell more than {LU_B_DISTANCE:g} um from a substrate tie"))

    # Wide-metal spacing: the wide lines are what survives shrinking by half the width
    # limit and growing back (a line exactly at the limit vanishes: the rules say "wider
    # than"). Metal edges facing a wide line's edge closer than the space, over a
    # projected run of more than the run limit, are violations. Shielding is off: the
    # wide lines are also metal, and their own metal edges would shield them from a
    # neighbour that is wide too (or from the other arm of a notch).
    for rule, layer, space, width, run in WIDE_SPACING:
        metal = region(layer + ".drawing")
        if rule == "TM2.bR":
            metal = metal - region("IND.drawing")      # Note 1 of 5.25: not checked within IND
        wide = metal.sized(-um(width / 2)).sized(um(width / 2))
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, um(space), False, kdb.Region.Projection,
                                       None, um(run) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box not in seen:        # a pair of wide lines is found from both sides
                seen.add(box)
                violations.append((rule, layer, box,
                                   f"space {pair.distance() * dbu:.3f} < {space:g} um beside a line"
                                   f" wider than {width:g} um, run above {run:g} um"))
    return sorted(((rule, layer, box.to_dtype(dbu), text) for rule, layer, box, text in violations),
                  key=lambda v: (v[0], v[2].left, v[2].bottom))


def main(argv=None):
    """Usage: rules.py FILE.gds [FILE.gds ...] [--cell TOP] [--kit ihp-sg13g2]
    Prints one line per violation and a last line "rules: N violations in FILES".
    Exit 0: no violation; 1: violations; 2: a file or the layer map could not be used.
    """
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit whose layer file gives the layers")
    args = parser.parse_args(argv)
    count, failed = 0, []
    for path in args.files:
        try:
            violations = check(path, args.cell, args.kit)
        except CannotCheck as error:
            print(f"rules: error: {error}", file=sys.stderr)
            failed.append(path)
            continue
        for rule, layer, box, text in violations:
            print(f"{path}: {rule} {layer} ({box.left:.3f}, {box.bottom:.3f})-"
                  f"({box.right:.3f}, {box.top:.3f}) um: {text}")
        count += len(violations)
    checked = [path for path in args.files if path not in failed]
    summary = f"rules: {count} violations in {', '.join(checked) or 'no file'}"
    if failed:
        summary += f"; could not check {', '.join(failed)}"
    print(summary)
    return 2 if failed else 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
