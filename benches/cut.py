"""Reads cut by an early clock rise, whole column on transistors and the column model at the same corner's
parameters, DOUT compared: the cut part of the model edge bench (benches/model_edge.py, which calls run)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import model  # noqa: E402
from gen_array import COLUMNS, ROWS, cell_name  # noqa: E402
from readcheck import crossing  # noqa: E402

PERIOD_NS = 10.0
T0_NS = 2.0            # first clock rise, as in benches/harness.inc
WAKE_PERIOD_NS = 5.0   # the clock through reset and the wake-up, before the first access is taken
DROPPED_PERIOD_NS = 7.0  # the cycle whose request a cut drops: DOUT settled and the column precharged by its end
EDGE_NS = 0.05         # clock and request edges
SETUP_NS = 4.0         # requests change this long before their rise, as in the other whole-column benches
RESET_NS = 5.05        # reset released (source edge), as in benches/harness.inc
FIRST_ACCESS = 10      # the first cycle that the sequencer takes after reset (README, "Sequencer ports and wake-up")
REQUEST_SETUP_NS = 3.0  # the datasheet's request setup and hold
REQUEST_HOLD_NS = 0.3
ROW_ONE, ROW_ZERO, COLUMN = 9, 5, 0
SAMPLE_BEFORE_NS = 0.2  # DOUT after a cut: just before the rise that ends the dropped cycle
# the cut clock rises, ns after the cut read's clock rise. At ss_cold the cut reaches SAE 1.28 ns after its rise, so
# SAE barely rises (3.0), rises after the cut rise and falls just after the latch's decision (3.4) or between the
# decision and DOUT's change (3.8), or has risen before the cut rise, the decision falling after it (4.1)
CUTS_NS = (3.0, 3.4, 3.8, 4.1)
WAVES = ("vdd", "clk", "dout", "late", "sae_go", "sae", "a", "b", "done", "wl9")


# ---- stimulus ---------------------------------------------------------------------------------------------------

def plan(cuts_ns):
    """Clock cycles from the first rise: dicts of rise, high (ns), period (ns), access (operation, row, value) and
    cut (the cut time for a cut read, else None). The cycles before the first access run at WAKE_PERIOD_NS, the cycle
    that a cut drops at DROPPED_PERIOD_NS, the rest at PERIOD_NS."""
    if not cuts_ns:
        raise ValueError("no cut times")
    for cut in cuts_ns:
        if not 2 * REQUEST_HOLD_NS < cut < PERIOD_NS / 2:
            raise ValueError(f"cut time {cut} ns: must lie inside the clock's high phase")
    accesses = [("-", 0, 0, None)] * FIRST_ACCESS + [("w", ROW_ONE, 1, None), ("w", ROW_ZERO, 0, None)]
    for cut in cuts_ns:
        accesses += [("r", ROW_ZERO, 0, None), ("r", ROW_ONE, 1, cut), ("r", ROW_ONE, 1, "dropped")]
    cycles, rise = [], T0_NS
    for operation, row, value, cut in accesses:
        if isinstance(cut, float):
            period = cut
        elif cut == "dropped":
            period = DROPPED_PERIOD_NS
        else:
            period = WAKE_PERIOD_NS if len(cycles) < FIRST_ACCESS else PERIOD_NS
        cycles.append({"rise": rise, "high": period / 2, "period": period, "access": (operation, row, value),
                       "cut": cut if isinstance(cut, float) else None})
        rise += period
    return cycles


def levels(access):
    operation, row, value = access
    pins = {"EN": int(operation != "-"), "WE": int(operation == "w"), "DIN": value if operation == "w" else 0}
    pins.update({f"ROW{bit}": (row >> bit) & 1 for bit in range(4)})
    pins.update({f"COL{bit}": (COLUMN >> bit) & 1 for bit in range(2)})
    return pins


def request_changes(cycles):
    """{pin: [(time_ns, level)]}: each request changes SETUP_NS before the rise of the cycle it is for, and only
    where it differs from the previous cycle's; ValueError where that breaks the datasheet's setup or hold."""
    changes = {pin: [] for pin in levels(("-", 0, 0))}
    current = levels(("-", 0, 0))
    for index, cycle in enumerate(cycles):
        wanted = levels(cycle["access"])
        at = cycle["rise"] - SETUP_NS
        for pin, level in wanted.items():
            if level == current[pin]:
                continue
            previous_rise = cycles[index - 1]["rise"] if index else -PERIOD_NS
            if at < previous_rise + REQUEST_HOLD_NS or at > cycle["rise"] - REQUEST_SETUP_NS:
                raise ValueError(f"{pin} would change at {at:.3f} ns, inside the request window of a clock rise")
            changes[pin].append((at, level))
            current[pin] = level
    return changes


def cases(cycles):
    """Each cut read: its clock rise, the cut rise and the time at which DOUT is sampled after it (ns)."""
    found = []
    for index, cycle in enumerate(cycles):
        if cycle["cut"] is not None:
            dropped = cycles[index + 1]
            found.append({"cut_ns": cycle["cut"], "rise": cycle["rise"], "cut_rise": dropped["rise"],
                          "sample": dropped["rise"] + dropped["period"] - SAMPLE_BEFORE_NS})
    return found


def spice_stimulus(cycles):
    """cut_stimulus.inc: the clock, the request sources and every cell's power-up state (rows 9 and 5 the
    complement of their writes, so that each write flips its cell; the others 0)."""
    points = ["0 0"]
    for cycle in cycles:
        rise, fall = cycle["rise"], cycle["rise"] + cycle["high"]
        points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}",
                   f"{fall + EDGE_NS:.3f}n 0"]
    lines = ["* written by benches/cut.py", "Vclk clk_src 0 pwl " + " ".join(points)]
    for pin, changes in request_changes(cycles).items():
        pwl = ["0 0"]
        level = 0
        for at, new in changes:
            pwl += [f"{at:.3f}n {{{level}*vdd}}", f"{at + EDGE_NS:.3f}n {{{new}*vdd}}"]
            level = new
        lines.append(f"V{pin}_src {pin}_src 0 pwl " + " ".join(pwl))
        lines.append(f"R{pin} {pin}_src {pin} 1k")
    for case in cases(cycles):
        lines.append(f"* cut {case['cut_ns']:.3f} read {case['rise']:.3f} cut_rise {case['cut_rise']:.3f} "
                     f"sample {case['sample']:.3f}")
    for column in range(COLUMNS):
        for row in range(ROWS):
            cell = f"xdut.xarr.{cell_name(column, row).lower()}"
            value = int(column == COLUMN and row == ROW_ZERO)
            lines.append(f".ic v({cell}.q)={'{vdd}' if value else '0'} v({cell}.qb)={'0' if value else '{vdd}'}")
    return "\n".join(lines) + "\n"


def model_events(cycles):
    """The column model's stimulus, 'TIME_NS PIN VALUE' and 'sample TIME_NS NAME' lines in time order, with each
    edge at the 50 % point of the transistor bench's."""
    events = [(RESET_NS + EDGE_NS / 2, "rst_n 1")]
    for cycle in cycles:
        events.append((cycle["rise"] + EDGE_NS / 2, "clk 1"))
        events.append((cycle["rise"] + cycle["high"] + EDGE_NS / 2, "clk 0"))
    for pin, changes in request_changes(cycles).items():
        for at, level in changes:
            events.append((at + EDGE_NS / 2, f"{pin.lower()} {level}"))
    lines = []
    for number, case in enumerate(cases(cycles)):
        events.append((case["rise"] + EDGE_NS / 2, f"sample before{number}"))
        events.append((case["sample"], f"sample after{number}"))
    for at, what in sorted(events, key=lambda event: event[0]):
        words = what.split()
        lines.append(f"{words[0]} {at:.4f} {words[1]}" if words[0] == "sample" else f"{at:.4f} {what}")
    return "\n".join(lines) + "\n"


# ---- measurements -------------------------------------------------------------------------------------------

def level(value, vdd):
    return int(value > vdd / 2)


def transistor_case(waves, case):
    """What DOUT does in one cut cycle on transistors: DOUT before the read and at the sample, its crossings in
    between, the outcome ('keep', 'new' or 'glitch'), SAE's rise and fall, the latch's decision (|A - B| = VDD/2)
    and whether the outcome was a race: a glitch, or SAE's fall between the latch's decision and DOUT's change (DOUT
    still unchanged when SAE fell after the decision), which the corner and the mismatch can tip. Times in s.
    waves: time, VDD, CLK, DOUT, LATE, sae_go, SAE, A, B (and more, unused)."""
    time, vdd_wave, clk, dout, _, _, sae, a, b = waves[:9]
    vdd = float(vdd_wave[0])
    half = vdd / 2
    start = (case["rise"] - 1.0) * 1e-9
    stop = case["sample"] * 1e-9
    if time[-1] < stop:
        raise ValueError(f"the waveforms end before the sample of the cut at {case['cut_ns']} ns")
    read_rise = model.required(crossing(time, clk, half, start, rising=True), "the cut read's clock rise")
    cut_rise = model.required(crossing(time, clk, half, read_rise + 0.2e-9, stop, rising=True), "the cut rise")
    if abs(cut_rise - read_rise - case["cut_ns"] * 1e-9) > 0.05e-9:
        raise ValueError(f"the cut rise comes {(cut_rise - read_rise) * 1e9:.3f} ns after the read's, "
                         f"expected {case['cut_ns']}")
    before = level(np.interp(read_rise, time, dout), vdd)
    after = level(np.interp(stop, time, dout), vdd)
    window = (time >= read_rise) & (time <= stop)
    above = dout[window] > half
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    if crossings == 0 and after == before:
        outcome = "keep"
    elif crossings == 1 and after != before:
        outcome = "new"
    else:
        outcome = "glitch"
    sae_rise = crossing(time, sae, half, read_rise, stop, rising=True)
    sae_fall = decision = None
    if sae_rise is not None:
        sae_fall = model.required(crossing(time, sae, half, sae_rise, stop, rising=False), "SAE's fall after the cut")
        decision = crossing(time, np.abs(a - b), half, sae_rise, stop, rising=True)
    dout_change = crossing(time, dout, half, read_rise, stop)
    race = outcome == "glitch" or (decision is not None and decision < sae_fall
                                   and (dout_change is None or dout_change > sae_fall))
    return {"dout_change": dout_change, "before": before, "after": after, "crossings": crossings, "outcome": outcome, "read_rise": read_rise,
            "cut_rise": cut_rise, "sae_rise": sae_rise, "sae_fall": sae_fall, "decision": decision, "race": race}


def model_samples(lines):
    """{name: value} from the model testbench's 'sample NAME VALUE' lines (value 0, 1 or x)."""
    samples = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "sample":
            continue
        if len(words) != 3 or words[2] not in ("0", "1", "x"):
            raise ValueError(f"garbled model line {line!r}")
        if words[1] in samples:
            raise ValueError(f"model sample {words[1]} printed twice")
        samples[words[1]] = words[2]
    return samples


def disagrees(model_value, transistor):
    """A cut cycle where the model's DOUT is neither the transistors' value nor unknown where the transistors'
    outcome was a race."""
    if model_value not in ("0", "1", "x"):
        raise ValueError(f"model DOUT {model_value!r}")
    if model_value == str(transistor["after"]) and transistor["outcome"] != "glitch":
        return False
    return not (model_value == "x" and transistor["race"])


# ---- runs -----------------------------------------------------------------------------------------------------

def compile_testbench(root, directory):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcell = [f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/{name}" for name in model.STDCELL_VERILOG]
    compiled = os.path.join(directory, "cut_tb.vvp")
    result = model.run(["iverilog", "-g2012", "-s", "cut_tb", "-o", compiled,
                        os.path.join(root, "benches", "cut_tb.sv"), os.path.join(root, "rtl", "column_model.sv"),
                        os.path.join(root, "rtl", "sequencer.sv")] + stdcell, directory, minutes=5)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return compiled


def run_model(compiled, directory, params_path, events_path, tap):
    result = model.run(["vvp", "-n", compiled, f"+column_params={params_path}", f"+events={events_path}",
                        f"+tap={tap}"], directory, minutes=5)
    with open(os.path.join(directory, "cut_model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "cut_tb: done" not in result.stdout:
        raise RuntimeError("the model run failed (see cut_model.log)")
    return model_samples(result.stdout.splitlines())


def run(root, bench, parameters, params_path):
    """The cut cases at the bench's corner: the model (column_analog with the parameter file at params_path, which
    holds parameters) and the whole column on transistors; returns the cut cycles where the model's DOUT disagrees
    (disagrees) and one line describing each case."""
    directory = bench.dir
    cycles = plan(CUTS_NS)
    found = cases(cycles)
    with open(os.path.join(directory, "cut_stimulus.inc"), "w") as handle:
        handle.write(spice_stimulus(cycles))

    # the model
    events_path = os.path.join(directory, "cut_events.txt")
    with open(events_path, "w") as handle:
        handle.write(model_events(cycles))
    samples = run_model(compile_testbench(root, directory), directory, params_path, events_path,
                        model.shipped_tap(root))

    # the transistors
    with open(os.path.join(root, "benches", "cut.sp")) as handle:
        body = handle.read().split("\n", 1)[1].replace("@TSTOP@", f"{found[-1]['sample'] + 0.1:.3f}n")
    bench.deck("cut", "cut reads on transistors", body)
    bench.spice("cut", ["cut_waves.txt"])
    waves = bench.waves("cut_waves.txt", WAVES)

    disagreements, lines = 0, []
    for number, case in enumerate(found):
        transistor = transistor_case(waves, case)
        before, after = samples.get(f"before{number}"), samples.get(f"after{number}")
        if before is None or after is None:
            raise ValueError(f"the model printed no sample for the cut at {case['cut_ns']} ns")
        if transistor["before"] != 0 or before != "0":
            raise ValueError(f"cut at {case['cut_ns']} ns: DOUT before the read is {transistor['before']} on "
                             f"transistors and {before} in the model, expected 0")
        disagree = disagrees(after, transistor)
        disagreements += disagree
        times = {name: (transistor[name] - transistor["cut_rise"]) * 1e9 if transistor[name] is not None else None
                 for name in ("sae_rise", "sae_fall", "decision", "dout_change")}
        described = ", ".join(f"{name} {value:+.3f} ns" if value is not None else f"no {name}"
                              for name, value in times.items())
        lines.append(f"cut {case['cut_ns']:.2f} ns after the read's rise: transistors {transistor['outcome']} "
                     f"(DOUT {transistor['before']} -> {transistor['after']}, {transistor['crossings']} crossings"
                     f"{', a race' if transistor['race'] else ''}; from the cut rise: {described}); model DOUT "
                     f"{after}{' DISAGREES' if disagree else ''}")
    lines.append(f"model: SAE falls t_cut + t_sae_fall = {parameters['t_cut_ns']:.3f} + "
                 f"{parameters['t_sae_fall_ns']:.3f} ns after the cut rise")
    return disagreements, lines
