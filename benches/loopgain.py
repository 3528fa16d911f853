#!/usr/bin/env python3
"""Phase margin of a loop broken by a series voltage probe (Middlebrook's voltage injection)."""
import argparse
import math
import sys

import numpy as np


def load(path, what):
    """The numbers of an ngspice wrdata file, or a ValueError naming what the file should hold."""
    try:
        return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the {what} ({error})")


def read_probe(path):
    """ngspice wrdata of v(x) and v(y): frequency, real, imaginary for each."""
    data = load(path, "probe data")
    if data.shape[1] != 6 or data.shape[0] < 3:
        raise ValueError(f"{path}: expected 6 columns (v(x) and v(y)) and at least 3 frequencies, got {data.shape}")
    frequency = data[:, 0]
    if not np.all(np.isfinite(data)) or not np.all(np.diff(frequency) > 0) or np.any(data[:, 3] != frequency):
        raise ValueError(f"{path}: frequencies must rise, match in both columns, and every value must be finite")
    forward = data[:, 1] + 1j * data[:, 2]
    back = data[:, 4] + 1j * data[:, 5]
    if np.any(forward == 0):
        raise ValueError(f"{path}: v(x) is zero, so the probe was not driven")
    return frequency, -back / forward


def read_current(path, frequency):
    """ngspice wrdata of the break's voltage-source current: frequency, real, imaginary."""
    data = load(path, "injection data")
    if data.shape[1] != 3 or data.shape[0] != len(frequency):
        raise ValueError(f"{path}: expected 3 columns and {len(frequency)} frequencies, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != frequency):
        raise ValueError(f"{path}: frequencies must match the voltage injection and every value must be finite")
    return data[:, 1] + 1j * data[:, 2]


def inner_gain(voltage_path, current_path):
    """Loop gain A of a positive-feedback loop from its voltage and current injections.

    voltage_path holds v(L) and v(D) with 1 V in series (L = D + 1 V); current_path holds the current
    of that series source (from L to D inside it) with 1 A injected into D.

    The inner loop of each conveyor is a positive-feedback loop broken between a driving node D and a
    loaded node L, once by a series voltage source (v(L) = v(D) + v) and once by a current into D
    (Middlebrook's double injection).  With Gv = v(D)/v(L) from the first and Gi = i_D/i_L from the
    second (i_L the current from D into L's side, i_D = 1 - i_L the rest), the loop gain is
    A = (1 + Gi Gv) / (2 + Gi - Gv); A = +1 is the latching point, so its least distance from +1 counts.
    """
    frequency, ratio = read_probe(voltage_path)
    gain_v = -ratio  # read_probe returns -v(D)/v(L)
    into_load = -read_current(current_path, frequency)
    if np.any(into_load == 0):
        raise ValueError(f"{current_path}: no current reaches the loaded side, so the current was not injected")
    gain_i = (1 - into_load) / into_load
    return frequency, (1 + gain_i * gain_v) / (2 + gain_i - gain_v)


def phase_margin(frequency, loop):
    """Least distance of the phase from +-180 degrees wherever the loop still has gain (|T| >= 1).

    Where |T| crosses 1 this is the usual margin at the crossing, the crossing interpolated on a log
    scale; a loop whose gain stays above 1 over the whole sweep (the conveyor's X node ends in a
    divider of capacitances, so |T| levels off above 1) is judged over the whole sweep, and its
    crossing frequency is nan.  A loop with no gain anywhere cannot reach -1: 180 degrees at nan Hz.
    Returns (margin in degrees, frequency of the worst point in Hz).
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.angle(loop))  # wrapped to (-180, 180]
    candidates = [(180.0 - abs(phase[k]), frequency[k]) for k in range(len(frequency)) if magnitude[k] >= 1.0]
    for k in range(len(frequency) - 1):
        low, high = magnitude[k], magnitude[k + 1]
        if (low - 1.0) * (high - 1.0) < 0:
            share = math.log(low) / (math.log(low) - math.log(high))
            step = (phase[k + 1] - phase[k] + 180.0) % 360.0 - 180.0
            at_phase = (phase[k] + share * step + 180.0) % 360.0 - 180.0
            at_frequency = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
            candidates.append((180.0 - abs(at_phase), at_frequency))
    if not candidates:
        return 180.0, float("nan")
    return min(candidates)


def modulus_margin(loop):
    """Least distance of the Nyquist plot from -1, min |1 + T| over the sweep."""
    return float(np.min(np.abs(1 + loop)))


def main(argv=None):
    """The probe sits between node x (the amplifier side) and node y (the load side) and injects 1 V;
    the loop gain is T = -v(y)/v(x).  At the conveyor's X node both sides are one-ports, so T is the
    minor-loop gain Zload/Zconveyor, whose Nyquist plot decides stability once each side is stable
    on its own (the conveyor with X held: its inner gain below 1).
    """
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("probe", nargs="+", help="wrdata files, one per loop; the worst margin is printed")
    parser.add_argument("--name", default="phase_margin_deg")
    parser.add_argument("--inner", nargs=2, action="append", default=[], metavar=("VOLTAGE", "CURRENT"),
                        help="an inner loop at the read bias: its largest |A| and least |1 - A| are printed")
    parser.add_argument("--inner-idle", nargs=2, action="append", default=[], metavar=("VOLTAGE", "CURRENT"),
                        help="an inner loop away from the read bias, printed as inner_gain_idle_max")
    args = parser.parse_args(argv)
    for option, label in ((args.inner, "inner_gain"), (args.inner_idle, "inner_gain_idle")):
        worst_gain, worst_distance, low = 0.0, math.inf, []
        for voltage, current in option:
            frequency, gain = inner_gain(voltage, current)
            k = int(np.argmax(np.abs(gain)))
            print(f"* {voltage}: A {gain[0].real:+.3f}{gain[0].imag:+.3f}j at {frequency[0]:.3g} Hz, "
                  f"largest |A| {abs(gain[k]):.3f} at {frequency[k]:.3g} Hz, least |1 - A| {np.min(np.abs(1 - gain)):.3f}")
            worst_gain = max(worst_gain, float(np.max(np.abs(gain))))
            worst_distance = min(worst_distance, float(np.min(np.abs(1 - gain))))
            low.append(gain[0].real)
        if option:
            print(f"{label}_max = {worst_gain:.4f}")
            if label == "inner_gain":
                print(f"inner_gain_margin = {worst_distance:.4f}")
                print(f"inner_gain_dc = {max(low):.4f}")
    margins, moduli = [], []
    for path in args.probe:
        frequency, loop = read_probe(path)
        margin, at = phase_margin(frequency, loop)
        modulus = modulus_margin(loop)
        print(f"* {path}: |T| {20 * math.log10(abs(loop[0])):.1f} dB at {frequency[0]:.3g} Hz, "
              f"{20 * math.log10(np.min(np.abs(loop))):.1f} dB at least; margin {margin:.1f} deg at {at:.3g} Hz, "
              f"least |1 + T| {modulus:.3f}")
        margins.append(margin)
        moduli.append(modulus)
    print(f"modulus_margin = {min(moduli):.4f}")
    print(f"{args.name} = {min(margins):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
