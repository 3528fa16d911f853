"""Known-answer tests of the flow bench's report parsing and corner picking (flow/flow.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import analog_timing  # noqa: E402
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
    assert flow.format_figures(3, -0.41234, 0.08, 2.7311).splitlines() == [
        "violations = 3", "setup_slack_ns = -0.4123", "hold_slack_ns = 0.0800", "borrow_margin_ns = 2.7311"]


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


# ---- the request latches' borrow margin ---------------------------------------------------------

def borrow_path(endpoint, limit, taken):
    return (f"Startpoint: en (input port clocked by clk)\nEndpoint: {endpoint} (positive level-sensitive latch)\n"
            f"  7.746   data arrival time\nTime Borrowing Information\n-----\n"
            f"max time borrow                         {limit:.3f}\nactual time borrow                      {taken:.3f}\n\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_borrow_margin_is_the_least_in_both_orders(order):
    paths = [borrow_path("u_en_latch", 4.864, 2.133), borrow_path("u_we_latch", 4.864, 4.0)]
    text = "".join(paths[k] for k in order)
    assert flow.parse_borrow(text) == pytest.approx(0.864)


def test_borrow_margin_keeps_its_sign():
    assert flow.parse_borrow(borrow_path("u_en_latch", 2.0, 2.5)) == pytest.approx(-0.5)


def test_borrow_report_without_a_path_or_a_figure_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_borrow("nothing timed\n")
    with pytest.raises(flow.FlowError, match="u_we_latch"):
        flow.parse_borrow(borrow_path("u_en_latch", 4.8, 2.1) + borrow_path("u_we_latch", 4.8, 2.1).replace(
            "actual time borrow", "time borrowed"))


# ---- the routed netlist against the simulated one -----------------------------------------------

ROUTED = """* routed
.subckt other a VDD VSS
Xu_x a VDD VSS sg13g2_inv_1
.ends other
.subckt sequencer clk wl VDD VSS
Xu_gate wl clk
+ n1 VDD VSS sg13g2_and2_1
Xhold1 n1 clk VDD VSS sg13g2_dlygate4sd3_1
.ends sequencer
"""


def test_same_netlist_has_no_difference():
    assert flow.netlist_differences(ROUTED, ROUTED.upper().replace(".SUBCKT SEQUENCER", ".subckt sequencer")) == ([], [])


def test_missing_hold_cell_and_moved_net_are_found():
    simulated = ROUTED.replace("Xhold1 n1 clk VDD VSS sg13g2_dlygate4sd3_1\n", "").replace("+ n1", "+ clk")
    only_routed, only_simulated = flow.netlist_differences(ROUTED, simulated)
    assert [name for name, _, _ in only_routed] == ["xhold1", "xu_gate"]
    assert only_simulated == [("xu_gate", ("wl", "clk", "clk", "vdd", "vss"), "sg13g2_and2_1")]


def test_netlist_without_sequencer_fails():
    with pytest.raises(flow.FlowError, match="no whole subcircuit sequencer"):
        flow.netlist_differences(ROUTED, ".subckt other a VDD VSS\n.ends other\n")


# ---- the SDC's generated part (flow/analog_timing.py) ----------------------------------------------

def figures_at(shift):
    values = {name: 1.0 + shift for name in analog_timing.FIGURES}
    values.update({"wl_far_rise_max_ns": 2.5 + shift, "wl_far_rise_min_ns": 1.3 + shift, "restore_ns": 1.234 + shift})
    return values


def record_run(folder, skip=None, garble=None):
    for index, corner in enumerate(analog_timing.CORNERS):
        if corner == skip:
            continue
        path = folder / "read" / corner / "post.log"
        path.parent.mkdir(parents=True)
        lines = [f"{name} = {value:.4f}" for name, value in figures_at(0.1 * index).items()]
        if corner == garble:
            lines[0] = lines[0].split("=")[0] + "= nan"
        path.write_text("bit_errors = 0\n" + "\n".join(lines) + "\n")


def test_record_and_block_from_a_run(tmp_path):
    record_run(tmp_path)
    text = analog_timing.write_record(analog_timing.from_run(tmp_path), "a test run")
    name, figures = analog_timing.read_record(text)
    assert name == "a test run"
    block = analog_timing.sdc_block(name, figures)
    # latest over the corners (fs_cold, +0.4) rounded up, earliest (tt) rounded down
    assert "set_input_delay -clock clk -max -rise 2.90 [get_ports wl_far]" in block
    assert "set_input_delay -clock clk -min -rise 1.30 [get_ports wl_far]" in block
    assert "set_output_delay -clock clk -max -fall 1.64 [get_ports pre_n]" in block


def test_outward_rounding():
    assert analog_timing.outward(1.231, True) == pytest.approx(1.24)
    assert analog_timing.outward(1.239, False) == pytest.approx(1.23)
    assert analog_timing.outward(1.23, True) == pytest.approx(1.23)


@pytest.mark.parametrize("skip, garble", [("ss_cold", None), (None, "ff_hot")])
def test_run_with_a_corner_missing_or_garbled_fails(tmp_path, skip, garble):
    record_run(tmp_path, skip, garble)
    with pytest.raises(analog_timing.TimingError):
        analog_timing.from_run(tmp_path)


def test_garbled_record_fails(tmp_path):
    record_run(tmp_path)
    text = analog_timing.write_record(analog_timing.from_run(tmp_path), "a test run")
    with pytest.raises(analog_timing.TimingError):
        analog_timing.read_record(text.replace("ss_cold", "ss_hot"))
    with pytest.raises(analog_timing.TimingError):
        analog_timing.read_record("\n".join(text.splitlines()[1:]))


def test_committed_sdc_matches_its_generator():
    name, figures = analog_timing.read_record(analog_timing.RECORD.read_text())
    committed = analog_timing.generated_block(analog_timing.SDC.read_text())
    assert committed == analog_timing.sdc_block(name, figures)


def test_step_that_runs_out_of_time_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="ran out of its"):
        flow.run(["sleep", "5"], tmp_path / "sleep.log", minutes=0.01)


def test_failed_step_names_its_log(tmp_path):
    with pytest.raises(flow.FlowError, match="exit 1"):
        flow.run(["false"], tmp_path / "false.log")
