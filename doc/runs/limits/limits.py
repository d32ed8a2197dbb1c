#!/usr/bin/env python3
# ==============================================================================================
# limits.py  limit runs: detector schedules and charge figures
# ==============================================================================================
"""python3 doc/runs/limits/limits.py inc     rewrites doc/runs/limits/det_<run>.inc
python3 doc/runs/limits/limits.py RUN     figures of one run, from wave.txt in $SIGNOFF_DIR

Every run calibrates each slice on its own range first: four zero frames give its offset and
four mid-frame triangles of 0.75 FS its gain. A frame's charge read is then
(held - offset) / gain, against the charge that the detector source put into the frame, from
its tick 0 to the next frame's tick 0."""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402
import post  # noqa: E402
from post import MeasError  # noqa: E402

# ----------------------------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------------------------
T0, TF, TICK = fr.T0, fr.TF, fr.TICK
EDGE = 0.1e-9            # DC stream's edges, centred on the frame edge
CAL = 0.75               # calibration triangle, fraction of FS
INL_LIMIT = 0.1          # % FS, the specification's INL row
OFFSET_LIMIT = 30e-3     # V, the specification's offset spread row
T_RNG = T0 + 26.5 * TF   # rng rises mid-frame 26: samples from frame 29 on are low range
LOW_FROM = 29
STOP_FRAME = 16          # clock stop: held low after tick 12.5 of this frame ...
STOP_AT = T0 + STOP_FRAME * TF + 12.5 * TICK + 1.5e-9
STOP_LEN = 2e-6          # ... for 160 ticks
RESET_AT = T0 + 16 * TF + 7.3 * TICK    # rst_n falls at tick 7.3 of frame 16
RESET_FRAMES = 2                        # and rises 2 frames later, 18.75 ns before a tick 0
RESET_RELEASE = 181.25e-9 + (16 + RESET_FRAMES) * TF
BASE = ["warm"] * 4 + ["zero"] * 4 + ["cal"] * 4    # calibration block of 12 frames
STARTUP_RAMP = 10e-9                    # supplies, vref and ibias rise from 0 V in 10 ns
STARTUP_T0 = 15.0375e-6                 # tick 0 of the first frame after the release
STARTUP_RELEASE = STARTUP_T0 - 18.75e-9 # rst_n rises 15.009 us after the ramp's end
STARTUP_FRAMES = 25
STARTUP_BAND = 1e-3                     # a line is settled within 1 mV of its level at release
STARTUP_TAU_FROM = 4e-6                 # time constants from the moves over 4-5 and 5-6 us
STARTUP_TAU_NODES = ("vrefb", "vbpt0")
STARTUP_NODES = ("vref", "vrefb", "ibias", "vbp0", "vbpt0", "vbpt1", "vbpt2", "vbpt3", "vcp0",
                 "o0", "vbpb", "vbpl", "vout")

COLUMNS = ("time", "vout", "in", "held1", "held0", "hrng", "valid")
PHASES = tuple(f"{p}{k}" for p in ("smp", "rst", "grp", "trk") for k in range(4)) + ("az", "fb")


# ----------------------------------------------------------------------------------------------
# Frames and detector current
# ----------------------------------------------------------------------------------------------
class Frame:
    """One sampled frame: its window [start, end), the slice that samples it, its range."""

    def __init__(self, label, start, end, slice_, rng):
        self.label, self.start, self.end, self.slice, self.range = label, start, end, slice_, rng


class Run:
    """A run's frames in time order, detector segments, calibration frames and roles."""

    def __init__(self, name, title, frames, segments, tstop, roles, note=(), unread=()):
        self.name, self.title, self.frames = name, title, frames
        self.segments, self.tstop, self.roles, self.note = segments, tstop, roles, tuple(note)
        self.unread = set(unread)

    def frame(self, label):
        for f in self.frames:
            if f.label == label:
                return f
        raise KeyError(label)

    def presenter(self, f):
        """The frame that presents f's sample, or None when the sequence breaks after f."""
        i = self.frames.index(f)
        if i + 2 > len(self.frames) or f.label in self.unread:
            return None
        nxt = self.frames[i + 1]
        return nxt if abs(nxt.start - f.end) < 1e-12 else None

    def read_time(self, f):
        p = self.presenter(f)
        return None if p is None else p.end - fr.HOLD_OFFSET


def triangle(t0, t1, q):
    return ("tri", t0, t1, q)


def mid_triangle(start, q):
    return triangle(start + fr.PULSE_START, start + fr.PULSE_END, q)


def dc(t0, t1, i):
    return ("dc", t0, t1, i)


def pwl_points(segments, tstop):
    """(time, current) corners of the detector current; segments must not overlap."""
    pts = [(0.0, 0.0)]
    for kind, t0, t1, v in sorted(segments, key=lambda s: s[1]):
        if kind == "tri":
            new = [(t0, 0.0), ((t0 + t1) / 2, 2 * v / (t1 - t0)), (t1, 0.0)]
        elif kind == "dc":
            new = [(t0 - EDGE / 2, 0.0), (t0 + EDGE / 2, v), (t1 - EDGE / 2, v),
                   (t1 + EDGE / 2, 0.0)]
        else:
            raise ValueError(f"unknown segment {kind!r}")
        if new[0][0] < pts[-1][0] - 1e-15:
            raise ValueError(f"segment at {t0 * 1e9:g} ns overlaps the one before")
        if abs(new[0][0] - pts[-1][0]) < 1e-15:
            new = new[1:]
        pts += new
    if tstop <= pts[-1][0]:
        raise ValueError("tstop falls inside the last segment")
    pts.append((tstop, 0.0))
    return pts


def charge(points, a, b):
    """Integral of the PWL current from a to b (C)."""
    q = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        lo, hi = max(t0, a), min(t1, b)
        if hi <= lo or t1 <= t0:
            continue
        def f(t):
            return i0 + (i1 - i0) * (t - t0) / (t1 - t0)
        q += (f(lo) + f(hi)) / 2 * (hi - lo)
    return q


def _normal_frames(n, rng_of, first=0, t0=T0, label0=0):
    return [Frame(label0 + m, t0 + m * TF, t0 + (m + 1) * TF, (first + m) % 4, rng_of(label0 + m))
            for m in range(n)]


def _base(rng, first, start_of):
    """Roles and segments of a calibration block of 12 frames from frame first."""
    roles, segs = {}, []
    for m, role in enumerate(BASE):
        n = first + m
        roles[n] = role
        if role == "cal":
            segs.append(mid_triangle(start_of(n), CAL * fr.QFS[rng]))
    return roles, segs


def _ranges(n):
    return "high" if n < LOW_FROM else "low"


def _start(n):
    return T0 + n * TF


# ----------------------------------------------------------------------------------------------
# The runs
# ----------------------------------------------------------------------------------------------
def run_stream():
    """Both ranges: calibration, then 0.5 FS a frame as a constant current for 12 frames."""
    frames = _normal_frames(53, _ranges)
    roles, segs = _base("high", 0, _start)
    for n in range(12, 24):
        roles[n] = "stream"
    segs.append(dc(_start(12), _start(24), 0.5 * fr.QFS["high"] / TF))
    r2, s2 = _base("low", 25, _start)
    roles.update({n: v for n, v in r2.items() if n >= LOW_FROM})
    segs += [s for s in s2 if s[1] > _start(LOW_FROM)]
    for n in range(37, 49):
        roles[n] = "stream"
    segs.append(dc(_start(37), _start(49), 0.5 * fr.QFS["low"] / TF))
    for n in list(range(24, LOW_FROM)) + list(range(49, 53)):
        roles[n] = "after"
    return Run("stream", "DC stream across frame edges", frames, segs, fr.tstop(53), roles,
               ["High range: zeros 4-7, 0.3 pC triangles 8-11, 1 uA in frames 12-23.",
                "rng rises mid-frame 26; low range from frame 29: zeros 29-32, 4.8 pC "
                "triangles 33-36,", "16 uA in frames 37-48."])


EDGE_PULSES = [      # (frame whose tick 0 is the pulse's centre, charge, base width)
    (14, 1.0e-12, 20e-9),
    (19, 2.5e-12, 20e-9),
    (24, 5.0e-12, 20e-9),
    (29, 6.4e-12, 5e-9),
    (34, 5.0e-12, 20e-9),
]


def run_edge():
    """Low range: triangles centred on frame edges, each followed by zero frames."""
    n_frames = 37
    frames = _normal_frames(n_frames, lambda n: "low")
    roles, segs = _base("low", 0, _start)
    for n, q, w in EDGE_PULSES:
        segs.append(triangle(_start(n) - w / 2, _start(n) + w / 2, q))
        roles[n - 1] = "edge"
        roles[n] = "edge"
        for m in (n + 1, n + 2, n + 3):
            if m < n_frames:
                roles[m] = "after"
    return Run("edge", "fast pulses centred on frame edges", frames, segs,
               fr.tstop(n_frames), roles,
               ["Low range from reset: zeros 4-7, 4.8 pC triangles 8-11; triangles centred on",
                "the tick 0 of frames " + ", ".join(str(n) for n, _, _ in EDGE_PULSES) + " ("
                + ", ".join(f"{q * 1e12:g} pC in {w * 1e9:g} ns" for _, q, w in EDGE_PULSES)
                + ")."])


OVERLOADS = [(8, 2, "high"), (16, 10, "high"), (33, 2, "low"), (41, 10, "low")]


def run_overload():
    """2x and 10x FS in one mid-frame triangle on each range, then zero frames."""
    frames = _normal_frames(53, _ranges)
    roles, segs = {}, []
    for n in range(4, 8):
        roles[n] = "zero"
    for n in range(LOW_FROM, LOW_FROM + 4):
        roles[n] = "zero"
    for n, x, rng in OVERLOADS:
        segs.append(mid_triangle(_start(n), x * fr.QFS[rng]))
        roles[n] = "over"
    for n in range(53):
        roles.setdefault(n, "after" if n >= 8 else "warm")
    return Run("overload", "2x and 10x full scale, then zeros", frames, segs, fr.tstop(53),
               roles,
               ["High range: zeros 4-7, 0.8 pC (2 FS) in frame 8, 4 pC (10 FS) in frame 16.",
                "rng rises mid-frame 26; low range from frame 29: zeros 29-32, 12.8 pC (2 FS)",
                "in frame 33, 64 pC (10 FS) in frame 41. Every other frame is a zero."])


STREAM_CLOCKSTOP = 0.05   # FS a frame: the stopped frame then reads 0.55 FS


def run_clockstop():
    """High range: a small constant current through a 2 us stop of the clock."""
    n_frames = 28
    frames = []
    for n in range(n_frames):
        a = _start(n) + (STOP_LEN if n > STOP_FRAME else 0)
        b = _start(n + 1) + (STOP_LEN if n >= STOP_FRAME else 0)
        frames.append(Frame(n, a, b, n % 4, "high"))
    roles, segs = _base("high", 0, _start)
    for n in range(12, 25):
        roles[n] = "stream"
    roles[STOP_FRAME] = "stopped"
    for n in range(25, n_frames):
        roles[n] = "after"
    segs.append(dc(_start(12), frames[24].end, STREAM_CLOCKSTOP * fr.QFS["high"] / TF))
    tstop = frames[-1].end + 10e-9
    return Run("clockstop", "2 us clock stop and restart", frames, segs, tstop, roles,
               [f"High range: zeros 4-7, 0.3 pC triangles 8-11, 0.1 uA from frame 12 to 24's "
                "end.", f"clk held low from {STOP_AT * 1e9:g} ns (frame {STOP_FRAME}, tick "
                f"12.5) for {STOP_LEN * 1e9:g} ns; frames after it start {STOP_LEN * 1e9:g} ns "
                "later."])


def run_reset():
    """High range: a constant current; rst_n low from mid-frame 16 for two frames."""
    pre = 16
    frames = _normal_frames(pre + 1, lambda n: "high")
    t_new = T0 + (pre + RESET_FRAMES) * TF
    post_n = 10
    frames += [Frame(f"r{m}", t_new + m * TF, t_new + (m + 1) * TF, m % 4, "high")
               for m in range(post_n)]
    roles, segs = _base("high", 0, _start)
    for n in range(12, pre - 1):
        roles[n] = "stream"
    roles[pre - 1] = roles[pre] = "lost"
    for m in range(post_n):
        roles[f"r{m}"] = "stream"
    segs.append(dc(_start(12), frames[-1].end, 0.5 * fr.QFS["high"] / TF))
    tstop = frames[-1].end + 10e-9
    return Run("reset", "rst_n asserted mid-run", frames, segs, tstop, roles,
               ["High range: zeros 4-7, 0.3 pC triangles 8-11, 1 uA from frame 12 on.",
                f"rst_n low from {RESET_AT * 1e9:g} ns (frame 16, tick 7.3) to "
                f"{RESET_RELEASE * 1e9:g} ns; frames r0, r1, ... after release start at "
                f"{t_new * 1e9:g} ns."], unread=(pre - 1, pre))


STARTUP_ROLES = (["warm"] * 4 + ["zero"] * 4 + ["cal"] * 4 + ["step"] * 4 + ["after"] * 4
                 + ["late"] * 5)


def run_startup():
    """High range from power-up: zeros, calibration, full-scale triangles, zeros."""
    frames = [Frame(f"r{m}", STARTUP_T0 + m * TF, STARTUP_T0 + (m + 1) * TF, m % 4, "high")
              for m in range(STARTUP_FRAMES)]
    roles, segs = {}, []
    for f, role in zip(frames, STARTUP_ROLES):
        roles[f.label] = role
        if role in ("cal", "step"):
            segs.append(mid_triangle(f.start, (CAL if role == "cal" else 1.0) * fr.QFS["high"]))
    tstop = frames[-1].end + 10e-9
    return Run("startup", "power-up with rst_n held", frames, segs, tstop, roles,
               [f"Supplies, vref and ibias rise from 0 V in {STARTUP_RAMP * 1e9:g} ns; rst_n "
                f"is low until {STARTUP_RELEASE * 1e9:.7g} ns.",
                f"High range: frames r0, r1, ... start at {STARTUP_T0 * 1e9:g} ns; zeros r0-r7, "
                "0.3 pC triangles r8-r11,", "0.4 pC triangles r12-r15, zeros r16-r24."])


RUNS = {"stream": run_stream, "edge": run_edge, "overload": run_overload,
        "clockstop": run_clockstop, "reset": run_reset, "startup": run_startup}


# ----------------------------------------------------------------------------------------------
# Detector subcircuits
# ----------------------------------------------------------------------------------------------
def _ns(t):
    return f"{round(t * 1e9, 6):g}n"


def inc_text(run):
    pts = pwl_points(run.segments, run.tstop)
    lines = [f"* det_{run.name}: detector current of the {run.name} run",
             "* Generated by doc/runs/limits/limits.py (python3 doc/runs/limits/limits.py inc);"
             " do not edit by hand."]
    lines += [f"* {line}" for line in run.note]
    lines.append("* Positive out of `in`. Charge per frame (pC), from its tick 0 to the next:")
    for i in range(0, len(run.frames), 4):
        part = run.frames[i:i + 4]
        qs = " ".join(f"{charge(pts, f.start, f.end) * 1e12:.4g}" for f in part)
        lines.append(f"*   frames {part[0].label}-{part[-1].label}: {qs}")
    lines.append(f"* tstop = {_ns(run.tstop)}")
    lines.append(f".subckt det_{run.name} in")
    body = [f"{_ns(t)} {i:.10g}" for t, i in pts]
    lines.append("Idet in 0 PWL(")
    for i in range(0, len(body), 4):
        lines.append("+ " + "  ".join(body[i:i + 4]))
    lines += ["+ )", f".ends det_{run.name}"]
    return "\n".join(lines) + "\n"


def inc_path(name):
    return os.path.join(HERE, f"det_{name}.inc")


# ----------------------------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------------------------
def logic_high(wave, names):
    top = max(wave[n].max() for n in names)
    if top < post.MIN_LOGIC:
        raise MeasError(f"{wave['_path']}: logic outputs never exceed {top:.3g} V")
    return top / 2


def read_run(run, wave):
    """Per frame: charge in, held value (or None), charge read, valid at its presentation."""
    t = wave["time"]
    if t[0] > T0:
        raise MeasError(f"{wave['_path']}: starts after frame 0")
    if t[-1] < run.frames[-1].end - fr.HOLD_OFFSET - 1e-12:
        raise MeasError(f"{wave['_path']}: ends at {t[-1] * 1e9:.6g} ns, before the run's last "
                        f"frame ends ({run.frames[-1].end * 1e9:.6g} ns)")
    th = logic_high(wave, ("held1", "held0", "valid"))
    pts = pwl_points(run.segments, run.tstop)
    rows = []
    for f in run.frames:
        row = {"frame": f, "q_in": charge(pts, f.start, f.end), "held": None, "valid": None}
        tr = run.read_time(f)
        if tr is not None:
            p = run.presenter(f)
            mid = p.start + fr.TF / 2
            idx = 2 * int(post.at(wave, "held1", mid) > th) + int(post.at(wave, "held0", mid) > th)
            if idx != f.slice:
                raise MeasError(f"{wave['_path']}: frame {f.label}'s sample is presented by "
                                f"held index {idx}, the schedule says slice {f.slice}")
            row["held"] = float(post.at(wave, "vout", tr))
            row["valid"] = bool(post.at(wave, "valid", p.end - TICK) > th)
        rows.append(row)
    calibrate(run, rows)
    return rows


def calibrate(run, rows):
    """Offset and gain of every slice on every range that has zero and cal frames; each row
    gets q_out (C) where its held value and calibration exist."""
    cal = {}
    for rng in fr.RANGES:
        for k in range(fr.SLICES):
            z = [r for r in rows if r["frame"].range == rng and r["frame"].slice == k
                 and run.roles.get(r["frame"].label) == "zero" and r["held"] is not None]
            c = [r for r in rows if r["frame"].range == rng and r["frame"].slice == k
                 and run.roles.get(r["frame"].label) == "cal" and r["held"] is not None]
            if not z:
                continue
            offset = float(np.mean([r["held"] for r in z]))
            gain = None
            if c:
                gain = float(np.mean([(r["held"] - offset) / r["q_in"] for r in c]))
                if not gain > 0:
                    raise MeasError(f"{rng} range, slice {k}: held value does not rise with "
                                    "charge")
            cal[rng, k] = (offset, gain)
    for r in rows:
        f = r["frame"]
        offset, gain = cal.get((f.range, f.slice), (None, None))
        r["offset"], r["gain"] = offset, gain
        r["q_out"] = None
        if r["held"] is not None and gain is not None:
            r["q_out"] = (r["held"] - offset) / gain
    run.cal = cal
    return cal


def _row(rows, label):
    for r in rows:
        if r["frame"].label == label:
            return r
    raise MeasError(f"no frame {label}")


def _need(r, key):
    if r[key] is None:
        raise MeasError(f"frame {r['frame'].label}: no {key.replace('_', ' ')} "
                        "(not presented, or its slice has no calibration)")
    return r[key]


def window_min(wave, name, a, b):
    t = wave["time"]
    inside = (t >= a) & (t <= b)
    if not inside.any():
        raise MeasError(f"{wave['_path']}: no points between {a * 1e9:g} and {b * 1e9:g} ns")
    return float(wave[name][inside].min())


def window_max(wave, name, a, b):
    return -window_min({**wave, name: -wave[name]}, name, a, b)


def settle_time(wave, name, a, b, band):
    """Time from a until the column stays within band of its value at b: 0 when it never
    leaves the band after a."""
    t = wave["time"]
    inside = (t >= a) & (t <= b)
    if inside.sum() < 2:
        raise MeasError(f"{wave['_path']}: no points between {a * 1e9:g} and {b * 1e9:g} ns")
    tt = t[inside]
    dev = np.abs(wave[name][inside] - post.at(wave, name, b))
    out = np.nonzero(dev > band)[0]
    return 0.0 if out.size == 0 else float(tt[out[-1]] - a)


def _finite(figs):
    for name, v in figs.items():
        if not math.isfinite(v):
            raise MeasError(f"figure {name} is {v}")
    return figs


def fs_pct(q, rng):
    return q / fr.QFS[rng] * 100


# ----------------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------------
def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasError("no values to pick a worst from")
    return max(values, key=abs)


def fig_stream(run, rows, wave):
    figs = {}
    for rng in fr.RANGES:
        part = [r for r in rows if r["frame"].range == rng]
        stream = [r for r in part if run.roles.get(r["frame"].label) == "stream"]
        after = [r for r in part if run.roles.get(r["frame"].label) == "after"]
        if not stream or len(after) < 2:
            raise MeasError(f"{rng} range: no stream, or fewer than two frames after it")
        errs = [fs_pct(_need(r, "q_out") - r["q_in"], rng) for r in stream]
        steady = errs[1:]
        window = stream + after[:2]
        q_in = sum(r["q_in"] for r in window)
        q_out = sum(_need(r, "q_out") for r in window)
        tag = rng
        figs[f"{tag}_first_err_pct_fs"] = errs[0]
        figs[f"{tag}_steady_err_pct_fs"] = worst_abs(steady)
        figs[f"{tag}_steady_mean_err_pct_fs"] = float(np.mean(steady))
        figs[f"{tag}_after_pct_fs"] = fs_pct(_need(after[0], "q_out"), rng)
        figs[f"{tag}_total_in_pc"] = q_in * 1e12
        figs[f"{tag}_total_out_pc"] = q_out * 1e12
        figs[f"{tag}_total_err_pct"] = (q_out / q_in - 1) * 100
        a, b = stream[0]["frame"].start, stream[-1]["frame"].end
        figs[f"{tag}_in_min_v"] = window_min(wave, "in", a, b)
    return _finite(figs)


def fig_edge(run, rows, wave):
    figs = {}
    for i, (n, q, w) in enumerate(EDGE_PULSES, start=1):
        before, on = _row(rows, n - 1), _row(rows, n)
        following = [_row(rows, m) for m in (n + 1, n + 2)
                     if m < len(run.frames) and _row(rows, m)["held"] is not None]
        q_pair = _need(before, "q_out") + _need(on, "q_out")
        q_in = before["q_in"] + on["q_in"]
        tag = f"p{i}"
        figs[f"{tag}_q_in_pc"] = q_in * 1e12
        figs[f"{tag}_q_before_pc"] = _need(before, "q_out") * 1e12
        figs[f"{tag}_q_on_pc"] = _need(on, "q_out") * 1e12
        figs[f"{tag}_pair_err_pct"] = (q_pair / q_in - 1) * 100
        for j, r in enumerate(following, start=1):
            figs[f"{tag}_q_next{j}_pc"] = _need(r, "q_out") * 1e12
        q_all = q_pair + sum(_need(r, "q_out") for r in following)
        figs[f"{tag}_all_err_pct"] = (q_all / q_in - 1) * 100
        t = _start(n)
        figs[f"{tag}_in_min_v"] = window_min(wave, "in", t - w, t + 4 * w)
        # the held output of frame n-2 at its last read point, against 15 ns before the edge
        figs[f"{tag}_out_dip_mv"] = float(post.at(wave, "vout", t - fr.HOLD_OFFSET)
                                          - post.at(wave, "vout", t - 15e-9)) * 1e3
    return _finite(figs)


def recovery(devs, limit):
    """Number of frames after the event until every later deviation is within limit: 0 when
    all are, len(devs) when the last is not."""
    devs = list(devs)
    if not devs:
        raise MeasError("no frames after the event")
    for i in range(len(devs), 0, -1):
        if abs(devs[i - 1]) > limit:
            return i
    return 0


def fig_overload(run, rows, wave):
    figs = {}
    for j, (n, x, rng) in enumerate(OVERLOADS):
        end = OVERLOADS[j + 1][0] if j + 1 < len(OVERLOADS) else len(run.frames)
        over = _row(rows, n)
        tag = f"{rng}_{x}x"
        figs[f"{tag}_held_v"] = _need(over, "held")
        figs[f"{tag}_read_pct_fs"] = (over["held"] - _need(over, "offset")) / fr.SPAN * 100
        after = [_row(rows, m) for m in range(n + 1, end)
                 if _row(rows, m)["held"] is not None and _row(rows, m)["frame"].range == rng]
        devs = [_need(r, "held") - _need(r, "offset") for r in after]
        figs[f"{tag}_frames_inl"] = float(recovery(devs, INL_LIMIT / 100 * fr.SPAN))
        figs[f"{tag}_frames_offset"] = float(recovery(devs, OFFSET_LIMIT))
        figs[f"{tag}_next_mv"] = devs[0] * 1e3
        own = [d for r, d in zip(after, devs) if r["frame"].slice == over["frame"].slice]
        figs[f"{tag}_own_next_mv"] = own[0] * 1e3
        others = [d for r, d in zip(after[:3], devs[:3])]
        figs[f"{tag}_others_worst_mv"] = worst_abs(others) * 1e3
        figs[f"{tag}_others_worst_fc"] = worst_abs(others) * fr.CF[rng] * 1e15
        t = over["frame"].start
        figs[f"{tag}_in_min_v"] = window_min(wave, "in", t, t + TF)
        figs[f"{tag}_out_max_v"] = window_max(wave, "vout", t, run.frame(n + 2).end)
    return _finite(figs)


def fig_clockstop(run, rows, wave):
    figs = {}
    stream = [r for r in rows if run.roles.get(r["frame"].label) in ("stream", "stopped")]
    stopped = _row(rows, STOP_FRAME)
    figs["stopped_q_in_pc"] = stopped["q_in"] * 1e12
    figs["stopped_q_out_pc"] = _need(stopped, "q_out") * 1e12
    figs["stopped_err_pct"] = (stopped["q_out"] / stopped["q_in"] - 1) * 100
    after = [r for r in stream if r["frame"].label > STOP_FRAME]
    before = [r for r in stream if r["frame"].label < STOP_FRAME]
    errs_before = [fs_pct(_need(r, "q_out") - r["q_in"], "high") for r in before[1:]]
    errs = [fs_pct(_need(r, "q_out") - r["q_in"], "high") for r in after]
    figs["before_err_pct_fs"] = worst_abs(errs_before)
    figs["after_err_pct_fs"] = worst_abs(errs)
    figs["frames_to_right"] = float(recovery(errs, INL_LIMIT))
    a, b = STOP_AT + 5e-9, STOP_AT + STOP_LEN - 5e-9
    v0, v1 = post.at(wave, "vout", a), post.at(wave, "vout", b)
    figs["out_at_stop_v"] = float(v0)
    figs["out_drift_mv"] = float(v1 - v0) * 1e3
    th = logic_high(wave, ("held1", "held0", "valid"))
    figs["valid_in_stop"] = float(min(post.at(wave, "valid", a), post.at(wave, "valid", b)) > th)
    figs["in_min_v"] = window_min(wave, "in", a, b)
    figs["in_max_v"] = window_max(wave, "in", a, b)
    prev = _row(rows, STOP_FRAME - 1)
    figs["held_before_stop_err_pct_fs"] = fs_pct(_need(prev, "q_out") - prev["q_in"], "high")
    return _finite(figs)


RESET_LEVELS = {**{p: 0 for p in PHASES}, "smp0": 1, "rst0": 1, "rst1": 1, "rst2": 1,
                "rst3": 1, "az": 1, "fb": 1}


def fig_reset(run, rows, wave):
    figs = {}
    th = logic_high(wave, ("held1", "held0", "valid"))
    probe = RESET_AT + (RESET_RELEASE - RESET_AT) / 2
    off = [p for p, lvl in RESET_LEVELS.items() if (post.at(wave, p, probe) > th) != bool(lvl)]
    off += [n for n in ("held1", "held0", "valid") if post.at(wave, n, probe) > th]
    figs["reset_off_level"] = float(len(off))
    t = wave["time"]
    inside = (t >= RESET_AT + 2e-9) & (t <= RESET_RELEASE)
    figs["valid_in_reset"] = float(np.any(wave["valid"][inside] > th))
    figs["out_in_reset_v"] = float(post.at(wave, "vout", probe))
    figs["in_min_v"] = window_min(wave, "in", RESET_AT - TF, RESET_RELEASE + 2 * TF)
    new = [r for r in rows if str(r["frame"].label).startswith("r")]
    first_valid = next((i for i, r in enumerate(new) if r["valid"]), None)
    if first_valid is None:
        raise MeasError("valid never rises after the release")
    # a frame m's sample is presented in frame m+1; valid's frame is the presenting one
    figs["first_valid_frame"] = float(first_valid + 1)
    errs = [fs_pct(_need(r, "q_out") - r["q_in"], "high") for r in new if r["held"] is not None]
    figs["frames_to_right"] = float(recovery(errs, INL_LIMIT))
    figs["after_err_pct_fs"] = worst_abs(errs)
    figs["first_err_pct_fs"] = errs[0]
    before = [r for r in rows if run.roles.get(r["frame"].label) == "stream"
              and not str(r["frame"].label).startswith("r") and r["held"] is not None]
    figs["before_err_pct_fs"] = worst_abs(fs_pct(r["q_out"] - r["q_in"], "high")
                                          for r in before[1:])
    return _finite(figs)


def time_constant(wave, name, a, step):
    """Time constant of an exponential approach, from the column's moves over [a, a + step]
    and [a + step, a + 2 step]."""
    if wave["time"][-1] < a + 2 * step:
        raise MeasError(f"{wave['_path']}: ends before {(a + 2 * step) * 1e9:g} ns")
    v0, v1, v2 = (float(post.at(wave, name, a + k * step)) for k in range(3))
    d1, d2 = v1 - v0, v2 - v1
    if d1 * d2 <= 0 or abs(d2) >= abs(d1):
        raise MeasError(f"{name} does not settle exponentially from {a * 1e9:g} ns "
                        f"(moves {d1:.3g} V, then {d2:.3g} V)")
    return step / math.log(d1 / d2)


def fig_startup(run, rows, wave):
    figs = {}
    th = logic_high(wave, ("held1", "held0", "valid"))
    # the hold: every line against its level just before the release
    ref = STARTUP_RELEASE - 2e-9
    for node in STARTUP_NODES:
        figs[f"{node}_at_release_v"] = float(post.at(wave, node, ref))
        figs[f"{node}_settle_us"] = settle_time(wave, node, STARTUP_RAMP, ref,
                                                STARTUP_BAND) * 1e6
        figs[f"{node}_last_frame_uv"] = float(post.at(wave, node, ref)
                                              - post.at(wave, node, ref - TF)) * 1e6
    for node in STARTUP_TAU_NODES:
        figs[f"{node}_tau_us"] = time_constant(wave, node, STARTUP_TAU_FROM, 1e-6) * 1e6
    t = wave["time"]
    hold = (t >= STARTUP_RAMP) & (t <= STARTUP_RELEASE)
    figs["valid_in_hold"] = float(np.any(wave["valid"][hold] > th))
    # the frames after the release
    first_valid = next((i for i, r in enumerate(rows) if r["valid"]), None)
    if first_valid is None:
        raise MeasError("valid never rises after the release")
    figs["first_valid_frame"] = float(first_valid + 1)
    valid = [r for r in rows if r["valid"]]
    figs["first_valid_held_v"] = _need(valid[0], "held")
    figs["valid_err_pct_fs"] = worst_abs(fs_pct(_need(r, "q_out") - r["q_in"], "high")
                                         for r in valid)
    steps = [r for r in rows if run.roles.get(r["frame"].label) == "step"]
    figs["step_err_pct"] = worst_abs((_need(r, "q_out") / r["q_in"] - 1) * 100 for r in steps)
    late = {r["frame"].slice: r for r in rows
            if run.roles.get(r["frame"].label) == "late" and r["held"] is not None}
    drift = []
    for r in valid:
        if run.roles.get(r["frame"].label) in ("warm", "zero"):
            if r["frame"].slice not in late:
                raise MeasError(f"slice {r['frame'].slice} has no late zero frame")
            drift.append(r["held"] - late[r["frame"].slice]["held"])
    figs["zero_drift_mv"] = worst_abs(drift) * 1e3
    moves = []
    for r in valid:
        p = run.presenter(r["frame"])
        moves.append(post.at(wave, "vout", run.read_time(r["frame"]))
                     - post.at(wave, "vout", p.start + post.SETTLE_FROM))
    figs["hold_move_mv"] = float(worst_abs(moves)) * 1e3
    return _finite(figs)


FIGURES = {"stream": fig_stream, "edge": fig_edge, "overload": fig_overload,
           "clockstop": fig_clockstop, "reset": fig_reset, "startup": fig_startup}


def table(run, rows):
    """Per-frame table of the run, as text."""
    out = ["frame slice range role       q_in/pC   held/V    q_out/pC  valid"]
    for r in rows:
        f = r["frame"]
        held = "-" if r["held"] is None else f"{r['held']:.5f}"
        q_out = "-" if r["q_out"] is None else f"{r['q_out'] * 1e12:.5f}"
        valid = "-" if r["valid"] is None else str(int(r["valid"]))
        out.append(f"{str(f.label):>5} {f.slice:5d} {f.range:5s} "
                   f"{run.roles.get(f.label, '-'):10s} {r['q_in'] * 1e12:8.5f}  {held:>8}  "
                   f"{q_out:>9}  {valid}")
    return "\n".join(out) + "\n"


def measure(name, folder):
    if name not in RUNS:
        raise MeasError(f"unknown run {name!r}; one of {' '.join(RUNS)}")
    run = RUNS[name]()
    extra = {"reset": PHASES, "startup": STARTUP_NODES}.get(name, ())
    columns = COLUMNS + tuple(n for n in extra if n not in COLUMNS)
    wave = post.read_wave(os.path.join(folder, "wave.txt"), columns)
    rows = read_run(run, wave)
    figs = FIGURES[name](run, rows, wave)
    with open(os.path.join(folder, "frames.txt"), "w") as f:
        f.write(table(run, rows))
    return figs


def main(argv, env=None):
    env = os.environ if env is None else env
    if len(argv) != 2:
        print(f"usage: python3 doc/runs/limits/limits.py {{inc|{'|'.join(RUNS)}}}",
              file=sys.stderr)
        return 2
    if argv[1] == "inc":
        for name, make in RUNS.items():
            with open(inc_path(name), "w") as f:
                f.write(inc_text(make()))
            print(os.path.relpath(inc_path(name)))
        return 0
    folder = env.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasError("SIGNOFF_DIR is not set")
        figs = measure(argv[1], folder)
    except MeasError as e:
        print(f"limits {argv[1]}: error: {e}", file=sys.stderr)
        return 1
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
