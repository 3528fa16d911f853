#!/usr/bin/env python3
"""Model edge bench: the column model judged at the sensing edge (design review E6) and in reads cut by the clock.

The column model's parameters come from the model bench's block runs on transistors at the corner (benches/model.py,
imported). Then reads of row 9, column 0 run on transistors where the model's analog parameters decide the answer:
the sense path of benches/model/sense.sp at the delay chain's shortest tap, sae_go when a whole read raises it (the
wordline's 50 % point plus t_wl_far and t_sense), and a DC test current drawn from the other bitline against the
cell's read current, at fractions of the cell current set from the share of it conveyed at SAE, for both stored
values. The model's analog part (column_analog, rtl/column_model.sv) reads the same cases in Icarus
(benches/model_edge_tb.sv): the same wordline and sae_go times, the same tap, the test current as an offset against
the value read. Prints

  dout_disagreements   cases where the model's DOUT is not the transistors' value where they read right, or is not
                       unknown where they read wrong
  decision_error_pct   largest |model - transistors| / transistors of SAE's rise to the latch's decision, over the
                       cases that both read right

and writes each case to edge_cases.txt in SIGNOFF_DIR (also on stderr), the transistor cases alone to
edge_transistors.txt (the form of the unit tests' fixture). With the same parameters it then runs the cut cases of
benches/cut.py (reads of a 1 after a 0, whole column with the sequencer on transistors, cut by an early clock rise
at four times, and the whole column model on the same stimulus) and prints

  cut_disagreements    cut cycles where the model's DOUT is neither the transistors' value nor unknown where their
                       outcome was a race

with each cut case on stderr and in cut_cases.txt.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD set), from the
project's root.
"""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cut  # noqa: E402
import model  # noqa: E402
from model import crossing, required  # noqa: E402

# the delay chain's shortest tap, TAP1 TAP0 = 00 (benches/model/edge.sp ties the pins so)
TAP = 0
# the test current against the cell's, in multiples of the share of the settled conveyed current reached at SAE
# (times i_cell): well inside, just inside the edge that a latch sampling at SAE would have, and past it (past the
# whole cell current too, at a share above 0.8, so that the transistors read wrong there; check_reach sees to it)
SHARES = (0.6, 0.95, 1.25)
# sae_go stays high for this long (ns); a latch that has not decided by SAE's fall has read wrong
SENSE_WINDOW_NS = 3.0
# each transistor run ends this long after sae_go's fall (ns), once SAE has fallen and DOUT is held
AFTER_WINDOW_NS = 0.6
# taps.sp raises sae_go's source from 1.00 to 1.05 ns; its 50 % point, from which its buffer's delay is taken
TAPS_GO_SOURCE_NS = 1.025
# sae_go at the chain in each transistor run may miss its aim by this much (ns), the buffers' loads differing
SAE_GO_TOLERANCE_NS = 0.02

EDGE_WAVES = ("vdd", "wl", "sae_go", "sae", "a", "b", "dout", "i_z", "i_zb")
SENSE_CELL_WAVES = ("vdd", "wl", "i_z", "i_zb")

# a transistor case: "VALUE SHARE FRACTION OFFSET_UA WL_NS SAE_GO_NS SAE_GO_FALL_NS GOT DECISION_NS"; GOT is the
# value the latch gave (0, 1, or - for no decision while SAE was high), DECISION_NS '-' with no decision
TRANSISTOR_FIELDS = ("value", "share", "fraction", "offset_ua", "wl_ns", "sae_go_ns", "sae_go_fall_ns", "got",
                     "decision_ns")


# ---- cases ----------------------------------------------------------------------------------------------------

def conveyed_share(waves, after_wordline_ns):
    """Share of the settled conveyed current (Z less ZB, from its level just before the wordline, to its level at the
    run's end) reached after_wordline_ns after the wordline's 50 % point, and that point (s), from the model bench's
    cell read with SAE held off (sense_cell.txt: time, vdd, WL, I(Z), I(ZB)). The share is the model's
    1 - exp(-(t - t_conveyor) / tau_conveyor) at SAE, on transistors."""
    time, vdd, wordline, i_z, i_zb = waves
    wordline_rise = required(crossing(time, wordline, vdd[0] / 2, 0, rising=True), "the cell read's wordline rise")
    at = wordline_rise + after_wordline_ns * 1e-9
    if at >= time[-1]:
        raise ValueError("the cell read ends before SAE")
    current = i_z - i_zb
    base = float(np.interp(wordline_rise - 0.05e-9, time, current))
    settled = float(current[-1]) - base
    if settled == 0:
        raise ValueError("the conveyed current does not change")
    share = (float(np.interp(at, time, current)) - base) / settled
    if not 0.05 < share < 1.2:
        raise ValueError(f"{share:.3f} of the conveyed current at SAE")
    return share, wordline_rise


def go_buffer_delay(waves):
    """sae_go's buffer delay (s) in the model bench's delay-chain run (taps_waves.txt), at tap 0's driver."""
    time, vdd, go0 = waves[0], waves[1], waves[2]
    rise = required(crossing(time, go0, vdd[0] / 2, 0, rising=True), "sae_go rise in the taps run")
    return rise - TAPS_GO_SOURCE_NS * 1e-9


def edge_cases(parameters, share):
    """The cases (value, share, fraction of i_cell, offset_ua for the model) of the shares of SHARES: the test current
    is fraction x i_cell, against the value read, so the model's offset is +fraction x i_cell against a 0 and its
    negative against a 1 (column_analog: a positive offset is against a 0)."""
    cases = []
    for value in (0, 1):
        for k in SHARES:
            fraction = k * share
            current = fraction * parameters["i_cell_ua"]
            cases.append({"value": value, "share": k, "fraction": fraction,
                          "offset_ua": current if value == 0 else -current})
    return cases


def edge_deck(root, case, vdd, go_rise_ns, stop_ns, waves):
    """The deck body of one transistor case (benches/model/edge.sp filled in), with the cells' .ic lines."""
    text = model.body(root, "edge.sp")
    current = abs(case["offset_ua"]) * 1e-6
    # the cell pulls BL for a 0 and BLB for a 1; the test current comes off the other line
    filled = {
        "@GO_RISE@": f"{go_rise_ns:.4f}n", "@GO_RISE_END@": f"{go_rise_ns + 0.05:.4f}n",
        "@GO_FALL@": f"{go_rise_ns + SENSE_WINDOW_NS:.4f}n",
        "@GO_FALL_END@": f"{go_rise_ns + SENSE_WINDOW_NS + 0.05:.4f}n",
        "@IBL@": f"{current if case['value'] == 1 else 0.0:.6e}", "@IBLB@": f"{current if case['value'] == 0 else 0.0:.6e}",
        "@DOUT0@": f"{(1 - case['value']) * vdd:g}", "@DOUT0_N@": f"{case['value'] * vdd:g}",
        "@STOP@": f"{stop_ns:.4f}n", "@WAVES@": waves,
    }
    for key, value in filled.items():
        if key not in text:
            raise ValueError(f"benches/model/edge.sp has no {key}")
        text = text.replace(key, value)
    states = model.cell_states("xarr", lambda column, row: case["value"] if (column, row) == (0, 9) else 0)
    return text + "\n" + states


def transistor_read(waves, value):
    """One transistor case's times (ns) and result: WL's 50 % point, sae_go's rise and fall, the value the latch gave
    (None: no decision while SAE was high) and SAE's rise to the decision (the latch's sides A and B half the supply
    apart). waves: time, vdd, WL, sae_go, SAE, A, B, DOUT, I(Z), I(ZB)."""
    time, vdd, wordline, sae_go, sae, a, b, dout = waves[:8]
    half = vdd[0] / 2
    if (dout[0] > half) == bool(value):
        raise ValueError(f"DOUT starts at {value}, the value read (its .ic did not hold)")
    wl_rise = required(crossing(time, wordline, half, 0, rising=True), "WL rise")
    go_rise = required(crossing(time, sae_go, half, wl_rise, rising=True), "sae_go rise")
    go_fall = required(crossing(time, sae_go, half, go_rise, rising=False), "sae_go fall")
    sae_rise = required(crossing(time, sae, half, go_rise, rising=True), "SAE rise")
    sae_fall = required(crossing(time, sae, half, go_fall, rising=False), "SAE fall")
    decision = crossing(time, np.abs(a - b), half, sae_rise, sae_fall, rising=True)
    # the value given is DOUT's at the end, held by the SR latch after SAE's fall; with no decision DOUT must have
    # kept the value it started at
    got = int(dout[-1] > half) if decision is not None else None
    if decision is None and (dout[-1] > half) == bool(value):
        raise ValueError("DOUT changed with no decision of the latch")
    return {"wl_ns": wl_rise * 1e9, "sae_go_ns": go_rise * 1e9, "sae_go_fall_ns": go_fall * 1e9, "got": got,
            "decision_ns": (decision - sae_rise) * 1e9 if decision is not None else None,
            "sae_ns": sae_rise * 1e9}


def transistor_cases(root, bench, parameters):
    """Runs the transistor cases; returns them (dicts of TRANSISTOR_FIELDS) and the share conveyed at SAE."""
    after_wordline = parameters["t_wl_far_ns"] + parameters["t_sense_ns"] + parameters["t_tap0_ns"]
    share, wordline_rise = conveyed_share(bench.waves("sense_cell.txt", SENSE_CELL_WAVES), after_wordline)
    go_delay = go_buffer_delay(bench.waves("taps_waves.txt", model.TAP_WAVES))
    # sae_go at the chain when a whole read raises it; the edge deck's wordline is the cell read's
    go_aim = wordline_rise * 1e9 + parameters["t_wl_far_ns"] + parameters["t_sense_ns"]
    go_rise = go_aim - go_delay * 1e9 - 0.025
    stop = go_rise + SENSE_WINDOW_NS + AFTER_WINDOW_NS
    cases = edge_cases(parameters, share)
    for case in cases:
        name = f"edge_{case['value']}_{round(100 * case['share']):03d}"
        waves = f"{name}.txt"
        bench.deck(name, f"model edge: read of {case['value']} against {case['fraction']:.3f} of the cell current",
                   edge_deck(root, case, bench.vdd, go_rise, stop, waves), includes=["spice/array.sp"])
        bench.spice(name, [waves])
        case.update(transistor_read(bench.waves(waves, EDGE_WAVES), case["value"]))
        if abs(case["sae_go_ns"] - go_aim) > SAE_GO_TOLERANCE_NS:
            raise ValueError(f"{name}: sae_go rises at {case['sae_go_ns']:.4f} ns, {go_aim:.4f} ns aimed")
    return cases, share


def check_reach(cases):
    """The cases must reach the edge: for each value, the transistors read wrong at the largest test current."""
    for value in (0, 1):
        largest = max((case for case in cases if case["value"] == value), key=lambda case: case["share"])
        if largest["got"] == value:
            raise ValueError(f"the transistors read {value} right against {largest['fraction']:.3f} of the cell "
                             "current, so the cases do not reach the sensing edge")


def format_transistor_case(case):
    got = "-" if case["got"] is None else str(case["got"])
    decision = "-" if case["decision_ns"] is None else f"{case['decision_ns']:.4f}"
    return (f"{case['value']} {case['share']:g} {case['fraction']:.4f} {case['offset_ua']:.4f} {case['wl_ns']:.4f} "
            f"{case['sae_go_ns']:.4f} {case['sae_go_fall_ns']:.4f} {got} {decision}")


def parse_transistor_cases(lines):
    """Transistor cases from lines of TRANSISTOR_FIELDS ('#' comments and blank lines skipped)."""
    cases = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(TRANSISTOR_FIELDS):
            raise ValueError(f"garbled transistor case {line!r}")
        try:
            value = int(words[0])
            numbers = [float(word) for word in words[1:7]]
            got = None if words[7] == "-" else int(words[7])
            decision = None if words[8] == "-" else float(words[8])
        except ValueError:
            raise ValueError(f"garbled transistor case {line!r}")
        if value not in (0, 1) or got not in (None, 0, 1) or (got is None) != (decision is None):
            raise ValueError(f"garbled transistor case {line!r}")
        if any(not math.isfinite(number) for number in numbers) or (decision is not None and decision <= 0):
            raise ValueError(f"garbled transistor case {line!r}")
        case = {"value": value, "got": got, "decision_ns": decision}
        case.update(zip(TRANSISTOR_FIELDS[1:7], numbers))
        cases.append(case)
    if not cases:
        raise ValueError("no transistor cases")
    return cases


# ---- the model --------------------------------------------------------------------------------------------------

def compile_edge_model(root, directory, model_source=None):
    """The edge testbench and the column model (rtl/column_model.sv, or model_source, with the sequencer it holds),
    compiled by Icarus into directory."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcell = [f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/{name}" for name in model.STDCELL_VERILOG]
    compiled = os.path.join(directory, "model_edge_tb.vvp")
    source = model_source or os.path.join(root, "rtl", "column_model.sv")
    result = model.run(["iverilog", "-g2012", "-s", "model_edge_tb", "-o", compiled,
                        os.path.join(root, "benches", "model_edge_tb.sv"), source,
                        os.path.join(root, "rtl", "sequencer.sv")] + stdcell, directory, minutes=5)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return compiled


def parse_model_line(output, value):
    """The testbench's 'edge VALUE DOUT SAE_NS DECISION_NS' line: DOUT (0, 1 or None for unknown) and the decision
    time (ns, None for none)."""
    lines = [line for line in output.splitlines() if line.startswith("edge ")]
    if len(lines) != 1 or "model_edge_tb: done" not in output:
        raise ValueError("the model's edge run printed no single result")
    words = lines[0].split()
    if len(words) != 5 or words[1] != str(value) or words[2] not in ("0", "1", "x", "z"):
        raise ValueError(f"garbled model line {lines[0]!r}")
    dout = int(words[2]) if words[2] in ("0", "1") else None
    try:
        decision = None if words[4] == "-" else float(words[4])
        float(words[3])
    except ValueError:
        raise ValueError(f"garbled model line {lines[0]!r}")
    if decision is not None and decision <= 0:
        raise ValueError(f"garbled model line {lines[0]!r}")
    return {"dout": dout, "decision_ns": decision}


def model_case(compiled, directory, params_path, case, log):
    """The model's read of one transistor case (its times and offset): DOUT and the decision time."""
    stop = case["sae_go_fall_ns"] + AFTER_WINDOW_NS
    result = model.run(["vvp", "-n", compiled, f"+column_params={params_path}", f"+value={case['value']}",
                        f"+tap={TAP}", f"+offset_ua={case['offset_ua']:.6f}", f"+wl_ns={case['wl_ns']:.6f}",
                        f"+sae_go_ns={case['sae_go_ns']:.6f}", f"+sae_go_fall_ns={case['sae_go_fall_ns']:.6f}",
                        f"+stop_ns={stop:.6f}"], directory, minutes=2)
    with open(os.path.join(directory, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the model's edge run failed (see {log})")
    return parse_model_line(result.stdout, case["value"])


def model_cases(compiled, directory, params_path, cases):
    """The model's results, one for each transistor case, in their order."""
    return [model_case(compiled, directory, params_path, case,
                       f"model_edge_{case['value']}_{round(100 * case['share']):03d}.log") for case in cases]


# ---- the comparison ---------------------------------------------------------------------------------------------

def case_key(case):
    return case["value"], round(case["share"], 6)


def compare(transistors, models):
    """dout_disagreements and decision_error_pct (None where no case both read right) of model results against
    transistor cases. Both are lists of dicts; a model result carries its case's value and share, and every case
    must have exactly one. A transistor case reads right when its latch gave the value read; the model's DOUT must
    then be that value, and must be unknown where the transistors read wrong."""
    by_key = {}
    for result in models:
        key = case_key(result)
        if key in by_key:
            raise ValueError(f"two model results for the case {key}")
        by_key[key] = result
    keys = [case_key(case) for case in transistors]
    if len(set(keys)) != len(keys):
        raise ValueError("two transistor cases alike")
    if set(keys) != set(by_key):
        raise ValueError(f"the model's cases {sorted(by_key)} are not the transistors' {sorted(keys)}")
    disagreements, errors, rows = 0, [], []
    for case in transistors:
        result = by_key[case_key(case)]
        right = case["got"] == case["value"]
        agree = result["dout"] == case["value"] if right else result["dout"] is None
        disagreements += 0 if agree else 1
        error = None
        if right and result["dout"] == case["value"]:
            if result["decision_ns"] is None:
                raise ValueError(f"the model read the case {case_key(case)} with no decision time")
            error = 100.0 * abs(result["decision_ns"] - case["decision_ns"]) / case["decision_ns"]
            errors.append(error)
        rows.append((case, result, agree, error))
    return disagreements, (max(errors) if errors else None), rows


def case_table(rows):
    lines = ["# value share fraction offset_ua transistor_got transistor_decision_ns model_dout model_decision_ns "
             "agree error_pct"]
    for case, result, agree, error in rows:
        got = "-" if case["got"] is None else case["got"]
        dout = "x" if result["dout"] is None else result["dout"]
        lines.append(f"{case['value']} {case['share']:g} {case['fraction']:.4f} {case['offset_ua']:.3f} {got} "
                     f"{'-' if case['decision_ns'] is None else format(case['decision_ns'], '.4f')} {dout} "
                     f"{'-' if result['decision_ns'] is None else format(result['decision_ns'], '.4f')} "
                     f"{'yes' if agree else 'no'} {'-' if error is None else format(error, '.2f')}")
    return lines


def judge(root, directory, params_path, transistors, compiled=None):
    """The model on the transistor cases: (dout_disagreements, decision_error_pct, the case table's lines)."""
    compiled = compiled or compile_edge_model(root, directory)
    results = model_cases(compiled, directory, params_path, transistors)
    for case, result in zip(transistors, results):
        result.update(value=case["value"], share=case["share"])
    disagreements, error, rows = compare(transistors, results)
    return disagreements, error, case_table(rows)


def main():
    root = os.getcwd()
    bench = model.bench_from_environment(root)
    directory = bench.dir
    parameters = model.extract_parameters(root, bench)
    params_path = os.path.join(directory, "column_params.txt")
    model.write_parameters(params_path, parameters)

    transistors, share = transistor_cases(root, bench, parameters)
    with open(os.path.join(directory, "edge_transistors.txt"), "w") as handle:
        handle.write(f"# transistor reads at the sensing edge, {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
                     f"tap {TAP}, {share:.4f} of the settled conveyed current at SAE (benches/model_edge.py)\n"
                     "# " + " ".join(TRANSISTOR_FIELDS) + "\n")
        handle.write("\n".join(format_transistor_case(case) for case in transistors) + "\n")
    check_reach(transistors)

    disagreements, error, table = judge(root, directory, params_path, transistors)
    with open(os.path.join(directory, "edge_cases.txt"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table), file=sys.stderr)

    print(f"i_cell_ua = {parameters['i_cell_ua']:.4g}")
    print(f"conveyed_share = {share:.4f}")
    print(f"dout_disagreements = {disagreements}")
    if error is None:
        print("model_edge: no case that both read right, so no decision time compared", file=sys.stderr)
    else:
        print(f"decision_error_pct = {error:.3f}")
    sys.stdout.flush()

    # reads cut by the clock, with the same parameters
    cut_disagreements, cut_lines = cut.run(root, bench, parameters, params_path)
    with open(os.path.join(directory, "cut_cases.txt"), "w") as handle:
        handle.write("\n".join(cut_lines) + "\n")
    print("\n".join(cut_lines), file=sys.stderr)
    print(f"cut_disagreements = {cut_disagreements}")
    print(f"t_cut_ns = {parameters['t_cut_ns']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"model_edge: {error}", file=sys.stderr)
        sys.exit(1)
