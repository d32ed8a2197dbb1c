"""Tests of benches/frames.py: the schedules' structure and the committed detector subcircuits."""

import os
import re
import sys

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


@pytest.mark.parametrize("name", sorted(fr.SCHEDULES))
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
    s = fr.SCHEDULES[name]
    assert s.range == rng and s.n_frames <= 44
    for k in range(4):
        seq = own(s, k)
        assert len(set(seq)) >= 7 and 0 in seq and 1 in seq
        assert all(pytest.approx(j / 7) in seq for j in range(8))
        pairs = list(zip([0] + seq, seq))          # (own previous, this), warm-up first
        assert (0.9, 0) in pairs and (0, 0) in pairs[1:], f"slice {k}: memory pairs"
        prev_frame = [s.fractions[n - 1] for n in range(4 + k, s.n_frames, 4)]
        assert len(set(prev_frame)) >= 7, f"slice {k}: preceding frames vary too little"
    assert len({tuple(own(s, k)) for k in range(4)}) == 4


def test_settle_schedule():
    s = fr.SCHEDULES["settle"]
    assert s.range == "high" and 18 <= s.n_frames <= 22
    assert s.fractions[4:] == [1, 0] * ((s.n_frames - 4) // 2)


@pytest.mark.parametrize("name, rng", [("mismatch_high", "high"), ("mismatch_low", "low")])
def test_mismatch_schedule(name, rng):
    s = fr.SCHEDULES[name]
    assert s.range == rng and s.n_frames <= 40
    x = s.fractions
    assert set(x) == {0, 0.9}
    for k in range(4):
        triples = {(x[n - 4], x[n - 1], x[n]) for n in range(4 + k, s.n_frames, 4)}
        assert len(triples) == 8, f"slice {k}: every (own prev, frame prev, level) once"


def test_main_rewrites(tmp_path, monkeypatch):
    monkeypatch.setattr(fr, "inc_path", lambda name, root=None: str(tmp_path / f"det_{name}.inc"))
    assert fr.main(["frames.py"]) == 0
    for name, s in fr.SCHEDULES.items():
        assert (tmp_path / f"det_{name}.inc").read_text() == fr.inc_text(s)
    assert fr.main(["frames.py", "extra"]) != 0
