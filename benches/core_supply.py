#!/usr/bin/env python3
"""Supply bench of the drawn sense core: its offset and rail drops with the supply wiring's resistance."""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core_netlist  # noqa: E402
from core_netlist import NetlistError  # noqa: E402
from model import Bench  # noqa: E402
from offset_groups import figure  # noqa: E402

CELLS = ("conveyor_pair", "latch")
DECK = "benches/core_offset.sp"
SEARCH = ".include benches/offset_search.inc"
NETWORK = "build/gds/{cell}_supply.sp"
# a drop is the port's voltage less the tap's on VDD, the tap's less the port's on VSS
RAIL_SIGN = {"VDD": 1.0, "VSS": -1.0}
GROUND = ("0", "gnd")


def supply_paths(items):
    """{cell: network file} from CELL=PATH items over the default build/gds/CELL_supply.sp."""
    paths = {cell: NETWORK.format(cell=cell) for cell in CELLS}
    for item in items:
        cell, _, path = item.partition("=")
        if cell not in CELLS or not path:
            raise ValueError(f"--supply takes CELL=PATH with CELL one of {', '.join(CELLS)}: {item!r}")
        paths[cell] = path
    return paths


def instances(body, cells):
    """The deck's one instance of each cell (core_netlist.Element), from its top-level X lines."""
    found = {}
    for line in body.split("\n"):
        if line[:1] in ("x", "X"):
            element = core_netlist.Element.parse(line, DECK)
            if element.model in cells:
                if element.model in found:
                    raise ValueError(f"{DECK}: two instances of {element.model}")
                found[element.model] = element
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ValueError(f"{DECK}: no instance of {', '.join(missing)}")
    return found


def op_voltages(output):
    """{node: volts} of the 'v(NODE) = VALUE' lines that ngspice prints after an operating point."""
    voltages = {}
    for node, text in re.findall(r"^v\(([^)]+)\)\s*=\s*(\S+)", output, re.MULTILINE):
        voltages[node.lower()] = float(text)
    return voltages


def largest_drops(voltages, taps):
    """Largest drop (V) of each rail from its port to a tap; taps: (rail, tap node, port node). A node whose
    voltage is missing fails."""
    drops = {}
    for rail, node, port in taps:
        def volts(name):
            if name.lower() in GROUND:
                return 0.0
            if name.lower() not in voltages:
                raise ValueError(f"no operating-point voltage of {name}")
            return voltages[name.lower()]
        drop = RAIL_SIGN[rail] * (volts(port) - volts(node))
        drops[rail] = max(drops.get(rail, drop), drop)
    return drops


def main(argv=None):
    """The core_offset deck (benches/core_offset.sp) on $SIGNOFF_NETLIST with the supply networks that the layout
    computes (build/gds/CELL_supply.sp) applied to the conveyor pair and the latch (core_netlist.apply_supply),
    mismatch off on every device, at the corner signoff gives. Prints offset_ua (with the networks), offset_ideal_ua
    (the same deck on ideal rails), and vdd_drop_mv and vss_drop_mv, the largest drop from a rail's port to one of its
    taps in either cell at the operating point with the networks.

        python3 benches/core_supply.py [--supply CELL=PATH ...]

    A network file that is missing or cannot be read or applied stops the bench before any simulation.
    """
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--supply", action="append", default=[], metavar="CELL=PATH",
                        help="a cell's supply network in place of build/gds/CELL_supply.sp")
    arguments = parser.parse_args(argv)
    root = os.getcwd()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise ValueError(f"{name} is not set")
    directory = os.environ["SIGNOFF_DIR"]
    networks = {cell: core_netlist.read_network_file(path, core_netlist.RAILS)
                for cell, path in supply_paths(arguments.supply).items()}

    netlist = core_netlist.read_file(os.environ["SIGNOFF_NETLIST"])
    with open(os.path.join(root, DECK)) as handle:
        body = handle.read().split("\n", 1)[1]
    body, added = core_netlist.cell_includes(body, root, netlist.subckts)
    core_netlist.merge(netlist, added, DECK)
    for cell in CELLS:
        if cell not in netlist.subckts:
            raise ValueError(f"the netlist has no {cell}")
    placed = instances(body, CELLS)
    core_netlist.switch_mismatch_off(netlist, lambda cell, element: False)
    ideal = netlist.text()

    taps = []
    for cell, network in networks.items():
        subckt = netlist.subckts[cell]
        moved = core_netlist.apply_supply(subckt, network)
        instance = placed[cell]
        if len(instance.nodes) != len(subckt.ports):
            raise ValueError(f"{instance.name} has {len(instance.nodes)} nodes, {cell} {len(subckt.ports)} ports")
        port_node = dict(zip(subckt.ports, instance.nodes))
        taps += [(rail, f"{instance.name}.{node}", port_node[rail]) for node, (rail, _) in moved.items()]
    if not taps:
        raise ValueError("no finger was moved onto a network node")
    if SEARCH not in body:
        raise ValueError(f"{DECK}: no line '{SEARCH}'")

    paths = {}
    for name, text in (("ideal", ideal), ("supply", netlist.text())):
        paths[name] = os.path.join(directory, f"core_supply_{name}.spice")
        with open(paths[name], "w") as handle:
            handle.write(text)
    header, vdd = os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"])
    ideal_bench = Bench(root, directory, header, paths["ideal"], vdd)
    supply_bench = Bench(root, directory, header, paths["supply"], vdd)

    ideal_bench.deck("ideal", "core offset on ideal rails, mismatch off", body)
    offset_ideal = figure(ideal_bench.spice("ideal", []), "ioffset_ua")
    supply_bench.deck("supply", "core offset with the supply networks, mismatch off", body)
    offset = figure(supply_bench.spice("supply", []), "ioffset_ua")
    control = [".control", "op"] + [f"print v({node})" for node in sorted({port for _, _, port in taps} - set(GROUND))]
    control += [f"print v({node})" for _, node, _ in taps] + [".endc"]
    supply_bench.deck("supply_op", "operating point with the supply networks", body.replace(SEARCH, "\n".join(control)))
    drops = largest_drops(op_voltages(supply_bench.spice("supply_op", [])), taps)

    print(f"offset_ua = {offset:.6g}")
    print(f"offset_ideal_ua = {offset_ideal:.6g}")
    for rail in core_netlist.RAILS:
        if rail in drops:
            print(f"{rail.lower()}_drop_mv = {drops[rail] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"core_supply: {error}", file=sys.stderr)
        sys.exit(1)
