# ==============================================================================================
# test_frames.py  schedules and committed detector subcircuits
# ==============================================================================================
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402

UNIT = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12}


def spice_number(s):
    m = re.fullmatch(r"([-+0-9.eE]+)([nup]?)", s)
    assert m, s
    return float(m.group(1)) * UNIT[m.group(2)]


def committed_pwl(name):
    """(time, current) pairs and the source line of the committed det_<name>.inc."""
    text = open(fr.inc_path(name)).read()
    body = text[text.index("Idet in 0 PWL("):text.index(f".ends det_{name}")]
    nums = body.replace("Idet in 0 PWL(", " ").replace("+", " ").replace(")", " ").split()
    vals = [spice_number(x) for x in nums]
    return list(zip(vals[0::2], vals[1::2])), text


def frame_charge(points, n):
    """Trapezoid integral of the PWL current over frame n."""
    a, b = fr.frame_start(n), fr.frame_start(n + 1)
    q = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        lo, hi = max(t0, a), min(t1, b)
        if hi <= lo:
            continue
        f = lambda t: i0 + (i1 - i0) * (t - t0) / (t1 - t0)  # noqa: E731
        q += (f(lo) + f(hi)) / 2 * (hi - lo)
    return q


def test_timing_constants():
    assert fr.TF == pytest.approx(fr.TICKS * fr.TICK)
    assert fr.frame_start(0) == pytest.approx(200e-9)
    assert fr.held_time(0) == pytest.approx(599.75e-9)       # end of frame 1, less 0.25 ns
    assert fr.tstop(12) == pytest.approx(2.8e-6)
    assert fr.nominal_out(0.4e-12, "high") == pytest.approx(1.25)
    assert fr.nominal_out(6.4e-12, "low") == pytest.approx(1.25)


@pytest.mark.parametrize("name", sorted(fr.SCHEDULES))
def test_committed_inc_is_fresh(name):
    with open(fr.inc_path(name)) as f:
        assert f.read() == fr.inc_text(fr.SCHEDULES[name]), \
            f"benches/det_{name}.inc is stale: run python3 benches/frames.py"


@pytest.mark.parametrize("name", sorted(fr.SCHEDULES))
def test_inc_charges_and_tstop(name):
    s = fr.SCHEDULES[name]
    pts, text = committed_pwl(name)
    assert f".subckt det_{name} in\nIdet in 0 PWL(" in text
    assert f"* tstop = {round(s.tstop * 1e9)}n\n" in text
    assert all(i >= 0 for _, i in pts)                       # drawn out of `in`
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))
    assert pts[-1][0] == pytest.approx(s.tstop)
    for n, q in enumerate(s.charges):
        assert frame_charge(pts, n) == pytest.approx(q, rel=1e-8, abs=1e-22), f"frame {n}"


def test_one_triangle():
    """Function frame 4: 0.3 pC as 0 at 1050 ns, 6 uA at 1100 ns, 0 at 1150 ns."""
    pts, _ = committed_pwl("function")
    tri = [p for p in pts if 1000e-9 <= p[0] < 1200e-9]
    assert [round(t * 1e9, 6) for t, _ in tri] == [1050, 1100, 1150]
    assert [i for _, i in tri] == pytest.approx([0, 6e-6, 0])
    assert frame_charge(pts, 4) == pytest.approx(0.3e-12, rel=1e-9)
    assert frame_charge(pts, 5) == 0


def own(s, k):
    return [s.fractions[n] for n in range(fr.WARMUP, s.n_frames) if n % 4 == k]


HELD = sorted(name for name in fr.SCHEDULES if name != "supply")   # read for held values


@pytest.mark.parametrize("name", HELD)
def test_warm_up(name):
    assert fr.SCHEDULES[name].fractions[:4] == [0, 0, 0, 0]


def test_function_schedule():
    s = fr.SCHEDULES["function"]
    assert s.range == "high" and s.n_frames == 12
    for k in range(4):
        assert sorted(c * 1e12 for c in [s.charges[n] for n in range(4, 12) if n % 4 == k]) \
            == pytest.approx([0, 0.3])


@pytest.mark.parametrize("name, rng", [("inl_high", "high"), ("inl_low", "low")])
def test_inl_schedule(name, rng):
    """Seven levels 0 to FS in sixths and a second zero on every slice (36 frames, 7.6 us); the
    runs FS, 0, 0 for the memory figure; neither predecessor correlates with the level."""
    s = fr.SCHEDULES[name]
    assert s.range == rng and s.n_frames == 36 and s.tstop == pytest.approx(7.6e-6)
    assert fr.INL_LOADED == 1
    for k in range(4):
        seq = own(s, k)
        assert sorted(seq) == pytest.approx([0] + [j / 6 for j in range(7)])
        pairs = list(zip([0] + seq, seq))          # (own previous, this), warm-up first
        assert (1, 0) in pairs and (0, 0) in pairs[1:], f"slice {k}: memory pairs"
        frame_before = [s.fractions[n - 1] for n in range(4 + k, s.n_frames, 4)]
        own_before = [0] + seq[:-1]
        assert len(set(frame_before)) >= 6, f"slice {k}: preceding frames vary too little"
        assert abs(np.corrcoef(seq, frame_before)[0, 1]) < 0.1, f"slice {k}: frame before"
        assert abs(np.corrcoef(seq, own_before)[0, 1]) < 0.1, f"slice {k}: own previous"
    assert len({tuple(own(s, k)) for k in range(4)}) == 4


def test_settle_schedule():
    """Frames 4-11 high, 12-17 low, full scale and zero alternating; rng rises mid-frame 9,
    so the slice entering discharge at frame 10 (slice 0) takes the low range in frame 12.
    Late frames: high beside a held high zero (10), low beside a held high zero (12) and
    beside a held low zero (14); centred frames of both ranges remain (4, 6, 8, 16)."""
    s = fr.SCHEDULES["settle"]
    assert s.range is None and s.n_frames == 18 and s.tstop == pytest.approx(4.0e-6)
    assert s.fractions[4:] == [1, 0] * 7
    assert s.range_runs() == [(0, 11, "high"), (12, 17, "low")]
    assert fr.T_RNG_SETTLE == pytest.approx(fr.frame_start(9) + fr.TF / 2)
    assert s.charges[12] == pytest.approx(6.4e-12) and s.charges[10] == pytest.approx(0.4e-12)
    assert s.late == (10, 12, 14)
    held = {(s.range_of(n), s.range_of(n - 1), s.fractions[n - 1]) for n in s.late}
    assert held == {("high", "high", 0), ("low", "high", 0), ("low", "low", 0)}
    centred = [n for n in range(4, 18) if s.fractions[n] and n not in s.late]
    assert {s.range_of(n) for n in centred} == {"high", "low"}


def test_settle_late_pulses():
    """Frame 10 (high): 0.4 pC as 0, 40 uA, 0 at 2360, 2370, 2380 ns. Frame 12 (low): 3.9 pC
    centred (78 uA at 2700 ns) and 2.5 pC late (250 uA at 2770 ns). Frame 16: centred only."""
    pts, text = committed_pwl("settle")
    f10 = [p for p in pts if fr.frame_start(10) <= p[0] < fr.frame_start(11)]
    assert [round(t * 1e9, 6) for t, _ in f10] == [2360, 2370, 2380]
    assert [i for _, i in f10] == pytest.approx([0, 40e-6, 0])
    f12 = [p for p in pts if fr.frame_start(12) <= p[0] < fr.frame_start(13)]
    assert [round(t * 1e9, 6) for t, _ in f12] == [2650, 2700, 2750, 2760, 2770, 2780]
    assert [i for _, i in f12] == pytest.approx([0, 78e-6, 0, 0, 250e-6, 0])
    f16 = [p for p in pts if fr.frame_start(16) <= p[0] < fr.frame_start(17)]
    assert [round(t * 1e9, 6) for t, _ in f16] == [3450, 3500, 3550]
    assert "* Late frames 10 12 14:" in text


@pytest.mark.parametrize("late, words", [((4,), "less than 0.4 pC"), ((18,), "outside"),
                                         ((-1,), "outside")])
def test_bad_late_frames_fail(late, words):
    with pytest.raises(ValueError, match=words):
        fr.Schedule("x", "high", [0] * 4 + [0.5] + [0] * 13, late=late)


def test_mismatch_schedule():
    """One run: frames 0-3 warm-up, 4-20 high part, 21-24 zeros, 25-41 low part; samples of
    frames 0-22 high range, 23-41 low; stop at T0 + 43 TF = 8.8 us; rng rises mid-frame 20."""
    s = fr.SCHEDULES["mismatch"]
    assert s.range is None and s.n_frames == 42
    assert s.tstop == pytest.approx(8.8e-6)
    assert [s.range_of(n) for n in range(42)] == ["high"] * 23 + ["low"] * 19
    assert fr.T_RNG == pytest.approx(4.3e-6)
    assert fr.T_RNG == pytest.approx(fr.frame_start(20) + fr.TF / 2)
    # the first slice to enter discharge after rng rises does so at frame 21 and samples at 23
    assert fr.frame_start(fr.MISMATCH_LOW_FROM - 3) < fr.T_RNG < fr.frame_start(
        fr.MISMATCH_LOW_FROM - 2)
    assert {r: (p.start, p.stop) for r, p in fr.MISMATCH_PARTS.items()} == \
        {"high": (4, 21), "low": (25, 42)}
    x = s.fractions
    assert x[:4] == [0] * 4 and x[21:25] == [0] * 4
    assert x[4:21] == x[25:42] == [0, 0, 0.9, 0, 0.9, 0.9, 0.9, 0.9, 0, 0.9,
                                   0, 0.9, 0.9, 0, 0, 0, 0.9]
    assert s.charges[6] == pytest.approx(0.36e-12) and s.charges[27] == pytest.approx(5.76e-12)
    with pytest.raises(ValueError, match="qfs_of"):
        s.qfs


@pytest.mark.parametrize("rng", ["high", "low"])
def test_mismatch_part_predecessors(rng):
    """On each slice of each part, each level (0, 0.9 FS) has both a zero and a 0.9 FS
    predecessor, its own (n-4) and the frame before (n-1), the 4 frames before the part
    included; every sample of the part is on the part's range."""
    s = fr.SCHEDULES["mismatch"]
    part = fr.MISMATCH_PARTS[rng]
    x = s.fractions
    assert x[part.start - 4:part.start] == [0] * 4
    assert {s.range_of(n) for n in part} == {rng}
    for k in range(4):
        ns = [n for n in part if n % 4 == k]
        assert len(ns) in (4, 5)
        for level in (0, 0.9):
            at = [n for n in ns if x[n] == level]
            assert {x[n - 4] for n in at} == {0, 0.9}, f"slice {k}, {level}: own predecessor"
            assert {x[n - 1] for n in at} == {0, 0.9}, f"slice {k}, {level}: frame before"


def test_supply_schedule():
    """Half of the low range's full scale in frames 0-2; the deck stops at the end of frame 3."""
    s = fr.SCHEDULES["supply"]
    assert s.range == "low" and s.n_frames == 3
    assert s.charges == pytest.approx([3.2e-12] * 3)
    assert s.tstop == pytest.approx(1e-6)


def test_single_range_schedules_unchanged():
    for name in ("function", "inl_high", "inl_low", "supply"):
        s = fr.SCHEDULES[name]
        assert s.range in fr.RANGES and s.qfs == fr.QFS[s.range]
        assert {s.range_of(n) for n in range(s.n_frames)} == {s.range}
        assert s.range_runs() == [(0, s.n_frames - 1, s.range)]


@pytest.mark.parametrize("args, words", [
    (("x", "mid", [0, 0]), "unknown range"),
    (("x", None, [0, 0]), "unknown range"),
    (("x", "high", [0, 0], ["high", "low"]), "one range or a range per frame"),
    (("x", None, [0, 0], ["high"]), "1 ranges for 2 frames"),
    (("x", None, [0, 0], ["high", "hi"]), "unknown range"),
])
def test_bad_ranges_fail(args, words):
    with pytest.raises(ValueError, match=words):
        fr.Schedule(*args)


def test_mismatch_inc_shows_ranges():
    text = open(fr.inc_path("mismatch")).read()
    assert ".subckt det_mismatch in\n" in text and ".ends det_mismatch\n" in text
    assert "high (FS 0.4 pC) in frames 0-22, low (FS 6.4 pC) in frames 23-41" in text
    assert "rng rises at 4300 ns" in text
    assert "frames 20-23 (high high high low): 0.36 0 0 0\n" in text
    assert "frames 24-27 (low): 0 0 0 5.76\n" in text
    assert not os.path.exists(fr.inc_path("mismatch_high"))
    assert not os.path.exists(fr.inc_path("mismatch_low"))


def test_main_rewrites(tmp_path, monkeypatch):
    monkeypatch.setattr(fr, "inc_path", lambda name, root=None: str(tmp_path / f"det_{name}.inc"))
    assert fr.main(["frames.py"]) == 0
    for name, s in fr.SCHEDULES.items():
        assert (tmp_path / f"det_{name}.inc").read_text() == fr.inc_text(s)
    assert fr.main(["frames.py", "extra"]) != 0
