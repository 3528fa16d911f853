"""Tests of the datasheet's tables (scripts/datasheet_plots.py) and of the model sweep's offset tolerance."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import datasheet_plots  # noqa: E402
import model_sweep  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(tmp_path, lines):
    (tmp_path / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(tmp_path)


def test_characteristics_min_typ_max(tmp_path):
    spec = write_values(tmp_path, ["read_access,ss_cold,2.95,ns,schematic", "read_access,tt,1.96,ns,schematic",
                                   "read_access,ff_hot,1.62,ns,schematic"])
    table = datasheet_plots.characteristics(spec)
    assert "| read_access | 1.62 | 1.96 | 2.95 | ns | schematic |" in table


def test_characteristics_order_free(tmp_path):
    spec = write_values(tmp_path, ["read_access,ff_hot,1.62,ns,schematic", "read_access,tt,1.96,ns,schematic",
                                   "read_access,ss_cold,2.95,ns,schematic"])
    assert "| read_access | 1.62 | 1.96 | 2.95 | ns | schematic |" in datasheet_plots.characteristics(spec)


def test_characteristics_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet_plots.characteristics(str(tmp_path))


def test_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("bit_errors = 0\nt_access_ns = 2.9460\nnoise line\n")
    assert datasheet_plots.figures(str(log)) == {"bit_errors": 0.0, "t_access_ns": 2.946}


def test_tolerance_stops_at_first_failure():
    rows = [("tt", 1, 0.0, 0, 1.9, 3.6), ("tt", 1, 2.0, 0, 1.9, 3.6), ("tt", 1, 4.0, 1, None, None),
            ("tt", 1, 6.0, 0, 2.0, 3.7), ("tt", 0, 4.0, 0, 1.6, 3.3)]
    assert model_sweep.tolerance(rows, "tt", 1) == 2.0
    assert model_sweep.tolerance(list(reversed(rows)), "tt", 1) == 2.0


def test_tolerance_fails_at_zero():
    assert model_sweep.tolerance([("tt", 1, 0.0, 2, None, None), ("tt", 1, 2.0, 0, 1.9, 3.6)], "tt", 1) == 0.0
