#!/usr/bin/env python3
# ==============================================================================================
# model.py  model bench: stimuli, parameter fit, comparison
# ==============================================================================================
"""python3 benches/model/model.py stimuli DIR | fit DIR | compare DIR | table DIR CORNER TREE

stimuli writes the detector and phase sources of the block and channel decks and the model's
stimulus files into DIR; fit reads the block deck's waveform and writes the model's parameter
file (model_params.txt); compare reads the channel deck's waveform and the model's samples;
fit and compare print their figures as name = value; table writes params_CORNER.md."""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import frames as fr  # noqa: E402
import phases  # noqa: E402

# ----------------------------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------------------------
EDGE_DELAY = 10e-12     # d_cosim's output delay after the clock edge
EDGE = 100e-12          # phase edges, as the bridges of benches/rotator_cosim.spice
AZ_OPEN = 3.5 * fr.TICK
FB_MAKE = 4.5 * fr.TICK
# a quarter tick after ticks 10-15, off every phase edge, and held_time, the end of valid
COMPARE_TICKS = (10.25, 11.25, 12.25, 13.25, 14.25, 15.25)
LOGIC_TH = 0.9          # V, half of the lowest supply's logic high and then some

# ----------------------------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------------------------
# channel: rng is high (low range) through reset and falls in the middle of frame 4, so frames
# 0-6 sample on the low range and 7-13 on the high range. Frames 0-2 are the warm-up; frame 3's
# sample is the first that a valid frame presents. The change puts a low-range full scale
# (frame 6) before a high-range zero (frame 7), where the handed-over share weighs 16 times.
CHANNEL_RNG0 = 1
CHANNEL_T_RNG = fr.T0 + 4.5 * fr.TF
CHANNEL_FRACTIONS = [0, 0, 0, 0.9, 0, 0.5, 1.0,
                     0, 0.9, 0, 0.3, 1.0, 0.6, 0]
CHANNEL_RANGES = ["low"] * 7 + ["high"] * 7

# block: slice A samples frames 4r, slice B frames 4r+1; nothing samples frames 4r+2 and 4r+3,
# whose detector charge is zero. Per round (A range, A level, B range, B level):
#   r0  warm-up, not fitted: the first samples after reset carry the range group's rejoin and
#       the reset's own steps, several mV (doc/notes/model-first-samples.md)
#   r1  both zero: offsets, high and low
#   r2  A high FS, B low zero: A's gain; B reads the previous presentation, the handed-over
#       high-range share weighing 1/16
#   r3  A high FS, B high zero: B reads the high-range share
#   r4  A low FS, B high zero: A's low-range gain; B reads the low-range share, 16 times
BLOCK_ROUNDS = [("high", 0.0, "low", 0.0),
                ("high", 0.0, "low", 0.0),
                ("high", 1.0, "low", 0.0),
                ("high", 1.0, "high", 0.0),
                ("low", 1.0, "high", 0.0)]
BLOCK_FIT_FROM = 4
BLOCK_SLICES = 2


class BenchError(Exception):
    """A check that cannot run, or data that disagree with the schedule."""


def channel_schedule():
    return fr.Schedule("model", None, CHANNEL_FRACTIONS, ranges=CHANNEL_RANGES,
                       note=("rng high (low range) through reset, falls at "
                             f"{round(CHANNEL_T_RNG * 1e9)} ns (middle of frame 4).",))


def block_schedule():
    fractions, ranges = [], []
    for ra, fa, rb, fb_ in BLOCK_ROUNDS:
        fractions += [fa, fb_, 0, 0]
        ranges += [ra, rb, rb, rb]
    return fr.Schedule("block", None, fractions[:-2], ranges=ranges[:-2])


def block_samples(sched):
    """(frame, slice, range, charge, charge and range of the frame sampled before) of the
    block's fitted samples."""
    out, last = [], None
    for n in range(sched.n_frames):
        if n % fr.SLICES >= BLOCK_SLICES:
            continue
        if n >= BLOCK_FIT_FROM:
            q_prev = 0.0 if last is None else sched.charges[last]
            r_prev = sched.range_of(n) if last is None else sched.range_of(last)
            out.append((n, n % fr.SLICES, sched.range_of(n), sched.charges[n], q_prev, r_prev))
        last = n
    return out


# ----------------------------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------------------------
def _ns(t):
    return f"{round(t * 1e9, 6):g}n"


def slice_lo(sched, k, n):
    """Range latched by slice k in frame n (1 low): the range of the sample it takes next,
    latched entering D two frames before; before its first D the range of its first sample."""
    s = n - ((n - k - 2) % fr.SLICES) + 2
    while s >= sched.n_frames:
        s -= fr.SLICES
    return int(sched.range_of(max(s, k)) == "low")


def phase_edges(sched, slices, until):
    """{signal: [(time, level), ...]} of the ideal phase sources over frames 0..until-1, from the
    reset levels; each slice's grp follows its own latched range."""
    names = [f"{p}{k}" for k in range(slices) for p in ("smp", "rst", "grp", "trk")] + ["az", "fb"]
    before = phases.reset_levels()
    level0 = {name: before[name] for name in names}
    for k in range(slices):
        level0[f"grp{k}"] = 0
    edges = {name: [] for name in names}
    last = dict(level0)
    for n in range(until):
        for half in range(phases.HALVES):
            lv = {lo: phases.frame_levels(n, half, lo, before) for lo in (0, 1)}
            now = dict(lv[0])
            for k in range(slices):
                now[f"grp{k}"] = lv[slice_lo(sched, k, n)][f"grp{k}"]
            t = fr.frame_start(n) + half * phases.HALF
            for name in names:
                if now[name] != last[name]:
                    edges[name].append((t, now[name]))
                    last[name] = now[name]
            before = now
    return level0, edges


def phase_sources(sched, slices, until):
    """ngspice voltage sources of the ideal phases, 0 to vdd with EDGE ramps."""
    level0, edges = phase_edges(sched, slices, until)
    lines = []
    for name, ev in edges.items():
        v = "{vdd}" if level0[name] else "0"
        pts = [f"0 {v}"]
        for t, level in ev:
            a, b = ("0", "{vdd}") if level else ("{vdd}", "0")
            pts.append(f"{_ns(t + EDGE_DELAY)} {a} {_ns(t + EDGE_DELAY + EDGE)} {b}")
        lines.append(f"V{name} {name} 0 PWL(")
        for i in range(0, len(pts), 4):
            lines.append("+ " + "  ".join(pts[i:i + 4]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def stimulus_text(sched):
    """The model bench's current: one corner a line, time (s) and current (A)."""
    return "".join(f"{t:.12g} {i:.10g}\n" for t, i in fr.pwl_points(sched))


def rng_text(level0, t_change):
    return f"0 {level0}\n{t_change:.12g} {1 - level0}\n"


def detector_inc(sched):
    """frames.inc_text with its own generator named."""
    lines = fr.inc_text(sched).splitlines(keepends=True)
    lines[1] = "* Generated by benches/model/model.py stimuli in the model bench's run.\n"
    return "".join(lines)


def write_stimuli(folder):
    ch, bl = channel_schedule(), block_schedule()
    files = {
        "det_model.inc": detector_inc(ch),
        "det_block.inc": detector_inc(bl),
        "phases_block.inc": phase_sources(bl, BLOCK_SLICES, bl.n_frames + 1),
        "stim_model.txt": stimulus_text(ch),
        "rng_model.txt": rng_text(CHANNEL_RNG0, CHANNEL_T_RNG),
        "tstop.txt": f"channel {_ns(ch.tstop)}\nblock {_ns(bl.tstop)}\n",
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)
    return {"channel_tstop": ch.tstop, "block_tstop": bl.tstop}


# ----------------------------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------------------------
def read_table(path, columns):
    """Columns of a whitespace table with a header line of names, as name -> array."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise BenchError(f"{path}: cannot read: {e.strerror}") from None
    if not lines:
        raise BenchError(f"{path}: empty file")
    names = [n.strip().lower() for n in lines[0].split()]
    names = [n[2:-1].split(".")[-1] if n.startswith("v(") and n.endswith(")") else n
             for n in names]
    missing = [c for c in columns if c not in names]
    if missing:
        raise BenchError(f"{path}: missing column(s) {' '.join(missing)}; header has "
                         f"{' '.join(names)}")
    rows = []
    for i, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{i}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise BenchError(f"{path}:{i}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the first column does not increase")
    out = {c: data[:, names.index(c)] for c in columns}
    out["_path"] = path
    return out


def covers(wave, t_end):
    t = wave[next(iter(wave))]
    if t[-1] < t_end - 1e-12:
        raise BenchError(f"{wave['_path']}: ends at {t[-1] * 1e9:.6g} ns, needs "
                         f"{t_end * 1e9:.6g} ns")


def at(wave, name, t):
    return np.interp(t, wave["time"], wave[name])


# ----------------------------------------------------------------------------------------------
# Parameters from the block
# ----------------------------------------------------------------------------------------------
PARAMS = ("offset_hi", "offset_lo", "gain_hi", "gain_lo", "mu_hi", "mu_lo", "az_prev")
RIDX = {"high": 0, "low": 1}


def predict(theta, samples, prev_out, vref=fr.VREF):
    """Held output of each block sample under the model's equations. theta: total offsets
    (buffer's included), gains (V/C), shares, az_prev."""
    off, gain, mu, az = theta[0:2], theta[2:4], theta[4:6], theta[6]
    out = []
    for (n, _, rng, q, q_prev, r_prev), prev in zip(samples, prev_out):
        r = RIDX[rng]
        qeff = (1 - mu[r]) * q + mu[RIDX[r_prev]] * q_prev
        out.append(vref + off[r] + gain[r] * qeff + az * (prev - vref))
    return np.array(out)


def fit_block(samples, held, prev_out, vref=fr.VREF):
    """Gauss-Newton fit of the seven parameters to the block's held outputs; returns theta and
    the residuals (V)."""
    held = np.asarray(held, float)
    if len(samples) != len(held) or len(held) != len(prev_out):
        raise BenchError(f"{len(samples)} samples, {len(held)} held values, "
                         f"{len(prev_out)} previous outputs")
    if len(held) < len(PARAMS):
        raise BenchError(f"{len(held)} samples for {len(PARAMS)} parameters")
    theta = np.array([0, 0, 1 / fr.CF["high"], 1 / fr.CF["low"], 0, 0, 0], float)
    scale = np.array([1, 1, 1e12, 1e12, 1, 1, 1], float)
    # stops when a step moves no output by more than 1 uV (the finite differences leave tens of nV)
    for _ in range(20):
        base = predict(theta, samples, prev_out, vref)
        jac = np.empty((len(held), len(theta)))
        for j in range(len(theta)):
            d = np.zeros_like(theta)
            d[j] = 1e-4 * scale[j]
            jac[:, j] = (predict(theta + d, samples, prev_out, vref) - base) / d[j]
        step, *_ = np.linalg.lstsq(jac, held - base, rcond=None)
        theta = theta + step
        if np.max(np.abs(jac @ step)) < 1e-6:
            break
    else:
        raise BenchError("the block fit does not converge")
    if np.linalg.matrix_rank(jac * scale) < len(theta):
        raise BenchError("the block schedule does not determine every parameter")
    resid = held - predict(theta, samples, prev_out, vref)
    return theta, resid


def settle_tau(t, v, t_flip, t_end):
    """Time constant of out's settling after the flip: from where the error is 20 % of the step
    to where it is 2 %, over ln 10."""
    keep = (t >= t_flip) & (t <= t_end)
    tt, vv = t[keep], v[keep]
    final = vv[-1]
    err = np.abs(vv - final)
    step = err[0]
    if step < 0.05:
        raise BenchError(f"flip at {t_flip * 1e9:.6g} ns: step {step * 1e3:.3g} mV too small "
                         "for a time constant")

    def first_below(x):
        i = np.nonzero(err <= x * step)[0]
        if len(i) == 0 or i[0] == 0:
            raise BenchError(f"flip at {t_flip * 1e9:.6g} ns: error never falls below {x:g}")
        i = i[0]
        return tt[i - 1] + (x * step - err[i - 1]) * (tt[i] - tt[i - 1]) / (err[i] - err[i - 1])

    return (first_below(0.02) - first_below(0.2)) / math.log(10)


BLOCK_COLUMNS = ("time", "vout", "va", "vb")


def fit(folder):
    """Figures and parameter table from the block deck's waveform (block.txt)."""
    sched = block_schedule()
    wave = read_table(os.path.join(folder, "block.txt"), BLOCK_COLUMNS)
    covers(wave, fr.held_time(sched.n_frames - 1))
    samples = block_samples(sched)
    held = at(wave, "vout", [fr.held_time(n) for n, *_ in samples])
    prev = at(wave, "vout", [fr.held_time(n - 1) for n, *_ in samples])
    theta, resid = fit_block(samples, held, prev)

    # the buffer's own offset: out at the end of the presentation against the held slice's
    # output when az opens (the instant C_s takes it)
    bo = []
    for n, k, *_ in samples:
        v_o = at(wave, "va" if k == 0 else "vb", fr.frame_start(n + 1) + AZ_OPEN)
        bo.append(at(wave, "vout", fr.held_time(n)) - v_o)
    buf_offset = float(np.mean(bo))

    # settling: the presentation with the largest step from the az level
    steps = [(abs(h - fr.VREF), n) for (n, *_), h in zip(samples, held)]
    n_big = max(steps)[1]
    t_flip = fr.frame_start(n_big + 1) + FB_MAKE + EDGE_DELAY + EDGE
    tau = settle_tau(wave["time"], wave["vout"], t_flip, fr.held_time(n_big))

    off, gain, mu, az = theta[0:2] - buf_offset, theta[2:4], theta[4:6], theta[6]
    params = {"vref": fr.VREF,
              "gain_hi": gain[0], "gain_lo": gain[1],
              "offset_hi": off[0], "offset_lo": off[1],
              "mu_hi": mu[0], "mu_lo": mu[1],
              "buf_offset": buf_offset, "settle_tau": tau, "az_prev": az}
    figs = {"gain_hi_vpc": gain[0] * 1e-12,
            "gain_lo_vpc": gain[1] * 1e-12,
            "range_ratio": gain[0] / gain[1],
            "ratio_err_pct": abs(gain[0] / gain[1] / 16 - 1) * 100,
            "offset_hi_mv": off[0] * 1e3,
            "offset_lo_mv": off[1] * 1e3,
            "memory_hi_pct": mu[0] * 100,
            "memory_lo_pct": mu[1] * 100,
            "memory_pct": max(abs(mu[0]), abs(mu[1])) * 100,
            "az_prev_pct": az * 100,
            "buf_offset_mv": buf_offset * 1e3,
            "settle_tau_ns": tau * 1e9,
            "fit_resid_pct": float(np.max(np.abs(resid))) / fr.SPAN * 100}
    for name, v in list(params.items()) + list(figs.items()):
        if not math.isfinite(v):
            raise BenchError(f"{name} is {v}")
    return params, figs


def params_text(params, header=()):
    lines = [f"# {h}" for h in header]
    lines += [f"{name:<11s} {value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# Model against the transistors
# ----------------------------------------------------------------------------------------------
CHANNEL_COLUMNS = ("time", "vout", "held1", "held0", "hrng", "valid")
MODEL_COLUMNS = ("time", "out", "held", "hrng", "valid")


def compare_instants(sched):
    """(presented frame, time) of every comparison: COMPARE_TICKS and the end of valid of each
    frame that presents a sample, from the first valid frame."""
    out = []
    for m in range(phases.VALID_FROM, sched.n_frames + 1):
        s = fr.frame_start(m)
        out += [(m, s + k * fr.TICK) for k in COMPARE_TICKS]
        out.append((m, fr.held_time(m - 1)))
    return out


def worst_error(chan, model, instants, span=fr.SPAN):
    """Worst |out difference| in % of span over the instants, and its frame; the model's and
    the channel's held index, range and valid must agree at each."""
    worst, where = -1.0, None
    for m, t in instants:
        vc, vm = float(at(chan, "vout", t)), float(at(model, "out", t))
        hc = 2 * int(at(chan, "held1", t) > LOGIC_TH) + int(at(chan, "held0", t) > LOGIC_TH)
        hm = int(round(float(at(model, "held", t))))
        for name, a, b in (("held", hc, hm),
                           ("hrng", int(at(chan, "hrng", t) > LOGIC_TH),
                            int(round(float(at(model, "hrng", t))))),
                           ("valid", int(at(chan, "valid", t) > LOGIC_TH),
                            int(round(float(at(model, "valid", t)))))):
            if a != b:
                raise BenchError(f"frame {m}, {t * 1e9:.6g} ns: {name} is {a} on the "
                                 f"transistors, {b} in the model")
        if not int(round(float(at(model, "valid", t)))):
            raise BenchError(f"frame {m}, {t * 1e9:.6g} ns: valid is low")
        e = abs(vc - vm) / span * 100
        if e > worst:
            worst, where = e, m
    if where is None:
        raise BenchError("no instant to compare")
    return worst, where


def compare(folder):
    """err_pct at the end of valid, where the ADC takes the held output and the hold settling
    row holds it still; err_window_pct over the whole of valid, which also holds the other
    slices' spikes on the transistors' output, which the model leaves out."""
    sched = channel_schedule()
    chan = read_table(os.path.join(folder, "channel.txt"), CHANNEL_COLUMNS)
    model = read_table(os.path.join(folder, "model_out.txt"), MODEL_COLUMNS)
    end = fr.held_time(sched.n_frames - 1)
    covers(chan, end)
    covers(model, end)
    instants = compare_instants(sched)
    ends = [(m, t) for m, t in instants if abs(t - fr.held_time(m - 1)) < 1e-12]
    worst, frame = worst_error(chan, model, ends)
    window, wframe = worst_error(chan, model, instants)
    return {"err_pct": worst, "err_frame": float(frame),
            "err_window_pct": window, "err_window_frame": float(wframe)}


# ----------------------------------------------------------------------------------------------
# Parameter table for the datasheet
# ----------------------------------------------------------------------------------------------
TABLE_ROWS = (("gain_hi", "high-range gain", "V/pC", 1e-12),
              ("gain_lo", "low-range gain", "V/pC", 1e-12),
              ("offset_hi", "slice offset, high range", "mV", 1e3),
              ("offset_lo", "slice offset, low range", "mV", 1e3),
              ("mu_hi", "share handed over, high range", "%", 1e2),
              ("mu_lo", "share handed over, low range", "%", 1e2),
              ("buf_offset", "buffer offset", "mV", 1e3),
              ("settle_tau", "settling time constant", "ns", 1e9),
              ("az_prev", "previous presentation left on sn", "%", 1e2))


def read_params(path):
    params = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise BenchError(f"{path}: cannot read: {e.strerror}") from None
    for i, line in enumerate(lines, start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        f = line.split()
        if len(f) != 2:
            raise BenchError(f"{path}:{i}: want 'name value'")
        try:
            params[f[0]] = float(f[1])
        except ValueError:
            raise BenchError(f"{path}:{i}: not a number: {f[1]!r}") from None
    return params


def table_text(params, figs, corner, tree):
    lines = [f"# Model parameters at {corner}", "",
             "Generated by the model bench (benches/model/model.tcl) in its own run and copied "
             "here by `make model-params`; do not edit by hand.", "",
             f"Run: the model bench as signoff ran it at corner {corner}, on the tree of {tree}. "
             "The parameters come from the block "
             "simulation of one drawn slice, extracted, and its successor, with the buffer and "
             "bias from their schematics; the four slices take the same values.", "",
             "| parameter | value | unit |", "|---|---|---|"]
    for name, words, unit, k in TABLE_ROWS:
        if name not in params:
            raise BenchError(f"parameter {name} missing")
        lines.append(f"| {words} ({name}) | {params[name] * k:.6g} | {unit} |")
    lines += ["", "Its comparison with the channel on transistors:", "",
              "| figure | value |", "|---|---|"]
    for name in ("err_pct", "ratio_err_pct", "fit_resid_pct"):
        if name not in figs:
            raise BenchError(f"figure {name} missing")
        lines.append(f"| {name} | {figs[name]:.6g} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def print_figs(figs):
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")


def read_figures(path):
    figs = {}
    for name, value in read_params(path).items():
        figs[name] = value
    return figs


def main(argv):
    want = {"stimuli": 3, "fit": 3, "compare": 3, "table": 5}
    if len(argv) < 2 or want.get(argv[1]) != len(argv):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    cmd, folder = argv[1], argv[2]
    try:
        if cmd == "stimuli":
            write_stimuli(folder)
        elif cmd == "fit":
            params, figs = fit(folder)
            with open(os.path.join(folder, "model_params.txt"), "w") as f:
                f.write(params_text(params, ("kniva_channel_model parameters, SI units, from "
                                             "the block simulation",)))
            with open(os.path.join(folder, "fit_figures.txt"), "w") as f:
                f.write("".join(f"{n} {v:.9g}\n" for n, v in figs.items()))
            print_figs(figs)
        elif cmd == "compare":
            figs = compare(folder)
            with open(os.path.join(folder, "compare_figures.txt"), "w") as f:
                f.write("".join(f"{n} {v:.9g}\n" for n, v in figs.items()))
            print_figs(figs)
        else:
            corner, tree = argv[3], argv[4]
            params = read_params(os.path.join(folder, "model_params.txt"))
            figs = read_figures(os.path.join(folder, "fit_figures.txt"))
            figs.update(read_figures(os.path.join(folder, "compare_figures.txt")))
            with open(os.path.join(folder, f"params_{corner}.md"), "w") as f:
                f.write(table_text(params, figs, corner, tree))
    except BenchError as e:
        print(f"model {cmd}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
