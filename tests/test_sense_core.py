"""Tests of layout/sense_core.py: its matching check on the drawn cells and its supply network."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import sense_core  # noqa: E402


def drawn(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = sense_core.PcellCache(layout)
    spec = {"conveyor_pair": sense_core.conveyor_pair, "latch": sense_core.latch}[name](layout, cells)
    return spec, sense_core.draw_cell(layout, cells, name, spec["devs"], spec)


@pytest.fixture(scope="module")
def pair():
    return drawn("conveyor_pair")


@pytest.fixture(scope="module")
def latch():
    return drawn("latch")


def resistance(res, a, b):
    """Resistance between nodes a and b of a resistor list [(n1, n2, ohms)], other nodes open."""
    reach, grown = {b}, True
    while grown:
        grown = False
        for n1, n2, _ in res:
            if (n1 in reach) != (n2 in reach):
                reach |= {n1, n2}
                grown = True
    assert a in reach, f"{a} is not connected to {b}"
    res = [r for r in res if r[0] in reach]
    nodes = sorted(reach)
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for n1, n2, ohms in res:
        i, j = index[n1], index[n2]
        g[i, i] += 1 / ohms
        g[j, j] += 1 / ohms
        g[i, j] -= 1 / ohms
        g[j, i] -= 1 / ohms
    keep = [k for k, n in enumerate(nodes) if n != b]
    current = np.zeros(len(nodes))
    current[index[a]] = 1.0
    volts = np.linalg.solve(g[np.ix_(keep, keep)], current[keep])
    return volts[keep.index(index[a])]


# ---- matching check ---------------------------------------------------------------------------

SYNTHETIC = [("A", 0.0, 1), ("B", 1.0, 1), ("B", 2.0, -1), ("A", 3.0, -1)]


def test_check_passes_a_common_centroid_pair():
    sense_core.check_matching(SYNTHETIC, [("A", "B")])


@pytest.mark.parametrize("moved", [0, 1, 2, 3])
def test_check_stops_on_a_moved_finger(moved):
    fingers = list(SYNTHETIC)
    owner, x, direction = fingers[moved]
    fingers[moved] = (owner, x + 0.5, direction)
    with pytest.raises(ValueError, match="centroids differ"):
        sense_core.check_matching(fingers, [("A", "B")])


@pytest.mark.parametrize("owner", ["A", "B"])
def test_check_stops_on_fingers_pointing_one_way(owner):
    fingers = [(o, x, 1 if o == owner else d) for o, x, d in SYNTHETIC]
    with pytest.raises(ValueError, match=f"{owner}: 2 fingers point one way, 0 the other"):
        sense_core.check_matching(fingers, [("A", "B")])


def test_check_stops_on_a_device_not_placed():
    with pytest.raises(ValueError, match="not placed"):
        sense_core.check_matching(SYNTHETIC, [("A", "C")])


def test_drawn_pair_passes_and_a_moved_j_finger_stops_it(pair):
    spec, d = pair
    sense_core.check_matching(d.fingers, spec["matched"], spec["balanced"])
    k = next(k for k, f in enumerate(d.fingers) if f[0] == "XA.XJ")
    pitch = 0.88   # one finger of the J group (l = 0.5 um)
    moved = list(d.fingers)
    moved[k] = (moved[k][0], moved[k][1] + pitch, moved[k][2])
    with pytest.raises(ValueError, match="centroids differ"):
        sense_core.check_matching(moved, spec["matched"], spec["balanced"])


def test_drawn_latch_passes_and_a_moved_cross_finger_stops_it(latch):
    spec, d = latch
    sense_core.check_matching(d.fingers, spec["matched"], spec["balanced"])
    k = next(k for k, f in enumerate(d.fingers) if f[0] == "XNB")
    moved = list(d.fingers)
    moved[k] = (moved[k][0], moved[k][1] - 1.0, moved[k][2])
    with pytest.raises(ValueError, match="centroids differ"):
        sense_core.check_matching(moved, spec["matched"], spec["balanced"])


def test_drawn_groups_are_as_typed(pair):
    spec, d = pair
    j = sorted((x, o) for o, x, _ in d.fingers if o in ("XA.XJ", "XB.XJ", "XBIAS.XMref"))
    assert len(j) == 10 + 10 + 16
    # the J group's finger pairs, left to right, as in its pattern "d MMMBABAAM MBBABAMMM d"
    letters = "".join({"XA.XJ": "A", "XB.XJ": "B", "XBIAS.XMref": "M"}[o] for _, o in j[::2])
    assert letters == "MMMBABAAMMBBABAMMM"


# ---- supply network ---------------------------------------------------------------------------

def test_ladder_against_a_hand_calculation():
    net = sense_core.Network()
    net.ladder("Metal2", 2.0, [(0.0, "VSS", None), (10.0, "t", 1.0), (4.0, "u", 3.0)], "r")
    # 10 um of Metal2 2 um wide at 0.103 ohm a square, then the 1 ohm tap
    assert resistance(net.res, "t", "VSS") == pytest.approx(0.103 * 10 / 2 + 1.0, rel=1e-4)
    assert resistance(net.res, "u", "VSS") == pytest.approx(0.103 * 4 / 2 + 3.0, rel=1e-4)


def test_pair_vss_rail_against_a_hand_calculation(pair):
    spec, d = pair
    # the outermost strip on the VSS rail: the rail from the port at the centre, then the strip
    x, node, ohms = min(d.rail_strips["n"])
    rail = 0.103 * (spec["centre"] - x) / sense_core.RAIL_W
    assert rail > 1.0
    assert resistance(d.net.res, node, "VSS") == pytest.approx(rail + ohms, rel=1e-3)


def test_pair_j_sources_are_fed_apart_from_the_followers(pair):
    spec, d = pair
    taps, fingers = {}, {}
    for node, term, kind, dr, g, s, w, l in d.net.taps:
        taps.setdefault((dr, s), set()).add(node)
        fingers[(dr, s)] = fingers.get((dr, s), 0) + 1
    j_a, j_b = taps[("DL", "VDD")], taps[("DLB", "VDD")]
    follower = next(iter(taps[("VDD", "XA.S")]))
    # J's sources see no resistance shared with conveyor A's follower but the port
    r_j = resistance(d.net.res, next(iter(j_a)), "VDD")
    r_f = resistance(d.net.res, follower, "VDD")
    res = d.net.res + [("probe_j", next(iter(j_a)), 1e-3), ("probe_f", follower, 1e-3)]
    assert resistance(res, "probe_j", "probe_f") == pytest.approx(r_j + r_f + 2e-3, rel=1e-6)
    assert fingers[("DL", "VDD")] == fingers[("DLB", "VDD")] == 10


def test_network_file_lists_every_rail_finger(tmp_path, pair):
    spec, d = pair
    path = tmp_path / "pair_supply.sp"
    d.net.write(path, "conveyor_pair")
    lines = path.read_text().splitlines()
    taps = [line for line in lines if line.startswith("*tap ")]
    assert len(taps) == len(d.net.taps)
    assert sum(1 for line in taps if line.split()[3:7] == ["pmos", "DL", "G", "VDD"]) == 10
    assert all(float(line.split()[3]) > 0 for line in lines if line.startswith("R"))
