# ==============================================================================================
# test_plot_datasheet.py  run folders and printed figures of the datasheet's plots
# ==============================================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_datasheet as pd  # noqa: E402


def fake_run(tmp_path, name, bench, corner, log):
    folder = tmp_path / name / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    return str(tmp_path / name)


def test_printed_figures(tmp_path):
    run = fake_run(tmp_path, "a", "noise", "tt", "note: x\nqn_fc = 0.25\n qn_hold_fc = 1.5e-1\n")
    folder, corner = pd.run_folder(run, "noise")
    assert corner == "tt"
    figs = pd.printed_figures(os.path.join(folder, "run.log"))
    assert figs == {"qn_fc": pytest.approx(0.25), "qn_hold_fc": pytest.approx(0.15)}


def test_nan_figure_fails(tmp_path):
    run = fake_run(tmp_path, "a", "noise", "tt", "qn_fc = nan\n")
    folder, _ = pd.run_folder(run, "noise")
    with pytest.raises(pd.PlotError):
        pd.printed_figures(os.path.join(folder, "run.log"))


def test_corner_missing_or_twice_fails(tmp_path):
    runs = [fake_run(tmp_path, c, "supply", c, "idd_ma = 3.3\n") for c in pd.CORNERS[:4]]
    with pytest.raises(pd.PlotError, match="ff_hot"):
        pd.by_corner(runs, "supply")
    twice = runs + [fake_run(tmp_path, "again", "supply", "tt", "idd_ma = 3.3\n")]
    with pytest.raises(pd.PlotError, match="two runs"):
        pd.by_corner(twice, "supply")


def test_corners_kept_apart(tmp_path):
    runs = [fake_run(tmp_path, c, "supply", c, f"idd_ma = {i + 1}\n")
            for i, c in enumerate(reversed(pd.CORNERS))]
    figs = pd.by_corner(runs, "supply")
    assert [figs[c]["idd_ma"] for c in pd.CORNERS] == [5, 4, 3, 2, 1]


def test_no_run_fails(tmp_path):
    with pytest.raises(pd.PlotError):
        pd.run_folder(str(tmp_path), "noise")


def test_one_corner_of_a_whole_run(tmp_path):
    run = fake_run(tmp_path, "all", "inl_high", "tt", "inl_pct = 0.02\n")
    fake_run(tmp_path, "all", "inl_high", "ss_hot", "inl_pct = 0.03\n")
    with pytest.raises(pd.PlotError, match="one corner"):
        pd.run_folder(run, "inl_high")
    folder, corner = pd.run_folder(run + ":ss_hot", "inl_high")
    assert corner == "ss_hot" and folder.endswith(os.path.join("inl_high", "ss_hot"))
    with pytest.raises(pd.PlotError, match="ff_cold"):
        pd.run_folder(run + ":ff_cold", "inl_high")
