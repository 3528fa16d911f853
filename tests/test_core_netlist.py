"""Tests of the sense core's netlist tools (benches/core_netlist.py) on small synthetic netlists."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supply"
sys.path.insert(0, str(ROOT / "benches"))

import core_netlist as cn  # noqa: E402
from core_netlist import NetlistError  # noqa: E402


def cell(name):
    return cn.read_file(CASES / f"{name}.spice").subckts[name]


def network_text(name="toy"):
    return (CASES / f"{name}_supply.sp").read_text()


def applied(text, name="toy"):
    subckt = cell(name)
    moved = cn.apply_supply(subckt, cn.read_network(text))
    return subckt, moved


def nodes(subckt):
    return {element.name: element.nodes for element in subckt.elements()}


# ---- reading ----------------------------------------------------------------------------------------------

def test_value_scales():
    assert cn.value("4u") == pytest.approx(4e-6)
    assert cn.value("1.2meg") == pytest.approx(1.2e6)
    assert cn.value("0.0123") == pytest.approx(0.0123)
    assert cn.value("-2.5e-3k") == pytest.approx(-2.5)
    for garbled in ("", "u", "4uu", "1,2", "x1"):
        with pytest.raises(NetlistError):
            cn.value(garbled)


def test_read_joins_continuations_and_parameters():
    toy = cell("toy")
    x7 = {element.name: element for element in toy.elements()}["X7"]
    assert x7.nodes == ["g", "EN", "VDD", "VDD"]
    assert x7.model == "sg13_lv_pmos"
    assert x7.size_um("w") == pytest.approx(1.0) and x7.size_um("l") == pytest.approx(0.13)
    c1 = {element.name: element for element in toy.elements()}["C1"]
    assert c1.nodes == ["g", "xn_s"] and c1.tail == ["0.5f"]
    assert toy.ports == ["A", "B", "EN", "VDD", "VSS"]
    assert {"net_12_3_n0_3", "xn_s", "g"} <= toy.nets()


def test_words_keep_expressions_whole():
    element = cn.Element.parse("Xw net 0 cparasitic c = {2*cw} m='a b'", "test")
    assert element.nodes == ["net", "0"] and element.model == "cparasitic"
    assert element.params == {"c": "{2*cw}", "m": "'a b'"}


def test_round_trip():
    text = (CASES / "toy.spice").read_text()
    first = cn.read_netlist(text).text()
    assert cn.read_netlist(first).text() == first
    assert "X7 g EN VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0" in first


@pytest.mark.parametrize("text", [
    ".subckt a X\nR1 X 0 1\n",                                   # no .ends
    ".ends a\n",                                                 # .ends alone
    ".subckt a X\n.subckt b Y\n.ends b\n.ends a\n",              # nested
    ".subckt a X\n.ends a\n.subckt A Y\n.ends A\n",              # twice
    ".subckt a X\nX1 X w=1u\n.ends a\n",                         # no model
    ".subckt a X\nX1 X w=1u sub\n.ends a\n",                     # a node after a parameter
    ".subckt a X\nR1 X\n.ends a\n",                              # one node
    "+ w=1u\n",                                                  # a continuation of nothing
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        cn.read_netlist(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        cn.read_file(tmp_path / "none.spice")


def test_flatten_names_and_nets():
    netlist = cn.read_netlist(".subckt top A VDD VSS\nXU A mid VDD VSS half\nXP mid A VDD VDD sg13_lv_pmos w=2u l=1u\n"
                              ".ends top\n.subckt half IN OUT VDD VSS\nXN OUT IN S VSS sg13_lv_nmos w=1u l=1u ng=2\n"
                              "XS S IN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends half\n")
    devices = dict(cn.flatten(netlist, "top"))
    assert set(devices) == {"XU.XN", "XU.XS", "XP"}
    assert devices["XU.XN"].nodes == ["mid", "A", "XU.S", "VSS"]
    assert devices["XU.XS"].nodes == ["XU.S", "A", "VSS", "VSS"]
    assert devices["XP"].nodes == ["mid", "A", "VDD", "VDD"]


def test_cell_includes(tmp_path):
    (tmp_path / "cellfile.sp").write_text("* a cell\n.subckt inner A B\nR1 A B 1k\n.ends inner\n"
                                          ".subckt known A\n.ends known\n")
    (tmp_path / "params.inc").write_text(".param p=1\nV1 a 0 1\n")
    body = ".include cellfile.sp\n.include params.inc\nX1 a b inner\n"
    kept, added = cn.cell_includes(body, str(tmp_path), ["known"])
    assert kept == ".include params.inc\nX1 a b inner\n"
    assert list(added.subckts) == ["inner"]
    (tmp_path / "mixed.sp").write_text(".subckt inner A B\n.ends inner\nV1 a 0 1\n")
    with pytest.raises(NetlistError):
        cn.cell_includes(".include mixed.sp\n", str(tmp_path), [])


# ---- mismatch ---------------------------------------------------------------------------------------------

MIXED = """* an extracted cell and a schematic one
.subckt ext A VDD VSS
X0 A g VSS VSS sg13_lv_nmos w=1u l=1u pre_layout=0
X1 VDD g A VDD sg13_lv_pmos w=2u l=1u pre_layout=0
C0 A VSS 1f
.ends ext
.subckt sch IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XP OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u mm_ok=1
XW OUT 0 cparasitic c=2f
XE OUT IN VDD VSS ext
XR OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u mm_ok=0
.ends sch
"""


def test_mismatch_off_where_not_kept():
    netlist = cn.read_netlist(MIXED)
    kept = {("ext", "X1"), ("sch", "XN")}
    count = cn.switch_mismatch_off(netlist, lambda cell, element: (cell, element.name) in kept)
    assert count == 3
    params = {(cell.name, element.name): element.params for cell in netlist.subckts.values()
              for element in cell.elements()}
    assert params[("ext", "X0")]["mm_ok"] == "0" and "mm_ok" not in params[("ext", "X1")]
    assert "mm_ok" not in params[("sch", "XN")] and params[("sch", "XP")]["mm_ok"] == "0"
    assert params[("sch", "XR")]["mm_ok"] == "0"
    assert "mm_ok" not in params[("sch", "XW")] and "mm_ok" not in params[("sch", "XE")]
    assert "X0 A g VSS VSS sg13_lv_nmos w=1u l=1u pre_layout=0 mm_ok=0" in netlist.text()


def test_mismatch_off_holds_draws():
    netlist = cn.read_netlist(MIXED)
    cn.switch_mismatch_off(netlist, lambda cell, element: False, hold_draws=True)
    names = [element.name for element in netlist.subckts["sch"].elements()]
    # a twin before each device whose mismatch was on; XR drew nothing before
    assert names == ["XN_draw", "XN", "XP_draw", "XP", "XW", "XE", "XR"]
    twin = netlist.subckts["sch"].elements()[0]
    assert twin.nodes == ["0", "0", "0", "0"] and twin.params == {"w": "1u", "l": "0.13u", "ng": "2"}
    assert netlist.subckts["sch"].elements()[2].params["mm_ok"] == "1"


# ---- supply networks --------------------------------------------------------------------------------------

def test_supply_moves_rail_fingers():
    toy, moved = applied(network_text())
    got = nodes(toy)
    assert {got["X0"][0], got["X1"][2]} == {"supply_vdd_t0", "supply_vdd_t1"}
    assert got["X0"][1:] == ["g", "A", "VDD"] and got["X1"][:2] == ["A", "g"] and got["X1"][3] == "VDD"
    assert got["X7"] == ["g", "EN", "supply_vdd_t7", "VDD"]
    assert got["X2"] == ["xn_s", "A", "supply_vss_t2", "VSS"]
    assert got["X3"] == ["net_12_3_n0_3", "B", "supply_vss_t3", "VSS"]
    # the dummy and the MOS capacitor stay on the port, as does what touches no rail
    assert got["X4"] == ["VDD"] * 4 and got["X5"] == ["VSS", "g", "VSS", "VSS"]
    assert got["X6"] == ["g", "B", "xn_s", "VSS"] and got["C0"] == ["A", "VSS"]
    assert got["Rsupply_R1"] == ["VDD", "supply_vdd_n"] and got["Rsupply_R6"] == ["supply_vss_t2", "supply_vss_t3"]
    resistor = {element.name: element for element in toy.elements()}["Rsupply_R5"]
    assert resistor.tail == ["4"]
    assert moved == {"supply_vdd_t0": ("VDD", "vdd_t0"), "supply_vdd_t1": ("VDD", "vdd_t1"),
                     "supply_vdd_t7": ("VDD", "vdd_t7"), "supply_vss_t2": ("VSS", "vss_t2"),
                     "supply_vss_t3": ("VSS", "vss_t3")}


def test_supply_taps_in_any_order():
    lines = network_text().splitlines()
    reordered = "\n".join([lines[0]] + list(reversed(lines[1:]))) + "\n"
    toy, _ = applied(reordered)
    got = nodes(toy)
    assert {got["X0"][0], got["X1"][2]} == {"supply_vdd_t0", "supply_vdd_t1"}
    assert got["X3"][2] == "supply_vss_t3"


def test_supply_tap_on_the_port():
    toy, moved = applied(network_text().replace("*tap vdd_t7 ", "*tap VDD ").replace("R4 vdd_n vdd_t7 3\n", ""))
    assert nodes(toy)["X7"] == ["g", "EN", "VDD", "VDD"] and "supply_vdd_t7" not in moved


@pytest.mark.parametrize("fingers_reversed", [False, True])
@pytest.mark.parametrize("taps_reversed", [False, True])
def test_supply_picks_a_whole_matching(fingers_reversed, taps_reversed):
    subckt = cell("pick")
    if fingers_reversed:
        subckt.items.reverse()
    lines = network_text("pick").splitlines()
    if taps_reversed:
        lines[1:3] = reversed(lines[1:3])
    cn.apply_supply(subckt, cn.read_network("\n".join(lines)))
    got = nodes(subckt)
    assert got["X0"][2] == "supply_b" and got["X1"][2] == "supply_a"


def test_supply_width_within_a_nanometre():
    applied(network_text().replace("XN.S A VSS 1.875 1", "XN.S A VSS 1.8759 1"))
    with pytest.raises(NetlistError, match="no tap"):
        applied(network_text().replace("XN.S A VSS 1.875 1", "XN.S A VSS 1.877 1"))


@pytest.mark.parametrize("change, message", [
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13\n", ""), "no tap"),                                 # a finger left out
    (("R6 ", "*tap vss_t9 s nmos XN.S A VSS 1.875 1\nR7 VSS vss_t9 1\nR6 "), "unused"),       # a tap too many
    (("*tap vss_t3 s nmos XN.D1 B", "*tap vss_t3 s nmos xn_s B"), "no tap"),                  # a named net for net_*
    (("*tap vdd_t0 s pmos A G VDD", "*tap vdd_t0 s nmos A G VDD"), "no tap"),                 # wrong kind
    (("R4 vdd_n vdd_t7 3\n", ""), "reaches neither"),                                          # a tap node cut off
    (("R4 vdd_n vdd_t7 3\n", "R4 vdd_t7 island 3\n"), "reaches neither"),                     # an island
    (("R6 vss_t2 vss_t3 5", "R6 vss_t2 vss_t3 5\nR7 vss_t3 vdd_n 6"), "joins"),               # VDD and VSS joined
    (("R4 vdd_n vdd_t7 3", "R4 VSS vdd_t7 3\nR9 VSS vss_x 1"), "reaches VSS"),                # a VDD tap on VSS
    (("R2 vdd_n vdd_t0 1", "R2 vdd_n vdd_t0 0"), "not positive"),
    (("R2 vdd_n vdd_t0 1", "R2 vdd_n vdd_t0 -1"), "not positive"),
    (("R2 vdd_n vdd_t0 1", "R2 vdd_n vdd_t0 1 2"), "resistor line"),
    (("R2 vdd_n vdd_t0 1", "R2 vdd_n vdd_t0 one"), "value"),
    (("R3 vdd_n vdd_t1 2", "R2 vdd_n vdd_t1 2"), "twice"),
    (("R3 vdd_n vdd_t1 2", "R3 vdd_t1 vdd_t1 2"), "itself"),
    (("R6 ", "X1 a b c\nR6 "), "can't read"),
    (("R6 ", ".end\nR6 "), "can't read"),
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13", "*tap vdd_t7 s pmos G EN VDD 1"), "9 words"),
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13", "*tap vdd_t7 b pmos G EN VDD 1 0.13"), "terminal"),
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13", "*tap vdd_t7 s pmos G EN VDD 1u 0.13"), "size"),
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13", "*tap vdd_t7 s pmos G EN VDD 0 0.13"), "positive"),
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13", "*tap vdd_t7 d pmos G EN VDD 1 0.13"), "not a rail"),
    (("*tap vdd_t7 s pmos G EN VDD 1 0.13", "*tap vdd_t7 s pmos VSS EN VDD 1 0.13"), "both on rails"),
    (("* toy: resistance", "* latch: resistance"), "not toy"),
    (("* toy: resistance", "resistance"), "first line"),
])
def test_supply_bad_networks_fail(change, message):
    text = network_text()
    assert change[0] in text
    with pytest.raises(NetlistError, match=message):
        applied(text.replace(change[0], change[1], 1))


def test_supply_empty_or_missing_network_fails(tmp_path):
    with pytest.raises(NetlistError):
        applied("")
    with pytest.raises(NetlistError, match="no tap"):
        applied("* toy: resistance of the drawn supply wiring\nR1 VDD a 1\n")
    with pytest.raises(NetlistError):
        cn.read_network_file(tmp_path / "toy_supply.sp")


def test_supply_node_that_is_a_cell_net_fails():
    subckt = cell("toy")
    subckt.items.append(cn.Element("C9", ["supply_vdd_n", "VSS"], tail=["1f"]))
    with pytest.raises(NetlistError, match="net of the cell"):
        cn.apply_supply(subckt, cn.read_network(network_text()))


def test_supply_cell_without_the_rail_port_fails():
    subckt = cell("toy")
    subckt.ports.remove("VSS")
    with pytest.raises(NetlistError, match="no port VSS"):
        cn.apply_supply(subckt, cn.read_network(network_text()))
