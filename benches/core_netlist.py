"""Reading and editing the subcircuits of a SPICE netlist, for the sense core's command benches."""
import os
import re

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAILS = ("VDD", "VSS")
NODE_PREFIX = "supply_"
RESISTOR_PREFIX = "Rsupply_"
# Magic's name for a net that carries no label
UNNAMED = re.compile(r"net_\S*$", re.IGNORECASE)
TOLERANCE_UM = 1e-3
# nodes of each element letter that has a fixed number of them
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4,
               "m": 4, "q": 3}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    """A netlist or supply network that cannot be read or applied."""


def value(text):
    """A SPICE number with an optional scale (4u, 0.5, 1.2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip(), re.IGNORECASE)
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_key(name):
    """A net's name as extraction writes it: lower case, '.' as '_'."""
    return name.lower().replace(".", "_")


# ---- reading ----------------------------------------------------------------------------------------------

def logical_lines(text):
    """(line number, line) with continuation lines joined and end-of-line comments (';', ' $ ') dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            # continues the last line that is neither blank nor a comment
            for index in range(len(lines) - 1, -1, -1):
                if lines[index][1].strip() and not lines[index][1].lstrip().startswith("*"):
                    lines[index] = (lines[index][0], lines[index][1] + " " + line[1:].strip())
                    break
            else:
                raise NetlistError(f"line {number}: a continuation line with nothing to continue")
        else:
            lines.append((number, line))
    cleaned = []
    for number, line in lines:
        if not line.lstrip().startswith("*"):
            line = re.split(r";|\s\$\s", line)[0].rstrip()
        cleaned.append((number, line))
    return cleaned


def words(line):
    """A line's words, with braced and quoted expressions kept whole and 'k = v' joined into 'k=v'."""
    found = re.findall(r"(?:[^\s{}'\"=]+|=|\{[^}]*\}|'[^']*'|\"[^\"]*\")+|=", line)
    joined = []
    for word in found:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


class Element:
    """One element line: name, nodes, and for X and M lines the model and parameters (name -> text)."""

    def __init__(self, name, nodes, model=None, params=None, tail=()):
        self.name, self.nodes, self.model = name, list(nodes) if nodes is not None else None, model
        self.params = dict(params or {})
        self.tail = list(tail)

    @classmethod
    def parse(cls, line, where):
        items = words(line)
        if not items:
            raise NetlistError(f"{where}: an empty element line")
        name, rest = items[0], items[1:]
        letter = name[0].lower()
        if letter == "x" or letter == "m":
            plain = [word for word in rest if "=" not in word]
            named = [word for word in rest if "=" in word]
            if rest[:len(plain)] != plain or len(plain) < 2 or (letter == "m" and len(plain) != 5):
                raise NetlistError(f"{where}: can't read the element line {line!r}")
            params = {}
            for word in named:
                key, text = word.split("=", 1)
                if not key or not text:
                    raise NetlistError(f"{where}: can't read the parameter {word!r} in {line!r}")
                params[key] = text
            return cls(name, plain[:-1], plain[-1], params)
        count = NODE_COUNTS.get(letter)
        if count is None:
            return cls(name, None, tail=rest)
        if len(rest) < count:
            raise NetlistError(f"{where}: too few nodes in {line!r}")
        return cls(name, rest[:count], tail=rest[count:])

    def is_kit_mos(self):
        return self.model is not None and self.model.lower() in KIT_MOS and len(self.nodes) == 4

    def kind(self):
        return self.model.lower()[-4:]

    def size_um(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.name}: no {key}")
        return value(self.params[key]) * 1e6

    def text(self):
        parts = [self.name] + (self.nodes or [])
        if self.model is not None:
            parts.append(self.model)
            parts += [f"{key}={text}" for key, text in self.params.items()]
        return " ".join(parts + self.tail)


class Subckt:
    """A subcircuit: its ports and its lines in order, Element for each element, text for the others."""

    def __init__(self, name, ports, tail=()):
        self.name, self.ports, self.tail = name, list(ports), list(tail)
        self.items = []

    def elements(self):
        return [item for item in self.items if isinstance(item, Element)]

    def nets(self):
        """Every net the subcircuit names: its ports and its elements' nodes."""
        nets = set(self.ports)
        for element in self.elements():
            if element.nodes is None:
                raise NetlistError(f"{self.name}: can't tell the nodes of {element.text()!r}")
            nets.update(element.nodes)
        return nets

    def text(self):
        lines = [" ".join([".subckt", self.name] + self.ports + self.tail)]
        lines += [item.text() if isinstance(item, Element) else item for item in self.items]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


class Netlist:
    """A SPICE file: its subcircuits (by name, in order) among the lines outside them."""

    def __init__(self):
        self.items = []
        self.subckts = {}

    def add(self, subckt, where="netlist"):
        if subckt.name.lower() in (name.lower() for name in self.subckts):
            raise NetlistError(f"{where}: subcircuit {subckt.name} defined twice")
        self.subckts[subckt.name] = subckt
        self.items.append(subckt)

    def text(self):
        return "\n".join(item.text() if isinstance(item, Subckt) else item for item in self.items) + "\n"


def read_netlist(text, where="netlist"):
    """The subcircuits of a netlist's text, such as $SIGNOFF_NETLIST (device lines, C lines, .subckt/.ends,
    continuation lines), which text() writes back.
    """
    netlist, current = Netlist(), None
    for number, line in logical_lines(text):
        stripped = line.strip()
        place = f"{where}:{number}"
        if not stripped or stripped.startswith("*"):
            (current.items if current else netlist.items).append(line)
            continue
        key = stripped.split()[0].lower()
        if key == ".subckt":
            parts = words(stripped)
            if current is not None:
                raise NetlistError(f"{place}: .subckt inside subcircuit {current.name}")
            if len(parts) < 2:
                raise NetlistError(f"{place}: .subckt with no name")
            plain = [word for word in parts[2:] if "=" not in word]
            current = Subckt(parts[1], plain, parts[2 + len(plain):])
        elif key == ".ends":
            if current is None:
                raise NetlistError(f"{place}: .ends outside a subcircuit")
            netlist.add(current, where)
            current = None
        elif current is None:
            netlist.items.append(line)
        elif key.startswith("."):
            current.items.append(line)
        else:
            current.items.append(Element.parse(stripped, place))
    if current is not None:
        raise NetlistError(f"{where}: subcircuit {current.name} has no .ends")
    return netlist


def read_file(path):
    try:
        with open(path) as handle:
            return read_netlist(handle.read(), path)
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}")


def merge(netlist, other, where="netlist"):
    """Adds the subcircuits of another netlist."""
    for subckt in other.subckts.values():
        netlist.add(subckt, where)


def flatten(netlist, top):
    """The kit MOS of a subcircuit's hierarchy: (instance, element) with hierarchical instance names (XA.XJ)
    and each element's nodes as nets of the top cell (a port's name, or XA.S for an inner net)."""
    found = []

    def walk(name, prefix, netmap):
        for element in netlist.subckts[name].elements():
            nets = [netmap.get(node, prefix + node) for node in element.nodes or []]
            if element.is_kit_mos():
                found.append((prefix + element.name, Element(prefix + element.name, nets, element.model,
                                                             element.params)))
            elif element.name[0].lower() == "x" and element.model in netlist.subckts:
                inner = netlist.subckts[element.model]
                if len(inner.ports) != len(nets):
                    raise NetlistError(f"{name}: {element.name} has {len(nets)} nodes, {element.model} "
                                       f"{len(inner.ports)} ports")
                walk(element.model, prefix + element.name + ".", dict(zip(inner.ports, nets)))

    if top not in netlist.subckts:
        raise NetlistError(f"no subcircuit {top}")
    walk(top, "", {port: port for port in netlist.subckts[top].ports})
    return found


# ---- mismatch ---------------------------------------------------------------------------------------------

def mismatch_on(element):
    # the kit's models draw a mismatch only where mm_ok is 1
    return value(element.params.get("mm_ok", "1")) == 1


def switch_mismatch_off(netlist, keep, hold_draws=False):
    """mm_ok=0 on every kit MOS for which keep(subcircuit name, element) is false; returns how many.

    ngspice draws no random numbers for a device with mm_ok=0, so every device after it would take
    other draws than with its mismatch on. With hold_draws, a twin of each device switched off, all its
    nodes on ground and its mismatch on, takes the draws in its place, so that the devices kept have the
    same mismatch as in the netlist unedited, for the same seed."""
    count = 0
    for subckt in netlist.subckts.values():
        names = {element.name.lower() for element in subckt.elements()}
        items = []
        for item in subckt.items:
            if isinstance(item, Element) and item.is_kit_mos() and not keep(subckt.name, item):
                if hold_draws and mismatch_on(item):
                    twin = f"{item.name}_draw"
                    if twin.lower() in names:
                        raise NetlistError(f"{subckt.name}: {twin} is taken")
                    items.append(Element(twin, ["0"] * 4, item.model, item.params))
                item.params["mm_ok"] = "0"
                count += 1
            items.append(item)
        subckt.items = items
    return count


# ---- supply networks --------------------------------------------------------------------------------------

class Tap:
    def __init__(self, node, terminal, kind, d, g, s, w, l, where):
        self.node, self.terminal, self.kind = node, terminal, kind
        self.d, self.g, self.s, self.w, self.l, self.where = d, g, s, w, l, where

    def rail(self):
        return self.d if self.terminal == "d" else self.s


class Network:
    """A supply network file: its cell, taps and resistors (name, node, node, ohms)."""

    def __init__(self, cell, taps, resistors):
        self.cell, self.taps, self.resistors = cell, taps, resistors


def read_network(text, where="network", rails=RAILS):
    """A supply network's text (a file written by the layout, build/gds/CELL_supply.sp) as a Network;
    each rail finger of the cell is later moved onto its tap's node (apply_supply). A network file:

        * conveyor_pair: resistance of the drawn supply wiring (layout/sense_core.py)
        *tap vdd_t12 s pmos DL G VDD 4 0.5
        R1 VDD vdd_n3 0.0123
        R2 vdd_n3 vdd_t12 1.23

    '*tap NODE TERMINAL KIND D G S W_UM L_UM' is one device finger whose drain or source (TERMINAL d or s)
    lies on a rail, with the layout's net names (hierarchical with '.', ports as named) and the finger's
    width and length in um. R lines join nodes; the rails (VDD, VSS) are the cell's ports, every other
    node is local to the network.
    """
    lines = logical_lines(text)
    if not lines or not re.match(r"\*\s*(\S+):", lines[0][1]):
        raise NetlistError(f"{where}: the first line is not '* CELL: ...'")
    cell = re.match(r"\*\s*(\S+):", lines[0][1]).group(1)
    rail_keys = {net_key(rail) for rail in rails}
    taps, resistors, names = [], [], set()
    for number, line in lines[1:]:
        place = f"{where}:{number}"
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "*tap":
            if len(parts) != 9:
                raise NetlistError(f"{place}: a tap line has 9 words: {line!r}")
            node, terminal, kind, d, g, s, w, l = parts[1:]
            if terminal not in ("d", "s") or kind not in ("nmos", "pmos"):
                raise NetlistError(f"{place}: terminal d or s, kind nmos or pmos: {line!r}")
            try:
                w_um, l_um = float(w), float(l)
            except ValueError:
                raise NetlistError(f"{place}: can't read the size in {line!r}")
            if not (w_um > 0 and l_um > 0):
                raise NetlistError(f"{place}: the size must be positive: {line!r}")
            tap = Tap(node, terminal, kind, d, g, s, w_um, l_um, place)
            if net_key(tap.rail()) not in rail_keys:
                raise NetlistError(f"{place}: the tap's terminal {terminal} is on {tap.rail()}, not a rail")
            if net_key(d) in rail_keys and net_key(s) in rail_keys:
                raise NetlistError(f"{place}: d and s both on rails: such a finger carries no DC current "
                                   "and takes no tap")
            taps.append(tap)
        elif parts[0].startswith("*"):
            continue
        elif parts[0][0] in "rR":
            if len(parts) != 4:
                raise NetlistError(f"{place}: a resistor line is 'RNAME NODE NODE OHMS': {line!r}")
            name, a, b, text_value = parts
            ohms = value(text_value)
            if not ohms > 0:
                raise NetlistError(f"{place}: resistance {text_value} is not positive")
            if a == b:
                raise NetlistError(f"{place}: {name} joins {a} to itself")
            if name.lower() in names:
                raise NetlistError(f"{place}: resistor {name} named twice")
            names.add(name.lower())
            resistors.append((name, a, b, ohms))
        else:
            raise NetlistError(f"{place}: can't read {line!r}")
    if not taps:
        raise NetlistError(f"{where}: no tap lines")
    return Network(cell, taps, resistors)


def read_network_file(path, rails=RAILS):
    try:
        with open(path) as handle:
            return read_network(handle.read(), path, rails)
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}")


def rail_of_nodes(network, rails):
    """The rail each network node reaches through the resistors; NetlistError if one reaches none or both."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    rail_by_key = {net_key(rail): rail for rail in rails}

    def canonical(node):
        return rail_by_key.get(net_key(node), node)

    for _, a, b, _ in network.resistors:
        parent[find(canonical(a))] = find(canonical(b))
    nodes = {canonical(tap.node) for tap in network.taps}
    for _, a, b, _ in network.resistors:
        nodes.update((canonical(a), canonical(b)))
    reached = {}
    for rail in rails:
        root = find(rail)
        if root in reached:
            raise NetlistError(f"{network.cell}: the network joins {reached[root]} and {rail}")
        reached[root] = rail
    result = {}
    for node in nodes:
        root = find(node)
        if root not in reached:
            raise NetlistError(f"{network.cell}: node {node} reaches neither {' nor '.join(rails)}")
        result[node] = reached[root]
    return result, canonical


def same_net(extracted, layout, named):
    """An extracted net against a layout net: the same name, or an unnamed extracted net (net_*) against a
    net that the extracted cell does not name."""
    key = net_key(layout)
    if net_key(extracted) == key:
        return True
    return bool(UNNAMED.match(extracted)) and key not in named


def rail_terminal(finger, tap, named, rail_keys):
    """The index (0 drain, 2 source) of the finger's terminal that takes the tap, or None if they differ."""
    if finger.kind() != tap.kind or not same_net(finger.nodes[1], tap.g, named):
        return None
    if abs(finger.size_um("w") - tap.w) > TOLERANCE_UM or abs(finger.size_um("l") - tap.l) > TOLERANCE_UM:
        return None
    rail, other = (tap.d, tap.s) if tap.terminal == "d" else (tap.s, tap.d)
    for index, opposite in ((0, 2), (2, 0)):
        if (net_key(finger.nodes[index]) == net_key(rail) and net_key(finger.nodes[opposite]) not in rail_keys
                and same_net(finger.nodes[opposite], other, named)):
            return index
    return None


def match_taps(fingers, taps, named, rail_keys):
    """Each finger's tap (finger index -> (tap index, terminal index)), a matching that leaves none out if
    one exists (augmenting paths)."""
    options = []
    for finger in fingers:
        row = []
        for index, tap in enumerate(taps):
            terminal = rail_terminal(finger, tap, named, rail_keys)
            if terminal is not None:
                row.append((index, terminal))
        options.append(row)
    owner = {}

    def place(finger, seen):
        for tap, _ in options[finger]:
            if tap in seen:
                continue
            seen.add(tap)
            if tap not in owner or place(owner[tap], seen):
                owner[tap] = finger
                return True
        return False

    for finger in range(len(fingers)):
        place(finger, set())
    chosen = {}
    for tap, finger in owner.items():
        chosen[finger] = (tap, dict(options[finger])[tap])
    return chosen


def apply_supply(subckt, network, rails=RAILS, prefix=NODE_PREFIX):
    """Rewrites an extracted cell with its supply network: every kit MOS finger with a drain or source on a
    rail (and not both, as dummies and MOS capacitors, which carry no DC current and stay on the port)
    takes one tap of the same signature and has that terminal moved onto the tap's node, and the
    network's resistors go inside the subcircuit. Returns {node in the cell: (rail, tap's node)} for each
    node that a finger was moved onto."""
    if network.cell.lower() != subckt.name.lower():
        raise NetlistError(f"the network is for {network.cell}, not {subckt.name}")
    ports = {net_key(port): port for port in subckt.ports}
    for rail in rails:
        if net_key(rail) not in ports:
            raise NetlistError(f"{subckt.name} has no port {rail}")
    rail_keys = {net_key(rail) for rail in rails}
    reach, canonical = rail_of_nodes(network, rails)
    for tap in network.taps:
        if net_key(reach[canonical(tap.node)]) != net_key(tap.rail()):
            raise NetlistError(f"{tap.where}: node {tap.node} reaches {reach[canonical(tap.node)]}, "
                               f"the tap's terminal is on {tap.rail()}")
    nets = subckt.nets()
    named = {net_key(net) for net in nets if not UNNAMED.match(net)}
    local = {node: prefix + node for node in reach if node not in rails}
    taken = {net_key(net) for net in nets} | {element.name.lower() for element in subckt.elements()}
    for node in local.values():
        if net_key(node) in taken:
            raise NetlistError(f"{subckt.name}: the network's node {node} is a net of the cell")

    fingers = []
    for element in subckt.elements():
        if not element.is_kit_mos():
            continue
        on_rail = [net_key(element.nodes[index]) in rail_keys for index in (0, 2)]
        if any(on_rail) and not all(on_rail):
            fingers.append(element)
    chosen = match_taps(fingers, network.taps, named, rail_keys)
    unmatched = [finger.text() for index, finger in enumerate(fingers) if index not in chosen]
    used = {tap for tap, _ in chosen.values()}
    unused = [f"{tap.where}" for index, tap in enumerate(network.taps) if index not in used]
    if unmatched or unused:
        problems = []
        if unmatched:
            problems.append(f"{len(unmatched)} rail fingers with no tap, first {unmatched[0]!r}")
        if unused:
            problems.append(f"{len(unused)} taps unused, first at {unused[0]}")
        raise NetlistError(f"{subckt.name}: " + "; ".join(problems))

    def cell_node(node):
        node = canonical(node)
        return ports[net_key(node)] if node in rails else local[node]

    moved = {}
    for index, (tap_index, terminal) in chosen.items():
        tap = network.taps[tap_index]
        node = cell_node(tap.node)
        fingers[index].nodes[terminal] = node
        if node in local.values():
            moved[node] = (reach[canonical(tap.node)], tap.node)
    resistors = []
    for name, a, b, ohms in network.resistors:
        element_name = RESISTOR_PREFIX + name
        if element_name.lower() in taken:
            raise NetlistError(f"{subckt.name}: the resistor name {element_name} is taken")
        resistors.append(Element(element_name, [cell_node(a), cell_node(b)], tail=[f"{ohms:.6g}"]))
    subckt.items += [f"* supply network: {len(network.taps)} taps, {len(resistors)} resistors"] + resistors
    return moved


def cell_includes(body, root, defined):
    """The deck body's '.include' lines of cell files (files that define subcircuits) taken out: returns the
    body without them and a netlist of the subcircuits they define that `defined` (names) does not hold."""
    kept, added = [], Netlist()
    names = {name.lower() for name in defined}
    for line in body.split("\n"):
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include":
            path = parts[1].strip("\"'")
            included = read_file(path if os.path.isabs(path) else os.path.join(root, path))
            if included.subckts:
                outside = [item for item in included.items
                           if isinstance(item, str) and item.strip() and not item.lstrip().startswith("*")]
                if outside:
                    raise NetlistError(f"{path}: a cell file with lines outside its subcircuits: {outside[0]!r}")
                for subckt in included.subckts.values():
                    if subckt.name.lower() not in names:
                        added.add(subckt, path)
                        names.add(subckt.name.lower())
                continue
        kept.append(line)
    return "\n".join(kept), added
