#!/usr/bin/env python3
# ==============================================================================================
# phases.py  the rotator's phase table, and edges counted against it
# ==============================================================================================
"""The phase table is written here from the architecture, not from the RTL, so that a run of
the synthesised rotator is checked against the table itself. Levels are 0 or 1 in each half
tick (6.25 ns) of a frame; an output may change only on the clock edge that starts a half
tick, and must do so within EDGE_WINDOW after it."""

import numpy as np

import frames as fr

SIGNALS = tuple([f"smp{k}" for k in range(4)] + [f"rst{k}" for k in range(4)]
                + [f"grp{k}" for k in range(4)] + [f"trk{k}" for k in range(4)]
                + ["az", "fb", "held1", "held0", "hrng", "valid"])
HALVES = 2 * fr.TICKS         # half ticks a frame
HALF = fr.TICK / 2
EDGE_WINDOW = 3e-9            # clock edge to output edge, at most
VALID_FROM = 4                # valid from the fifth frame after reset
S, H, D, WAIT = 0, 1, 2, 3


# ----------------------------------------------------------------------------------------------
# The table
# ----------------------------------------------------------------------------------------------
def reset_levels():
    """Levels while rst_n is low: every slice in discharge, smp0, az and fb closed."""
    lv = {name: 0 for name in SIGNALS}
    lv.update(smp0=1, rst0=1, rst1=1, rst2=1, rst3=1, az=1, fb=1)
    return lv


def frame_levels(n, half, lo, before):
    """Levels in half tick `half` of frame n (n >= 0). lo: range latched by every slice (1 low);
    before: the levels of the half tick before, which keep a phase that makes at tick 0.5
    closed through tick 0 when it was already closed (frame 0, out of reset)."""
    t = half / 2
    lv = {}
    for k in range(4):
        state = (n - k) % 4
        lv[f"smp{k}"] = int(state == S and (t >= 0.5 or before[f"smp{k}"]))
        lv[f"rst{k}"] = int(state == D and t < 12 and (t >= 0.5 or before[f"rst{k}"]))
        lv[f"grp{k}"] = int(bool(lo) and not (state == D and t < 8.5))
        lv[f"trk{k}"] = int(state == H and 0.5 <= t < 4)
    lv["az"] = int(t < 3.5 and (t >= 0.5 or before["az"]))
    lv["fb"] = int(t >= 4.5)
    held = (n - 1) % 4
    lv["held1"], lv["held0"] = held // 2, held % 2
    lv["hrng"] = int(bool(lo))
    lv["valid"] = int(n >= VALID_FROM and t >= 10)
    return lv


def expected_edges(n_frames, lo):
    """{signal: [(time, new level), ...]} of the table over frames 0..n_frames-1, from reset."""
    edges = {name: [] for name in SIGNALS}
    before = reset_levels()
    for n in range(n_frames):
        for half in range(HALVES):
            now = frame_levels(n, half, lo, before)
            t = fr.frame_start(n) + half * HALF
            for name in SIGNALS:
                if now[name] != before[name]:
                    edges[name].append((t, now[name]))
            before = now
    return edges


# ----------------------------------------------------------------------------------------------
# Edges of a run
# ----------------------------------------------------------------------------------------------
def crossings(t, v, threshold):
    """[(time, new level), ...] where v crosses threshold, interpolated."""
    high = v > threshold
    idx = np.nonzero(high[1:] != high[:-1])[0]
    out = []
    for i in idx:
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        out.append((float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)), int(high[i + 1])))
    return out


def match_edges(actual, expected):
    """Expected edges paired with the first actual edge of the same sense within EDGE_WINDOW
    after them: (delays of the matched edges, expected edges missed, actual edges left over)."""
    free = list(actual)
    delays, missed = [], 0
    for te, level in expected:
        hit = next((a for a in free if a[1] == level and te <= a[0] <= te + EDGE_WINDOW), None)
        if hit is None:
            missed += 1
        else:
            free.remove(hit)
            delays.append(hit[0] - te)
    return delays, missed, len(free)


def off_table(actual, expected, start_level, want_start):
    """Edges of one signal off the table: expected edges with no actual edge of the same sense
    within EDGE_WINDOW after them, actual edges matched by none, and a wrong level at the start
    of the run (one more)."""
    _, missed, extra = match_edges(actual, expected)
    return missed + extra + int(start_level != want_start)


def _run_edges(wave, lo, n_frames):
    """{signal: (actual edges, expected edges, level at the start)} over frames 0..n_frames-1."""
    t = wave["time"]
    end = fr.frame_start(n_frames)
    if t[0] > 0 or t[-1] < end - 1e-12:
        raise ValueError(f"the run spans {t[0] * 1e9:.4g}-{t[-1] * 1e9:.6g} ns; the table needs "
                         f"0-{end * 1e9:.6g} ns")
    top = max(float(np.max(wave[name])) for name in SIGNALS)
    if top < 1.0:
        raise ValueError(f"no phase line exceeds {top:.3g} V")
    threshold = top / 2
    keep = t <= end
    want = expected_edges(n_frames, lo)
    return {name: (crossings(t[keep], wave[name][keep], threshold), want[name],
                   int(wave[name][0] > threshold)) for name in SIGNALS}


def count_off(wave, lo, n_frames):
    """Per signal and in all, the edges of a run off the table over frames 0..n_frames-1."""
    start = reset_levels()
    per = {name: off_table(actual, want, level, start[name])
           for name, (actual, want, level) in _run_edges(wave, lo, n_frames).items()}
    return per, sum(per.values())


def edge_delays(wave, lo, n_frames):
    """Delays (s) after the table's clock edge of every edge that matches the table, all
    signals together, over frames 0..n_frames-1."""
    delays = []
    for actual, want, _ in _run_edges(wave, lo, n_frames).values():
        delays += match_edges(actual, want)[0]
    return delays
