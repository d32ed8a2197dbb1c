# ==============================================================================================
# test_limits.py  limit runs' schedules and charge figures
# ==============================================================================================
"""The synthetic waveforms are those of an ideal channel (each held value offset + gain x the
charge read, exact rotator outputs) with known faults added."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "runs", "limits"))
import limits as lm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = 1e-10
VDD = 1.8
OFFSETS = (0.012, -0.008, 0.004, -0.015)
GAINS = (1.01, 0.99, 1.003, 0.996)


# ----------------------------------------------------------------------------------------------
# An ideal channel
# ----------------------------------------------------------------------------------------------
def make_wave(run, read=None, vin=None, valid_from=4):
    """Columns of an ideal channel's run. read(label, q_in) gives the charge that the frame
    reads (default q_in); vin(t) the detector node (default vref)."""
    pts = lm.pwl_points(run.segments, run.tstop)
    t = np.arange(0, run.tstop + STEP / 2, STEP)
    w = {"time": t, "vout": np.full_like(t, lm.fr.VREF), "_path": "synthetic"}
    for name in ("held1", "held0", "hrng", "valid") + lm.PHASES:
        w[name] = np.zeros_like(t)
    w["in"] = np.full_like(t, lm.fr.VREF) if vin is None else vin(t)
    count = 0
    for f in run.frames:
        p = run.presenter(f)
        if p is None:
            continue
        q = lm.charge(pts, f.start, f.end)
        q = q if read is None else read(f.label, q)
        k = f.slice
        inside = (t >= p.start) & (t < p.end)
        w["vout"][inside] = (lm.fr.VREF + OFFSETS[k]
                             + GAINS[k] * q / lm.fr.CF[f.range])
        w["held1"][inside] = VDD * (k >> 1)
        w["held0"][inside] = VDD * (k & 1)
        w["hrng"][inside] = VDD * (f.range == "low")
        count += 1
        if count >= valid_from:
            w["valid"][inside & (t >= p.start + 10 * lm.TICK)] = VDD
    return w


def figures(name, **kw):
    run = lm.RUNS[name]()
    wave = make_wave(run, **kw)
    rows = lm.read_run(run, wave)
    return lm.FIGURES[name](run, rows, wave)


# ----------------------------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(lm.RUNS))
def test_committed_inc_is_fresh(name):
    with open(lm.inc_path(name)) as f:
        assert f.read() == lm.inc_text(lm.RUNS[name]()), \
            f"doc/runs/limits/det_{name}.inc is stale: run python3 doc/runs/limits/limits.py inc"


def test_edge_triangle_splits_in_halves():
    t = lm.T0 + 5 * lm.TF
    pts = lm.pwl_points([lm.triangle(t - 10e-9, t + 10e-9, 5e-12)], t + lm.TF)
    assert lm.charge(pts, t - lm.TF, t) == pytest.approx(2.5e-12, rel=1e-9)
    assert lm.charge(pts, t, t + lm.TF) == pytest.approx(2.5e-12, rel=1e-9)
    # the 6.25 ns gap after the edge carries 2.15 pC of it
    assert lm.charge(pts, t, t + 6.25e-9) == pytest.approx(2.1484e-12, rel=1e-4)


def test_dc_stream_charge_per_frame():
    run = lm.run_stream()
    pts = lm.pwl_points(run.segments, run.tstop)
    for n in range(13, 23):
        f = run.frame(n)
        assert lm.charge(pts, f.start, f.end) == pytest.approx(0.2e-12, rel=1e-9)
    for n in range(38, 48):
        f = run.frame(n)
        assert lm.charge(pts, f.start, f.end) == pytest.approx(3.2e-12, rel=1e-9)
    assert lm.charge(pts, run.frame(12).start, run.frame(24).end) == pytest.approx(2.4e-12)


def test_clockstop_frame_holds_eleven_frames():
    run = lm.run_clockstop()
    pts = lm.pwl_points(run.segments, run.tstop)
    f = run.frame(lm.STOP_FRAME)
    assert f.end - f.start == pytest.approx(lm.TF + 2e-6)
    assert lm.charge(pts, f.start, f.end) == pytest.approx(11 * 0.02e-12, rel=1e-9)
    assert run.frame(lm.STOP_FRAME + 1).start == pytest.approx(f.end)


def test_overlapping_segments_fail():
    with pytest.raises(ValueError):
        lm.pwl_points([lm.triangle(0, 20e-9, 1e-12), lm.triangle(10e-9, 30e-9, 1e-12)], 1e-6)


# ----------------------------------------------------------------------------------------------
# Pickers
# ----------------------------------------------------------------------------------------------
def test_worst_abs_either_order():
    assert lm.worst_abs([-3.0, 2.0]) == -3.0
    assert lm.worst_abs([2.0, -3.0]) == -3.0
    assert lm.worst_abs([0.5, 4.0]) == 4.0
    with pytest.raises(lm.MeasError):
        lm.worst_abs([])


def test_recovery_counts_frames():
    assert lm.recovery([0.5, 2.0], 1.0) == 2
    assert lm.recovery([2.0, 0.5], 1.0) == 1
    assert lm.recovery([0.1, 0.2], 1.0) == 0
    assert lm.recovery([5, 3, 0.1, 2, 0.1, 0.1], 1.0) == 4
    with pytest.raises(lm.MeasError):
        lm.recovery([], 1.0)


# ----------------------------------------------------------------------------------------------
# Figures of an ideal channel, and with planted faults
# ----------------------------------------------------------------------------------------------
def test_stream_ideal_and_lossy():
    f = figures("stream")
    for rng in ("high", "low"):
        assert f[f"{rng}_steady_err_pct_fs"] == pytest.approx(0, abs=1e-9)
        assert f[f"{rng}_total_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["high_total_in_pc"] == pytest.approx(2.4, rel=1e-4)
    assert f["low_total_in_pc"] == pytest.approx(38.4, rel=1e-4)

    # frame 40 (low range) reads 6 % short: 3 % FS of a 0.5 FS frame
    f = figures("stream", read=lambda n, q: q * 0.94 if n == 40 else q)
    assert f["low_steady_err_pct_fs"] == pytest.approx(-3.0, rel=1e-6)
    assert f["low_total_err_pct"] == pytest.approx(-0.5, rel=1e-4)   # 0.192 of 38.4 pC
    assert f["high_steady_err_pct_fs"] == pytest.approx(0, abs=1e-9)


def test_edge_pair_loss_and_leak():
    f = figures("edge")
    assert f["p3_pair_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["p3_q_in_pc"] == pytest.approx(5.0, rel=1e-9)

    # pulse 3 (frames 23, 24): frame 24 reads 0.3 pC short, 0.1 pC shows in frame 25
    def read(n, q):
        return {24: q - 0.3e-12, 25: q + 0.1e-12}.get(n, q)
    f = figures("edge", read=read)
    assert f["p3_pair_err_pct"] == pytest.approx(-6.0, rel=1e-6)
    assert f["p3_q_on_pc"] == pytest.approx(2.2, rel=1e-6)
    assert f["p3_q_before_pc"] == pytest.approx(2.5, rel=1e-6)
    assert f["p3_q_next1_pc"] == pytest.approx(0.1, rel=1e-6)
    assert f["p3_all_err_pct"] == pytest.approx(-4.0, rel=1e-6)
    assert f["p1_pair_err_pct"] == pytest.approx(0, abs=1e-9)


def test_edge_detector_excursion():
    t_edge = lm._start(24)

    def vin(t):
        return np.where((t > t_edge) & (t < t_edge + 6e-9), -0.59, lm.fr.VREF)
    f = figures("edge", vin=vin)
    assert f["p3_in_min_v"] == pytest.approx(-0.59)
    assert f["p2_in_min_v"] == pytest.approx(lm.fr.VREF)
    assert f["p3_out_dip_mv"] == pytest.approx(0, abs=1e-9)


def test_edge_out_dip_sign():
    run = lm.run_edge()
    w = make_wave(run)
    t_edge = lm._start(24)
    w["vout"][(w["time"] > t_edge - 4e-9) & (w["time"] < t_edge)] -= 1.5e-3
    f = lm.fig_edge(run, lm.read_run(run, w), w)
    assert f["p3_out_dip_mv"] == pytest.approx(-1.5, rel=1e-6)
    assert f["p2_out_dip_mv"] == pytest.approx(0, abs=1e-9)


def test_overload_recovery():
    devs = {9: 5e-3, 10: -2e-3, 11: 0.5e-3, 12: 1e-3, 13: 0.2e-3}

    def read(n, q):
        return q + devs.get(n, 0.0) * lm.fr.CF["high"] / GAINS[n % 4]
    f = figures("overload", read=read)
    assert f["high_2x_frames_inl"] == 4          # 1 mV in frame 12 is over 0.8 mV
    assert f["high_2x_frames_offset"] == 0
    assert f["high_2x_next_mv"] == pytest.approx(5.0, rel=1e-6)
    assert f["high_2x_others_worst_mv"] == pytest.approx(5.0, rel=1e-6)
    assert f["high_2x_own_next_mv"] == pytest.approx(1.0, rel=1e-6)
    assert f["high_2x_read_pct_fs"] == pytest.approx(200 * GAINS[0], rel=1e-6)
    assert f["high_10x_frames_inl"] == 0
    assert f["low_10x_frames_inl"] == 0


def test_clockstop_ideal_and_short():
    f = figures("clockstop")
    assert f["stopped_q_in_pc"] == pytest.approx(0.22, rel=1e-6)
    assert f["stopped_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["frames_to_right"] == 0
    f = figures("clockstop", read=lambda n, q: q - 0.002e-12 if n in (17, 19) else q)
    assert f["frames_to_right"] == 3
    assert f["after_err_pct_fs"] == pytest.approx(-0.5, rel=1e-6)


def reset_wave(run, **kw):
    w = make_wave(run, **kw)
    t = w["time"]
    inside = (t >= lm.RESET_AT) & (t < lm.RESET_RELEASE + 12.5e-9)
    for p, lvl in lm.RESET_LEVELS.items():
        w[p][inside] = VDD * lvl
    for n in ("held1", "held0", "valid"):
        w[n][inside] = 0
    # valid comes back with the fifth frame after the release, which presents frame r3
    for m in range(3):
        p = run.presenter(run.frame(f"r{m}"))
        w["valid"][(t >= p.start) & (t < p.end)] = 0
    return w


def test_reset_state_and_recovery():
    run = lm.run_reset()
    w = reset_wave(run)
    rows = lm.read_run(run, w)
    f = lm.fig_reset(run, rows, w)
    assert f["reset_off_level"] == 0
    assert f["valid_in_reset"] == 0
    assert f["frames_to_right"] == 0
    assert f["first_valid_frame"] == 4

    w["trk2"][(w["time"] > lm.RESET_AT) & (w["time"] < lm.RESET_RELEASE)] = VDD
    w["rst1"][(w["time"] > lm.RESET_AT) & (w["time"] < lm.RESET_RELEASE)] = 0
    f = lm.fig_reset(run, rows, w)
    assert f["reset_off_level"] == 2


def test_reset_late_valid_and_wrong_first_frame():
    run = lm.run_reset()
    # the first frame after the release reads 10 % short: 5 % FS of a 0.5 FS frame
    w = reset_wave(run, read=lambda n, q: q * 0.9 if n == "r0" else q)
    rows = lm.read_run(run, w)
    f = lm.fig_reset(run, rows, w)
    assert f["first_err_pct_fs"] == pytest.approx(-5.0, rel=1e-6)
    assert f["frames_to_right"] == 1


def startup_wave(run, **kw):
    """An ideal channel from power-up: every line rises from 0 V with its own time constant
    and valid comes with the fifth frame after the release."""
    w = make_wave(run, **kw)
    t = w["time"]
    rise = np.clip(t - lm.STARTUP_RAMP, 0, None)
    for node in lm.STARTUP_NODES[:-1]:
        w[node] = 0.5 * (1 - np.exp(-rise / 0.1e-6))
    w["vrefb"] = lm.fr.VREF * (1 - np.exp(-rise / 1e-6))
    for k in range(4):
        w[f"vbpt{k}"] = 1.0 + 0.5 * np.exp(-rise / 3e-6)
    w["vout"][t < lm.STARTUP_RELEASE] = w["vrefb"][t < lm.STARTUP_RELEASE]
    return w


def startup_figures(w):
    run = lm.run_startup()
    return lm.fig_startup(run, lm.read_run(run, w), w)


def exp_settle(v, tau, b, band):
    """Time for v (1 - exp(-t / tau)) to stay within band of its value at b."""
    return -tau * np.log(band / v + np.exp(-b / tau))


def test_settle_time_known_answer_both_ways():
    run = lm.run_startup()
    w = startup_wave(run)
    b = lm.STARTUP_RELEASE - 2e-9 - lm.STARTUP_RAMP
    rising = lm.settle_time(w, "vrefb", lm.STARTUP_RAMP, lm.STARTUP_RELEASE - 2e-9, 1e-3)
    assert rising == pytest.approx(exp_settle(0.45, 1e-6, b, 1e-3), abs=2e-10)
    assert rising == pytest.approx(6.10e-6, rel=2e-3)
    # falling from 1.5 V towards 1.0 V: 0.5 V to go, time constant 3 us
    falling = lm.settle_time(w, "vbpt0", lm.STARTUP_RAMP, lm.STARTUP_RELEASE - 2e-9, 1e-3)
    assert falling == pytest.approx(exp_settle(0.5, 3e-6, b, 1e-3), abs=2e-10)
    assert falling == pytest.approx(14.22e-6, rel=2e-3)     # within 1 mV of its level at b
    # a line that never leaves the band
    w["flat"] = np.full_like(w["time"], 0.7)
    assert lm.settle_time(w, "flat", lm.STARTUP_RAMP, 5e-6, 1e-3) == 0
    with pytest.raises(lm.MeasError, match="no points"):
        lm.settle_time(w, "flat", 5e-6, 5e-6, 1e-3)


def test_time_constant_known_answer_both_ways():
    run = lm.run_startup()
    w = startup_wave(run)
    assert lm.time_constant(w, "vrefb", 4e-6, 1e-6) == pytest.approx(1e-6, rel=1e-4)
    assert lm.time_constant(w, "vbpt0", 4e-6, 1e-6) == pytest.approx(3e-6, rel=1e-4)
    # a ramp, a flat line and a line that turns back do not settle
    t = w["time"]
    w["ramp"] = 1e5 * t
    w["flat"] = np.full_like(t, 0.7)
    w["back"] = np.where(t < 5e-6, t, 10e-6 - t)
    for name in ("ramp", "flat", "back"):
        with pytest.raises(lm.MeasError, match="does not settle"):
            lm.time_constant(w, name, 4e-6, 1e-6)
    with pytest.raises(lm.MeasError, match="ends before"):
        lm.time_constant(w, "vrefb", t[-1] - 1e-6, 1e-6)


def test_startup_ideal():
    f = startup_figures(startup_wave(lm.run_startup()))
    assert f["first_valid_frame"] == 4
    assert f["valid_in_hold"] == 0
    assert f["valid_err_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert f["step_err_pct"] == pytest.approx(0, abs=1e-9)
    assert f["zero_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert f["hold_move_mv"] == pytest.approx(0, abs=1e-9)
    assert f["vrefb_settle_us"] == pytest.approx(6.10, rel=2e-3)
    assert f["vrefb_tau_us"] == pytest.approx(1.0, rel=1e-4)
    assert f["vbpt0_tau_us"] == pytest.approx(3.0, rel=1e-4)
    # rise before the reference point, 2 ns before the release
    r = lm.STARTUP_RELEASE - 2e-9 - lm.STARTUP_RAMP
    assert f["vrefb_at_release_v"] == pytest.approx(0.45 * (1 - np.exp(-r / 1e-6)), abs=1e-7)
    # over the last frame before the release: rising 0.45 V, falling 0.5 V
    last_vrefb = 0.45 * (np.exp(-(r - 0.2e-6) / 1e-6) - np.exp(-r / 1e-6)) * 1e6
    last_vbpt = 0.5 * (np.exp(-r / 3e-6) - np.exp(-(r - 0.2e-6) / 3e-6)) * 1e6
    assert f["vrefb_last_frame_uv"] == pytest.approx(last_vrefb, rel=0.01)
    assert f["vbpt2_last_frame_uv"] == pytest.approx(last_vbpt, rel=0.01)
    assert f["vbpt2_last_frame_uv"] < -10


def test_startup_zero_drift_both_signs():
    # the zero frames r3-r7 read 0.5 mV high, then 0.5 mV low, against the late zeros
    early = {"r3", "r4", "r5", "r6", "r7"}
    for mv in (0.5, -0.5):
        def read(n, q, mv=mv):
            return q + mv * 1e-3 * lm.fr.CF["high"] / GAINS[int(n[1:]) % 4] if n in early else q
        f = startup_figures(startup_wave(lm.run_startup(), read=read))
        assert f["zero_drift_mv"] == pytest.approx(mv, rel=1e-6)


def test_startup_step_short():
    # r13, a full-scale step, reads 10 % short: 10 % FS
    f = startup_figures(startup_wave(lm.run_startup(),
                                     read=lambda n, q: q * 0.9 if n == "r13" else q))
    assert f["step_err_pct"] == pytest.approx(-10.0, rel=1e-6)
    assert f["valid_err_pct_fs"] == pytest.approx(-10.0, rel=1e-6)
    assert f["zero_drift_mv"] == pytest.approx(0, abs=1e-9)


def test_startup_hold_move_sign():
    run = lm.run_startup()
    w = startup_wave(run)
    p = run.presenter(run.frame("r9"))
    t = w["time"]
    w["vout"][(t > p.start + 150e-9) & (t < p.end)] -= 0.3e-3
    f = startup_figures(w)
    assert f["hold_move_mv"] == pytest.approx(-0.3, rel=1e-6)
    w["vout"][(t > p.start + 150e-9) & (t < p.end)] += 0.6e-3
    assert startup_figures(w)["hold_move_mv"] == pytest.approx(0.3, rel=1e-6)


def test_startup_valid_never_fails():
    run = lm.run_startup()
    w = startup_wave(run, valid_from=99)
    with pytest.raises(lm.MeasError, match="valid never rises"):
        startup_figures(w)


# ----------------------------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------------------------
def test_wrong_slice_fails():
    run = lm.run_stream()
    w = make_wave(run)
    f = run.frame(20)
    p = run.presenter(f)
    inside = (w["time"] >= p.start) & (w["time"] < p.end)
    w["held0"][inside] = VDD - w["held0"][inside]
    with pytest.raises(lm.MeasError, match="frame 20"):
        lm.read_run(run, w)


def test_short_wave_fails():
    run = lm.run_edge()
    w = make_wave(run)
    keep = w["time"] < run.frames[-1].start
    w = {k: (v[keep] if isinstance(v, np.ndarray) else v) for k, v in w.items()}
    with pytest.raises(lm.MeasError, match="ends at"):
        lm.read_run(run, w)


def test_dead_logic_fails():
    run = lm.run_edge()
    w = make_wave(run)
    for n in ("held1", "held0", "valid"):
        w[n] = np.zeros_like(w["time"])
    with pytest.raises(lm.MeasError, match="never exceed"):
        lm.read_run(run, w)


def test_missing_file_and_columns_fail(tmp_path):
    with pytest.raises(lm.MeasError):
        lm.measure("edge", str(tmp_path))
    # the channel benches' waveform has no `in` column
    (tmp_path / "wave.txt").write_text(open(os.path.join(CASES, "wrdata_vnames.txt")).read())
    with pytest.raises(lm.MeasError, match="missing column"):
        lm.measure("edge", str(tmp_path))
    (tmp_path / "wave.txt").write_text(open(os.path.join(CASES, "garbled.txt")).read())
    with pytest.raises(lm.MeasError):
        lm.measure("stream", str(tmp_path))
    with pytest.raises(lm.MeasError, match="unknown run"):
        lm.measure("nothing", str(tmp_path))
    # the startup run needs its lines too
    (tmp_path / "wave.txt").write_text("time v(out) v(in) v(held1) v(held0) v(hrng) v(valid)\n")
    with pytest.raises(lm.MeasError, match="missing column.*vrefb"):
        lm.measure("startup", str(tmp_path))


def test_file_round_trip(tmp_path):
    run = lm.run_clockstop()
    w = make_wave(run)
    names = ["time", "v(out)", "v(in)", "v(held1)", "v(held0)", "v(hrng)", "v(valid)"]
    cols = ["time", "vout", "in", "held1", "held0", "hrng", "valid"]
    data = np.column_stack([w[c] for c in cols])
    with open(tmp_path / "wave.txt", "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    assert lm.main(["limits.py", "clockstop"], env={"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert (tmp_path / "frames.txt").read_text().startswith("frame slice")
    assert lm.main(["limits.py", "clockstop"], env={}) == 1
    (tmp_path / "wave.txt").write_text(" ".join(names) + "\n")
    assert lm.main(["limits.py", "clockstop"], env={"SIGNOFF_DIR": str(tmp_path)}) == 1
