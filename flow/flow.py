#!/usr/bin/env python3
"""Sequencer through the kit's stock ORFS flow, its routed netlist, its checks and its timing at two corners."""
import argparse
import collections
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from xml.etree import ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import spice_cells  # noqa: E402

FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


# What the full run prints, one figure a line (signoff names them flow.NAME):
#   violations          the detailed router's DRC count, antenna violations (check_antennas), nets with no routing,
#                       cells with a supply pin on no net, kept cells changed or missing, cells of the routed netlist
#                       that differ from the simulated one, and the kit's KLayout DRC (minimal deck) on the final GDS
#                       without its density rules, which the chip's fill meets
#   setup_slack_ns      worst setup slack over the slow and the fast corner
#   hold_slack_ns       worst hold slack over the slow and the fast corner
#   borrow_margin_ns    least time left to the request latches' borrowing limit (max time borrow less the time
#                       borrowed) over both corners: how much later a request could arrive and still be taken
# Each corner is timed in its own openroad session with only its Liberty loaded, on the final database and its
# parasitics, with the committed SDC (5 % derate). The sequencer in SIGNOFF_NETLIST (build/sequencer.sp outside
# signoff), which the column benches simulate, must be this run's routed netlist, instance for instance.
# --route-only stops after the routed netlist and writes it to --netlist-dir (sequencer_routed.v for the logic
# bench, sequencer.sp for the column benches): `make sequencer`. Any failed step or unreadable report exits non-zero.

STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
NETLIST_SOURCE = "the stock flow's routed netlist of rtl/sequencer.sv (flow/flow.py, 6_final.v)"


class FlowError(Exception):
    pass


# ---- report parsing ---------------------------------------------------------------------------------

def parse_drc_report(text):
    """Violations in a detailed router DRC report: one 'violation type:' line each, its details indented below;
    an empty report is clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip() or line[0] in " \t":
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"DRC report: unexpected line '{line.strip()}'")
        count += 1
    return count


def router_drc(out):
    report = out / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no {report}")
    return parse_drc_report(report.read_text())


def parse_figures(text, names):
    """'name value' lines from the check and timing sessions; every name once, every value a finite number."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"flow_figure (\w+) (\S+)", line.strip())
        if not match:
            continue
        name, raw = match.groups()
        if name in values:
            raise FlowError(f"figure {name} given twice")
        try:
            value = float(raw)
        except ValueError:
            raise FlowError(f"figure {name}: '{raw}' is not a number") from None
        # OpenSTA reports an unconstrained design's slack as about 1e30
        if value != value or abs(value) >= 1e20:
            raise FlowError(f"figure {name}: {raw} (nothing timed)")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"figures missing: {', '.join(missing)}")
    return {name: values[name] for name in names}


def parse_lyrdb(text):
    """Items of a KLayout report database, split into (rule violations, density items). Density and coverage
    rules are measured over the chip or 800 um windows, which the chip's fill sets, not a 110 um block."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report: {error}") from None
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError("KLayout DRC report has no items")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in database.iter("category") if category.find("name") is not None}
    violations = 0
    density = 0
    for item in database.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"KLayout DRC item of unknown rule '{name}'")
        multiplicity = int(item.findtext("multiplicity") or 1)
        if re.search(r"density|coverage", descriptions[name], re.IGNORECASE):
            density += multiplicity
        else:
            violations += multiplicity
    return violations, density


def worst_over_corners(corners):
    """Worst setup and hold slack over corners: {corner: {'setup': s, 'hold': h}}."""
    if not corners:
        raise FlowError("no corner timed")
    setup = min(values["setup"] for values in corners.values())
    hold = min(values["hold"] for values in corners.values())
    return setup, hold


def format_figures(violations, setup, hold, borrow_margin):
    return "\n".join([f"violations = {violations:d}",
                      f"setup_slack_ns = {setup:.4f}",
                      f"hold_slack_ns = {hold:.4f}",
                      f"borrow_margin_ns = {borrow_margin:.4f}"])


def parse_borrow(text):
    """Least borrow margin (ns) in a timing report of paths to level-sensitive latches: each path's 'max time
    borrow' less its 'actual time borrow'. Every path must give both; a report with no path is an error."""
    paths = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError("borrow report: no path")
    margins = []
    for path in paths:
        limit = re.findall(r"^\s*max time borrow\s+(-?\d+\.\d+)\s*$", path, re.MULTILINE)
        taken = re.findall(r"^\s*actual time borrow\s+(-?\d+\.\d+)\s*$", path, re.MULTILINE)
        endpoint = re.search(r"^Endpoint:\s*(\S+)", path, re.MULTILINE)
        name = endpoint.group(1) if endpoint else "a path"
        if len(limit) != 1 or len(taken) != 1:
            raise FlowError(f"borrow report: {name} gives no single max and actual time borrow")
        margins.append(float(limit[0]) - float(taken[0]))
    return min(margins)


def spice_instances(text, subckt=DESIGN):
    """Instances of one subcircuit of a SPICE netlist as (name, nets, master), lower case as SPICE reads them;
    FlowError if it is missing."""
    try:
        instances = logic.spice_instances(text, subckt)
    except ValueError as error:
        raise FlowError(str(error)) from None
    return [(name.lower(), tuple(net.lower() for net in nets), master.lower()) for name, nets, master in instances]


def netlist_differences(routed_text, simulated_text):
    """Instances (name, nets, master) of the routed netlist's sequencer that the simulated one lacks, and the
    simulated one's that the routed one lacks."""
    routed = collections.Counter(spice_instances(routed_text))
    simulated = collections.Counter(spice_instances(simulated_text))
    return sorted((routed - simulated).elements()), sorted((simulated - routed).elements())


# ---- steps ------------------------------------------------------------------------------------------

STEP_MINUTES = 20      # any one step; the whole stock flow takes about one minute
ORFS_MINUTES = 40


def run(command, log, minutes=STEP_MINUTES, **options):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=60 * minutes, **options)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} ran out of its {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")


def kept_cells(out):
    """The RTL's (* keep *) instances and their masters, from the elaborated design before any synthesis."""
    liberty = Path(os.environ["PDK_ROOT"]) / STDCELL_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"
    elaborated = out / "elaborated.json"
    script = (f"read_liberty -lib {liberty}; read_slang --threads 1 {ROOT / 'rtl/sequencer.sv'}; "
              f"hierarchy -check -top {DESIGN}; write_json {elaborated}")
    run(["yosys", "-q", "-p", script], out / "elaborate.log")
    cells = json.loads(elaborated.read_text())["modules"][DESIGN]["cells"]
    kept = sorted((name, cell["type"]) for name, cell in cells.items() if "keep" in cell.get("attributes", {}))
    if not kept:
        raise FlowError("no kept cells in the RTL")
    path = out / "kept_cells.txt"
    path.write_text("".join(f"{name} {master}\n" for name, master in kept))
    return path


def kept_in_netlist(kept_path, netlist_text):
    """Kept masters missing from the sequencer of a SPICE netlist (master: count short); the flow's block and the
    netlist that the column benches simulate must be one design."""
    kept = collections.Counter(line.split()[1] for line in Path(kept_path).read_text().splitlines() if line.strip())
    held = spice_cells(netlist_text)
    return {master: count - held[master] for master, count in kept.items() if held[master] < count}


def orfs(out, kept, cores):
    # A whole run each time: ORFS's make would keep stages whose hooks or SDC changed.
    for stage_folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / stage_folder, ignore_errors=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={out}", f"NUM_CORES={cores}", f"FLOW_KEPT_CELLS={kept}"]
    run(command, out / "orfs.log", minutes=ORFS_MINUTES, cwd=out)
    results = out / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"flow left no {name}")
    return results


def routed_netlist(out, results):
    """The routed netlist (6_final.v) as a SPICE subcircuit with the RTL's pin order, through Yosys's JSON."""
    pdk = Path(os.environ["PDK_ROOT"])
    liberty = pdk / STDCELL_LIB / TYPICAL_LIB
    json_path = out / "sequencer_routed.json"
    script = (f"read_liberty -lib {liberty}; read_verilog {results / '6_final.v'}; hierarchy -check -top {DESIGN}; "
              f"write_json {json_path}")
    run(["yosys", "-q", "-p", script], out / "routed_json.log")
    spice = out / "sequencer_routed.sp"
    run([sys.executable, str(ROOT / "scripts" / "netlist_spice.py"), str(json_path), "--cells",
         str(pdk / STDCELL_SPICE), "--liberty", str(liberty), "--port-order-from", str(out / "elaborated.json"),
         "--top", DESIGN, "--source", NETLIST_SOURCE, "-o", str(spice)], out / "routed_spice.log")
    return spice


def openroad(script, log, environment):
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log,
        env={**os.environ, **environment}, cwd=ROOT)
    return Path(log).read_text()


def klayout_drc(out, gds):
    deck = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    report = out / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-zz", "-r", str(deck), "-rd", f"in_gds={gds}", "-rd", f"report_file={report}"],
        out / "klayout_drc.log")
    if not report.is_file():
        raise FlowError(f"KLayout DRC wrote no {report.name}")
    return parse_lyrdb(report.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default_out = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    parser.add_argument("--out", default=default_out, help="run folder (default: $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--route-only", action="store_true",
                        help="stop after the routed netlist, written to --netlist-dir")
    parser.add_argument("--netlist-dir", help="with --route-only: folder for sequencer_routed.v and sequencer.sp")
    arguments = parser.parse_args()
    if arguments.route_only != bool(arguments.netlist_dir):
        parser.error("--route-only and --netlist-dir go together")

    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", "2")
    start = time.monotonic()

    kept = kept_cells(out)
    if arguments.route_only:
        results = orfs(out, kept, cores)
        spice = routed_netlist(out, results)
        missing = kept_in_netlist(kept, spice.read_text())
        if missing:
            raise FlowError(f"the routed netlist lacks kept cells of the RTL: {missing}")
        folder = Path(arguments.netlist_dir)
        folder.mkdir(parents=True, exist_ok=True)
        verilog = results / "6_final.v"
        (folder / "sequencer_routed.v").write_text(f"// Generated by flow/flow.py --route-only: {NETLIST_SOURCE}; "
                                                   "do not edit.\n" + verilog.read_text())
        shutil.copyfile(spice, folder / "sequencer.sp")
        print(f"flow: routed netlist written to {folder / 'sequencer_routed.v'} and {folder / 'sequencer.sp'} "
              f"({len(spice_instances(spice.read_text()))} cells)", file=sys.stderr)
        return
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(ROOT / "build" / "sequencer.sp")
    simulated = Path(netlist).read_text()
    missing = kept_in_netlist(kept, simulated)
    if missing:
        raise FlowError(f"{netlist}: the sequencer lacks kept cells of the RTL: {missing}")
    results = orfs(out, kept, cores)
    only_routed, only_simulated = netlist_differences(routed_netlist(out, results).read_text(), simulated)
    for where, instances in (("only in the routed netlist", only_routed), ("only in the simulated netlist", only_simulated)):
        for name, nets, master in instances[:20]:
            print(f"flow: {where}: {name} {master} {' '.join(nets)}", file=sys.stderr)

    router_violations = router_drc(out)

    environment = {"FLOW_DIR": str(FLOW), "FLOW_RESULTS": str(results), "FLOW_KEPT_CELLS": str(kept)}
    checks = parse_figures(openroad(FLOW / "checks.tcl", out / "checks.log", environment),
                           ["antenna_violations", "unrouted_nets", "unpowered_cells", "kept_changed"])
    layout_drc, layout_density = klayout_drc(out, results / "6_final.gds")

    corners = {}
    borrow_margins = {}
    for corner, liberty in CORNER_LIBS.items():
        corner_environment = {**environment, "FLOW_CORNER": corner,
                              "FLOW_LIBERTY": str(Path(os.environ["PDK_ROOT"]) / STDCELL_LIB / liberty)}
        log = openroad(FLOW / "sta.tcl", out / f"sta_{corner}.log", corner_environment)
        figures = parse_figures(log, ["loop_cut_arcs", "setup", "hold"])
        if figures.pop("loop_cut_arcs"):
            raise FlowError(f"{corner}: the timer cut loops of its own, see sta_{corner}.log")
        corners[corner] = figures
        borrow = re.search(r"^flow_borrow_report_begin$(.*)^flow_borrow_report_end$", log, re.MULTILINE | re.DOTALL)
        if not borrow:
            raise FlowError(f"{corner}: no borrow report in sta_{corner}.log")
        borrow_margins[corner] = parse_borrow(borrow.group(1))
    setup, hold = worst_over_corners(corners)
    borrow_margin = min(borrow_margins.values())

    netlist_mismatch = len(only_routed) + len(only_simulated)
    violations = router_violations + layout_drc + int(sum(checks.values())) + netlist_mismatch
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: router DRC {router_violations}, KLayout DRC {layout_drc}, antenna {checks['antenna_violations']:.0f}, "
          f"unrouted {checks['unrouted_nets']:.0f}, unpowered {checks['unpowered_cells']:.0f}, "
          f"kept changed {checks['kept_changed']:.0f}, cells unlike the simulated netlist {netlist_mismatch}; "
          f"density items left to the chip's fill {layout_density}", file=sys.stderr)
    for corner, values in corners.items():
        print(f"flow: {corner} setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns, "
              f"request latches' borrow margin {borrow_margins[corner]:.3f} ns", file=sys.stderr)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    print(format_figures(violations, setup, hold, borrow_margin))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
