"""Tests of the model edge bench (benches/model_edge.py): the comparison of the column model with transistor reads
at the sensing edge on known answers, and, in Icarus, the model on a committed run's transistor cases at ss_cold with
altered analog parameters, which must fail the bench's rows (model_edge_dout at most 0, model_edge_decision at most
10 %)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_edge  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
TRANSISTORS = os.path.join(CASES, "edge_transistors_ss_cold.txt")
PARAMETERS = os.path.join(CASES, "edge_column_params_ss_cold.txt")
DOUT_MAX = 0
DECISION_MAX_PCT = 10.0


def transistor(value, share, got, decision_ns):
    return {"value": value, "share": share, "fraction": share * 0.87, "offset_ua": 0.0, "wl_ns": 1.3,
            "sae_go_ns": 1.8, "sae_go_fall_ns": 4.8, "got": got, "decision_ns": decision_ns}


def result(value, share, dout, decision_ns):
    return {"value": value, "share": share, "dout": dout, "decision_ns": decision_ns}


# ---- the comparison ----------------------------------------------------------------------------------------------

def test_compare_all_agree():
    transistors = [transistor(0, 0.6, 0, 0.8), transistor(1, 0.6, 1, 0.8), transistor(0, 1.25, 1, 0.9),
                   transistor(1, 1.25, 0, 0.9)]
    models = [result(0, 0.6, 0, 0.84), result(1, 0.6, 1, 0.76), result(0, 1.25, None, None),
              result(1, 1.25, None, None)]
    disagreements, error, rows = model_edge.compare(transistors, models)
    assert disagreements == 0
    # 5 % slower and 5 % faster: the error is the magnitude
    assert error == pytest.approx(5.0)
    assert rows[0][3] == pytest.approx(5.0) and rows[1][3] == pytest.approx(5.0)
    assert rows[2][3] is None and rows[3][3] is None


def test_compare_known_disagreements():
    transistors = [transistor(0, 0.95, 0, 1.2),      # right: the model unknown disagrees
                   transistor(1, 0.95, 1, 1.2),      # right: the model right, 25 % slow
                   transistor(0, 1.25, 1, 0.9),      # wrong: the model gives the value, disagrees
                   transistor(1, 1.25, None, None)]  # no decision: the model unknown agrees
    models = [result(0, 0.95, None, None), result(1, 0.95, 1, 1.5), result(0, 1.25, 0, 1.0),
              result(1, 1.25, None, None)]
    disagreements, error, rows = model_edge.compare(transistors, models)
    assert disagreements == 2
    assert error == pytest.approx(25.0)
    assert [row[2] for row in rows] == [False, True, False, True]


def test_compare_wrong_value_where_right_disagrees():
    disagreements, error, _ = model_edge.compare([transistor(0, 0.6, 0, 0.8)], [result(0, 0.6, 1, 0.8)])
    assert disagreements == 1
    assert error is None


def test_compare_either_order():
    transistors = [transistor(0, 0.6, 0, 0.8), transistor(1, 0.6, 1, 1.0), transistor(0, 0.95, 0, 1.2)]
    models = [result(0, 0.6, 0, 0.7), result(1, 0.6, 1, 1.1), result(0, 0.95, None, None)]
    forward = model_edge.compare(transistors, models)[:2]
    backward = model_edge.compare(transistors[::-1], models[::-1])[:2]
    crossed = model_edge.compare(transistors, models[::-1])[:2]
    assert forward == backward == crossed
    assert forward[0] == 1
    assert forward[1] == pytest.approx(12.5)


def test_compare_no_case_both_right_has_no_decision_figure():
    disagreements, error, _ = model_edge.compare([transistor(0, 0.6, 0, 0.8), transistor(0, 1.25, 1, 0.9)],
                                                 [result(0, 0.6, None, None), result(0, 1.25, None, None)])
    assert disagreements == 1
    assert error is None


@pytest.mark.parametrize("models", [
    [result(0, 0.6, 0, 0.8)],                                                   # a case missing
    [result(0, 0.6, 0, 0.8), result(1, 0.6, 1, 0.8), result(0, 0.95, 0, 1.0)],  # a case too many
    [result(0, 0.6, 0, 0.8), result(0, 0.6, 0, 0.8)],                           # a case twice
    [result(0, 0.6, 0, 0.8), result(1, 0.95, 1, 0.8)],                          # another case
])
def test_compare_unmatched_cases_fail(models):
    with pytest.raises(ValueError):
        model_edge.compare([transistor(0, 0.6, 0, 0.8), transistor(1, 0.6, 1, 0.8)], models)


def test_compare_right_with_no_decision_time_fails():
    with pytest.raises(ValueError):
        model_edge.compare([transistor(0, 0.6, 0, 0.8)], [result(0, 0.6, 0, None)])


# ---- the case files and the model's lines --------------------------------------------------------------------------

def test_transistor_cases_round_trip():
    case = transistor(1, 0.95, 1, 1.2013)
    case.update(fraction=0.83, offset_ua=-23.6208)
    parsed = model_edge.parse_transistor_cases(["# a comment", "", model_edge.format_transistor_case(case)])
    assert len(parsed) == 1
    for name in ("value", "got"):
        assert parsed[0][name] == case[name]
    for name in ("share", "fraction", "offset_ua", "wl_ns", "sae_go_ns", "sae_go_fall_ns", "decision_ns"):
        assert parsed[0][name] == pytest.approx(case[name], abs=1e-4)
    none = model_edge.parse_transistor_cases(["0 1.25 1.09 31.08 1.33 1.85 4.84 - -"])
    assert none[0]["got"] is None and none[0]["decision_ns"] is None


@pytest.mark.parametrize("line", [
    "0 0.6 0.52 14.9 1.33 1.85 4.84 0",            # a field missing
    "0 0.6 0.52 14.9 1.33 1.85 4.84 0 0.76 1",     # a field too many
    "2 0.6 0.52 14.9 1.33 1.85 4.84 0 0.76",       # no such value
    "0 0.6 0.52 14.9 1.33 1.85 4.84 x 0.76",       # no such result
    "0 0.6 0.52 14.9 1.33 1.85 4.84 0 -",          # a value given with no decision
    "0 0.6 0.52 14.9 1.33 1.85 4.84 - 0.76",       # a decision with no value
    "0 0.6 0.52 abc 1.33 1.85 4.84 0 0.76",        # not a number
    "0 0.6 0.52 nan 1.33 1.85 4.84 0 0.76",        # not finite
    "0 0.6 0.52 14.9 1.33 1.85 4.84 0 -0.5",       # a decision before SAE
])
def test_transistor_cases_garbled_fail(line):
    with pytest.raises(ValueError):
        model_edge.parse_transistor_cases([line])


def test_transistor_cases_empty_fail():
    with pytest.raises(ValueError):
        model_edge.parse_transistor_cases(["# nothing", ""])


def test_model_line_known():
    assert model_edge.parse_model_line("edge 0 0 21.9 0.7560\nmodel_edge_tb: done\n", 0) == \
        {"dout": 0, "decision_ns": pytest.approx(0.756)}
    assert model_edge.parse_model_line("edge 1 x 21.9 -\nmodel_edge_tb: done\n", 1) == {"dout": None, "decision_ns": None}


@pytest.mark.parametrize("output", [
    "edge 0 0 21.9 0.7560\n",                                        # the run did not end
    "model_edge_tb: done\n",                                         # no result
    "edge 0 0 21.9 0.7560\nedge 0 0 21.9 0.7560\nmodel_edge_tb: done\n",  # two results
    "edge 1 1 21.9 0.7560\nmodel_edge_tb: done\n",                   # another value's
    "edge 0 0 21.9\nmodel_edge_tb: done\n",                          # a field missing
    "edge 0 q 21.9 0.7560\nmodel_edge_tb: done\n",                   # no such DOUT
    "edge 0 0 21.9 soon\nmodel_edge_tb: done\n",                     # not a number
])
def test_model_line_garbled_fails(output):
    with pytest.raises(ValueError):
        model_edge.parse_model_line(output, 0)


def test_edge_cases_offset_against_the_value():
    cases = model_edge.edge_cases({"i_cell_ua": 20.0}, 0.87)
    assert [(case["value"], case["share"]) for case in cases] == \
        [(value, share) for value in (0, 1) for share in model_edge.SHARES]
    for case in cases:
        assert case["fraction"] == pytest.approx(case["share"] * 0.87)
        # positive against a 0 (column_analog's sign), negative against a 1
        assert case["offset_ua"] == pytest.approx((1 if case["value"] == 0 else -1) * case["fraction"] * 20.0)


def test_cases_must_reach_the_edge():
    reached = [transistor(0, 0.6, 0, 0.8), transistor(0, 1.25, 1, 0.9), transistor(1, 0.6, 1, 0.8),
               transistor(1, 1.25, None, None)]
    model_edge.check_reach(reached)
    short = [transistor(0, 0.6, 0, 0.8), transistor(0, 1.25, 0, 1.6), transistor(1, 0.6, 1, 0.8),
             transistor(1, 1.25, 0, 0.9)]
    with pytest.raises(ValueError):
        model_edge.check_reach(short)


def test_conveyed_share_known():
    time = np.linspace(0, 7e-9, 7001)
    vdd = np.full_like(time, 1.08)
    wordline = 1.08 * np.clip((time - 1.3e-9) / 20e-12 + 0.5, 0, 1)
    since = np.maximum(time - 1.3e-9 - 0.2e-9, 0)
    settled = 20e-6
    i_z = -40e-6 + settled * (1 - np.exp(-since / 0.4e-9))
    i_zb = np.full_like(time, -58e-6)
    share, rise = model_edge.conveyed_share((time, vdd, wordline, i_z, i_zb), 1.0)
    assert rise == pytest.approx(1.3e-9, abs=1e-12)
    assert share == pytest.approx(1 - math.exp(-0.8 / 0.4), abs=1e-3)


# ---- the model in Icarus on the committed run's cases --------------------------------------------------------------

def needs_icarus(test):
    """A test that runs the model in Icarus: without Icarus it fails (a check that cannot run is no pass)."""
    return test


def parameters():
    values = {}
    with open(PARAMETERS) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                values[name] = float(value)
    return values


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name in sorted(values):
            handle.write(f"{name} {values[name]:.6g}\n")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model_edge")
    return str(directory), model_edge.compile_edge_model(ROOT, str(directory))


def judge(compiled, name, **changes):
    directory, binary = compiled
    values = parameters()
    for key, factor in changes.items():
        values[key] *= factor
    path = os.path.join(directory, f"{name}.txt")
    write_parameters(path, values)
    with open(TRANSISTORS) as handle:
        transistors = model_edge.parse_transistor_cases(handle.read().splitlines())
    disagreements, error, _ = model_edge.judge(ROOT, directory, path, transistors, binary)
    return disagreements, error


def passes(disagreements, error):
    """Both rows met: no DOUT disagreement, and a decision time compared and within its limit."""
    return disagreements <= DOUT_MAX and error is not None and error <= DECISION_MAX_PCT


def test_fixture_is_at_the_edge():
    with open(TRANSISTORS) as handle:
        transistors = model_edge.parse_transistor_cases(handle.read().splitlines())
    # both values at each share, read right below the edge and wrong past the whole cell current
    assert sorted((case["value"], case["share"]) for case in transistors) == \
        sorted((value, share) for value in (0, 1) for share in model_edge.SHARES)
    for case in transistors:
        assert (case["got"] == case["value"]) == (case["fraction"] < 1.0)


@needs_icarus
def test_cell_current_halved_fails(compiled):
    disagreements, error = judge(compiled, "icell_half", i_cell_ua=0.5)
    assert not passes(disagreements, error)
    assert disagreements > DOUT_MAX


@needs_icarus
def test_conveyor_time_constant_doubled_fails(compiled):
    disagreements, error = judge(compiled, "tau_conveyor_double", tau_conveyor_ns=2.0)
    assert not passes(disagreements, error)
    assert disagreements > DOUT_MAX
    assert error is not None and error > DECISION_MAX_PCT


@needs_icarus
def test_unchanged_parameters_read_as_the_transistors(compiled):
    disagreements, _ = judge(compiled, "unchanged")
    assert disagreements == 0


@needs_icarus
def test_unchanged_parameters_pass(compiled):
    assert passes(*judge(compiled, "unchanged_rows"))
