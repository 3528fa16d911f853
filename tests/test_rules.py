"""Tests of layout/rules.py on small layouts typed out in tests/cases/rules/*.txt.

A case file holds one line per rectangle, "LAYER/DATATYPE x1 y1 x2 y2" in um, "expect RULE"
lines (one per expected violation; "expect none" for a clean layout), an optional
"cell NAME" and comments after "#". Each case is built as GDS in a temporary folder and run
through check() and through the command line.
"""
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "rules").glob("*.txt"))
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def read_case(path):
    """Cell name, rectangles [(layer, datatype, x1, y1, x2, y2)] and expected rules of a case."""
    cell, boxes, expected = "TOP", [], []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell":
            cell = words[1]
        elif words[0] == "expect":
            expected += [] if words[1] == "none" else [words[1]]
        else:
            layer, datatype = (int(number) for number in words[0].split("/"))
            boxes.append((layer, datatype, *(float(value) for value in words[1:5])))
    return cell, boxes, expected


def write_gds(path, boxes, cell="TOP", dbu=0.001):
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, datatype, *corners in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(*corners))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    cell, boxes, expected = read_case(case)
    gds = write_gds(tmp_path / f"{case.stem}.gds", boxes, cell)
    found = [rule for rule, *_ in rules.check(gds)]
    assert Counter(found) == Counter(expected)
    result = run(gds)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == (1 if expected else 0), result.stderr
    assert Counter(line.split()[1] for line in lines[:-1]) == Counter(expected)
    assert lines[-1] == f"rules: {len(expected)} violations in {gds}"


def test_violation_line_gives_rule_layer_and_place(tmp_path):
    gds = write_gds(tmp_path / "m1e.gds", read_case(ROOT / "tests/cases/rules/m1e_space_0.21_fail.txt")[1])
    line = run(gds).stdout.splitlines()[0]
    assert line.startswith(f"{gds}: M1.e Metal1 (0.000, 0.350)-(2.000, 0.560) um: space 0.210 < 0.22 um")


def test_several_files_are_counted_together(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", read_case(ROOT / "tests/cases/rules/m1e_space_0.23_pass.txt")[1])
    dirty = write_gds(tmp_path / "dirty.gds", read_case(ROOT / "tests/cases/rules/two_rules_fail.txt")[1])
    result = run(clean, dirty)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == f"rules: 2 violations in {clean}, {dirty}"
    assert run(clean, clean).returncode == 0


# ---- files that cannot be checked: exit 2, never 0 --------------------------------------

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no layout\x00\x01\x02 but text\n" * 20)
    return path


def truncated(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", [(8, 0, 0, 0, 2, 0.35)] * 50)
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    return path


def no_top_cell(tmp_path):
    path = tmp_path / "nocell.gds"
    kdb.Layout().write(str(path))
    return path


def empty_cell(tmp_path):
    return write_gds(tmp_path / "empty.gds", [])


def two_top_cells(tmp_path):
    layout = kdb.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    return path


UNUSABLE = {"missing": lambda tmp_path: tmp_path / "missing.gds", "garbled": garbled,
            "truncated": truncated, "no_top_cell": no_top_cell, "empty": empty_cell,
            "two_top_cells": two_top_cells}


@pytest.mark.parametrize("name", UNUSABLE)
def test_unusable_file_exits_2(name, tmp_path):
    path = UNUSABLE[name](tmp_path)
    with pytest.raises(rules.CannotCheck):
        rules.check(path)
    result = run(path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "rules: error:" in result.stderr


def test_unusable_file_among_good_ones_exits_2(tmp_path):
    dirty = write_gds(tmp_path / "dirty.gds", read_case(ROOT / "tests/cases/rules/lub_no_tie_fail.txt")[1])
    result = run(dirty, tmp_path / "missing.gds")
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].endswith(f"could not check {tmp_path / 'missing.gds'}")


def test_named_cell(tmp_path):
    path = two_top_cells(tmp_path)
    assert run(path, "--cell", "B").returncode == 0
    assert rules.check(path, "B") == []
    assert run(path, "--cell", "C").returncode == 2


def test_unknown_kit_exits_2(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", [(8, 0, 0, 0, 2, 0.35)])
    with pytest.raises(rules.CannotCheck, match="unknown layer map"):
        rules.check(gds, kit="nokit")
    result = run(gds, "--kit", "nokit")
    assert result.returncode == 2 and "unknown layer map" in result.stderr


def test_unreadable_layer_file_exits_2(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", [(8, 0, 0, 0, 2, 0.35)])
    with pytest.raises(rules.CannotCheck, match="unknown layer map"):
        rules.check(gds, pdk_root=tmp_path)


def test_layer_numbers_from_the_kit():
    layers = rules.layer_map("ihp-sg13g2", os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert layers["Activ.drawing"] == (1, 0) and layers["pSD.drawing"] == (14, 0)
    assert layers["NWell.drawing"] == (31, 0) and layers["Metal1.drawing"] == (8, 0)
    assert layers["Metal5.drawing"] == (67, 0) and layers["TopMetal2.drawing"] == (134, 0)
