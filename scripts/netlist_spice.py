#!/usr/bin/env python3
"""Write a SPICE subcircuit from a Yosys JSON netlist of kit standard cells."""

import argparse
import json
import os
import re
import sys
import tempfile

POWER = "VDD"
GROUND = "VSS"
SUPPLY_PINS = {"VDD": POWER, "VPWR": POWER, "VSS": GROUND, "VGND": GROUND}
SCRIPT = "scripts/netlist_spice.py"


class NetlistError(Exception):
    """Input the netlister cannot turn into a correct SPICE file."""


def default_cells():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")


def read_subckt_pins(path):
    """Map cell name to its pin list, from the .subckt lines of a SPICE file."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell SPICE file {path}: {error.strerror}")

    # Join continuation lines.
    lines = []
    for line in raw_lines:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in cell SPICE file {path}")
    return pins


def read_liberty_directions(path):
    """Map cell name to {pin: direction} from a Liberty file's cell and pin groups, for the pins that a netlist
    leaves unconnected (a routed netlist's clock-tree load cells have no output net)."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read Liberty file {path}: {error.strerror}")
    directions = {}
    cell = None
    pin = None
    for line in text.splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            directions[cell] = {}
            pin = None
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", line)
        if match and cell is not None:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(input|output|inout)\"?\s*;", line)
        if match and cell is not None and pin is not None:
            directions[cell][pin] = match.group(1)
            pin = None
    if not any(directions.values()):
        raise NetlistError(f"no cell with pin directions in Liberty file {path}")
    return directions


def load_json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read Yosys JSON {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")


def select_top(design, top, path):
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' object; not a Yosys JSON netlist")
    modules = design["modules"]
    if top is None:
        tops = [name for name, module in modules.items()
                if isinstance(module, dict)
                and str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"{path}: cannot tell the top module, use --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: module '{top}' not found")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module '{top}' has no '{key}' object")
    return top, module


def source_name(module, override):
    if override:
        return override
    source = str(module.get("attributes", {}).get("src", ""))
    source = source.split("|")[0]
    return re.sub(r":[0-9.\-]+$", "", source) or "unknown source"


def sanitize(name):
    """SPICE-safe identifier: letters, digits and underscores, not starting with a digit."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    name = re.sub(r"__+", "_", name) or "net"
    if name[0].isdigit():
        name = "n" + name
    return name


def bit_names(name, entry):
    """HDL name of each bit of a wire or port, in Yosys bit order."""
    bits = entry["bits"]
    if len(bits) == 1 and "offset" not in entry:
        return [name]
    offset = int(entry.get("offset", 0))
    width = len(bits)
    if entry.get("upto"):
        return [f"{name}_{offset + width - 1 - position}" for position in range(width)]
    return [f"{name}_{offset + position}" for position in range(width)]


class Namer:
    """Unique SPICE names; SPICE is case-insensitive, so compare lower case."""

    def __init__(self, reserved):
        self.used = {word.lower() for word in reserved}

    def take(self, wanted):
        name = sanitize(wanted)
        candidate = name
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{name}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        return candidate


def constant_net(bit, where):
    if bit == "0":
        return GROUND
    if bit == "1":
        return POWER
    raise NetlistError(f"{where} is tied to '{bit}', which has no SPICE meaning")


def build_netlist(design, cell_pins, top=None, source=None, path="input", liberty_directions=None,
                  port_order=None):
    top, module = select_top(design, top, path)
    ports = module["ports"]
    if port_order is not None:
        # a routed netlist lists its ports in its own order; the subcircuit keeps the RTL's
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"{path}: ports {sorted(ports)} are not the ports {sorted(port_order)} to order them by")
        ports = {name: ports[name] for name in port_order}
    net_namer = Namer([POWER, GROUND, "0", "gnd"])
    net_of_bit = {}

    # Ports, in declaration order
    port_nets = []
    try:
        for port_name, port in ports.items():
            if port.get("direction") not in ("input", "output", "inout"):
                raise NetlistError(f"port '{port_name}' has no valid direction")
            for bit, name in zip(port["bits"], bit_names(port_name, port)):
                if isinstance(bit, str):
                    raise NetlistError(f"port bit {name} is tied to constant '{bit}'; "
                                       "a subcircuit pin cannot be a supply")
                if bit in net_of_bit:
                    raise NetlistError(f"ports {net_of_bit[bit]} and {name} are the same net; "
                                       "a subcircuit cannot alias two pins")
                spice_name = net_namer.take(name)
                if spice_name != sanitize(name):
                    raise NetlistError(f"port {name} clashes with another name as {spice_name}")
                net_of_bit[bit] = spice_name
                port_nets.append(spice_name)

        # Internal nets: public names first, then hidden ones, each in sorted order.
        entries = sorted(module["netnames"].items(),
                         key=lambda item: (int(item[1].get("hide_name", 0)), item[0]))
        for wire_name, wire in entries:
            for bit, name in zip(wire["bits"], bit_names(wire_name, wire)):
                if not isinstance(bit, str) and bit not in net_of_bit:
                    net_of_bit[bit] = net_namer.take(name)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise NetlistError(f"{path}: malformed port or net entry ({error!r})")

    def net(bit, where):
        if isinstance(bit, str):
            return constant_net(bit, where)
        if bit not in net_of_bit:
            net_of_bit[bit] = net_namer.take(f"n{bit}")
        return net_of_bit[bit]

    # Cell instances
    instance_namer = Namer([])
    instances = []
    counts = {}
    try:
        for cell_name, cell in module["cells"].items():
            cell_type = cell["type"]
            if cell_type.startswith("$"):
                raise NetlistError(f"cell '{cell_name}' is an unmapped Yosys cell {cell_type}")
            if cell_type not in cell_pins:
                raise NetlistError(f"cell type {cell_type} (instance '{cell_name}') "
                                   "is not in the cell SPICE file")
            connections = cell["connections"]
            directions = {**(liberty_directions or {}).get(cell_type, {}), **cell.get("port_directions", {})}
            pins = cell_pins[cell_type]
            signal_pins = [pin for pin in pins if pin.upper() not in SUPPLY_PINS]
            for pin in connections:
                if pin not in signal_pins:
                    raise NetlistError(f"instance '{cell_name}' connects pin {pin}, "
                                       f"which {cell_type} does not have in the SPICE file")
            instance = "X" + instance_namer.take(cell_name)
            nets = []
            for pin in pins:
                if pin.upper() in SUPPLY_PINS:
                    nets.append(SUPPLY_PINS[pin.upper()])
                    continue
                bits = connections.get(pin)
                if bits is None:
                    if directions.get(pin) != "output":
                        raise NetlistError(f"instance '{cell_name}' leaves pin {pin} "
                                           f"of {cell_type} unconnected")
                    nets.append(net_namer.take(f"{instance}_{pin}_open"))
                    continue
                if len(bits) != 1:
                    raise NetlistError(f"instance '{cell_name}' pin {pin} has {len(bits)} bits")
                nets.append(net(bits[0], f"instance '{cell_name}' pin {pin}"))
            instances.append(f"{instance} {' '.join(nets)} {cell_type}")
            counts[cell_type] = counts.get(cell_type, 0) + 1
    except (KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"{path}: malformed cell entry ({error!r})")

    if not instances:
        raise NetlistError(f"{path}: module '{top}' has no cells")

    lines = [
        f"* Generated by {SCRIPT} from {source_name(module, source)}; do not edit.",
        f"* {len(instances)} cells: " + ", ".join(f"{count} {name}"
                                                 for name, count in sorted(counts.items())),
        "",
    ]
    lines.extend(wrap(f".subckt {sanitize(top)}", port_nets + [POWER, GROUND]))
    lines.extend(instances)
    lines.append(f".ends {sanitize(top)}")
    return "\n".join(lines) + "\n", len(instances)


def wrap(head, words, width=80):
    lines = [head]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".netlist_spice.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as output:
            output.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells(),
                        help="kit cell SPICE file giving each cell's pin order")
    parser.add_argument("--top", help="module to write (default: the top module)")
    parser.add_argument("--port-order-from", help="Yosys JSON netlist whose module of the same name gives the "
                                                  "order of the subcircuit's pins (the RTL's, for a routed netlist)")
    parser.add_argument("--liberty", help="Liberty file giving the direction of pins that the netlist leaves "
                                          "unconnected (only an output may be left open)")
    parser.add_argument("--source", help="source named in the header (default: from the JSON)")
    arguments = parser.parse_args(argv)

    try:
        cell_pins = read_subckt_pins(arguments.cells)
        design = load_json(arguments.json)
        liberty_directions = read_liberty_directions(arguments.liberty) if arguments.liberty else None
        port_order = None
        if arguments.port_order_from:
            top, _ = select_top(design, arguments.top, arguments.json)
            _, reference = select_top(load_json(arguments.port_order_from), top, arguments.port_order_from)
            port_order = list(reference["ports"])
        text, count = build_netlist(design, cell_pins, arguments.top, arguments.source,
                                    arguments.json, liberty_directions, port_order)
        write_atomic(arguments.output, text)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist_spice: wrote {arguments.output} ({count} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
