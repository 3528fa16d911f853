#!/usr/bin/env python3
"""Checks the reads of a column bench: bits read wrong, access time and bitline excursion."""
# Input: ngspice wrdata of time, DOUT, the sum of the wordlines at the cells, the selected
# column's BL and BLB and VCLAMP (each a time and a value column), and the stimulus file whose
# '* expect CYCLE RISE_NS ROW COLUMN VALUE' lines list the reads. A read's data is DOUT 0.2 ns
# before the next clock rise (a slow read may end after the clock falls). Its access time runs from the wordline's 50 % rise to DOUT's 50 %
# crossing, where DOUT changes, and its clock-to-data time from the clock's 50 % rise to the same
# crossing; its excursion window runs from the wordline rise over the longest access time measured.
# Only reads of column 0, the one whose bitlines are saved, count for time and excursion. With
# --budget (a second wrdata file of CLK, SAE and the latch's nodes A and B), the slowest read's time is
# split at WL's 50 % rise, SAE's 50 % rise and the decision, where |A - B| first reaches VDD/2 after
# SAE rises: CLK to WL, WL to SAE, SAE to decision and decision to DOUT, which add up to its CLK to
# DOUT. The read bench prints no access time or excursion once a bit is read wrong: a time measured on
# a wrong answer would pass its row; and each of its reads must change DOUT, so that every read is timed.
# Requests listed in '* held CYCLE RISE_NS ROW COLUMN' lines were made before the sequencer was ready and
# must be ignored: the wordline (the sum of all wordlines, in benches that list them) must stay below half
# the supply from that cycle's clock rise to the next. One that does not is a held-off error, and then no
# figure but the counts is printed either. With --returns, the times of wl_far and DONE after each access's clock
# rise and the analog budgets after the sequencer's outputs are printed too (returns()).
import argparse
import os
import re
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


RETURN_WAVES = ("vdd", "clk", "wl_far", "done", "wl_request", "sae_go", "pre_n", "bl", "blb", "vclamp")
# The bitlines are restored once equal within 10 mV and both within 60 mV of VCLAMP, the distance that the
# specification lets a read move the selected bitline (bl_excursion): precharge holds them some 5 to 20 mV above
# VCLAMP, not at it.
RESTORED_EQUAL_V = 0.010
RESTORED_NEAR_V = 0.060


def read_returns_waves(path):
    return load_wrdata(path, RETURN_WAVES)


def crossings(time, wave, level, rising):
    """Every time where wave crosses level upwards (rising True) or downwards, interpolated."""
    above = wave > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    changes = changes[above[changes + 1] == rising]
    t0, t1, v0, v1 = time[changes], time[changes + 1], wave[changes], wave[changes + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def returns(waves):
    """Times of the column's returns to the sequencer after each access's clock rise, and the analog time budgets
    after the sequencer's outputs (s). An access is a cycle in which wl_far rises; a read, one in which DONE rises.
    waves: time, VDD, CLK, wl_far, DONE, the wordline requests' sum at the sequencer's pins, sae_go, pre_n, and the
    selected column's BL, BLB and VCLAMP. Returns lists per name:
      wl_far_rise, wl_far_fall, done_rise, done_fall   after the access's clock rise
      wl_to_done         the wordline request's rise to DONE's rise (reads)
      sae_go_to_done     sae_go's rise to DONE's rise (reads)
      wl_fall_to_far     the wordline request's fall to wl_far's fall
      restore            pre_n's fall (precharge on) to the last time before the next clock rise that BL and BLB
                         are not restored (RESTORED_EQUAL_V, RESTORED_NEAR_V)"""
    time, vdd, clk, wl_far, done, request, sae_go, pre_n, bl, blb, vclamp = waves
    half = vdd[0] / 2
    clock_rises = crossings(time, clk, half, True)
    result = {name: [] for name in ("wl_far_rise", "wl_far_fall", "done_rise", "done_fall", "wl_to_done",
                                    "sae_go_to_done", "wl_fall_to_far", "restore")}
    far_rises = crossings(time, wl_far, half, True)
    if len(far_rises) == 0:
        raise ValueError("wl_far never rises")
    for far_rise in far_rises:
        before = clock_rises[clock_rises < far_rise]
        if len(before) == 0:
            raise ValueError("wl_far rises before the first clock rise")
        clock_rise = before[-1]
        after = clock_rises[clock_rises > far_rise]
        next_rise = after[0] if len(after) else None
        far_fall = crossing(time, wl_far, half, far_rise, rising=False)
        request_rise = crossing(time, request, half, clock_rise, far_rise, rising=True)
        request_fall = crossing(time, request, half, far_rise, far_fall, rising=False) if far_fall else None
        if far_fall is None or request_rise is None or request_fall is None or next_rise is None:
            raise ValueError(f"the access whose wl_far rises at {far_rise * 1e9:.3f} ns is not whole in the waveforms")
        result["wl_far_rise"].append(far_rise - clock_rise)
        result["wl_far_fall"].append(far_fall - clock_rise)
        result["wl_fall_to_far"].append(far_fall - request_fall)
        done_rise = crossing(time, done, half, clock_rise, next_rise, rising=True)
        if done_rise is not None:
            done_fall = crossing(time, done, half, done_rise, rising=False)
            go_rise = crossing(time, sae_go, half, clock_rise, done_rise, rising=True)
            if done_fall is None or go_rise is None:
                raise ValueError(f"the read of the clock rise at {clock_rise * 1e9:.3f} ns has no DONE fall or "
                                 "no sae_go rise")
            result["done_rise"].append(done_rise - clock_rise)
            result["done_fall"].append(done_fall - clock_rise)
            result["wl_to_done"].append(done_rise - request_rise)
            result["sae_go_to_done"].append(done_rise - go_rise)
        precharge_on = crossing(time, pre_n, half, far_rise, next_rise, rising=False)
        if precharge_on is None:
            raise ValueError(f"precharge does not come back before the clock rise at {next_rise * 1e9:.3f} ns")
        window = np.nonzero((time >= precharge_on) & (time <= next_rise))[0]
        away = ((np.abs(bl[window] - blb[window]) > RESTORED_EQUAL_V)
                | (np.maximum(np.abs(bl[window] - vclamp[window]), np.abs(blb[window] - vclamp[window])) > RESTORED_NEAR_V))
        if away[-1]:
            raise ValueError(f"the bitlines are not restored by the clock rise at {next_rise * 1e9:.3f} ns")
        last_away = time[window[np.nonzero(away)[0][-1]]] if np.any(away) else precharge_on
        result["restore"].append(last_away - precharge_on)
    if not result["done_rise"]:
        raise ValueError("DONE never rises: no read")
    return result


def return_figures(result):
    """The figures of returns(): each time's greatest and least (ns), each budget's greatest (ns)."""
    figures = {}
    for name in ("wl_far_rise", "wl_far_fall", "done_rise", "done_fall"):
        figures[f"{name}_max_ns"] = max(result[name]) * 1e9
        figures[f"{name}_min_ns"] = min(result[name]) * 1e9
    for name in ("wl_to_done", "sae_go_to_done", "wl_fall_to_far", "restore"):
        figures[f"{name}_ns"] = max(result[name]) * 1e9
    return figures


def sdc_returns(text):
    """The return delays of an SDC's set_input_delay lines on wl_far and sense_done: {(port, max|min, rise|fall):
    ns}; every one of the eight must be there once."""
    delays = {}
    pattern = re.compile(r"^set_input_delay\s+-clock\s+clk\s+-(max|min)\s+-(rise|fall)\s+(\S+)\s+"
                         r"\[get_ports\s+(wl_far|sense_done)\]\s*$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        bound, edge, raw, port = match.groups()
        key = (port, bound, edge)
        if key in delays:
            raise ValueError(f"SDC: {' '.join(key)} given twice")
        try:
            delays[key] = float(raw)
        except ValueError:
            raise ValueError(f"SDC: {' '.join(key)} = {raw} is not a number") from None
    missing = [" ".join(key) for key in ((port, bound, edge) for port in ("wl_far", "sense_done")
                                         for bound in ("max", "min") for edge in ("rise", "fall")) if key not in delays]
    if missing:
        raise ValueError(f"SDC: no return delay for {', '.join(missing)}")
    return delays


def sdc_margin(figures, delays):
    """How far (ns) the measured returns (return_figures) stay inside the SDC's return delays: the least of each max
    delay less its latest time and each earliest time less its min delay; negative where the SDC misses one."""
    excess = []
    for port, name in (("wl_far", "wl_far"), ("sense_done", "done")):
        for edge in ("rise", "fall"):
            excess.append(delays[(port, "max", edge)] - figures[f"{name}_{edge}_max_ns"])
            excess.append(figures[f"{name}_{edge}_min_ns"] - delays[(port, "min", edge)])
    return min(excess)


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
    parser.add_argument("--returns", help="wrdata of " + ", ".join(RETURN_WAVES) + " (returns())")
    parser.add_argument("--sdc", help="with --returns: the SDC whose return delays must cover them (sdc_margin())")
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
        if args.returns:
            figures = return_figures(returns(read_returns_waves(args.returns)))
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
            if args.sdc:
                with open(args.sdc) as handle:
                    print(f"sdc_return_margin_ns = {sdc_margin(figures, sdc_returns(handle.read())):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"readcheck: {error}", file=sys.stderr)
        sys.exit(1)
