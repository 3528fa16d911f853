"""Tests of the logic bench's reading of its runs' summaries (benches/logic.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic  # noqa: E402

BENCH_PASS = """sequencer_tb rtl: slowest read: DOUT 3.621 ns after the clock rise
sequencer_tb rtl: 1741 phase checks, 296 reads checked, 5 reads failed, 3 ready rises, 5 reads cut, 0 failures, 0 unknown outputs
sequencer_tb rtl: PASS
"""

BENCH_FAIL = """FAIL at 8324.000 ns: precharge phase: wl 0800 pre_n 1
sequencer_tb gates: 1741 phase checks, 294 reads checked, 5 reads failed, 3 ready rises, 5 reads cut, 12 failures, 2 unknown outputs
FATAL: tests/sequencer_tb.sv:513: sequencer_tb gates: FAIL
"""

RESET_FAIL = """UNKNOWN at 29.750 ns: wl 0000000000000000 pre_n 0 conv_en x
reset_tb rtl: 1321 samples of 33 outputs, 170 unknown outputs
FATAL: tests/reset_tb.sv:129: reset_tb rtl: FAIL
"""


BENCH_SLOW = """sequencer_tb rtl_ss_cold: slowest read: DOUT 5.156 ns after the clock rise, latest DONE 5.520 ns after it
sequencer_tb rtl_ss_cold: 1741 phase checks, 296 reads checked, 5 reads failed, 3 ready rises, 5 reads cut, 296 reads ended on DONE after the fall, 0 failures, 0 unknown outputs
sequencer_tb rtl_ss_cold: PASS
"""

BENCH_SLOW_NONE = """FAIL at 8710.000 ns: no read ended on DONE after the clock's fall (latest DONE 3.470 ns after the rise)
sequencer_tb gates_tt: 1741 phase checks, 296 reads checked, 5 reads failed, 3 ready rises, 5 reads cut, 0 reads ended on DONE after the fall, 1 failures, 0 unknown outputs
FATAL: tests/sequencer_tb.sv:562: sequencer_tb gates_tt: FAIL
"""


def test_known_counts():
    assert logic.summary_count(BENCH_PASS, "sequencer", "rtl", 0) == 0
    assert logic.summary_count(BENCH_FAIL, "sequencer", "gates", 1) == 12
    assert logic.summary_count(RESET_FAIL, "reset", "rtl", 1) == 170
    assert logic.summary_count("reset_tb gates: 1321 samples of 33 outputs, 0 unknown outputs\n", "reset", "gates", 0) == 0


@pytest.mark.parametrize("output", [
    "",                                                                    # no summary: the run stopped early
    "FATAL: tests/sequencer_tb.sv:521: sequencer_tb rtl: timeout\n",
    BENCH_PASS.replace("0 failures", "no failures"),                       # garbled
    BENCH_PASS.replace(", 0 failures", ""),                                # missing figure
    BENCH_PASS + BENCH_PASS,                                               # two summaries
])
def test_missing_or_garbled_summary_fails(output):
    with pytest.raises(ValueError):
        logic.summary_count(output, "sequencer", "rtl", 0)


def test_other_label_fails():
    with pytest.raises(ValueError):
        logic.summary_count(BENCH_PASS, "sequencer", "gates", 0)


def test_exit_status_must_agree():
    # a run that exits non-zero never reads as 0, nor a count as a pass
    with pytest.raises(ValueError):
        logic.summary_count(BENCH_PASS, "sequencer", "rtl", 1)
    with pytest.raises(ValueError):
        logic.summary_count(BENCH_FAIL, "sequencer", "gates", 0)


def test_other_bench_summary_fails():
    with pytest.raises(ValueError):
        logic.summary_count(RESET_FAIL, "sequencer", "rtl", 1)


SPICE = """* cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends sg13g2_inv_1
.subckt sequencer clk rst_n
+ en VDD VSS
X_15_ _11_ row_latched_2 VDD VSS sg13g2_inv_1
Xu_en_latch en_latched en_ready latch_open
+ rst_n VDD VSS sg13g2_dlhrq_1
Xu_read read we_latched VDD VSS sg13g2_inv_1
.ends sequencer
"""

VERILOG = """module sequencer(clk, rst_n, en);
  sg13g2_inv_1 _15_ (
    .A(row_latched[2]),
    .Y(_11_)
  );
  sg13g2_dlhrq_1 u_en_latch (
    .D(en_ready),
  );
  sg13g2_inv_1 u_read (
    .A(we_latched),
  );
endmodule
"""


def test_netlist_cells_known():
    assert logic.spice_cells(SPICE) == {"sg13g2_inv_1": 2, "sg13g2_dlhrq_1": 1}
    assert logic.verilog_cells(VERILOG) == {"sg13g2_inv_1": 2, "sg13g2_dlhrq_1": 1}
    logic.same_cells(SPICE, VERILOG)


def test_netlists_that_differ_fail():
    with pytest.raises(ValueError):
        logic.same_cells(SPICE, VERILOG.replace("sg13g2_dlhrq_1", "sg13g2_dlhq_1"))
    with pytest.raises(ValueError):
        logic.same_cells(SPICE, "")


@pytest.mark.parametrize("spice", [
    SPICE.replace(".subckt sequencer", ".subckt other"),   # no sequencer
    SPICE.replace(".ends sequencer\n", ""),                # cut short
    "",
])
def test_missing_subcircuit_fails(spice):
    with pytest.raises(ValueError):
        logic.spice_cells(spice)


def test_done_after_fall_known():
    assert logic.done_after_fall(BENCH_SLOW, "rtl_ss_cold") == 296
    assert logic.summary_count(BENCH_SLOW, "sequencer", "rtl_ss_cold", 0) == 0
    assert logic.done_after_fall(BENCH_SLOW_NONE, "gates_tt") == 0
    assert logic.summary_count(BENCH_SLOW_NONE, "sequencer", "gates_tt", 1) == 1


@pytest.mark.parametrize("output", [
    "",
    BENCH_PASS,                                                            # a summary without the count
    BENCH_SLOW.replace("296 reads ended", "many reads ended"),             # garbled
    BENCH_SLOW + BENCH_SLOW,                                               # two summaries
])
def test_done_after_fall_missing_or_garbled_fails(output):
    with pytest.raises(ValueError):
        logic.done_after_fall(output, "rtl_ss_cold")


def test_done_after_fall_other_label_fails():
    with pytest.raises(ValueError):
        logic.done_after_fall(BENCH_SLOW, "gates_ss_cold")


def test_corners_parameter_files():
    # the logic bench runs at tt and at the slow corner, whose reads end on DONE after the clock's fall
    assert set(logic.COLUMN_PARAMS) == {"tt", "ss_cold"} and logic.DONE_AFTER_FALL == ("ss_cold",)
    root = os.path.join(os.path.dirname(__file__), "..")
    for path in logic.COLUMN_PARAMS.values():
        assert os.path.isfile(os.path.join(root, path)), path
