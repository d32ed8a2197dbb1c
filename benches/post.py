#!/usr/bin/env python3
# ==============================================================================================
# post.py  channel figures from the benches' waveforms
# ==============================================================================================
"""Run from the project's root with SIGNOFF_DIR set to the run's folder. The waveform must be
written by wrdata with wr_singlescale and wr_vecnames, after linearize at 0.1 ns."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames as fr  # noqa: E402
import phases  # noqa: E402

COLUMNS = ("time", "vout", "vsn", "held1", "held0", "hrng", "valid")
MAX_STEP = 0.15e-9     # linearized at 0.1 ns
MIN_LOGIC = 1.0        # the logic's high level must reach this (V)
AZ_END = 3.5 * fr.TICK          # az opens at tick 3.5 (43.75 ns)
AZ_SAMPLE = AZ_END - 0.1e-9     # last grid point of az
SETTLE_FROM = 120e-9            # settling window: 120 ns into the frame to its end
MID = fr.TF / 2
VALID_HIGH_AT = 15 * fr.TICK    # valid high from tick 10 to 16 of frames 4 on
VALID_LOW_AT = 5 * fr.TICK

BENCHES = {
    "function": [("wave.txt", "function")],
    "inl_high": [("wave.txt", "inl_high")],
    "inl_low": [("wave.txt", "inl_low")],
    "settle": [("wave.txt", "settle")],
    "mismatch": [("wave.txt", "mismatch")],
    "supply": [("phases.txt", "supply")],
    "rotator_kit": [("phases.txt", None)],
}
ROTATOR_KIT_FRAMES = 12   # benches/rotator_kit.sp: reset, then frames 0-11 on the low range


class MeasError(Exception):
    """A check that cannot run, or a waveform that disagrees with its schedule."""


# ----------------------------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------------------------
def _column_name(raw):
    """A header name as the contract spells it: v(out) and v(xdut.xbuf.sn) are vout and vsn,
    v(held1) is held1, v(xdut.smp0) is smp0; a vector saved under its own name (let vout = ...)
    stands as it is."""
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].split(".")[-1]
        if name in ("out", "sn"):
            name = "v" + name
    return name


def read_wave(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as name -> array."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"{path}: cannot read: {e.strerror}") from None
    if not lines or not lines[0].strip():
        raise MeasError(f"{path}: empty file or no header line")
    names = [_column_name(n) for n in lines[0].split()]
    if names[0] != "time":
        raise MeasError(f"{path}: first column is {names[0]!r}, not time "
                        "(wrdata needs wr_singlescale and wr_vecnames)")
    for n in set(names):
        if names.count(n) > 1:
            raise MeasError(f"{path}: column {n!r} appears {names.count(n)} times")
    missing = [c for c in columns if c not in names]
    if missing:
        raise MeasError(f"{path}: missing column(s) {' '.join(missing)}; "
                        f"header has {' '.join(names)}")
    while lines and not lines[-1].strip():
        lines.pop()
    rows = []
    for i, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasError(f"{path}:{i}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasError(f"{path}:{i}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        i = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasError(f"{path}:{i + 2}: NaN or infinite value")
    wave = {n: data[:, names.index(n)] for n in columns}
    t = wave["time"]
    steps = np.diff(t)
    if np.any(steps <= 0):
        i = int(np.argmax(steps <= 0))
        raise MeasError(f"{path}:{i + 3}: time does not increase")
    if steps.max() > MAX_STEP:
        raise MeasError(f"{path}: time step up to {steps.max() * 1e9:.3g} ns; "
                        "expected 0.1 ns (linearize)")
    wave["_path"] = path
    return wave


def at(wave, name, t):
    """Linear interpolation of a column at time(s) t."""
    return np.interp(t, wave["time"], wave[name])


# ----------------------------------------------------------------------------------------------
# Checks against the schedule
# ----------------------------------------------------------------------------------------------
def logic_threshold(wave):
    top = max(wave["held1"].max(), wave["held0"].max(), wave["valid"].max())
    if top < MIN_LOGIC:
        raise MeasError(f"{wave['_path']}: logic outputs never exceed {top:.3g} V "
                        f"(need {MIN_LOGIC} V)")
    return top / 2


def check_wave(wave, sched):
    """The file covers the schedule; held index, range and valid follow the rotator's contract."""
    path = wave["_path"]
    t = wave["time"]
    n = sched.n_frames
    last_read = fr.held_time(n - 1)
    if t[0] > fr.T0:
        raise MeasError(f"{path}: starts at {t[0] * 1e9:.4g} ns, after frame 0")
    if t[-1] < last_read - 1e-13:
        got = max(0, int(math.floor((t[-1] + fr.HOLD_OFFSET - fr.T0) / fr.TF + 1e-9)) - 1)
        raise MeasError(f"{path}: ends at {t[-1] * 1e9:.6g} ns, {got} frames held; schedule "
                        f"{sched.name} needs {sched.tstop * 1e9:.6g} ns ({n} frames)")
    if t[-1] >= sched.tstop + fr.TF:
        raise MeasError(f"{path}: runs to {t[-1] * 1e9:.6g} ns, past the schedule "
                        f"{sched.name}'s tstop {sched.tstop * 1e9:.6g} ns: wrong detector?")
    th = logic_threshold(wave)
    for m in range(1, n + 1):          # frame m presents the sample of frame m-1
        s = fr.frame_start(m)
        h1, h0 = at(wave, "held1", s + MID) > th, at(wave, "held0", s + MID) > th
        idx = 2 * int(h1) + int(h0)
        want = (m - 1) % fr.SLICES
        if idx != want:
            raise MeasError(f"{path}: frame {m} presents held index {idx}, "
                            f"schedule says slice {want}")
        if m >= fr.WARMUP:
            rng = sched.range_of(m - 1)
            if (at(wave, "hrng", s + MID) > th) != (rng == "low"):
                where = "" if sched.range else f" for frame {m - 1}'s sample"
                raise MeasError(f"{path}: frame {m}: hrng says "
                                f"{'low' if rng == 'high' else 'high'} range, schedule "
                                f"{sched.name} is {rng}{where}")
            if not at(wave, "valid", s + VALID_HIGH_AT) > th:
                raise MeasError(f"{path}: frame {m}: valid low at tick 15")
            if at(wave, "valid", s + VALID_LOW_AT) > th:
                raise MeasError(f"{path}: frame {m}: valid high at tick 5")
    for m in range(0, fr.WARMUP):
        if at(wave, "valid", fr.frame_start(m) + VALID_HIGH_AT) > th:
            raise MeasError(f"{path}: frame {m}: valid high before frame {fr.WARMUP}")


def held_values(wave, sched):
    """Held voltage of every frame's sample (frames 0..N-1)."""
    return at(wave, "vout", np.array([fr.held_time(n) for n in range(sched.n_frames)]))


# ----------------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------------
def _frames_of(sched, k, part=None):
    """Frames of slice k: from the warm-up's end, or within part (a range of frames)."""
    part = range(fr.WARMUP, sched.n_frames) if part is None else part
    return [n for n in part if n % fr.SLICES == k]


def _is(f, level):
    return abs(f - level) < 1e-9


def _finite(figs):
    for name, v in figs.items():
        if not math.isfinite(v):
            raise MeasError(f"figure {name} is {v}")
    return figs


def fig_function(sched, held):
    """Per-slice gain between the schedule's two levels (zero and one other), against 1/Cf."""
    held = np.asarray(held, dtype=float)
    nominal = 1 / fr.CF[sched.range]
    figs, errs = {}, []
    for k in range(fr.SLICES):
        ns = _frames_of(sched, k)
        zeros = [n for n in ns if sched.charges[n] == 0]
        levels = sorted({sched.charges[n] for n in ns} - {0})
        if not zeros or len(levels) != 1:
            raise MeasError(f"schedule {sched.name}: slice {k} needs zero and one other level")
        q = levels[0]
        loaded = [n for n in ns if sched.charges[n] == q]
        g = (held[loaded].mean() - held[zeros].mean()) / q
        figs[f"gain_s{k}_vpc"] = g * 1e-12
        errs.append(abs(g / nominal - 1) * 100)
    figs["gain_err_pct"] = max(errs)
    return _finite(figs)


def _memory(sched, held, k, span, loaded, part=None):
    """(zero after own loaded level - zero after own zero) / span, in %, for slice k (its zeros
    within part; the own predecessor n-4 may lie before it). loaded is a fraction of FS."""
    f = sched.fractions
    ns = [n for n in _frames_of(sched, k, part) if f[n] == 0]
    after_full = [n for n in ns if _is(f[n - fr.SLICES], loaded)]
    after_zero = [n for n in ns if f[n - fr.SLICES] == 0]
    if not after_full or not after_zero:
        raise MeasError(f"schedule {sched.name}: slice {k} lacks a zero after its own "
                        f"{loaded:g} FS or after its own zero")
    return (held[after_full].mean() - held[after_zero].mean()) / span * 100


def fig_inl(sched, held):
    """Per-slice least-squares line of held value against charge; residuals in % of its span."""
    held = np.asarray(held, dtype=float)
    figs, inls, mems = {}, [], []
    for k in range(fr.SLICES):
        ns = _frames_of(sched, k)
        q = np.array([sched.charges[n] for n in ns])
        v = held[ns]
        if len(set(q)) < 3:
            raise MeasError(f"schedule {sched.name}: slice {k} has fewer than 3 levels")
        qm, vm = q.mean(), v.mean()
        slope = np.sum((q - qm) * (v - vm)) / np.sum((q - qm) ** 2)
        span = slope * sched.qfs
        if not slope > 0:
            raise MeasError(f"slice {k}: held value does not rise with charge "
                            f"(slope {slope * 1e-12:.4g} V/pC)")
        resid = v - (vm + slope * (q - qm))
        inl = np.max(np.abs(resid)) / span * 100
        mem = _memory(sched, held, k, span, fr.INL_LOADED)
        figs[f"inl_s{k}_pct"] = inl
        figs[f"memory_s{k}_pct"] = mem
        figs[f"gain_s{k}_vpc"] = slope * 1e-12
        inls.append(inl)
        mems.append(abs(mem))
    figs["inl_pct"] = max(inls)
    figs["memory_pct"] = max(mems)
    return _finite(figs)


def settle_frames(wave, sched, column="vout", scale=100 / fr.SPAN):
    """Per presented frame m (4..N): max |column - its value at the frame's end| from 120 ns
    on, times scale (default: out in % of the 0.8 V span). Frame m presents frame m-1's sample
    while frame m's charge (a late aggressor if m is in sched.late) is sampled."""
    t, v = wave["time"], wave[column]
    out = {}
    for m in range(fr.WARMUP, sched.n_frames + 1):
        s = fr.frame_start(m)
        a, b = s + SETTLE_FROM, s + fr.TF - fr.HOLD_OFFSET
        inside = (t >= a) & (t <= b)
        ends = np.interp([a, b], t, v)
        window = np.concatenate([v[inside], ends])
        out[m] = np.max(np.abs(window - ends[1])) * scale
    return out


def az_residual(wave, sched):
    """v(sn) at the end of az, mean over frames after a full-scale presentation minus mean over
    frames after a zero presentation (V, signed). Frame m presents frame m-1's sample; the
    presentation before it is frame m-2's."""
    f = sched.fractions
    after_fs, after_zero = [], []
    for m in range(fr.WARMUP, sched.n_frames + 1):
        vsn = float(at(wave, "vsn", fr.frame_start(m) + AZ_SAMPLE))
        if _is(f[m - 2], 1):
            after_fs.append(vsn)
        elif f[m - 2] == 0:
            after_zero.append(vsn)
    if not after_fs or not after_zero:
        raise MeasError(f"schedule {sched.name}: needs presentations of both FS and zero")
    return np.mean(after_fs) - np.mean(after_zero)


def sn_minimum(wave, sched):
    """Lowest v(sn) over the presented frames (V): the flip of a full-scale bus pulls the
    floating sn down by the bus step."""
    t, v = wave["time"], wave["vsn"]
    inside = (t >= fr.frame_start(fr.WARMUP)) & (t <= fr.frame_start(sched.n_frames + 1))
    if not inside.any():
        raise MeasError(f"schedule {sched.name}: no sample of vsn in the presented frames")
    return float(np.min(v[inside]))


def fig_settle(wave, sched):
    """settle_pct and the presented frame that sets it (settle_frame); the worst of the frames
    sampled beside a late aggressor (settle_late_pct) and of the others (settle_centred_pct);
    the lowest v(sn) (sn_min_v)."""
    per = settle_frames(wave, sched)
    bias = settle_frames(wave, sched, "vbpb", 1e6)
    worst = max(per, key=per.get)
    late = [per[m] for m in per if m in sched.late]
    figs = {"settle_pct": per[worst],
            "settle_frame": float(worst),
            "settle_centred_pct": max(per[m] for m in per if m not in sched.late),
            "az_residual_uv": abs(az_residual(wave, sched)) * 1e6,
            "buf_bias_move_uv": max(bias.values()),
            "sn_min_v": sn_minimum(wave, sched)}
    if late:
        figs["settle_late_pct"] = max(late)
    return _finite(figs)


def _range_estimates(sched, held, rng, part):
    """Per slice, from the frames of part (all on range rng): zero held values, individual gain
    estimates (V/C), and memory (%)."""
    held = np.asarray(held, dtype=float)
    wrong = [n for n in part if sched.range_of(n) != rng]
    if wrong:
        raise MeasError(f"schedule {sched.name}: frame {wrong[0]} of the {rng}-range part is "
                        f"on the {sched.range_of(wrong[0])} range")
    qfs = fr.QFS[rng]
    level = fr.MISMATCH_LOADED * qfs
    out = []
    for k in range(fr.SLICES):
        ns = _frames_of(sched, k, part)
        zeros = [n for n in ns if sched.fractions[n] == 0]
        fulls = [n for n in ns if _is(sched.fractions[n], fr.MISMATCH_LOADED)]
        if not zeros or not fulls:
            raise MeasError(f"schedule {sched.name}: slice {k} needs zero and 0.9 FS samples")
        offset = held[zeros].mean()
        gains = (held[fulls] - offset) / level
        if not gains.mean() > 0:
            raise MeasError(f"{sched.name}: {rng} range: slice {k}: held value does not rise "
                            "with charge")
        mem = _memory(sched, held, k, gains.mean() * qfs, fr.MISMATCH_LOADED, part)
        out.append({"zeros": held[zeros], "gains": gains, "memory": mem})
    return out


def fig_mismatch(sched, held):
    """Gain spread, range ratio, offset spread and memory from one run on both ranges: each
    range's figures from its own part of the schedule (frames.MISMATCH_PARTS) only."""
    if len(held) != sched.n_frames:
        raise MeasError(f"schedule {sched.name}: {len(held)} held values for "
                        f"{sched.n_frames} frames")
    est = {rng: _range_estimates(sched, held, rng, part)
           for rng, part in fr.MISMATCH_PARTS.items()}
    figs, spreads, mems = {}, [], []
    for rng, slices in est.items():
        g = np.concatenate([s["gains"] for s in slices])
        spread = (g.max() - g.min()) / g.mean() * 100
        figs[f"gain_spread_{rng}_pct"] = spread
        spreads.append(spread)
        for k, s in enumerate(slices):
            figs[f"gain_{rng}_s{k}_vpc"] = s["gains"].mean() * 1e-12
            figs[f"memory_{rng}_s{k}_pct"] = s["memory"]
            mems.append(abs(s["memory"]))
    ratios = []
    for k in range(fr.SLICES):
        r = est["high"][k]["gains"].mean() / est["low"][k]["gains"].mean()
        figs[f"ratio_s{k}"] = r
        ratios.append(abs(r / 16 - 1) * 100)
    zeros = np.concatenate([s["zeros"] for s in est["high"]])
    figs["gain_spread_pct"] = max(spreads)
    figs["ratio_err_pct"] = max(ratios)
    figs["offset_spread_mv"] = (zeros.max() - zeros.min()) * 1e3
    figs["memory_pct"] = max(mems)
    return _finite(figs)


def fig_rotator_kit(wave):
    """Edges off the table, edges matched and their delay after the table's clock edge."""
    try:
        per, total = phases.count_off(wave, 1, ROTATOR_KIT_FRAMES)
        delays = phases.edge_delays(wave, 1, ROTATOR_KIT_FRAMES)
    except ValueError as e:
        raise MeasError(f"{wave['_path']}: {e}") from None
    if not delays:
        raise MeasError(f"{wave['_path']}: no edge matches the table")
    figs = {f"edges_off_{name}": float(v) for name, v in per.items() if v}
    figs["edges_off"] = float(total)
    figs["edges_matched"] = float(len(delays))
    figs["delay_min_ns"] = min(delays) * 1e9
    figs["delay_max_ns"] = max(delays) * 1e9
    return figs


# ----------------------------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------------------------
def measure(bench, folder):
    """Figures of one bench run from the waveform file(s) in folder."""
    if bench not in BENCHES:
        raise MeasError(f"unknown bench {bench!r}; one of {' '.join(BENCHES)}")
    if bench == "supply":
        sched = fr.SCHEDULES["supply"]
        wave = read_wave(os.path.join(folder, BENCHES[bench][0][0]), ("time",) + phases.SIGNALS)
        try:
            per, total = phases.count_off(wave, sched.range == "low", sched.n_frames + 1)
        except ValueError as e:
            raise MeasError(f"{wave['_path']}: {e}") from None
        figs = {f"edges_off_{name}": float(v) for name, v in per.items() if v}
        figs["edges_off"] = float(total)
        return figs
    if bench == "rotator_kit":
        return fig_rotator_kit(read_wave(os.path.join(folder, BENCHES[bench][0][0]),
                                         ("time",) + phases.SIGNALS))
    loaded = []
    columns = COLUMNS + (("vbpb",) if bench == "settle" else ())
    for fname, sname in BENCHES[bench]:
        sched = fr.SCHEDULES[sname]
        wave = read_wave(os.path.join(folder, fname), columns)
        check_wave(wave, sched)
        loaded.append((sched, wave))
    if bench == "function":
        s, w = loaded[0]
        return fig_function(s, held_values(w, s))
    if bench in ("inl_high", "inl_low"):
        s, w = loaded[0]
        return fig_inl(s, held_values(w, s))
    if bench == "settle":
        s, w = loaded[0]
        return fig_settle(w, s)
    s, w = loaded[0]
    return fig_mismatch(s, held_values(w, s))


def main(argv, env=None):
    env = os.environ if env is None else env
    if len(argv) != 2:
        print(f"usage: python3 benches/post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = env.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasError("SIGNOFF_DIR is not set")
        figs = measure(bench, folder)
    except MeasError as e:
        print(f"post {bench}: error: {e}", file=sys.stderr)
        return 1
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
