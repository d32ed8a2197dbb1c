# ==============================================================================================
# test_post.py  channel figures from synthetic waveforms
# ==============================================================================================
"""The synthetic waveforms are those of an ideal channel (out = vref + Q/Cf, exact rotator
outputs) with known faults added."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402
import post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = 1e-10          # wrdata grid
PER_FRAME = 2000      # grid points per frame
FLIP = 562            # fb closes at tick 4.5 (56.25 ns): out leaves vref
TAU = 2e-9            # ideal buffer's flip settling


# ----------------------------------------------------------------------------------------------
# An ideal channel
# ----------------------------------------------------------------------------------------------
def ideal_held(sched, gain=(0, 0, 0, 0), offset=(0, 0, 0, 0), bow=(0, 0, 0, 0),
               memory=(0, 0, 0, 0)):
    """Held voltage per frame. gain: relative error per slice; offset: V per slice; bow: peak of
    4x(1-x) in V per slice (x = Q/FS); memory: V added to a zero after its slice's own loaded
    sample (FS in the inl schedules, 0.9 FS in the others)."""
    loaded = fr.INL_LOADED if sched.name.startswith("inl") else fr.MISMATCH_LOADED
    v = []
    for n, q in enumerate(sched.charges):
        g0 = 1 / fr.CF[sched.range_of(n)]
        k = n % 4
        x = sched.fractions[n]
        val = fr.VREF + offset[k] + g0 * (1 + gain[k]) * q + bow[k] * 4 * x * (1 - x)
        if n >= 4 and x == 0 and abs(sched.fractions[n - 4] - loaded) < 1e-9:
            val += memory[k]
        v.append(val)
    return np.array(v)


def make_wave(sched, held, vdd=1.8, n_frames=None):
    """Columns of an ideal channel's run: az to vref, flip to the held value at tick 4.5."""
    n_frames = sched.n_frames if n_frames is None else n_frames
    i = np.arange(0, (n_frames + 2) * PER_FRAME + 1)   # 0 .. tstop
    t = i * STEP
    m = (i - PER_FRAME) // PER_FRAME                    # frame (-1 before T0)
    p = (i - PER_FRAME) % PER_FRAME                     # position in frame, 0.1 ns
    shown = np.where((m >= 1) & (m <= n_frames), m - 1, -1)
    v = np.where(shown >= 0, np.asarray(held)[np.clip(shown, 0, None)], fr.VREF)
    rise = np.where(p >= FLIP, 1 - np.exp(-(p - FLIP) * STEP / TAU), 0.0)
    vout = fr.VREF + (v - fr.VREF) * rise
    idx = np.where(m >= 1, (m - 1) % 4, 0)
    low = np.array([sched.range_of(n) == "low" for n in range(n_frames)])
    hrng = np.where(shown >= 0, low[np.clip(shown, 0, None)], low[0])   # the presented sample's
    return {
        "time": t,
        "vout": vout,
        "vsn": np.full_like(t, fr.VREF),
        "held1": vdd * (idx // 2),
        "held0": vdd * (idx % 2),
        "hrng": vdd * hrng,
        "valid": np.where((m >= 4) & (p >= 1250), vdd, 0.0),
    }


def write_wave(path, wave, columns=None):
    if columns is None:
        columns = post.COLUMNS + tuple(c for c in wave if c not in post.COLUMNS)
    data = np.column_stack([wave[c] for c in columns])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{c:<16s}" for c in columns) + "\n")
        np.savetxt(f, data, fmt=" %.8e ")
    return path


def frame_slice(m, a_ns, b_ns):
    """Grid index range of [a, b) ns into frame m."""
    s = (m + 1) * PER_FRAME
    return slice(s + int(round(a_ns * 10)), s + int(round(b_ns * 10)))


def run(tmp_path, bench, waves):
    for name, wave in waves.items():
        write_wave(tmp_path / name, wave)
    return post.measure(bench, str(tmp_path))


def function_wave(**kw):
    s = fr.SCHEDULES["function"]
    return {"wave.txt": make_wave(s, ideal_held(s, **kw))}


# ----------------------------------------------------------------------------------------------
# Reading small hand-written files
# ----------------------------------------------------------------------------------------------
def test_reads_ngspice_wrdata_both_spellings():
    a = post.read_wave(os.path.join(CASES, "wrdata_names.txt"))
    b = post.read_wave(os.path.join(CASES, "wrdata_vnames.txt"))
    for w in (a, b):
        assert len(w["time"]) == 21
        assert w["time"][-1] == pytest.approx(2e-9)
        assert w["vout"][-1] == pytest.approx(1.25)
        assert w["held0"][0] == pytest.approx(1.8)
        assert w["held1"][0] == 0 and w["held1"][-1] == pytest.approx(1.8)
        assert w["hrng"].max() == 0


@pytest.mark.parametrize("case, words", [
    ("missing_vsn.txt", "missing column"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "fields"),
    ("nan.txt", "NaN"),
    ("header_only.txt", "0 data rows"),
    ("time_back.txt", "time does not increase"),
    ("no_time.txt", "not time"),
    ("absent.txt", "cannot read"),
])
def test_bad_files_fail(case, words):
    with pytest.raises(post.MeasError, match=words):
        post.read_wave(os.path.join(CASES, case))


# ----------------------------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------------------------
def test_function_ideal(tmp_path):
    figs = run(tmp_path, "function", function_wave(offset=(0.01, -0.02, 0.005, 0.0)))
    assert figs["gain_err_pct"] < 1e-4
    for k in range(4):
        assert figs[f"gain_s{k}_vpc"] == pytest.approx(2.0, abs=1e-5)


@pytest.mark.parametrize("gain", [(0.01, -0.005, 0.003, 0.002),     # worst slice first
                                  (0.002, 0.003, -0.005, -0.01)])   # worst last, other sign
def test_function_gain_error_reads_1pct(tmp_path, gain):
    figs = run(tmp_path, "function", function_wave(gain=gain))
    assert figs["gain_err_pct"] == pytest.approx(1.00, abs=0.01)


def test_function_factor_two_and_sign(tmp_path):
    figs = run(tmp_path, "function", function_wave(gain=(0, -0.5, 0, 0)))
    assert figs["gain_err_pct"] == pytest.approx(50, abs=0.01)
    assert figs["gain_s1_vpc"] == pytest.approx(1.0, abs=1e-4)
    figs = run(tmp_path, "function", function_wave(gain=(0, 0, -2, 0)))   # inverted slice
    assert figs["gain_s2_vpc"] == pytest.approx(-2.0, abs=1e-4)
    assert figs["gain_err_pct"] == pytest.approx(200, abs=0.01)


def test_function_reads_the_held_instant(tmp_path):
    """A glitch on out 1 ns before the read instant does not count; one over it does."""
    w = function_wave()
    m = 6                                    # presents frame 5's sample (slice 1, zero)
    w["wave.txt"]["vout"][frame_slice(m, 198.5, 199.5)] += 0.1
    assert run(tmp_path, "function", w)["gain_err_pct"] < 1e-4
    w["wave.txt"]["vout"][frame_slice(m, 199.5, 200)] += 0.003   # held +3 mV on a zero
    figs = run(tmp_path, "function", w)
    assert figs["gain_s1_vpc"] == pytest.approx(2 - 0.003 / 0.3, abs=1e-4)


# ----------------------------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------------------------
SMALL = fr.Schedule("small", "high", [0] * 4 + [1] * 4 + [0] * 4 + [0] * 4 + [0.5] * 4 + [0.9] * 4)


def test_inl_known_bow_small():
    """Per slice x = 1, 0, 0, 0.5, 0.9 (FS); +0.8 mV at x = 0.5 on slice 2 only. By hand: mean
    x 0.48, Sxx 0.908, slope 0.8 V + 0.02 d / 0.908 per FS, residual at 0.5 is d (0.8 - 0.02^2 /
    0.908) = 0.79956 d; 0.79956 * 0.8 mV / 0.8000176 V = 0.079954 % FS."""
    held = ideal_held(SMALL)
    held[18] += 0.8e-3
    figs = post.fig_inl(SMALL, held)
    assert figs["inl_s2_pct"] == pytest.approx(0.079954, abs=2e-6)
    assert figs["inl_pct"] == pytest.approx(0.079954, abs=2e-6)
    assert figs["inl_s0_pct"] < 1e-9
    assert figs["memory_pct"] < 1e-9


def expected_inl(sched, held, k):
    ns = [n for n in range(4, sched.n_frames) if n % 4 == k]
    q = np.array([sched.charges[n] for n in ns])
    b, a = np.polyfit(q, held[ns], 1)
    return np.max(np.abs(held[ns] - (a + b * q))) / (b * sched.qfs) * 100


@pytest.mark.parametrize("name", ["inl_high", "inl_low"])
@pytest.mark.parametrize("bow", [(1.6e-3, 0.8e-3, -0.4e-3, 0.0),     # worst slice first
                                 (0.0, -0.4e-3, 0.8e-3, 1.6e-3)])    # worst slice last
def test_inl_bow(tmp_path, name, bow):
    s = fr.SCHEDULES[name]
    held = ideal_held(s, bow=bow, offset=(0.002, 0, -0.003, 0.001))
    figs = run(tmp_path, name, {"wave.txt": make_wave(s, held)})
    worst = max(expected_inl(s, held, k) for k in range(4))
    # a 1.6 mV bow of a 0.8 V span, against its best line over the levels: about 0.1 % FS
    assert 0.08 < worst < 0.15
    assert figs["inl_pct"] == pytest.approx(worst, rel=1e-4)
    assert figs["memory_pct"] < 1e-4


@pytest.mark.parametrize("memory", [(0.8e-3, 0, 0, -0.4e-3), (-0.4e-3, 0, 0, 0.8e-3),
                                    (-0.8e-3, 0, 0, 0.4e-3)])
def test_inl_memory_sign_and_worst(tmp_path, memory):
    s = fr.SCHEDULES["inl_high"]
    figs = run(tmp_path, "inl_high", {"wave.txt": make_wave(s, ideal_held(s, memory=memory))})
    for k in range(4):
        assert figs[f"memory_s{k}_pct"] == pytest.approx(memory[k] / 0.8 * 100, abs=2e-4)
    assert figs["memory_pct"] == pytest.approx(0.1, abs=2e-4)


def test_inl_inverted_slice_fails():
    s = fr.SCHEDULES["inl_high"]
    with pytest.raises(post.MeasError, match="does not rise"):
        post.fig_inl(s, ideal_held(s, gain=(0, -2, 0, 0)))


# ----------------------------------------------------------------------------------------------
# Settle
# ----------------------------------------------------------------------------------------------
def settle_wave():
    s = fr.SCHEDULES["settle"]
    w = make_wave(s, ideal_held(s))
    w["vbpb"] = np.full_like(w["time"], 0.95)
    return s, w


def test_settle_ideal(tmp_path):
    s, w = settle_wave()
    figs = run(tmp_path, "settle", {"wave.txt": w})
    assert figs["settle_pct"] < 1e-5
    assert figs["az_residual_uv"] < 0.01


@pytest.mark.parametrize("m", [4, 12, 13, 18])  # first, range change, first low, last
def test_settle_known_step(tmp_path, m):
    """0.4 mV off from 150 to 170 ns of one frame: 0.4 mV / 0.8 V = 0.05 %."""
    s, w = settle_wave()
    w["vout"][frame_slice(m, 150, 170)] += 0.4e-3
    w["vout"][frame_slice(7, 160, 161)] -= 0.2e-3          # a smaller spike elsewhere
    assert run(tmp_path, "settle", {"wave.txt": w})["settle_pct"] == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("big, small", [(10, 16), (16, 10), (12, 13), (13, 14)])
def test_settle_worst_frame_and_late(tmp_path, big, small):
    """0.4 mV off in frame big, 0.2 mV in frame small: the worst frame is big, in either order;
    frames 10, 12 and 14 (late aggressor sampled) count as late, the others as centred."""
    s, w = settle_wave()
    w["vout"][frame_slice(big, 165, 175)] += 0.4e-3
    w["vout"][frame_slice(small, 165, 175)] -= 0.2e-3
    figs = run(tmp_path, "settle", {"wave.txt": w})
    assert figs["settle_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figs["settle_frame"] == big
    late = {m: v for m, v in ((big, 0.05), (small, 0.025)) if m in (10, 12, 14)}
    centred = {m: v for m, v in ((big, 0.05), (small, 0.025)) if m not in (10, 12, 14)}
    assert figs["settle_late_pct"] == pytest.approx(max(late.values(), default=0), abs=1e-4)
    assert figs["settle_centred_pct"] == pytest.approx(max(centred.values(), default=0),
                                                       abs=1e-4)


def test_settle_window_edges(tmp_path):
    s, w = settle_wave()
    w["vout"][frame_slice(9, 100, 119.9)] += 5e-3          # before 120 ns: not counted
    w["vout"][frame_slice(10, 0, 56)] += 5e-3              # az and flip: not counted
    assert run(tmp_path, "settle", {"wave.txt": w})["settle_pct"] < 1e-5
    w["vout"][frame_slice(9, 120, 120.1)] += 0.8e-3        # at 120 ns: counted
    assert run(tmp_path, "settle", {"wave.txt": w})["settle_pct"] == pytest.approx(0.1, abs=1e-4)


def test_settle_late_drift_counts_against_final(tmp_path):
    """out still moving 0.4 mV at the end of the frame: everything before differs from it."""
    s, w = settle_wave()
    w["vout"][frame_slice(12, 199, 200)] += 0.4e-3
    assert run(tmp_path, "settle", {"wave.txt": w})["settle_pct"] == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_az_residual_after_full_scale(tmp_path, sign):
    """sn 50 uV off at the end of az in frames whose previous presentation was FS."""
    s, w = settle_wave()
    for m in range(4, s.n_frames + 1):
        if s.fractions[m - 2] == 1:
            w["vsn"][frame_slice(m, 6.3, 43.8)] += sign * 50e-6
    # frames 4 and 5 follow warm-up zeros: +-30 uV, mean zero, over the group of zeros
    w["vsn"][frame_slice(4, 6.3, 43.8)] += 30e-6
    w["vsn"][frame_slice(5, 6.3, 43.8)] -= 30e-6
    assert post.az_residual(post_wave(tmp_path, w), s) * 1e6 == pytest.approx(sign * 50, abs=0.1)
    figs = run(tmp_path, "settle", {"wave.txt": w})
    assert figs["az_residual_uv"] == pytest.approx(50, abs=0.1)


def test_az_residual_after_the_az_window_not_counted(tmp_path):
    s, w = settle_wave()
    for m in range(4, s.n_frames + 1):
        if s.fractions[m - 2] == 1:
            w["vsn"][frame_slice(m, 43.8, 60)] += 1e-3
    assert run(tmp_path, "settle", {"wave.txt": w})["az_residual_uv"] < 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_buffer_bias_move(tmp_path, sign):
    """The buffer's bias 300 uV off from 130 to 140 ns of frame 9, 1 mV off before 120 ns."""
    s, w = settle_wave()
    w["vbpb"][frame_slice(9, 130, 140)] += sign * 300e-6
    w["vbpb"][frame_slice(6, 60, 119.9)] += 1e-3
    figs = run(tmp_path, "settle", {"wave.txt": w})
    assert figs["buf_bias_move_uv"] == pytest.approx(300, abs=0.5)
    assert figs["settle_pct"] < 1e-5


@pytest.mark.parametrize("first, second", [(-0.30, -0.10), (-0.10, -0.30)])
def test_sn_minimum_lowest_dip(tmp_path, first, second):
    """Dips of sn at the flip in frames 6 and 11 (both orders); a deeper one in warm-up frame 2
    is not counted."""
    s, w = settle_wave()
    w["vsn"][frame_slice(6, 57, 60)] = first
    w["vsn"][frame_slice(11, 57, 60)] = second
    w["vsn"][frame_slice(2, 57, 60)] = -0.9
    figs = run(tmp_path, "settle", {"wave.txt": w})
    assert figs["sn_min_v"] == pytest.approx(-0.30, abs=1e-9)


def test_sn_minimum_ideal_is_vref(tmp_path):
    s, w = settle_wave()
    assert run(tmp_path, "settle", {"wave.txt": w})["sn_min_v"] == pytest.approx(fr.VREF)


def test_buffer_bias_column_missing(tmp_path):
    s, w = settle_wave()
    del w["vbpb"]
    with pytest.raises(post.MeasError, match="vbpb"):
        run(tmp_path, "settle", {"wave.txt": w})


def post_wave(tmp_path, w):
    return post.read_wave(write_wave(tmp_path / "probe.txt", w))


# ----------------------------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------------------------
def mismatch_held(high=None, low=None):
    """Held values of the one run: each frame's from the ideal channel with its range's faults."""
    s = fr.SCHEDULES["mismatch"]
    h, lo = ideal_held(s, **(high or {})), ideal_held(s, **(low or {}))
    return np.array([h[n] if s.range_of(n) == "high" else lo[n] for n in range(s.n_frames)])


def mismatch_waves(high=None, low=None):
    s = fr.SCHEDULES["mismatch"]
    return {"wave.txt": make_wave(s, mismatch_held(high, low))}


def test_mismatch_ideal(tmp_path):
    figs = run(tmp_path, "mismatch", mismatch_waves())
    assert figs["gain_spread_pct"] < 1e-4
    assert figs["ratio_err_pct"] < 1e-4
    assert figs["offset_spread_mv"] < 1e-4
    assert figs["memory_pct"] < 1e-4
    assert figs["ratio_s0"] == pytest.approx(16, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_mismatch_known_answers(tmp_path, order):
    """High range: slice 1 gain +0.2 %, offsets 10 mV apart; low range: slice 2 gain -0.1 %.
    Spread: high 0.002 / mean 1.0005 = 0.19990 %, low 0.1 / 0.99975 = 0.10003 %; ratio worst
    1.002 / 1 = +0.2 % (slice 1) and 1 / 0.999 = +0.1001 % (slice 2). Gain and offset faults
    make every sample's own estimate exact, so these do not depend on the samples per slice
    (four or five per part: one to three zeros, the rest 0.9 FS)."""
    high = {"gain": (0, 0.002, 0, 0), "offset": (0.004, -0.006, 0, 0.002)}
    low = {"gain": (0, 0, -0.001, 0)}
    if order:  # the other range worse, the worst slice elsewhere
        high = {"gain": (0, 0, 0, -0.001), "offset": (0.002, 0, -0.006, 0.004)}
        low = {"gain": (0.002, 0, 0, 0)}
    figs = run(tmp_path, "mismatch", mismatch_waves(high, low))
    assert figs["gain_spread_pct"] == pytest.approx(0.2 / 1.0005, abs=2e-4)
    assert figs["ratio_err_pct"] == pytest.approx(0.2 if not order else 0.2 / 1.002, abs=2e-4)
    assert figs["offset_spread_mv"] == pytest.approx(10, abs=1e-3)
    worst_ratio_slice = 1 if not order else 0
    r = figs[f"ratio_s{worst_ratio_slice}"]
    assert r == pytest.approx(16 * (1.002 if not order else 1 / 1.002), rel=1e-5)


def test_mismatch_memory_shows(tmp_path):
    """A zero after the slice's own 0.9 FS reads 0.8 mV high on the low range's slice 3: the
    memory figure reads 0.1 %, and the offset estimate and every gain of that slice move. Slice
    3 of the low part samples 0.9, 0.9, 0, 0 FS (frames 27-39): one of its two zeros follows
    its own 0.9 FS."""
    figs = run(tmp_path, "mismatch", mismatch_waves(low={"memory": (0, 0, 0, 0.8e-3)}))
    assert figs["memory_low_s3_pct"] == pytest.approx(0.1, abs=2e-4)
    assert figs["memory_pct"] == pytest.approx(0.1, abs=2e-4)
    # slice 3's offset up by 0.8/2 mV (one of its two zeros): its gains down by that of 0.72 V
    assert figs["gain_spread_low_pct"] == pytest.approx(0.8e-3 / 2 / 0.72 * 100, rel=0.01)
    assert figs["gain_spread_high_pct"] < 1e-4
    assert figs["memory_high_s3_pct"] == pytest.approx(0, abs=1e-6)
    assert figs["offset_spread_mv"] < 1e-4


@pytest.mark.parametrize("frames", [[0, 1, 2, 3, 21, 22, 23, 24], [24, 23, 22, 21, 3, 2, 1, 0]])
def test_mismatch_parts_only(tmp_path, frames):
    """Held values outside the two parts (warm-up, frames 21-24) enter no figure: about 50 mV on
    each, unequal, moves nothing. 0.8 mV on frame 25, the low part's first, does: it is slice
    1's only zero after its own zero (frame 21, before the part), so memory_low_s1 reads
    -0.8 mV / 0.8 V = -0.1 %."""
    held = mismatch_held()
    for i, n in enumerate(frames):
        held[n] += 0.05 + 0.001 * i
    s = fr.SCHEDULES["mismatch"]
    figs = post.fig_mismatch(s, held)
    assert figs["gain_spread_pct"] < 1e-4 and figs["ratio_err_pct"] < 1e-4
    assert figs["offset_spread_mv"] < 1e-4 and figs["memory_pct"] < 1e-4
    held[25] += 0.8e-3
    figs = post.fig_mismatch(s, held)
    assert figs["memory_low_s1_pct"] == pytest.approx(-0.1, abs=2e-4)
    assert figs["memory_pct"] == pytest.approx(0.1, abs=2e-4)


@pytest.mark.parametrize("switch, frame", [(None, 24),   # hrng stays high range throughout
                                           (23, 23)])    # low range one frame early
def test_mismatch_range_switch(tmp_path, switch, frame):
    """Frame m presents frame m-1's sample: hrng must say low range from frame 24 on."""
    s = fr.SCHEDULES["mismatch"]
    w = make_wave(s, mismatch_held())
    assert run(tmp_path, "mismatch", {"wave.txt": w})["ratio_err_pct"] < 1e-4
    w["hrng"][:] = 0.0
    if switch is not None:
        w["hrng"][(switch + 1) * PER_FRAME:] = 1.8
    with pytest.raises(post.MeasError, match=f"frame {frame}: hrng says"):
        run(tmp_path, "mismatch", {"wave.txt": w})


# ----------------------------------------------------------------------------------------------
# The rotator's contract and broken inputs
# ----------------------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    """A folder with the two-run deck's files and no wave.txt."""
    w = mismatch_waves()["wave.txt"]
    write_wave(tmp_path / "wave_high.txt", w)
    write_wave(tmp_path / "wave_low.txt", w)
    with pytest.raises(post.MeasError, match="wave.txt: cannot read"):
        post.measure("mismatch", str(tmp_path))


def test_missing_column(tmp_path):
    w = function_wave()["wave.txt"]
    write_wave(tmp_path / "wave.txt", w, columns=("time", "vout", "held1", "held0", "hrng",
                                                   "valid"))
    with pytest.raises(post.MeasError, match="missing column.*vsn"):
        post.measure("function", str(tmp_path))


def test_garbled_line(tmp_path):
    path = write_wave(tmp_path / "wave.txt", function_wave()["wave.txt"])
    lines = open(path).read().splitlines()
    lines[12345] = lines[12345][:40] + "x" + lines[12345][41:]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(post.MeasError, match="wave.txt:12346"):
        post.measure("function", str(tmp_path))


def test_short_file(tmp_path):
    s = fr.SCHEDULES["function"]
    w = make_wave(s, ideal_held(s), n_frames=s.n_frames - 1)
    with pytest.raises(post.MeasError, match="ends at"):
        run(tmp_path, "function", {"wave.txt": w})


def test_wrong_schedule_file(tmp_path):
    """The inl run's file where the settle run's belongs: too long."""
    s = fr.SCHEDULES["inl_high"]
    w = make_wave(s, ideal_held(s))
    w["vbpb"] = np.full_like(w["time"], 0.95)
    with pytest.raises(post.MeasError, match="past the schedule"):
        run(tmp_path, "settle", {"wave.txt": w})


def test_wrong_held_index(tmp_path):
    w = function_wave()
    w["wave.txt"]["held0"][frame_slice(8, 0, 200)] = 0.0     # presents 2 where 3 belongs
    with pytest.raises(post.MeasError, match="frame 8 presents held index 2"):
        post.measure("function", write_dir(tmp_path, w))


def test_wrong_range(tmp_path):
    s = fr.SCHEDULES["inl_low"]
    w = make_wave(s, ideal_held(s))
    w["hrng"][frame_slice(30, 0, 200)] = 0.0
    with pytest.raises(post.MeasError, match="frame 30: hrng"):
        run(tmp_path, "inl_low", {"wave.txt": w})
    s = fr.SCHEDULES["inl_high"]
    w = make_wave(s, ideal_held(s))
    w["hrng"][:] = 1.8
    with pytest.raises(post.MeasError, match="hrng"):
        run(tmp_path, "inl_high", {"wave.txt": w})


def test_valid_edges(tmp_path):
    w = function_wave()
    w["wave.txt"]["valid"][frame_slice(9, 125, 200)] = 0.0
    with pytest.raises(post.MeasError, match="frame 9: valid low at tick 15"):
        post.measure("function", write_dir(tmp_path, w))
    w = function_wave()
    w["wave.txt"]["valid"][frame_slice(9, 0, 200)] = 1.8     # high all frame: wrong edge
    with pytest.raises(post.MeasError, match="frame 9: valid high at tick 5"):
        post.measure("function", write_dir(tmp_path, w))
    w = function_wave()
    w["wave.txt"]["valid"][frame_slice(3, 125, 200)] = 1.8   # valid in warm-up
    with pytest.raises(post.MeasError, match="before frame 4"):
        post.measure("function", write_dir(tmp_path, w))


def test_logic_never_high(tmp_path):
    s = fr.SCHEDULES["function"]
    with pytest.raises(post.MeasError, match="never exceed"):
        run(tmp_path, "function", {"wave.txt": make_wave(s, ideal_held(s), vdd=0.9)})


def test_nan_in_wave(tmp_path):
    w = function_wave()
    w["wave.txt"]["vout"][5000] = np.nan
    with pytest.raises(post.MeasError, match="NaN"):
        post.measure("function", write_dir(tmp_path, w))


def test_coarse_grid(tmp_path):
    w = function_wave()["wave.txt"]
    w = {c: v[::3] for c, v in w.items()}
    with pytest.raises(post.MeasError, match="linearize"):
        run(tmp_path, "function", {"wave.txt": w})


def write_dir(tmp_path, waves):
    for name, wave in waves.items():
        write_wave(tmp_path / name, wave)
    return str(tmp_path)


# ----------------------------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------------------------
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9.]+(e[-+][0-9]+)?$")


def test_main_prints_figures(tmp_path, capsys):
    write_dir(tmp_path, mismatch_waves(high={"gain": (0, 0.002, 0, 0)}))
    assert post.main(["post.py", "mismatch"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    figs = dict(line.split(" = ") for line in lines)
    for name in ("gain_spread_pct", "ratio_err_pct", "offset_spread_mv", "memory_pct"):
        assert name in figs
    assert float(figs["ratio_err_pct"]) == pytest.approx(0.2, abs=2e-4)


def test_command_line(tmp_path):
    write_dir(tmp_path, function_wave(gain=(0, 0, 0.01, 0)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "benches/post.py", "function"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "gain_err_pct = 1" in r.stdout
    r = subprocess.run([sys.executable, "benches/post.py", "inl_high"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == "" and "ends at" in r.stderr
    env.pop("SIGNOFF_DIR")
    r = subprocess.run([sys.executable, "benches/post.py", "function"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


@pytest.mark.parametrize("argv", [["post.py"], ["post.py", "noise"], ["post.py", "a", "b"]])
def test_main_bad_arguments(tmp_path, argv):
    assert post.main(argv, {"SIGNOFF_DIR": str(tmp_path)}) != 0


# ----------------------------------------------------------------------------------------------
# The plot
# ----------------------------------------------------------------------------------------------
def test_plot_function(tmp_path):
    path = write_dir(tmp_path, function_wave())
    png = tmp_path / "function.png"
    r = subprocess.run([sys.executable, "tools/plot_function.py",
                        os.path.join(path, "wave.txt"), str(png)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    assert 800 <= width <= 1000 and 350 <= height <= 450
    r = subprocess.run([sys.executable, "tools/plot_function.py",
                        os.path.join(CASES, "garbled.txt"), str(tmp_path / "x.png")], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and not (tmp_path / "x.png").exists()
