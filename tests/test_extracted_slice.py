# ==============================================================================================
# test_extracted_slice.py  finger merging and MIM overlap removal
# ==============================================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import extracted_slice as ex  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "extracted_small.spice")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def caps(text):
    return {tuple(sorted(f[1:3])): float(f[3]) for f in
            (line.split() for line in text.splitlines() if line.startswith("C"))}


def test_fingers_merge_with_swapped_drain_and_source():
    out, fingers, merged, _ = ex.convert(open(CASE).read())
    assert (fingers, merged) == (3, 2)
    pfet = [d for d in devices(out) if d[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(pfet) == 1
    p = dict(f.split("=") for f in pfet[0][6:])
    assert float(p["w"]) == pytest.approx(24) and p["nf"] == "2"
    assert float(p["ad"]) == pytest.approx(3.48) and float(p["ps"]) == pytest.approx(24.58)


def test_different_gate_not_merged():
    text = open(CASE).read().replace("X1 b g a", "X1 b h a")
    out, fingers, merged, _ = ex.convert(text)
    assert merged == 3


def test_mim_overlap_known_answer():
    """84.03 aF/um2 x 15.66 um x 15.66 um = 20.607 fF out of 24.575 fF: 3.968 fF remain."""
    out, _, _, removed = ex.convert(open(CASE).read())
    assert removed == pytest.approx(20.607e-15, rel=1e-3)
    c = caps(out)
    assert c[("a", "b")] == pytest.approx(3.968e-15, rel=1e-3)
    assert c[("a", "vssa")] == pytest.approx(1.5e-15)
    # the MIM devices themselves stay
    assert sum(d[3] == ex.MIM for d in devices(out)) == 2


def test_mim_overlap_larger_than_parasitic_fails():
    text = open(CASE).read().replace("C0 b a 2.45751e-14", "C0 b a 1.0e-14")
    with pytest.raises(ex.NetlistError, match="less than its MIM overlap"):
        ex.convert(text)


def test_mim_without_parasitic_fails():
    text = open(CASE).read().replace("C0 b a 2.45751e-14\n", "")
    with pytest.raises(ex.NetlistError, match="no parasitic capacitance"):
        ex.convert(text)


@pytest.mark.parametrize("bad", ["X2 a g vssa vssa sky130_fd_pr__nfet_01v8_lvt w=two l=0.15",
                                 "X2 a g vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2"])
def test_garbled_mosfet_fails(bad):
    lines = open(CASE).read().splitlines()
    lines = [bad if line.startswith("X2 ") else line for line in lines]
    with pytest.raises(ex.NetlistError):
        ex.convert("\n".join(lines))


def test_command_fails_on_missing_and_empty_input(tmp_path):
    tool = os.path.join(ROOT, "tools", "extracted_slice.py")
    r = subprocess.run([sys.executable, tool, str(tmp_path / "none.spice"),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0
    assert "no such file" in r.stderr.lower()
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt e a\n.ends e\n")
    r = subprocess.run([sys.executable, tool, str(empty), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no MOSFET" in r.stderr
