# ==============================================================================================
# test_datasheet_rows.py  rows by corner for the datasheet
# ==============================================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_rows as dr  # noqa: E402

SPECS = [
    {"name": "inl_high", "figure": "inl_high.inl_pct", "max": 0.1, "unit": "% FS"},
    {"name": "pm", "figure": "stability.pm_int_deg", "min": 60, "unit": "deg"},
    {"name": "gain_mismatch", "figure": "mismatch.gain_spread_pct", "max": 0.2,
     "samples": 8, "unit": "%"},
    {"name": "supply_current", "figure": "supply.idd_ma", "max": 3.4, "corners": ["tt"]},
]


def write(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    return str(p)


def rows(text):
    return {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[2:-1]]
            for line in text.splitlines()[2:]}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_samples_both_orders(tmp_path, order):
    a, b = (0.05, 0.15)[order[0] - 1], (0.05, 0.15)[order[1] - 1]
    csv = ("row,where,value,unit,netlist\n"
           f"gain_mismatch,tt sample 1,{a},%,schematic\n"
           f"gain_mismatch,tt sample 2,{b},%,schematic\n")
    t = rows(dr.table(SPECS, dr.read_values(write(tmp_path, csv))))
    assert t["gain_mismatch"][1] == "0.15"
    assert t["gain_mismatch"][2:5] == ["", "", ""]


def test_min_row_takes_least_and_corners_kept_apart(tmp_path):
    csv = ("row,where,value,unit,netlist\n"
           "pm,tt,70,deg,schematic\npm,ss_hot,61,deg,schematic\n"
           "pm,ss_cold,66,deg,schematic\npm,ff_cold,65,deg,schematic\n"
           "inl_high,ff_cold,0.02,% FS,schematic\n")
    t = rows(dr.table(SPECS, dr.read_values(write(tmp_path, csv))))
    assert t["pm"][1:5] == ["70", "61", "66", "65"]
    assert t["pm"][0] == "≥ 60"
    assert t["inl_high"][1:5] == ["not measured"] * 3 + ["0.02"]
    assert t["supply_current"][1:5] == ["not measured", "", "", ""]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(dr.RowsError):
        dr.read_values(write(tmp_path, "row,where,value\ninl_high,tt,O.02\n"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(dr.RowsError, match="nokit_corner"):
        dr.read_values(write(tmp_path, "row,where,value\ninl_high,nokit_corner,0.02\n"))


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(dr.RowsError):
        dr.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(dr.RowsError):
        dr.read_values(write(tmp_path, "a,b\n1,2\n"))


def test_locked_rows_load():
    specs = dr.load_specs([os.path.join(ROOT, "signoff", "kniva.toml")])
    names = [s["name"] for s in specs]
    assert "model_agreement" in names and "tail_headroom" in names
