#!/usr/bin/env python3
"""Logic bench: the sequencer's bench and reset test around the column model, in Icarus."""
import collections
import os
import re
import subprocess
import sys

# The sequencer's self-checking bench (tests/sequencer_tb.sv) and its reset test (tests/reset_tb.sv) each run on the
# RTL and on the gate netlist, at each corner of COLUMN_PARAMS with its committed parameter file; the bench prints the
# bench's failures and the reset test's unknown outputs, summed over views and corners, and the reads that ended on
# DONE after the clock's fall at the corners that must have them.
#
# Run by signoff as a command bench from the project's root. `make logic-sims` compiles the four simulations (and
# builds the gate netlist again if the RTL changed); each run's log goes to SIGNOFF_DIR (build/sim/ outside
# signoff). The gate netlist simulated must hold the same kit cells as the sequencer in SIGNOFF_NETLIST, the netlist
# that signoff judges. Exits non-zero when a build or a run fails to finish, its summary cannot be read, the two
# netlists differ or a corner that must have reads ending on DONE after the clock's fall has none.

# The corners' parameter files (written by scripts/gen_column_params.py), as in the Makefile's test-sequencer
COLUMN_PARAMS = {corner: f"rtl/params/column_params_{corner}.txt" for corner in ("tt", "ss_cold")}
# Corners where reads end on DONE after the clock's fall: the bench must count at least one there
DONE_AFTER_FALL = ("ss_cold",)
# The gate netlist simulated; passed to make as GATE_NETLIST, so that the Makefile compiles this one
GATE_NETLIST = "build/sequencer_routed.v"   # the flow's routed netlist, as in the Makefile
VIEWS = ("rtl", "gates")
MINUTES = 10

# summary lines: the count is the last number before its words
BENCHES = {
    "sequencer": re.compile(r"^sequencer_tb (\w+): .*, (\d+) failures, \d+ unknown outputs$"),
    "reset": re.compile(r"^reset_tb (\w+): \d+ samples of \d+ outputs, (\d+) unknown outputs$"),
}
DONE_AFTER_FALL_COUNT = re.compile(r"^sequencer_tb (\w+): .*, (\d+) reads ended on DONE after the fall, \d+ failures,")


def summary_count(output, bench, label, returncode):
    """The count on one run's summary line. The run must have printed exactly one summary, under its label, and
    exited non-zero exactly when the count is not 0; otherwise ValueError."""
    pattern = BENCHES[bench]
    found = [match for match in map(pattern.match, output.splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"{bench} {label}: {len(found)} summary lines, expected 1")
    if found[0].group(1) != label:
        raise ValueError(f"{bench} {label}: summary of {found[0].group(1)}")
    count = int(found[0].group(2))
    if (count != 0) != (returncode != 0):
        raise ValueError(f"{bench} {label}: count {count} but exit status {returncode}")
    return count


def done_after_fall(output, label):
    """The sequencer bench's count of reads that ended on DONE after the clock's fall, from its one summary line
    under its label; ValueError if there is no such line or more than one."""
    found = [match for match in map(DONE_AFTER_FALL_COUNT.match, output.splitlines()) if match]
    if len(found) != 1 or found[0].group(1) != label:
        raise ValueError(f"sequencer {label}: no single summary with the reads ended on DONE after the fall")
    return int(found[0].group(2))


def run_label(view, corner):
    return f"{view}_{corner}"


def spice_instances(text, subckt="sequencer"):
    """Instances of one subcircuit of a SPICE netlist as (name, nets, master), continuation lines joined;
    ValueError if the subcircuit is missing or not closed."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    instances = []
    inside = found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            instances.append((words[0], tuple(words[1:-1]), words[-1]))
    if not found or inside:
        raise ValueError(f"no whole subcircuit {subckt} in the netlist")
    return instances


def spice_cells(text, subckt="sequencer"):
    """Kit cells instantiated in one subcircuit of a SPICE netlist, by cell name; ValueError if it is missing."""
    return collections.Counter(master for _, _, master in spice_instances(text, subckt))


def verilog_cells(text):
    """Kit cells instantiated in a gate netlist written by Yosys, by cell name."""
    return collections.Counter(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.MULTILINE))


def same_cells(spice_text, verilog_text):
    """ValueError unless the two netlists hold the same kit cells."""
    spice, verilog = spice_cells(spice_text), verilog_cells(verilog_text)
    if not verilog or spice != verilog:
        raise ValueError(f"the gate netlist simulated ({sum(verilog.values())} cells) is not the sequencer of the "
                         f"netlist judged ({sum(spice.values())} cells)")


def run(command, log_path):
    result = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def main():
    directory = os.environ.get("SIGNOFF_DIR", "build/sim")
    build = run(["make", "-s", "--no-print-directory", "logic-sims", f"GATE_NETLIST={GATE_NETLIST}"],
                os.path.join(directory, "logic_build.log"))
    if build.returncode != 0:
        raise RuntimeError("make logic-sims failed (see logic_build.log)")
    if "SIGNOFF_NETLIST" in os.environ:
        with open(os.environ["SIGNOFF_NETLIST"]) as spice, open(GATE_NETLIST) as verilog:
            same_cells(spice.read(), verilog.read())
    for path in COLUMN_PARAMS.values():
        if not os.path.isfile(path):
            raise OSError(f"{path}: no such parameter file")
    counts = {bench: 0 for bench in BENCHES}
    after_fall = {corner: 0 for corner in DONE_AFTER_FALL}
    for corner, params in COLUMN_PARAMS.items():
        for bench in BENCHES:
            for view in VIEWS:
                label = run_label(view, corner)
                command = ["vvp", "-n", f"build/sim/{bench}_{view}.vvp", f"+label={label}", f"+column_params={params}"]
                if bench == "sequencer" and corner in DONE_AFTER_FALL:
                    command.append("+expect_done_after_fall")
                result = run(command, os.path.join(directory, f"{bench}_{label}.log"))
                counts[bench] += summary_count(result.stdout, bench, label, result.returncode)
                if bench == "sequencer" and corner in DONE_AFTER_FALL:
                    count = done_after_fall(result.stdout, label)
                    if count == 0:
                        raise ValueError(f"sequencer {label}: no read ended on DONE after the clock's fall")
                    after_fall[corner] += count
    print(f"failures = {counts['sequencer']}")
    print(f"unknown_outputs = {counts['reset']}")
    for corner, count in after_fall.items():
        print(f"reads_done_after_fall_{corner} = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
