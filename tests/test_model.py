"""Tests of the model bench's measurements (benches/model.py) on signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model  # noqa: E402

VDD = 1.2
NS = 1e-9


def ramp(time, at, low=0.0, high=VDD, edge=20e-12):
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0.0, 1.0)


def pulse(time, rise, fall):
    return ramp(time, rise) - ramp(time, fall)


def test_crossing_direction():
    time = np.linspace(0, 10 * NS, 10001)
    wave = pulse(time, 2 * NS, 6 * NS)
    assert model.crossing(time, wave, VDD / 2, 0, rising=True) == pytest.approx(2 * NS, abs=1e-12)
    assert model.crossing(time, wave, VDD / 2, 0, rising=False) == pytest.approx(6 * NS, abs=1e-12)
    assert model.crossing(time, wave, VDD / 2, 7 * NS) is None


def tap_waves(delays, fall=0.1 * NS):
    time = np.linspace(0, 8 * NS, 8001)
    waves = [time, np.full_like(time, VDD)]
    for delay in delays:
        waves.append(pulse(time, 1 * NS, 5 * NS))
        waves.append(pulse(time, 1 * NS + delay, 5 * NS + fall))
    return tuple(waves)


def test_tap_delays_known():
    rises, fall = model.tap_delays(tap_waves([0.3 * NS, 0.6 * NS, 0.9 * NS, 1.2 * NS]))
    assert rises == pytest.approx([0.3 * NS, 0.6 * NS, 0.9 * NS, 1.2 * NS], abs=2e-12)
    assert fall == pytest.approx(0.1 * NS, abs=2e-12)


def test_tap_delays_out_of_order_fail():
    with pytest.raises(ValueError):
        model.tap_delays(tap_waves([0.6 * NS, 0.3 * NS, 0.9 * NS, 1.2 * NS]))


def test_tap_delays_missing_edge_fails():
    waves = list(tap_waves([0.3 * NS, 0.6 * NS, 0.9 * NS, 1.2 * NS]))
    waves[5] = np.zeros_like(waves[0])
    with pytest.raises(ValueError):
        model.tap_delays(tuple(waves))


def test_conveyor_settling_known():
    time = np.linspace(0, 8 * NS, 80001)
    wordline = ramp(time, 1.3 * NS)
    dead, tau, final = 0.2 * NS, 0.4 * NS, 40e-6
    since = np.maximum(time - 1.3 * NS - dead, 0.0)
    current = 5e-6 + final * (1 - np.exp(-since / tau))
    got_dead, got_tau, got_change = model.conveyor_settling(time, wordline, current, VDD, 1.1 * NS, 8 * NS)
    assert got_dead == pytest.approx(dead, rel=0.01)
    assert got_tau == pytest.approx(tau, rel=0.01)
    assert got_change == pytest.approx(final, rel=0.01)


def test_conveyor_settling_sign_free():
    time = np.linspace(0, 8 * NS, 80001)
    wordline = ramp(time, 1.3 * NS)
    since = np.maximum(time - 1.3 * NS - 0.1 * NS, 0.0)
    current = -30e-6 * (1 - np.exp(-since / (0.5 * NS)))
    _, tau, change = model.conveyor_settling(time, wordline, current, VDD, 1.1 * NS, 8 * NS)
    assert tau == pytest.approx(0.5 * NS, rel=0.01)
    assert change == pytest.approx(30e-6, rel=0.01)


def test_conveyor_settling_flat_fails():
    time = np.linspace(0, 8 * NS, 1001)
    with pytest.raises(ValueError):
        model.conveyor_settling(time, ramp(time, 1.3 * NS), np.full_like(time, 1e-6), VDD, 1.1 * NS, 8 * NS)


def latch_waves(decide_at, value, dout_delay=0.5 * NS, done_delay=0.2 * NS):
    time = np.linspace(0, 8 * NS, 8001)
    sae = pulse(time, 4.3 * NS, 6.3 * NS)
    split = np.clip((time - 4.3 * NS) / (decide_at - 4.3 * NS), 0, 2) * VDD / 2
    a = VDD - (split if value == 1 else 0 * split)
    b = VDD - (split if value == 0 else 0 * split)
    a = np.where(time > 6.3 * NS, VDD, a)
    b = np.where(time > 6.3 * NS, VDD, b)
    start = VDD if value == 0 else 0.0
    dout = ramp(time, decide_at + dout_delay, start, VDD - start)
    done = pulse(time, decide_at + done_delay, 6.3 * NS + 0.15 * NS)
    return time, np.full_like(time, VDD), sae, a, b, dout, done


def test_latch_timing_known():
    decide, dout, done, done_fall = model.latch_timing(latch_waves(4.6 * NS, 0), 0)
    assert decide == pytest.approx(0.3 * NS, abs=5e-12)
    assert dout == pytest.approx(0.5 * NS, abs=5e-12)
    assert done == pytest.approx(0.2 * NS, abs=5e-12)
    assert done_fall == pytest.approx(0.15 * NS, abs=5e-12)


def test_latch_timing_wrong_value_fails():
    with pytest.raises(ValueError):
        model.latch_timing(latch_waves(4.6 * NS, 1), 0)


def test_fit_latch_known():
    t_latch, tau, offset = 0.25 * NS, 0.08 * NS, 0.02

    def time_at(margin):
        return t_latch + tau * math.log(1 / margin)

    full = time_at(1 - offset)
    against = time_at(model.SMALL_MARGIN - offset)
    for_ = time_at(model.SMALL_MARGIN + offset)
    got = model.fit_latch(full, against, for_)
    assert got[0] == pytest.approx(t_latch, rel=1e-3)
    assert got[1] == pytest.approx(tau, rel=1e-3)
    assert got[2] == pytest.approx(offset, rel=1e-3)


def test_fit_latch_offset_sign():
    # the small read that is faster shows which way the offset points
    against, for_ = 0.45 * NS, 0.40 * NS
    assert model.fit_latch(0.3 * NS, against, for_)[2] > 0
    assert model.fit_latch(0.3 * NS, for_, against)[2] < 0


def test_fit_latch_no_slowing_fails():
    with pytest.raises(ValueError):
        model.fit_latch(0.4 * NS, 0.3 * NS, 0.3 * NS)


def cut_waves(go_fall_at=16.2 * NS, late_at=15.4 * NS, go_rise_at=13.5 * NS):
    """The cut block: the read's rise at 10 ns and WL at 13 ns, sae_go up at go_rise_at, the cutting rise at 15 ns;
    sae_go falls at go_fall_at and LATE rises at late_at."""
    time = np.linspace(0, 18 * NS, 18001)
    clk = pulse(time, 10 * NS, 12 * NS) + pulse(time, 15 * NS, 17 * NS)
    wordline = pulse(time, 13 * NS, 16.5 * NS)
    sae_go = pulse(time, go_rise_at, go_fall_at)
    late = ramp(time, late_at)
    return time, np.full_like(time, VDD), clk, sae_go, late, wordline


def test_cut_delay_known():
    assert model.cut_delay(cut_waves()) == pytest.approx(1.2 * NS, abs=2e-12)
    assert model.cut_delay(cut_waves(go_fall_at=15.6 * NS)) == pytest.approx(0.6 * NS, abs=2e-12)


def test_cut_delay_sae_go_fallen_before_the_cut_fails():
    with pytest.raises(ValueError):
        model.cut_delay(cut_waves(go_fall_at=14.5 * NS))


def test_cut_delay_sae_go_never_up_fails():
    waves = list(cut_waves())
    waves[3] = np.zeros_like(waves[0])
    with pytest.raises(ValueError):
        model.cut_delay(tuple(waves))


@pytest.mark.parametrize("late_at", [12.5 * NS, 30 * NS])
def test_cut_delay_without_late_at_the_cut_fails(late_at):
    # LATE already high before the cut, or never rising: the read was not cut by that rise
    with pytest.raises(ValueError):
        model.cut_delay(cut_waves(late_at=late_at))


def test_model_reads_slowest_and_errors():
    lines = ["read 11 0 0 1.2000 3.1000", "read 13 1 1 1.5000 3.0000", "noise"]
    result = model.model_reads(lines)
    assert result["errors"] == 0 and result["reads"] == 2
    assert result["access"] == pytest.approx(1.5) and result["clock_to_data"] == pytest.approx(3.1)
    reversed_result = model.model_reads(list(reversed(lines)))
    assert reversed_result["access"] == pytest.approx(1.5)


def test_model_reads_unknown_is_an_error():
    result = model.model_reads(["read 11 0 x - -", "read 13 1 1 1.5 3.0"])
    assert result["errors"] == 1


def test_model_reads_untimed():
    assert model.model_reads(["read 11 0 0 - -"])["untimed"] == [11]


def test_model_reads_garbled_or_empty_fail():
    with pytest.raises(ValueError):
        model.model_reads(["read 11 0 0 1.2"])
    with pytest.raises(ValueError):
        model.model_reads([])


def test_access_error_pct():
    assert model.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.access_error_pct(2.0, 0.0)


def test_sequence_lines(tmp_path):
    accesses = tmp_path / "read.txt"
    accesses.write_text("~r 9 0 1\nw 9 0 0\nr 9 0 0\n")
    lines = model.sequence_lines(str(accesses), [(4, 42.0e-9, 9, 0, 0)])
    assert lines[:2] == ["0 0 0 0 0 -", "0 0 0 0 0 -"]
    assert lines[2] == "1 0 9 0 1 -"
    assert lines[3] == "1 1 9 0 0 -"
    assert lines[4] == "1 0 9 0 0 0"


def test_sequence_lines_mismatch_fails(tmp_path):
    accesses = tmp_path / "read.txt"
    accesses.write_text("w 9 0 0\nr 9 0 0\n")
    with pytest.raises(ValueError):
        model.sequence_lines(str(accesses), [(4, 42.0e-9, 9, 0, 1)])
