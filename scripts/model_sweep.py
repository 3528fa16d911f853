#!/usr/bin/env python3
"""The column model's access time and read failures over the delay taps and an offset sweep, at each corner."""
import argparse
import csv
import glob
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import model  # noqa: E402
import readcheck  # noqa: E402

TAPS = (0, 1, 2, 3)
STAGES = {0: 2, 1: 4, 2: 6, 3: 8}
OFFSET_STEP_UA = 2.0
OFFSET_LIMIT_UA = 60.0


def offsets():
    count = int(OFFSET_LIMIT_UA / OFFSET_STEP_UA)
    return [step * OFFSET_STEP_UA for step in range(count + 1)]


def sweep(root, spec, work):
    """Rows (corner, tap, offset_ua, errors, access_ns, clk_dout_ns) for every corner, tap and offset of either sign;
    an offset's errors count the reads of both signs, its times are the slower of the two."""
    corners = sorted(glob.glob(os.path.join(spec, "model", "*", "column_params.txt")))
    if not corners:
        raise ValueError(f"{spec}: no model/*/column_params.txt")
    reads = readcheck.read_expectations(os.path.join(root, "benches", "stimulus", "read.sp"))
    sequence = os.path.join(work, "sequence.txt")
    with open(sequence, "w") as handle:
        handle.write("\n".join(model.sequence_lines(os.path.join(root, "benches", "stimulus", "read.txt"), reads)) + "\n")
    compiled = model.compile_model(root, work)
    rows = []
    for params in corners:
        corner = os.path.basename(os.path.dirname(params))
        for tap in TAPS:
            for offset in offsets():
                results = [model.run_model(compiled, work, params, sequence, tap, sign * offset, log="sweep.log")
                           for sign in ((1, -1) if offset else (1,))]
                errors = sum(result["errors"] + len(result["untimed"]) for result in results)
                times = [result for result in results if result["access"] is not None]
                access = max(result["access"] for result in times) if times and not errors else None
                clock = max(result["clock_to_data"] for result in times) if times and not errors else None
                rows.append((corner, tap, offset, errors, access, clock))
    return rows


def tolerance(rows, corner, tap):
    """The largest offset below the first that fails, at a corner and tap (uA)."""
    passing = 0.0
    for row in sorted((row for row in rows if row[0] == corner and row[1] == tap), key=lambda row: row[2]):
        if row[3]:
            return passing
        passing = row[2]
    return passing


def table(rows):
    corners = sorted({row[0] for row in rows})
    lines = ["+---------+------+------------+--------------+-----------------+",
             "| corner  | tap  | access, ns | CLK-DOUT, ns | offset held, uA |",
             "+=========+======+============+==============+=================+"]
    for corner in corners:
        for tap in TAPS:
            nominal = next(row for row in rows if row[0] == corner and row[1] == tap and row[2] == 0)
            access = f"{nominal[4]:.3f}" if nominal[4] is not None else "fails"
            clock = f"{nominal[5]:.3f}" if nominal[5] is not None else "fails"
            held = tolerance(rows, corner, tap)
            held_text = f"{held:.0f}" if held < OFFSET_LIMIT_UA else f">= {OFFSET_LIMIT_UA:.0f}"
            lines.append(f"| {corner:<7} | {tap:02b}   | {access:>10} | {clock:>12} | {held_text:>15} |")
            lines.append("+---------+------+------------+--------------+-----------------+")
    return "\n".join(lines)


def main(argv=None):
    """At every corner whose parameters a sign-off run's model bench wrote (SPEC/model/CORNER/column_params.txt). Prints a
    table in reStructuredText and writes a CSV for the datasheet's plots.
    """
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", help="a sign-off run's spec folder, e.g. build/signoff/fieldreadpath/spec")
    parser.add_argument("--csv", required=True, help="where to write every point of the sweep")
    args = parser.parse_args(argv)
    root = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    with tempfile.TemporaryDirectory() as work:
        rows = sweep(root, os.path.abspath(args.spec), work)
    with open(args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "tap", "offset_ua", "errors", "access_ns", "clk_dout_ns"])
        for row in rows:
            writer.writerow([row[0], row[1], row[2], row[3], "" if row[4] is None else f"{row[4]:.4f}",
                             "" if row[5] is None else f"{row[5]:.4f}"])
    print(table(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, RuntimeError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
