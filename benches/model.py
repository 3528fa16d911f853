#!/usr/bin/env python3
"""Model bench: block runs at one corner give the column model's parameters, the model runs the read bench's
sequence in Icarus, and the whole read runs on transistors at the same corner; prints the model's access time
against the transistors'.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD set), from the
project's root. Every block run and the transistor read are ngspice decks written into SIGNOFF_DIR: the block
bodies are benches/model/*.sp, the read is benches/read.sp.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import readcheck  # noqa: E402
from readcheck import crossing  # noqa: E402
from gen_array import COLUMNS, ROWS, cell_name  # noqa: E402
from gen_stimulus import parse_accesses, pin_levels  # noqa: E402

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
STDCELL_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")
CLOCK_HALF_RISE_NS = 0.025
NGSPICE_MINUTES = 20

# the small-margin runs of the sense block put an eighth of the cell current between the bitlines
SMALL_MARGIN = 1.0 / 8.0

# the columns of each block run's wrdata file, after its time
TAP_WAVES = ("vdd", "go0", "sae0", "go1", "sae1", "go2", "sae2", "go3", "sae3")
LATCH_WAVES = ("vdd", "sae", "a", "b", "dout", "done")
WORDLINE_WAVES = ("vdd", "clk", "wl", "wl_far", "sae_go", "done", "cell")
CUT_PATH_WAVES = ("vdd", "clk", "sae_go", "late", "wl")


# ---- measurements ---------------------------------------------------------------------------------------------

def required(value, what):
    if value is None:
        raise ValueError(f"no {what}")
    return value


def tap_delays(waves):
    """sae_go to SAE rise at each tap, and the slowest SAE fall (s); waves: time, vdd, then go and SAE of taps 0-3."""
    time, vdd = waves[0], waves[1][0]
    half = vdd / 2
    rises, falls = [], []
    for tap in range(4):
        go, sae = waves[2 + 2 * tap], waves[3 + 2 * tap]
        go_rise = required(crossing(time, go, half, 0, rising=True), f"sae_go rise at tap {tap}")
        sae_rise = required(crossing(time, sae, half, go_rise, rising=True), f"SAE rise at tap {tap}")
        go_fall = required(crossing(time, go, half, sae_rise, rising=False), f"sae_go fall at tap {tap}")
        sae_fall = required(crossing(time, sae, half, go_fall, rising=False), f"SAE fall at tap {tap}")
        rises.append(sae_rise - go_rise)
        falls.append(sae_fall - go_fall)
    if not all(later > earlier for earlier, later in zip(rises, rises[1:])):
        raise ValueError(f"tap delays do not grow with the tap: {rises}")
    return rises, max(falls)


def conveyor_settling(time, wordline, current, vdd, baseline_at, final_at):
    """Dead time and time constant (s) of the conveyed current difference after the wordline's 50 % rise,
    from its 25 % and 75 % points: i(t) = final (1 - exp(-(t - t_wl - dead) / tau)). Also the settled change (A)."""
    wordline_rise = required(crossing(time, wordline, vdd / 2, 0, rising=True), "wordline rise")
    base = float(np.interp(baseline_at, time, current))
    final = float(np.interp(final_at, time, current))
    change = final - base
    if change == 0:
        raise ValueError("the conveyed current does not change")
    fraction = (current - base) / change
    t25 = required(crossing(time, fraction, 0.25, wordline_rise, final_at, rising=True), "25 % of the conveyed current")
    t75 = required(crossing(time, fraction, 0.75, t25, final_at, rising=True), "75 % of the conveyed current")
    tau = (t75 - t25) / math.log(3.0)
    dead = t25 - wordline_rise - tau * math.log(4.0 / 3.0)
    return max(dead, 0.0), tau, abs(change)


def latch_timing(waves, value):
    """SAE rise to decision, decision to DOUT and to DONE, and SAE fall to DONE fall (s) of one latch run that must
    read value; waves: time, vdd, SAE, A, B, DOUT, DONE."""
    time, vdd, sae, a, b, dout, done = waves
    half = vdd[0] / 2
    sae_rise = required(crossing(time, sae, half, 0, rising=True), "SAE rise")
    decision = required(crossing(time, np.abs(a - b), half, sae_rise, rising=True), "latch decision")
    sae_fall = required(crossing(time, sae, half, decision, rising=False), "SAE fall after the decision")
    dout_change = required(crossing(time, dout, half, decision, sae_fall + 1e-9, rising=bool(value)),
                           f"DOUT change to {value}")
    done_rise = required(crossing(time, done, half, sae_rise, rising=True), "DONE rise")
    done_fall = required(crossing(time, done, half, sae_fall, rising=False), "DONE fall")
    if int(dout[-1] > half) != value:
        raise ValueError(f"the latch read {1 - value}, expected {value}")
    return decision - sae_rise, dout_change - decision, done_rise - decision, done_fall - sae_fall


def fit_latch(full, small_against, small_for, small=SMALL_MARGIN, iterations=50):
    """Decision time t(m) = t_latch + tau ln(1 / m), margins m as fractions of the cell current, from three reads:
    the full current for a 0, and the small fraction for a 0 and for a 1. An offset x (a fraction, positive against
    a 0) makes the margins 1 - x, small - x and small + x. Returns t_latch, tau and x."""
    offset = 0.0
    for _ in range(iterations):
        tau = (small_against - full) / math.log((1 - offset) / (small - offset))
        if tau <= 0:
            raise ValueError("the decision does not slow with a smaller margin")
        offset = small * math.tanh((small_against - small_for) / (2 * tau))
    t_latch = full - tau * math.log(1 / (1 - offset))
    return t_latch, tau, offset


def wordline_delays(waves):
    """Delays (s) from the model's wordline block: clock to WL, WL to wl_far, wl_far to sae_go, WL fall after the
    clock's fall (the write) and after DONE (the read), and WL to the written cell's flip.
    waves: time, vdd, clk, WL, wl_far, sae_go, DONE, the written cell's node (written from 0 to 1)."""
    time, vdd, clk, wordline, wl_far, sae_go, done, cell = waves
    half = vdd[0] / 2
    write_rise = required(crossing(time, clk, half, 23.5e-9, rising=True), "the write's clock rise")
    write_wl = required(crossing(time, wordline, half, write_rise, rising=True), "the write's WL rise")
    flip = required(crossing(time, cell, half, write_rise, rising=True), "the written cell's flip")
    write_fall = required(crossing(time, clk, half, write_wl, rising=False), "the write's clock fall")
    write_wl_fall = required(crossing(time, wordline, half, write_fall, rising=False), "the write's WL fall")
    read_rise = required(crossing(time, clk, half, write_wl_fall, rising=True), "the read's clock rise")
    read_wl = required(crossing(time, wordline, half, read_rise, rising=True), "the read's WL rise")
    far = required(crossing(time, wl_far, half, read_wl, rising=True), "wl_far rise")
    sense = required(crossing(time, sae_go, half, far, rising=True), "sae_go rise")
    done_rise = required(crossing(time, done, half, sense, rising=True), "DONE rise")
    read_clock_fall = required(crossing(time, clk, half, read_rise, rising=False), "the read's clock fall")
    if done_rise < read_clock_fall:
        raise ValueError("the read ended before the clock fell, so its WL fall after DONE is not seen")
    read_wl_fall = required(crossing(time, wordline, half, done_rise, rising=False), "the read's WL fall")
    return {
        "t_clk_wl_ns": read_wl - read_rise,
        "t_wl_far_ns": far - read_wl,
        "t_sense_ns": sense - far,
        "t_wl_fall_clock_ns": write_wl_fall - write_fall,
        "t_wl_fall_done_ns": read_wl_fall - done_rise,
        "t_write_ns": flip - write_wl,
    }


def cut_delay(waves):
    """The clock rise that cuts a read to sae_go's fall (s), from the model's cut block: sae_go rises in the read, the
    next clock rise finds it still high and cuts the read (LATE rises after it, low before), and sae_go falls.
    waves: time, vdd, clk, sae_go, LATE, WL."""
    time, vdd, clk, sae_go, late, wordline = waves
    half = vdd[0] / 2
    read_wl = required(crossing(time, wordline, half, 0, rising=True), "the read's WL rise")
    go_rise = required(crossing(time, sae_go, half, read_wl, rising=True), "sae_go rise after the read's WL")
    cut_rise = required(crossing(time, clk, half, go_rise, rising=True), "the clock rise after sae_go's")
    if crossing(time, sae_go, half, go_rise, cut_rise, rising=False) is not None:
        raise ValueError("sae_go fell before the clock rise that should cut the read")
    go_fall = required(crossing(time, sae_go, half, cut_rise, rising=False), "sae_go fall after the cutting rise")
    if float(np.interp(cut_rise, time, late)) > half:
        raise ValueError("LATE was high before the cutting rise")
    late_rise = required(crossing(time, late, half, cut_rise, rising=True), "LATE rise at the cut")
    if late_rise > go_fall + 2e-9:
        raise ValueError("LATE rose long after sae_go fell: the read was not cut by the clock rise")
    return go_fall - cut_rise


def model_reads(lines):
    """The model bench's 'read CYCLE EXPECTED GOT ACCESS_NS CLOCK_NS' lines: bit errors (a wrong or unknown value),
    the slowest access and clock-to-DOUT time (ns) of the reads that were right, and the reads that were not timed."""
    errors, access, clock, untimed, count = 0, [], [], [], 0
    for line in lines:
        words = line.split()
        if not words or words[0] != "read":
            continue
        if len(words) != 6:
            raise ValueError(f"garbled model line {line!r}")
        count += 1
        cycle, expected, got = int(words[1]), words[2], words[3]
        if got != expected:
            errors += 1
            continue
        if words[4] == "-":
            untimed.append(cycle)
            continue
        access.append(float(words[4]))
        clock.append(float(words[5]))
    if count == 0:
        raise ValueError("the model printed no reads")
    return {"errors": errors, "reads": count, "access": max(access) if access else None,
            "clock_to_data": max(clock) if clock else None, "untimed": untimed}


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise ValueError("access times must be positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# ---- runs -----------------------------------------------------------------------------------------------------

def run(command, directory, minutes=NGSPICE_MINUTES):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=60 * minutes)
    return result


class Bench:
    def __init__(self, root, directory, header, netlist, vdd):
        self.root, self.dir, self.header, self.netlist, self.vdd = root, directory, header, netlist, vdd
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
        lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def deck(self, name, title, body, includes=()):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        text = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
        text += [f".include {os.path.join(self.root, path)}" for path in includes]
        text.append(body)
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
        return path

    def spice(self, name, outputs):
        for output in outputs:
            if os.path.exists(os.path.join(self.dir, output)):
                os.remove(os.path.join(self.dir, output))
        result = run(["ngspice", "-b", f"{name}.sp"], self.dir)
        with open(os.path.join(self.dir, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        failed = result.returncode != 0 or re.search(r"^\s*(Error|error):|timestep too small|aborted",
                                                      result.stdout + result.stderr, re.MULTILINE)
        missing = [output for output in outputs if not os.path.exists(os.path.join(self.dir, output))]
        if failed or missing:
            raise RuntimeError(f"ngspice run {name} failed (see {name}.log){': no ' + ', '.join(missing) if missing else ''}")
        return result.stdout

    def waves(self, path, names):
        return readcheck.load_wrdata(os.path.join(self.dir, path), names)


def body(root, name):
    with open(os.path.join(root, "benches", "model", name)) as handle:
        lines = handle.read().split("\n")
    return "\n".join(lines[1:])


def cell_states(array, value_of):
    """.ic lines giving every cell of an array instance a state (value_of(column, row) is 0 or 1)."""
    lines = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            cell = f"{array}.{cell_name(column, row).lower()}"
            value = value_of(column, row)
            lines.append(f".ic v({cell}.q)={'{vdd}' if value else '0'} v({cell}.qb)={'0' if value else '{vdd}'}")
    return "\n".join(lines)


def shipped_tap(root):
    with open(os.path.join(root, "benches", "tap.inc")) as handle:
        text = handle.read()
    match = re.search(r"^\.param\s+tap0\s*=\s*([01])\s+tap1\s*=\s*([01])\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError("benches/tap.inc: no '.param tap0=N tap1=N' line")
    return int(match.group(1)) + 2 * int(match.group(2))


def sequence_lines(accesses_path, expectations):
    """The model bench's cycles, 'EN WE ROW COLUMN DATA EXPECT' from cycle 0, from a stimulus access list and the
    reads that its SPICE stimulus expects (cycle, rise, row, column, value), which place the accesses in time."""
    with open(accesses_path) as handle:
        accesses = [access for access in parse_accesses(handle.read()) if access[0] != "s"]
    reads = [index for index, access in enumerate(accesses) if access[0] == "r"]
    if len(reads) != len(expectations):
        raise ValueError(f"{accesses_path} lists {len(reads)} reads, its stimulus expects {len(expectations)}")
    first_cycle = expectations[0][0] - reads[0]
    for index, (cycle, _, row, column, value) in zip(reads, expectations):
        if cycle != first_cycle + index or accesses[index][1:] != (row, column, value):
            raise ValueError(f"{accesses_path}: the read of cycle {cycle} does not match its stimulus")
    lines = ["0 0 0 0 0 -"] * first_cycle
    for access in accesses:
        levels = pin_levels(access)
        expected = str(access[3]) if access[0] == "r" else "-"
        lines.append(f"{levels['EN']} {levels['WE']} {access[1]} {access[2]} {levels['DIN']} {expected}")
    return lines


def compile_model(root, directory):
    """The model bench's testbench, the column model and the sequencer, compiled by Icarus into directory."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcell = [f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/{name}" for name in STDCELL_VERILOG]
    compiled = os.path.join(directory, "model_tb.vvp")
    result = run(["iverilog", "-g2012", "-s", "model_tb", "-o", compiled,
                  os.path.join(root, "benches", "model_tb.sv"), os.path.join(root, "rtl", "column_model.sv"),
                  os.path.join(root, "rtl", "sequencer.sv")] + stdcell, directory, minutes=5)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return compiled


def run_model(compiled, directory, params_path, sequence_path, tap, offset_ua=0.0, log="model.log"):
    """The model's reads of a sequence (model_reads), at a tap and with an added offset."""
    result = run(["vvp", "-n", compiled, f"+column_params={params_path}", f"+sequence={sequence_path}",
                  f"+tap={tap}", f"+offset_ua={offset_ua}"], directory, minutes=5)
    with open(os.path.join(directory, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model_tb: done" not in result.stdout:
        raise RuntimeError(f"the model run failed (see {log})")
    return model_reads(result.stdout.splitlines())


def extract_parameters(root, bench):
    """The column model's parameters (name: value, in its units) from block runs on transistors at the bench's
    corner: the cell current, the delay chain, the sense path (conveyor settling, latch at three margins), the
    wordline path in place and the sequencer cutting a read."""
    parameters = {}

    # cell current at the clamp level
    bench.deck("cell", "model block: cell current", body(root, "cell.sp"))
    match = re.search(r"^i_cell_ua\s*=\s*(\S+)", bench.spice("cell", []), re.MULTILINE)
    i_cell_ua = float(required(match, "cell current printed").group(1))
    if not 1.0 < i_cell_ua < 500.0:
        raise ValueError(f"cell current {i_cell_ua} uA is out of range")
    parameters["i_cell_ua"] = i_cell_ua

    # delay chain
    bench.deck("taps", "model block: delay chain", body(root, "taps.sp"))
    bench.spice("taps", ["taps_waves.txt"])
    taps, sae_fall = tap_delays(bench.waves("taps_waves.txt", TAP_WAVES))
    for tap, delay in enumerate(taps):
        parameters[f"t_tap{tap}_ns"] = delay * 1e9
    parameters["t_sae_fall_ns"] = sae_fall * 1e9

    # sense path: conveyor settling, then the latch at three margins
    current = i_cell_ua * 1e-6
    sense = body(root, "sense.sp")
    sense = sense.replace("@ICELL_MORE@", f"{current * (1 + SMALL_MARGIN) / 2:.6e}")
    sense = sense.replace("@ICELL_LESS@", f"{current * (1 - SMALL_MARGIN) / 2:.6e}")
    sense = sense.replace("@ICELL@", f"{current:.6e}")
    bench.deck("sense", "model block: sense path", sense + "\n" + cell_states("xarr", lambda column, row: 0),
               includes=["spice/array.sp"])
    outputs = ["sense_cell.txt", "sense_read0.txt", "sense_read1.txt", "sense_small0.txt", "sense_small1.txt"]
    bench.spice("sense", outputs)
    time, vdd_wave, wordline, i_z, i_zb = bench.waves("sense_cell.txt", ("vdd", "wl", "i_z", "i_zb"))
    dead, tau, change = conveyor_settling(time, wordline, i_z - i_zb, vdd_wave[0], 1.15e-9, time[-1])
    if not 0.5 * current < change < 1.5 * current:
        raise ValueError(f"the conveyors pass {change * 1e6:.2f} uA of a {i_cell_ua:.2f} uA cell current")
    parameters["t_conveyor_ns"] = dead * 1e9
    parameters["tau_conveyor_ns"] = tau * 1e9
    read0 = latch_timing(bench.waves("sense_read0.txt", LATCH_WAVES), 0)
    read1 = latch_timing(bench.waves("sense_read1.txt", LATCH_WAVES), 1)
    small0 = latch_timing(bench.waves("sense_small0.txt", LATCH_WAVES), 0)
    small1 = latch_timing(bench.waves("sense_small1.txt", LATCH_WAVES), 1)
    t_latch, tau_latch, offset = fit_latch(read0[0], small0[0], small1[0])
    parameters["t_latch_ns"] = t_latch * 1e9
    parameters["tau_latch_ns"] = tau_latch * 1e9
    parameters["offset_ua"] = offset * i_cell_ua
    parameters["t_decide_dout0_ns"] = read0[1] * 1e9
    parameters["t_decide_dout1_ns"] = read1[1] * 1e9
    parameters["t_decide_done_ns"] = max(read0[2], read1[2]) * 1e9
    parameters["t_done_fall_ns"] = max(read0[3], read1[3]) * 1e9

    # wordline path in place
    deck = body(root, "wordline.sp") + "\n" + cell_states("xdut.xarr", lambda column, row: 0)
    bench.deck("wordline", "model block: wordline path", deck,
               includes=["spice/array.sp", "spice/readpath.sp"])
    bench.spice("wordline", ["wordline_waves.txt"])
    for name, value in wordline_delays(bench.waves("wordline_waves.txt", WORDLINE_WAVES)).items():
        parameters[name] = value * 1e9

    # a read cut by the next clock rise: the sequencer alone with its output loads, DONE held low
    bench.deck("cut_path", "model block: a read cut by the clock", body(root, "cut_path.sp"))
    bench.spice("cut_path", ["cut_path_waves.txt"])
    parameters["t_cut_ns"] = cut_delay(bench.waves("cut_path_waves.txt", CUT_PATH_WAVES)) * 1e9
    return parameters


def write_parameters(path, parameters):
    """A parameter file for +column_params=FILE: a comment naming the corner, then one 'name value' line each."""
    with open(path, "w") as handle:
        handle.write(f"# column model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
                     "written by benches/model.py from its block runs\n")
        for name in sorted(parameters):
            handle.write(f"{name} {parameters[name]:.6g}\n")


def bench_from_environment(root):
    """The Bench of a signoff command run, from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise ValueError(f"{name} is not set")
    return Bench(root, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 float(os.environ["SIGNOFF_VDD"]))


def main():
    root = os.getcwd()
    bench = bench_from_environment(root)
    directory, vdd = bench.dir, bench.vdd
    parameters = extract_parameters(root, bench)
    params_path = os.path.join(directory, "column_params.txt")
    write_parameters(params_path, parameters)

    # the model on the read bench's sequence
    tap = shipped_tap(root)
    sequence_path = os.path.join(directory, "model_sequence.txt")
    reads = readcheck.read_expectations(os.path.join(root, "benches", "stimulus", "read.sp"))
    with open(sequence_path, "w") as handle:
        handle.write("\n".join(sequence_lines(os.path.join(root, "benches", "stimulus", "read.txt"), reads)) + "\n")
    compiled = compile_model(root, directory)
    model = run_model(compiled, directory, params_path, sequence_path, tap)

    # the whole read on transistors
    with open(os.path.join(root, "benches", "read.sp")) as handle:
        read_lines = handle.read().split("\n")[1:]
    # the cells come from SIGNOFF_NETLIST
    read_body = "\n".join(line for line in read_lines
                          if line.strip() not in (".include spice/conveyor_pair.sp", ".include build/sequencer.sp"))
    bench.deck("read", "whole read on transistors", read_body)
    bench.spice("read", ["read_waves.txt"])
    transistor = readcheck.check(*readcheck.read_waves(os.path.join(directory, "read_waves.txt")), reads, vdd)

    for name in ("i_cell_ua", "tau_conveyor_ns", "t_latch_ns", "tau_latch_ns", "offset_ua"):
        print(f"{name} = {parameters[name]:.4g}")
    print(f"bit_errors = {model['errors']}")
    print(f"transistor_bit_errors = {transistor['errors']}")
    # an access time is compared only when both read every bit right and timed every read
    if model["errors"] or model["untimed"] or transistor["errors"] or transistor["untimed"]:
        print(f"model: model errors {model['errors']}, untimed cycles {model['untimed']}; transistor errors "
              f"{transistor['errors']}, untimed cycles {transistor['untimed']}: no access time compared",
              file=sys.stderr)
        return 0
    model_ns, transistor_ns = model["access"], transistor["access"] * 1e9
    print(f"access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"clk_dout_ns = {model['clock_to_data']:.4f}")
    print(f"transistor_clk_dout_ns = {transistor['clock_to_data'] * 1e9:.4f}")
    print(f"access_error_pct = {access_error_pct(model_ns, transistor_ns):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
