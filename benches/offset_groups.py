#!/usr/bin/env python3
"""Offset by device group: the offset bench with the mismatch of all but the named groups switched off."""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core_netlist  # noqa: E402
from core_netlist import NetlistError, net_key  # noqa: E402
from model import Bench  # noqa: E402

GROUPS = ("j_sources", "m2_split", "z_mirror", "x_loop", "bias", "latch", "rest")
# each conveyor's devices (spice/ccii.sp) by group
CONVEYOR = {"XJ": "j_sources", "XM2a": "m2_split", "XM2b": "m2_split", "XM3b": "z_mirror", "XM5": "z_mirror",
            "XM1": "x_loop", "XM3a": "x_loop", "XM4": "x_loop", "XMis": "x_loop", "XMoff": "x_loop",
            "XMwr": "x_loop"}
CONVEYORS = ("XA", "XB")
BIAS = "XBIAS"
PAIR = "conveyor_pair"
PAIR_SCHEMATIC = ("spice/conveyor_pair.sp", "spice/ccii.sp", "spice/conveyor_bias.sp")
DUMMY = "dummy"
OFFSET_DECK = "benches/offset.sp"


def schematic_group(instance):
    """The group of a device of the conveyor pair's schematic, by its hierarchical name (XA.XJ)."""
    parts = instance.split(".")
    if len(parts) == 2 and parts[0] in CONVEYORS and parts[1] in CONVEYOR:
        return CONVEYOR[parts[1]]
    if len(parts) == 2 and parts[0] == BIAS:
        return "bias"
    raise NetlistError(f"{instance} is in no group")


def matches(finger, device, named, rails):
    """An extracted finger against a schematic device: kind, length, gate, drain and source in either order."""
    if finger.kind() != device.kind() or abs(finger.size_um("l") - device.size_um("l")) > core_netlist.TOLERANCE_UM:
        return False
    if not core_netlist.same_net(finger.nodes[1], device.nodes[1], named):
        return False
    d, s = finger.nodes[0], finger.nodes[2]
    return any(core_netlist.same_net(d, a, named) and core_netlist.same_net(s, b, named)
               for a, b in ((device.nodes[0], device.nodes[2]), (device.nodes[2], device.nodes[0])))


def classify_fingers(extracted, schematic, rails=core_netlist.RAILS):
    """Group of each extracted finger of the conveyor pair (by name), against the schematic's devices
    (core_netlist.flatten). The fingers matched to each device, or to each set of devices that they cannot
    tell apart, must add up to its width."""
    named = {net_key(net) for net in extracted.nets() if not core_netlist.UNNAMED.match(net)}
    rail_keys = {net_key(rail) for rail in rails}
    groups, widths = {}, {}
    for finger in extracted.elements():
        if not finger.is_kit_mos():
            continue
        candidates = frozenset(name for name, device in schematic if matches(finger, device, named, rails))
        if not candidates:
            if all(net_key(finger.nodes[index]) in rail_keys for index in (0, 1, 2)):
                groups[finger.name] = DUMMY
                continue
            raise NetlistError(f"{extracted.name}: finger {finger.text()!r} matches no device of the schematic")
        kinds = {schematic_group(name) for name in candidates}
        if len(kinds) != 1:
            raise NetlistError(f"{extracted.name}: finger {finger.name} matches devices of groups {sorted(kinds)}")
        groups[finger.name] = kinds.pop()
        widths[candidates] = widths.get(candidates, 0.0) + finger.size_um("w")
    sizes = {name: device.size_um("w") for name, device in schematic}
    for candidates, width in widths.items():
        expected = sum(sizes[name] for name in candidates)
        if abs(width - expected) > core_netlist.TOLERANCE_UM * (1 + width):
            raise NetlistError(f"{extracted.name}: the fingers of {', '.join(sorted(candidates))} add up to "
                               f"{width:.4g} um, the schematic has {expected:.4g} um")
    covered = set().union(*widths) if widths else set()
    missing = sorted(set(sizes) - covered)
    if missing:
        raise NetlistError(f"{extracted.name}: no finger of {', '.join(missing)}")
    return groups


def group_of(netlist, schematic):
    """A function (subcircuit, element) -> group for every kit MOS of the netlist."""
    pair = netlist.subckts.get(PAIR)
    if pair is None:
        raise NetlistError(f"the netlist has no {PAIR}")
    extracted = any(element.is_kit_mos() for element in pair.elements())
    fingers = classify_fingers(pair, schematic) if extracted else {}

    def group(cell, element):
        if cell == PAIR:
            return fingers[element.name]
        if cell == "ccii":
            if element.name not in CONVEYOR:
                raise NetlistError(f"ccii: {element.name} is in no group")
            return CONVEYOR[element.name]
        if cell == "conveyor_bias":
            return "bias"
        if cell == "latch":
            return "latch"
        return "rest"
    return group


def check_groups(schematic):
    """Every device of the conveyor pair's schematic is in a group (NetlistError otherwise)."""
    for name, _ in schematic:
        schematic_group(name)


def read_schematic(root):
    netlist = core_netlist.Netlist()
    for path in PAIR_SCHEMATIC:
        core_netlist.merge(netlist, core_netlist.read_file(os.path.join(root, path)), path)
    schematic = core_netlist.flatten(netlist, PAIR)
    check_groups(schematic)
    return schematic


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of {name} printed")
    number = float(found[0])
    if not math.isfinite(number):
        raise ValueError(f"{name} = {found[0]}")
    return number


def run_groups(kept):
    root = os.getcwd()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise ValueError(f"{name} is not set")
    directory = os.environ["SIGNOFF_DIR"]
    netlist = core_netlist.read_file(os.environ["SIGNOFF_NETLIST"])
    with open(os.path.join(root, OFFSET_DECK)) as handle:
        body = handle.read().split("\n", 1)[1]
    body, added = core_netlist.cell_includes(body, root, netlist.subckts)
    core_netlist.merge(netlist, added, OFFSET_DECK)
    group = group_of(netlist, read_schematic(root))
    counts = {}

    def keep(cell, element):
        name = group(cell, element)
        counts[name] = counts.get(name, 0) + 1
        return name in kept
    switched = core_netlist.switch_mismatch_off(netlist, keep, hold_draws=True)
    print(f"offset_groups: kept {', '.join(sorted(kept)) or 'no group'}; {switched} devices switched off; devices by "
          "group: " + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())), file=sys.stderr)
    cells = os.path.join(directory, "offset_cells.spice")
    with open(cells, "w") as handle:
        handle.write(netlist.text())
    bench = Bench(root, directory, os.environ["SIGNOFF_HEADER"], cells, float(os.environ["SIGNOFF_VDD"]))
    bench.deck("offset", "offset with the mismatch of " + (", ".join(sorted(kept)) or "no group"), body)
    output = bench.spice("offset", [])
    print(f"ioffset_ua = {figure(output, 'ioffset_ua'):.6g}")
    print(f"icell_ua = {figure(output, 'icell_ua'):.6g}")
    return 0


# ---- summary of a run -------------------------------------------------------------------------------------

def sample_values(spec, bench, name="ioffset_ua"):
    """{sample: value} of one bench's runs in a signoff run folder (SPEC/BENCH/CORNER_sample_N/command.log),
    and the samples whose log has no figure."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise ValueError(f"no runs of {bench} in {spec}")
    values, failed = {}, []
    for run in sorted(os.listdir(folder)):
        match = re.fullmatch(r".+_sample_(\d+)", run)
        if not match:
            continue
        sample = int(match.group(1))
        try:
            with open(os.path.join(folder, run, "command.log")) as handle:
                values[sample] = figure(handle.read(), name)
        except (OSError, ValueError):
            failed.append(sample)
    if not values and not failed:
        raise ValueError(f"no samples of {bench} in {spec}")
    return values, sorted(failed)


def mean_sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs two values at least")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(spec, benches):
    """Lines of each bench's sample count, mean and sigma, its failed samples, and the root-sum-square of the
    sigmas."""
    lines, squares = [], 0.0
    for bench in benches:
        values, failed = sample_values(spec, bench)
        mean, sigma = mean_sigma(list(values.values()))
        squares += sigma ** 2
        lines.append(f"{bench}: {len(values)} samples, mean {mean:.3f} uA, sigma {sigma:.3f} uA"
                     + (f"; no figure from samples {', '.join(map(str, failed))}" if failed else ""))
    lines.append(f"root-sum-square of the sigmas: {math.sqrt(squares):.3f} uA")
    return lines


def main(argv=None):
    """The offset bench (benches/offset.sp) with the mismatch of every MOS switched off but that of the groups named,
    on the netlist signoff gives; prints ioffset_ua and icell_ua.

        python3 benches/offset_groups.py GROUP [GROUP ...]      (a command bench, breakdown/offset_breakdown.toml)
        python3 benches/offset_groups.py --summary SPEC [GROUP ...]   sigma and mean of each group in a run folder

    Groups: j_sources (XA.XJ, XB.XJ), m2_split (M2a, M2b), z_mirror (M3b, M5), x_loop (M1, M3a, M4, Mis, Moff,
    Mwr), bias (every conveyor_bias device), latch (every device of the latch cell), rest (every other
    subcircuit: the array's cells, precharge, mux, write driver, delay chain); 'none' keeps no group. The
    extracted conveyor pair's fingers are classed by their nets against the schematic's devices, and the
    fingers of each device must add up to its width; a finger that matches none must have drain, gate and
    source on rails (a dummy, whose mismatch is off in every group). The devices switched off leave their
    random draws to a twin (core_netlist.switch_mismatch_off), so a group keeps, for each seed, the
    mismatch it has in the whole offset bench.
    """
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("groups", nargs="*", help="groups whose mismatch stays on, or none")
    parser.add_argument("--summary", metavar="SPEC", help="sigma and mean of each group in a run folder")
    arguments = parser.parse_args(argv)
    if arguments.summary:
        benches = [f"offset_{group}" for group in arguments.groups or GROUPS]
        print("\n".join(summary(arguments.summary, benches)))
        return 0
    if not arguments.groups:
        parser.error("name the groups to keep, or none")
    kept = set(arguments.groups) - {"none"}
    unknown = kept - set(GROUPS)
    if unknown or ("none" in arguments.groups and len(arguments.groups) > 1):
        parser.error(f"groups are {', '.join(GROUPS)} or none alone")
    return run_groups(kept)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"offset_groups: {error}", file=sys.stderr)
        sys.exit(1)
