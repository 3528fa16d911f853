"""Tests of the offset breakdown bench (benches/offset_groups.py): the classing of the extracted conveyor pair's
fingers, on a pair made from the schematic, and the summary of a run."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_netlist as cn  # noqa: E402
import offset_groups as og  # noqa: E402

PORTS = "DL DLB VCLAMP Z ZB EN WD WDB VDD VSS".split()


def extracted_pair(leave_out=None, extra=()):
    """The schematic's devices as an extraction writes them: one line a finger, nets lower case with '_', the
    bias stacks' inner nets unnamed, every other finger's drain and source swapped, and two dummies; with the
    expected group of each finger."""
    def net(name):
        if name.startswith("XBIAS.S") and name[7:].isdigit():
            return f"net_{name[7:]}_0_n0_3"
        return name if name in PORTS else cn.net_key(name)

    lines, groups = [".subckt conveyor_pair " + " ".join(PORTS)], {}
    for instance, device in og.read_schematic(str(ROOT)):
        fingers = int(device.params.get("ng", "1"))
        for finger in range(fingers):
            if (instance, finger) == leave_out:
                continue
            d, g, s, b = map(net, device.nodes)
            if (len(lines) + finger) % 2:
                d, s = s, d
            name = f"X{len(lines)}"
            lines.append(f"{name} {d} {g} {s} {b} {device.model} w={device.size_um('w') / fingers:.4f}u "
                         f"l={device.params['l']} pre_layout=0")
            groups[name] = og.schematic_group(instance)
    for line in ("VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.3u", "VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u") + tuple(extra):
        name = f"X{len(lines)}"
        lines.append(f"{name} {line} pre_layout=0")
        groups[name] = og.DUMMY
    lines.append(".ends conveyor_pair")
    return cn.read_netlist("\n".join(lines)).subckts["conveyor_pair"], groups


def test_fingers_classed_by_their_nets():
    pair, expected = extracted_pair()
    got = og.classify_fingers(pair, og.read_schematic(str(ROOT)))
    assert got == expected
    counts = {}
    for group in got.values():
        counts[group] = counts.get(group, 0) + 1
    # a conveyor's J: 10 fingers; Z mirror: M3b and M5, 4 each; M2: 8 + 24; X loop: M1 12, M3a 4, M4 10, Mis, Moff, Mwr
    assert counts["j_sources"] == 20 and counts["z_mirror"] == 16 and counts["m2_split"] == 64
    assert counts["x_loop"] == 58 and counts["dummy"] == 2


def test_a_missing_finger_fails():
    pair, _ = extracted_pair(leave_out=("XA.XJ", 2))
    with pytest.raises(cn.NetlistError, match="XA.XJ"):
        og.classify_fingers(pair, og.read_schematic(str(ROOT)))


def test_a_finger_of_no_device_fails():
    pair, _ = extracted_pair(extra=("DL y VSS VSS sg13_lv_nmos w=1u l=1u",))
    with pytest.raises(cn.NetlistError, match="matches no device"):
        og.classify_fingers(pair, og.read_schematic(str(ROOT)))


def test_schematic_cells_by_name():
    netlist = cn.Netlist()
    for path in og.PAIR_SCHEMATIC + ("spice/latch.sp", "spice/delay_chain.sp"):
        cn.merge(netlist, cn.read_file(ROOT / path))
    group = og.group_of(netlist, og.read_schematic(str(ROOT)))
    by_name = {(cell.name, element.name): group(cell.name, element)
               for cell in netlist.subckts.values() for element in cell.elements() if element.is_kit_mos()}
    assert by_name[("ccii", "XJ")] == "j_sources" and by_name[("ccii", "XM5")] == "z_mirror"
    assert by_name[("ccii", "XMwr")] == "x_loop" and by_name[("conveyor_bias", "XMref")] == "bias"
    assert by_name[("latch", "XNA")] == "latch" and by_name[("delay_chain", "XI1P")] == "rest"


def write_run(spec, bench, logs):
    for sample, text in enumerate(logs, 1):
        folder = spec / bench / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_summary_known(tmp_path):
    write_run(tmp_path, "offset_j_sources", [f"offset_groups: kept j_sources\nioffset_ua = {value}\nicell_ua = 28.4\n"
                                             for value in (1, 2, 3, 4)])
    write_run(tmp_path, "offset_latch", ["ioffset_ua = -1\n", "ioffset_ua = 1.000000e+00\n", "error: offset outside\n"])
    lines = og.summary(str(tmp_path), ["offset_j_sources", "offset_latch"])
    assert lines[0] == "offset_j_sources: 4 samples, mean 2.500 uA, sigma 1.291 uA"
    assert lines[1] == "offset_latch: 2 samples, mean 0.000 uA, sigma 1.414 uA; no figure from samples 3"
    assert lines[2] == "root-sum-square of the sigmas: 1.915 uA"


def test_summary_of_missing_or_garbled_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        og.summary(str(tmp_path), ["offset_bias"])
    write_run(tmp_path, "offset_bias", ["ioffset_ua = nan\n", "ioffset_ua = 1\nioffset_ua = 2\n", "ioffset_ua = 3\n"])
    values, failed = og.sample_values(str(tmp_path), "offset_bias")
    assert values == {3: 3.0} and failed == [1, 2]
    with pytest.raises(ValueError):
        og.summary(str(tmp_path), ["offset_bias"])
