"""Tests of the sense core's supply bench (benches/core_supply.py): its reading of the deck and of ngspice's
operating point, and the drops it reports."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_supply  # noqa: E402

OP_OUTPUT = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(vdd) = 1.079000e+00
v(xcp.supply_vdd_t1) = 1.078100e+00
v(xcp.supply_vdd_t2) = 1.078800e+00
v(xla.supply_vdd_t1) = 1.078950e+00
v(xcp.supply_vss_t1) = 3.000000e-04
v(xla.supply_vss_t1) = 5.000000e-04
"""
TAPS = [("VDD", "xcp.supply_vdd_t1", "vdd"), ("VDD", "xcp.supply_vdd_t2", "vdd"), ("VDD", "xla.supply_vdd_t1", "vdd"),
        ("VSS", "xcp.supply_vss_t1", "0"), ("VSS", "XLA.supply_vss_t1", "0")]


def test_largest_drops_known():
    drops = core_supply.largest_drops(core_supply.op_voltages(OP_OUTPUT), TAPS)
    assert drops["VDD"] == pytest.approx(0.9e-3, abs=1e-9)
    assert drops["VSS"] == pytest.approx(0.5e-3, abs=1e-9)


def test_drop_above_the_port_counts_negative():
    output = OP_OUTPUT.replace("v(xla.supply_vss_t1) = 5.000000e-04", "v(xla.supply_vss_t1) = -2.000000e-04")
    drops = core_supply.largest_drops(core_supply.op_voltages(output), TAPS[3:])
    assert drops["VSS"] == pytest.approx(0.3e-3, abs=1e-9)
    drops = core_supply.largest_drops(core_supply.op_voltages(output), TAPS[4:])
    assert drops["VSS"] == pytest.approx(-0.2e-3, abs=1e-9)


def test_missing_voltage_fails():
    output = OP_OUTPUT.replace("v(xcp.supply_vdd_t2) = 1.078800e+00\n", "")
    with pytest.raises(ValueError, match="supply_vdd_t2"):
        core_supply.largest_drops(core_supply.op_voltages(output), TAPS)


def test_supply_paths():
    assert core_supply.supply_paths([]) == {"conveyor_pair": "build/gds/conveyor_pair_supply.sp",
                                            "latch": "build/gds/latch_supply.sp"}
    assert core_supply.supply_paths(["latch=a.sp"])["latch"] == "a.sp"
    for bad in (["latches=a.sp"], ["latch"], ["latch="]):
        with pytest.raises(ValueError):
            core_supply.supply_paths(bad)


def test_instances_of_the_core_offset_deck():
    body = (ROOT / core_supply.DECK).read_text().split("\n", 1)[1]
    found = core_supply.instances(body, core_supply.CELLS)
    assert found["conveyor_pair"].name == "XCP" and found["conveyor_pair"].nodes[-2:] == ["vdd", "0"]
    assert found["latch"].name == "XLA" and found["latch"].nodes[-2:] == ["vdd", "0"]
    with pytest.raises(ValueError):
        core_supply.instances(body.replace("XLA ", "* XLA "), core_supply.CELLS)
    with pytest.raises(ValueError):
        core_supply.instances(body + "\nXLA2 z zb sae dout done vdd 0 latch\n", core_supply.CELLS)
