"""Known-answer tests of the flow bench's report parsing and corner picking (flow/flow.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---- detailed router DRC ------------------------------------------------------------------------

def test_router_drc_counts_violations():
    assert flow.parse_drc_report(case("route_drc_three.rpt")) == 3


def test_router_drc_empty_report_is_clean():
    assert flow.parse_drc_report("") == 0


def test_router_drc_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(case("route_drc_garbled.rpt"))


def test_router_drc_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.router_drc(tmp_path)


def test_router_drc_read_from_run_folder(tmp_path):
    report = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "5_route_drc.rpt"
    report.parent.mkdir(parents=True)
    report.write_text(case("route_drc_three.rpt"))
    assert flow.router_drc(tmp_path) == 3


# ---- KLayout DRC --------------------------------------------------------------------------------

def test_layout_drc_counts_rules_apart_from_density():
    assert flow.parse_lyrdb(case("drc_three.lyrdb")) == (2, 1)


def test_layout_drc_truncated_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_lyrdb(case("drc_truncated.lyrdb"))


def test_layout_drc_unknown_rule_fails():
    text = case("drc_three.lyrdb").replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1)
    with pytest.raises(flow.FlowError):
        flow.parse_lyrdb(text)


# ---- figures of the openroad sessions ------------------------------------------------------------

def test_slack_figures_keep_value_and_sign():
    figures = flow.parse_figures(case("sta_slow.log"), ["setup", "hold"])
    assert figures == {"setup": -0.412, "hold": 0.083}


def test_check_figures():
    names = ["antenna_violations", "unrouted_nets", "unpowered_cells", "kept_changed"]
    figures = flow.parse_figures(case("checks.log"), names)
    assert figures == {"antenna_violations": 2, "unrouted_nets": 1, "unpowered_cells": 0, "kept_changed": 0}


def test_missing_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_figures(case("sta_truncated.log"), ["setup", "hold"])


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_figures(case("sta_unconstrained.log"), ["setup", "hold"])


@pytest.mark.parametrize("text", ["flow_figure setup abc\nflow_figure hold 0.1",
                                  "flow_figure setup nan\nflow_figure hold 0.1",
                                  "flow_figure setup 0.2\nflow_figure setup 0.3\nflow_figure hold 0.1",
                                  ""])
def test_garbled_figures_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_figures(text, ["setup", "hold"])


# ---- worst over corners -------------------------------------------------------------------------

def test_worst_over_corners_from_reports():
    corners = {"slow": flow.parse_figures(case("sta_slow.log"), ["setup", "hold"]),
               "fast": flow.parse_figures(case("sta_fast.log"), ["setup", "hold"])}
    assert flow.worst_over_corners(corners) == (-0.412, -0.0415)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_either_order(order):
    values = {"slow": {"setup": 0.5, "hold": 0.3}, "fast": {"setup": 1.5, "hold": 0.1}}
    corners = {name: values[name] for name in order}
    assert flow.worst_over_corners(corners) == (0.5, 0.1)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


def test_figure_lines():
    assert flow.format_figures(3, -0.41234, 0.08).splitlines() == [
        "violations = 3", "setup_slack_ns = -0.4123", "hold_slack_ns = 0.0800"]


# ---- the script as a command ---------------------------------------------------------------------

def test_failed_step_exits_non_zero(tmp_path):
    # No kit: the first step fails, and no figure may be printed.
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "no_kit"), "FLOW_HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "flow." not in result.stdout


def test_kept_in_netlist(tmp_path):
    kept = tmp_path / "kept_cells.txt"
    kept.write_text("u_a sg13g2_and2_1\nu_b sg13g2_and2_1\nu_c sg13g2_inv_1\n")
    netlist = (".subckt sequencer a b VDD VSS\nX1 y a b VDD VSS sg13g2_and2_1\nX2 z a b VDD VSS sg13g2_and2_1\n"
               "X3 w a VDD VSS sg13g2_inv_1\nX4 q a VDD VSS sg13g2_dfrbpq_1\n.ends sequencer\n")
    assert flow.kept_in_netlist(str(kept), netlist) == {}
    short = netlist.replace("X2 z a b VDD VSS sg13g2_and2_1\n", "")
    assert flow.kept_in_netlist(str(kept), short) == {"sg13g2_and2_1": 1}


def test_kept_in_netlist_without_sequencer_fails(tmp_path):
    kept = tmp_path / "kept_cells.txt"
    kept.write_text("u_a sg13g2_and2_1\n")
    with pytest.raises(ValueError):
        flow.kept_in_netlist(str(kept), ".subckt other a VDD VSS\n.ends other\n")
