#!/usr/bin/env python3
"""Checks the reads of a column bench: bits read wrong, access time and bitline excursion.

Input: ngspice wrdata of time, DOUT, the sum of the wordlines at the cells, the selected
column's BL and BLB and VCLAMP (each a time and a value column), and the stimulus file whose
'* expect CYCLE RISE_NS ROW COLUMN VALUE' lines list the reads. A read's data is DOUT 0.2 ns
before the next clock rise (a slow read may end after the clock falls). Its access time runs from the wordline's 50 % rise to DOUT's 50 %
crossing, where DOUT changes, and its clock-to-data time from the clock's 50 % rise to the same
crossing; its excursion window runs from the wordline rise over the longest access time measured.
Only reads of column 0, the one whose bitlines are saved, count for time and excursion. With
--budget (a second wrdata file of CLK, SAE and the latch's nodes A and B), the slowest read's time is
split at WL's 50 % rise, SAE's 50 % rise and the decision, where |A - B| first reaches VDD/2 after
SAE rises: CLK to WL, WL to SAE, SAE to decision and decision to DOUT, which add up to its CLK to
DOUT. The read bench prints no access time or excursion once a bit is read wrong: a time measured on
a wrong answer would pass its row; and each of its reads must change DOUT, so that every read is timed.
Requests listed in '* held CYCLE RISE_NS ROW COLUMN' lines were made before the sequencer was ready and
must be ignored: the wordline (the sum of all wordlines, in benches that list them) must stay below half
the supply from that cycle's clock rise to the next. One that does not is a held-off error, and then no
figure but the counts is printed either.
"""
import argparse
import os
import sys

import numpy as np

PERIOD_NS = 10.0
CLOCK_HALF_RISE_NS = 0.025  # the bench's clock source rises in 50 ps from each listed rise time


def stimulus_lines(path, key, words_per_line):
    """The numbers of each '* KEY ...' comment line of a stimulus file: cycle, rise (s), then integers."""
    found = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["*", key]:
                if len(words) != words_per_line:
                    raise ValueError(f"{path}: garbled line {line.strip()!r}")
                found.append((int(words[2]), float(words[3]) * 1e-9) + tuple(int(w) for w in words[4:]))
    return found


def read_expectations(path):
    reads = stimulus_lines(path, "expect", 7)
    if not reads:
        raise ValueError(f"{path}: no reads listed")
    return reads


def read_held(path):
    return stimulus_lines(path, "held", 6)


def held_off_errors(time, wordline, held, vdd):
    """Held-off requests in whose cycle a wordline rose above half the supply."""
    errors = 0
    for cycle, rise, row, column in held:
        window = (time >= rise) & (time <= rise + PERIOD_NS * 1e-9)
        if not np.any(window):
            raise ValueError(f"held-off request in cycle {cycle}: the waveforms do not cover it")
        errors += bool(np.max(wordline[window]) > vdd / 2)
    return errors


def load_wrdata(path, names):
    """Time and one value column for each name from an ngspice wrdata file (a time and a value column each)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the waveforms ({error})")
    columns = 2 * len(names)
    if data.shape[1] != columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} finite columns (time and value of {', '.join(names)}), got {data.shape}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise ValueError(f"{path}: time must not fall")
    return (time,) + tuple(data[:, 2 * k + 1] for k in range(len(names)))


def read_waves(path):
    return load_wrdata(path, ("dout", "wl", "bl", "blb", "vclamp"))


def read_budget_waves(path):
    return load_wrdata(path, ("clk", "sae", "a", "b"))


def budget(waves, read, vdd):
    """CLK to WL, WL to SAE, SAE to decision and decision to DOUT (s) of one timed read (rise, wl_rise, data_at)."""
    time, clk, sae, a, b = waves
    rise, wl_rise, data_at = read
    half = vdd / 2
    clk_rise = crossing(time, clk, half, rise - 1e-9, wl_rise)
    sae_rise = crossing(time, sae, half, wl_rise, data_at)
    decision = crossing(time, np.abs(a - b), half, sae_rise, data_at) if sae_rise is not None else None
    if clk_rise is None or sae_rise is None or decision is None:
        raise ValueError("the budget waveforms show no clock rise, SAE rise or decision before the data")
    return wl_rise - clk_rise, sae_rise - wl_rise, decision - sae_rise, data_at - decision


def crossing(time, wave, level, start, stop=None, rising=None):
    """First time in [start, stop] (stop: the end) where wave crosses level, interpolated, upwards only or downwards
    only if rising is True or False; None if it does not."""
    stop = time[-1] if stop is None else stop
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return None
    above = wave[inside] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        changes = [k for k in changes if above[k + 1] == rising]
    if len(changes) == 0:
        return None
    k = inside[changes[0]]
    t0, t1, v0, v1 = time[k], time[k + 1], wave[k], wave[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, at):
    return float(np.interp(at, time, wave))


def check(time, dout, wordline, bl, blb, vclamp, reads, vdd):
    if time[-1] < max(rise for _, rise, *_ in reads) + (PERIOD_NS - 0.2) * 1e-9:
        raise ValueError("the waveforms end before the last read")
    half = vdd / 2
    errors, timed = 0, []
    for cycle, rise, row, column, expected in reads:
        sample = rise + (PERIOD_NS - 0.2) * 1e-9
        got = int(value_at(time, dout, sample) > half)
        errors += got != expected
        before = int(value_at(time, dout, rise) > half)
        if column != 0:
            continue
        wl_rise = crossing(time, wordline, half, rise, rise + PERIOD_NS * 1e-9)
        if wl_rise is None:
            raise ValueError(f"read in cycle {cycle}: no wordline rise")
        data_at = crossing(time, dout, half, wl_rise, rise + PERIOD_NS * 1e-9) if before != expected else None
        timed.append((cycle, rise, wl_rise, data_at))
    measured = [data_at - wl_rise for _, _, wl_rise, data_at in timed if data_at is not None]
    access = max(measured) if measured else None
    clock_to_data = [data_at - rise - CLOCK_HALF_RISE_NS * 1e-9 for _, rise, _, data_at in timed if data_at is not None]
    untimed = [cycle for cycle, _, _, data_at in timed if data_at is None]
    excursion = None
    if timed and access is not None:
        excursion = 0.0
        for _, _, wl_rise, data_at in timed:
            stop = data_at if data_at is not None else wl_rise + access
            window = (time >= wl_rise) & (time <= stop)
            if np.any(window):
                distance = np.maximum(np.abs(bl[window] - vclamp[window]), np.abs(blb[window] - vclamp[window]))
                excursion = max(excursion, float(distance.max()))
    slowest = None
    if measured:
        cycle, rise, wl_rise, data_at = max((entry for entry in timed if entry[3] is not None), key=lambda e: e[3] - e[2])
        slowest = (rise, wl_rise, data_at)
    return {"errors": errors, "access": access, "excursion": excursion, "slowest": slowest,
            "clock_to_data": max(clock_to_data) if clock_to_data else None, "untimed": untimed}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waves")
    parser.add_argument("stimulus")
    parser.add_argument("--bench", choices=["read", "column"], required=True)
    parser.add_argument("--budget", help="wrdata of CLK, SAE and the latch nodes A and B")
    args = parser.parse_args(argv)
    if "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    reads = read_expectations(args.stimulus)
    held = read_held(args.stimulus)
    waves = read_waves(args.waves)
    result = check(*waves, reads, vdd)
    errors = result["errors"]
    print(f"bit_errors = {errors}")
    print(f"reads = {len(reads)}")
    if held:
        held_errors = held_off_errors(waves[0], waves[2], held, vdd)
        print(f"held_off = {len(held)}")
        print(f"held_off_errors = {held_errors}")
        if held_errors:
            raise ValueError(f"{held_errors} of {len(held)} requests made before ready raised a wordline, so no access time or excursion is printed")
    if args.bench == "read":
        if errors:
            raise ValueError(f"{errors} of {len(reads)} reads returned the wrong value, so no access time or excursion is printed")
        if result["untimed"]:
            raise ValueError(f"the reads of cycles {result['untimed']} did not change DOUT, so they were not timed")
        print(f"t_access_ns = {result['access'] * 1e9:.4f}")
        print(f"t_clk_dout_ns = {result['clock_to_data'] * 1e9:.4f}")
        print(f"bl_excursion_mv = {result['excursion'] * 1e3:.3f}")
        if args.budget:
            parts = budget(read_budget_waves(args.budget), result["slowest"], vdd)
            for name, value in zip(("t_clk_wl_ns", "t_wl_sae_ns", "t_sae_decide_ns", "t_decide_dout_ns"), parts):
                print(f"{name} = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"readcheck: {error}", file=sys.stderr)
        sys.exit(1)
