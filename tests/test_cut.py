"""The cut bench's stimulus and measurements (benches/cut.py) on made-up signals with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import cut  # noqa: E402
import model  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

VDD = 1.2
CASE = {"cut_ns": 4.0, "rise": 100.0, "cut_rise": 104.0, "sample": 113.8}


def edge(time, at_ns, rising, width_ns=0.05):
    """0 to VDD (or VDD to 0) centred on at_ns."""
    ramp = np.clip((time * 1e9 - at_ns) / width_ns + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def waves(dout_edges=(), sae=(102.0, 105.0), decision=None, dout_start=0):
    """time, VDD, CLK, DOUT, LATE, sae_go, SAE, A, B, DONE, WL9 of one cut cycle: the read's rise at 100 ns, the cut
    rise at 104 ns; SAE high over (rise, fall) or None; A falls to 0 at the decision; DOUT toggles at each edge."""
    time = np.arange(95.0, 115.0, 0.005) * 1e-9
    clk = edge(time, 100.0, True) - edge(time, 102.0, True) + edge(time, 104.0, True) - edge(time, 109.0, True)
    dout = np.full_like(time, VDD * dout_start)
    value = dout_start
    for at in dout_edges:
        dout = np.where(time * 1e9 >= at, VDD * (1 - value), dout)
        value = 1 - value
    sae_wave = np.zeros_like(time) if sae is None else edge(time, sae[0], True) - edge(time, sae[1], True)
    a = np.full_like(time, VDD)
    if decision is not None:
        a = a - edge(time, decision, True, width_ns=0.2) + (edge(time, sae[1] + 0.1, True) if sae else 0)
    b = np.full_like(time, VDD)
    zeros = np.zeros_like(time)
    return (time, np.full_like(time, VDD), clk, dout, zeros, zeros, sae_wave, a, b, zeros, zeros)


# ---- stimulus ------------------------------------------------------------------------------------------------------

def test_plan_cuts_one_cycle_per_cut_and_keeps_the_rest_at_the_period():
    cycles = cut.plan((3.0, 4.1))
    periods = [cycle["period"] for cycle in cycles]
    assert periods.count(3.0) == 1 and periods.count(4.1) == 1 and len(periods) == cut.FIRST_ACCESS + 2 + 6
    # the wake-up at 5 ns, the cycles that a cut drops at 7 ns, the rest at 10 ns
    assert periods[:cut.FIRST_ACCESS] == [5.0] * cut.FIRST_ACCESS
    assert periods.count(7.0) == 2 and periods.count(10.0) == 4
    assert cycles[cut.FIRST_ACCESS]["rise"] == pytest.approx(cut.T0_NS + 5.0 * cut.FIRST_ACCESS)
    found = cut.cases(cycles)
    assert [case["cut_ns"] for case in found] == [3.0, 4.1]
    first = found[0]
    assert first["cut_rise"] - first["rise"] == pytest.approx(3.0)
    assert first["sample"] == pytest.approx(first["cut_rise"] + 7.0 - cut.SAMPLE_BEFORE_NS)
    # the cut read reads row 9 (a 1) right after a read of row 5 (a 0)
    index = next(i for i, cycle in enumerate(cycles) if cycle["cut"] == 3.0)
    assert cycles[index]["access"] == ("r", cut.ROW_ONE, 1) and cycles[index - 1]["access"] == ("r", cut.ROW_ZERO, 0)


@pytest.mark.parametrize("cuts", [(), (0.5,), (5.0,), (7.0,)])
def test_plan_refuses_cut_times_outside_the_high_phase(cuts):
    with pytest.raises(ValueError):
        cut.plan(cuts)


def test_requests_meet_setup_and_hold_at_every_rise():
    cycles = cut.plan(cut.CUTS_NS)
    rises = [cycle["rise"] for cycle in cycles]
    for pin, changes in cut.request_changes(cycles).items():
        for at, _ in changes:
            before = max(rise for rise in rises if rise <= at)
            after = min(rise for rise in rises if rise > at)
            assert at - before >= cut.REQUEST_HOLD_NS and after - at >= cut.REQUEST_SETUP_NS, (pin, at)


def test_request_changes_refuse_a_change_inside_the_window():
    cycles = cut.plan((3.0,))
    index = next(i for i, cycle in enumerate(cycles) if cycle["cut"] == 3.0)
    cycles[index + 1]["access"] = ("r", cut.ROW_ZERO, 0)   # a new request right after a 3 ns cycle
    with pytest.raises(ValueError):
        cut.request_changes(cycles)


def test_model_events_are_in_time_order_at_the_edges_50_percent_points():
    cycles = cut.plan((3.0,))
    lines = cut.model_events(cycles).splitlines()
    times = [float(line.split()[1] if line.startswith("sample") else line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert f"{cycles[0]['rise'] + cut.EDGE_NS / 2:.4f} clk 1" in lines
    assert sum(line.startswith("sample") for line in lines) == 2


# ---- transistor measurements ---------------------------------------------------------------------------------------

def test_keep_without_sae():
    result = cut.transistor_case(waves(sae=None), CASE)
    assert result["outcome"] == "keep" and result["before"] == 0 and result["after"] == 0
    assert result["sae_rise"] is None and not result["race"]


def test_new_value_decided_well_before_sae_falls():
    result = cut.transistor_case(waves(dout_edges=(104.6,), decision=104.0), CASE)
    assert result["outcome"] == "new" and result["after"] == 1 and not result["race"]
    assert result["sae_rise"] == pytest.approx(102.0e-9, abs=5e-12)
    assert result["sae_fall"] == pytest.approx(105.0e-9, abs=5e-12)
    assert result["decision"] == pytest.approx(104.0e-9, abs=5e-12)
    assert result["cut_rise"] == pytest.approx(104.0e-9, abs=30e-12)


def test_keep_with_sae_falling_between_decision_and_dout_is_a_race():
    result = cut.transistor_case(waves(decision=104.9), CASE)
    assert result["outcome"] == "keep" and result["race"]


def test_new_value_after_sae_falls_is_a_race():
    result = cut.transistor_case(waves(dout_edges=(105.1,), decision=104.6), CASE)
    assert result["outcome"] == "new" and result["race"]


def test_keep_with_no_decision_before_sae_falls_is_not_a_race():
    result = cut.transistor_case(waves(decision=105.3), CASE)
    assert result["outcome"] == "keep" and not result["race"]


def test_dout_that_moves_and_comes_back_is_a_glitch():
    result = cut.transistor_case(waves(dout_edges=(104.8, 105.2), decision=104.6), CASE)
    assert result["outcome"] == "glitch" and result["race"] and result["crossings"] == 2


def test_dout_from_one_is_read_too():
    result = cut.transistor_case(waves(dout_edges=(104.6,), decision=104.0, dout_start=1), CASE)
    assert result["before"] == 1 and result["after"] == 0 and result["outcome"] == "new"


def test_a_cut_rise_at_the_wrong_time_fails():
    with pytest.raises(ValueError):
        cut.transistor_case(waves(), dict(CASE, cut_ns=3.0))


def test_waveforms_that_end_early_fail():
    with pytest.raises(ValueError):
        cut.transistor_case(waves(), dict(CASE, sample=120.0))


def test_sae_that_never_falls_fails():
    with pytest.raises(ValueError):
        cut.transistor_case(waves(sae=(102.0, 130.0)), CASE)


# ---- model comparison ----------------------------------------------------------------------------------------------

def test_model_samples():
    assert cut.model_samples(["x", "sample before0 0", "sample after0 x"]) == {"before0": "0", "after0": "x"}


@pytest.mark.parametrize("lines", [["sample after0"], ["sample after0 2"], ["sample a 0", "sample a 1"]])
def test_garbled_model_samples_fail(lines):
    with pytest.raises(ValueError):
        cut.model_samples(lines)


@pytest.mark.parametrize("model_value, after, outcome, race, expected", [
    ("0", 0, "keep", False, False),
    ("1", 0, "keep", False, True),     # a clean value that the transistors do not give
    ("x", 0, "keep", False, True),     # unknown where the transistors' outcome is settled
    ("x", 0, "keep", True, False),     # unknown at a race
    ("0", 0, "keep", True, False),     # the transistors' value at a race
    ("1", 1, "new", False, False),
    ("0", 1, "new", False, True),
    ("1", 0, "keep", True, True),      # a clean value other than the transistors' at a race
    ("0", 0, "glitch", True, True),    # a clean value where DOUT glitched
    ("x", 0, "glitch", True, False),
])
def test_disagrees(model_value, after, outcome, race, expected):
    assert cut.disagrees(model_value, {"after": after, "outcome": outcome, "race": race}) is expected


def test_disagrees_refuses_a_garbled_model_value():
    with pytest.raises(ValueError):
        cut.disagrees("z", {"after": 0, "outcome": "keep", "race": False})


def test_reset_release_lies_inside_its_window():
    # released at least 1.0 ns after a clock rise and 1.0 ns before the next (the datasheet's window)
    rises = [cycle["rise"] for cycle in cut.plan(cut.CUTS_NS)]
    before = max(rise for rise in rises if rise < cut.RESET_NS)
    after = min(rise for rise in rises if rise > cut.RESET_NS)
    assert cut.RESET_NS - before >= 1.0 and after - cut.RESET_NS >= 1.0


# ---- the column model's cut, in Icarus, on parameters with known answers -------------------------------------------

# Read's clock rise R: WL at R + 1.0, wl_far and the RTL's sae_go at R + 1.2, the chain's input at R + 1.5, SAE at
# R + 2.5 (tap 01), the margin 0.9944 of the cell current (conveyor settled but for exp(-1.4 / 0.3) x 0.3 / 0.5), so
# the latch decides at R + 3.001 and DOUT changes at R + 3.401. A cut at C brings the chain's input down at C + 1.0
# and SAE at C + 1.2, and the wordline at C + 1.0.
KNOWN = {
    "t_clk_wl_ns": 1.0, "t_wl_fall_clock_ns": 1.0, "t_wl_fall_done_ns": 0.5, "t_wl_far_ns": 0.2, "t_sense_ns": 0.3,
    "t_tap0_ns": 0.5, "t_tap1_ns": 1.0, "t_tap2_ns": 1.5, "t_tap3_ns": 2.0, "t_sae_fall_ns": 0.2, "t_cut_ns": 1.0,
    "i_cell_ua": 30.0, "t_conveyor_ns": 0.1, "tau_conveyor_ns": 0.3, "t_latch_ns": 0.5, "tau_latch_ns": 0.2,
    "offset_ua": 0.0, "t_decide_dout0_ns": 0.4, "t_decide_dout1_ns": 0.4, "t_decide_done_ns": 0.3,
    "t_done_fall_ns": 0.3, "t_write_ns": 0.1,
}
# cut after the read's rise: DOUT after the cut cycle (the read of a 1 after a 0)
KNOWN_CUTS = {
    0.8: "0",   # before the sense start: no wordline, no sae_go; DOUT kept
    1.4: "0",   # sae_go up, but the chain's input falls (2.4) before SAE would rise (2.5): no SAE, DOUT kept
    1.6: "0",   # SAE from 2.5 to 2.8, before the decision (3.0): DOUT kept
    2.0: "x",   # SAE falls at 3.2, between the decision (3.0) and DOUT's change (3.4): unknown
    2.4: "1",   # SAE falls at 3.6, after DOUT's change: the read's value
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    directory = str(tmp_path_factory.mktemp("cut_model"))
    return directory, cut.compile_testbench(ROOT, directory)


def model_cuts(compiled, name, **changes):
    """The model's DOUT after each cut of KNOWN_CUTS, with KNOWN's parameters (changes replace some)."""
    directory, target = compiled
    values = dict(KNOWN, **changes)
    params = os.path.join(directory, f"{name}_params.txt")
    model.write_parameters(params, values)
    cycles = cut.plan(tuple(KNOWN_CUTS))
    events = os.path.join(directory, f"{name}_events.txt")
    with open(events, "w") as handle:
        handle.write(cut.model_events(cycles))
    samples = cut.run_model(target, directory, params, events, 1)
    assert all(samples[f"before{number}"] == "0" for number in range(len(KNOWN_CUTS)))
    return {at: samples[f"after{number}"] for number, at in enumerate(KNOWN_CUTS)}


def test_model_cut_known(compiled):
    assert model_cuts(compiled, "known") == KNOWN_CUTS


def test_model_cut_delay_doubled(compiled):
    # SAE falls a whole nanosecond later: the cut at 1.4 gives SAE (2.5 to 3.6) after the wordline's fall (2.4), so
    # nothing known is read; the later ones reach DOUT before SAE falls
    assert model_cuts(compiled, "doubled", t_cut_ns=2.0) == {0.8: "0", 1.4: "x", 1.6: "1", 2.0: "1", 2.4: "1"}


def test_model_cut_without_the_delay(compiled):
    # SAE at t_sae_fall after the cut rise: none of these reads decides before SAE falls
    assert model_cuts(compiled, "none", t_cut_ns=0.0) == {0.8: "0", 1.4: "0", 1.6: "0", 2.0: "0", 2.4: "0"}


def test_model_needs_the_cut_delay(compiled):
    directory, target = compiled
    params = os.path.join(directory, "missing_params.txt")
    model.write_parameters(params, {name: value for name, value in KNOWN.items() if name != "t_cut_ns"})
    events = os.path.join(directory, "missing_events.txt")
    with open(events, "w") as handle:
        handle.write(cut.model_events(cut.plan((2.4,))))
    with pytest.raises(RuntimeError):
        cut.run_model(target, directory, params, events, 1)
