#!/usr/bin/env python3
# ==============================================================================================
# plot_datasheet.py  the datasheet's curves from bench runs
# ==============================================================================================
"""python3 tools/plot_datasheet.py KIND PNG RUN...

KIND is one of transfer, settle, noise, supply, phases. Each RUN is a `signoff sim --out` or
`signoff run` folder; RUN:CORNER takes one corner of it, and noise and supply take every
corner of their runs. A waveform is checked
against its schedule, as benches/post.py checks it, before it is plotted; a run that gives no
figure stops the plot.
"""

import glob
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402
import phases  # noqa: E402
import post  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
NOISE_TERMS = ("qn_sample_fc", "qn_handover_fc", "qn_reset_fc", "qn_hold_fc", "qn_buffer_fc")
NOISE_LABELS = ("sample", "handed over", "reset", "hold", "buffer")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------
def run_folders(run, bench):
    """{corner: folder} of BENCH under a `signoff sim --out` or `signoff run` folder. RUN:CORNER
    keeps one corner."""
    corner = None
    if ":" in run:
        run, corner = run.rsplit(":", 1)
    found = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "run.log")))
    folders = {os.path.basename(os.path.dirname(f)): os.path.dirname(f) for f in found}
    if corner is not None:
        folders = {c: f for c, f in folders.items() if c == corner}
    if not folders:
        raise PlotError(f"{run}: no run of {bench}" + (f" at {corner}" if corner else ""))
    return folders


def run_folder(run, bench):
    """The one corner folder of BENCH under RUN (or RUN:CORNER), and its corner."""
    folders = run_folders(run, bench)
    if len(folders) != 1:
        raise PlotError(f"{run}: expected one run of {bench}, found {len(folders)}; "
                        "name one corner as RUN:CORNER")
    corner, folder = next(iter(folders.items()))
    return folder, corner


def printed_figures(log):
    """Figures printed as `name = value` in an ngspice log; a non-finite one fails."""
    if not os.path.exists(log):
        raise PlotError(f"missing log {log}")
    figs = {}
    with open(log) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                v = float(m.group(2))
                if not np.isfinite(v):
                    raise PlotError(f"{log}: {m.group(1)} is {m.group(2)}")
                figs[m.group(1)] = v
    return figs


def by_corner(runs, bench):
    """{corner: figures} from runs of one bench, each at one or more distinct corners."""
    out = {}
    for run in runs:
        for corner, folder in run_folders(run, bench).items():
            if corner in out:
                raise PlotError(f"two runs of {bench} at {corner}")
            out[corner] = printed_figures(os.path.join(folder, "run.log"))
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise PlotError(f"{bench}: no run at {' '.join(missing)}")
    return out


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ----------------------------------------------------------------------------------------------
# Transfer and INL
# ----------------------------------------------------------------------------------------------
def transfer_points(run, bench):
    """Per slice: charges (C), held values (V), residuals from its least-squares line (% FS)."""
    folder, corner = run_folder(run, bench)
    sched = fr.SCHEDULES[bench]
    wave = post.read_wave(os.path.join(folder, "wave.txt"))
    post.check_wave(wave, sched)
    held = np.asarray(post.held_values(wave, sched))
    points = []
    for k in range(fr.SLICES):
        ns = post._frames_of(sched, k)
        q = np.array([sched.charges[n] for n in ns])
        v = held[ns]
        slope, icept = np.polyfit(q, v, 1)
        resid = (v - (icept + slope * q)) / (slope * sched.qfs) * 100
        order = np.argsort(q)
        points.append((q[order], v[order], resid[order]))
    return corner, sched, points


def plot_transfer(png, runs):
    if len(runs) != 2:
        raise PlotError("transfer needs the runs of inl_high and inl_low")
    plt = _pyplot()
    fig, axes = plt.subplots(2, 2, figsize=(9, 6), dpi=100)
    for col, (run, bench, title) in enumerate(((runs[0], "inl_high", "high range, 0.4 pC FS"),
                                               (runs[1], "inl_low", "low range, 6.4 pC FS"))):
        corner, sched, points = transfer_points(run, bench)
        for k, (q, v, r) in enumerate(points):
            axes[0][col].plot(q * 1e12, v, "o", markersize=3, label=f"slice {k}")
            axes[1][col].plot(q * 1e12, r, "o", markersize=3, label=f"slice {k}")
        axes[0][col].set_title(f"{title} ({corner})", fontsize=10)
        axes[0][col].set_ylabel("held out (V)")
        axes[1][col].set_ylabel("INL (% FS)")
        axes[1][col].set_xlabel("charge (pC)")
        axes[1][col].axhline(0.1, color="tab:red", linewidth=0.8, linestyle="--")
        axes[1][col].axhline(-0.1, color="tab:red", linewidth=0.8, linestyle="--",
                             label="limit")
        axes[1][col].set_ylim(-0.12, 0.12)
        for ax in axes[:, col]:
            ax.grid(True, color="0.9")
    axes[1][1].legend(fontsize=7, loc="lower right", ncol=2)
    fig.suptitle("KNIVA transfer and INL, drawn slice extracted", fontsize=11)
    fig.tight_layout()
    fig.savefig(png)


# ----------------------------------------------------------------------------------------------
# Hold settling
# ----------------------------------------------------------------------------------------------
def plot_settle(png, runs):
    if len(runs) != 1:
        raise PlotError("settle needs one run of the settle bench")
    folder, corner = run_folder(runs[0], "settle")
    sched = fr.SCHEDULES["settle"]
    wave = post.read_wave(os.path.join(folder, "wave.txt"), post.COLUMNS + ("vbpb",))
    post.check_wave(wave, sched)
    plt = _pyplot()
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    t, v = wave["time"], wave["vout"]
    band = fr.SPAN * 0.025e-2
    for m in range(fr.WARMUP + 1, sched.n_frames + 1):
        s = fr.frame_start(m)
        inside = (t >= s) & (t <= s + fr.TF)
        end = float(np.interp(s + fr.TF - fr.HOLD_OFFSET, t, v))
        x = (t[inside] - s) * 1e9
        axes[0].plot(x, v[inside], linewidth=0.8)
        axes[1].plot(x, (v[inside] - end) * 1e3, linewidth=0.8)
    axes[0].set_ylabel("v(out) (V)")
    axes[1].set_ylabel("v(out) - final (mV)")
    axes[1].axhspan(-band * 1e3, band * 1e3, xmin=0.6, color="tab:green", alpha=0.2,
                    label="0.025 % FS from 120 ns")
    axes[1].set_ylim(-0.5, 0.5)
    axes[1].legend(fontsize=8, loc="upper right")
    for ax in axes:
        ax.set_xlabel("time into the frame (ns)")
        ax.axvline(120, color="0.6", linewidth=0.8, linestyle="--")
        ax.set_xlim(0, 200)
        ax.grid(True, color="0.9")
    fig.suptitle(f"Held output on 2 pF, full scale and zero in turn on both ranges ({corner}, "
                 "drawn slice extracted)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png)


# ----------------------------------------------------------------------------------------------
# Noise terms
# ----------------------------------------------------------------------------------------------
def plot_noise(png, runs):
    figs = by_corner(runs, "noise")
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(8, 3.6), dpi=100)
    width = 0.8 / (len(NOISE_TERMS) + 1)
    x = np.arange(len(CORNERS))
    for i, (term, label) in enumerate(zip(NOISE_TERMS + ("qn_fc",), NOISE_LABELS + ("total",))):
        try:
            vals = [figs[c][term] for c in CORNERS]
        except KeyError as e:
            raise PlotError(f"noise: a run printed no {e}") from None
        ax.bar(x + (i - len(NOISE_TERMS) / 2) * width, vals, width,
               label=label, color="0.3" if term == "qn_fc" else None)
    ax.axhline(0.3, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("input-referred (fC rms)")
    ax.legend(fontsize=8, ncol=4, loc="upper right")
    ax.set_ylim(0, 0.42)
    ax.set_title("High-range noise terms with the 2 pF detector (estimate from .noise, "
                 "schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png)


# ----------------------------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------------------------
def plot_supply(png, runs):
    figs = by_corner(runs, "supply")
    try:
        vals = [figs[c]["idd_ma"] for c in CORNERS]
    except KeyError:
        raise PlotError("supply: a run printed no idd_ma") from None
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.bar(CORNERS, vals, color="tab:blue", width=0.5)
    for i, v in enumerate(vals):
        ax.text(i, v + 0.03, f"{v:.3f}", ha="center", fontsize=9)
    ax.axhline(3.4, color="tab:red", linewidth=0.8, linestyle="--",
               label="limit at tt, 3.4 mA")
    ax.set_ylabel("supply current (mA)")
    ax.set_ylim(0, 4.2)
    ax.legend(fontsize=8, loc="upper right")
    ax.set_title("Supply current over the corners, running frames", fontsize=10)
    fig.tight_layout()
    fig.savefig(png)


# ----------------------------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------------------------
def plot_phases(png, runs):
    if len(runs) != 1:
        raise PlotError("phases needs one run of the supply bench")
    folder, corner = run_folder(runs[0], "supply")
    wave = post.read_wave(os.path.join(folder, "phases.txt"), ("time",) + phases.SIGNALS)
    th = post.logic_threshold(wave)
    names = [s for s in phases.SIGNALS]
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(9, 6.5), dpi=100)
    t0 = fr.frame_start(0)
    t = (wave["time"] - t0) / fr.TICK
    keep = (t >= -2) & (t <= 4 * fr.TICKS + 1)
    for i, name in enumerate(names):
        level = (wave[name][keep] > th).astype(float)
        y = len(names) - 1 - i
        ax.plot(t[keep], y + 0.7 * level, linewidth=1.0, color="tab:blue")
        ax.text(-2.5, y + 0.2, name, ha="right", fontsize=8)
    for n in range(5):
        ax.axvline(n * fr.TICKS, color="0.6", linewidth=0.8)
        if n < 4:
            ax.text(n * fr.TICKS + 8, len(names) + 0.1, f"frame {n}", ha="center", fontsize=8)
    ax.set_xlim(-2, 4 * fr.TICKS + 1)
    ax.set_ylim(-0.5, len(names) + 0.6)
    ax.set_yticks([])
    ax.set_xticks(range(0, 4 * fr.TICKS + 1, 4))
    ax.set_xlabel("ticks of 12.5 ns from frame 0")
    ax.set_title(f"Rotator outputs, low range, after reset (kit cells at transistor level, "
                 f"{corner})", fontsize=10)
    fig.tight_layout()
    fig.savefig(png)


KINDS = {"transfer": plot_transfer, "settle": plot_settle, "noise": plot_noise,
         "supply": plot_supply, "phases": plot_phases}


def main(argv):
    if len(argv) < 4 or argv[1] not in KINDS:
        print(f"usage: python3 tools/plot_datasheet.py {{{'|'.join(KINDS)}}} PNG RUN...",
              file=sys.stderr)
        return 2
    try:
        KINDS[argv[1]](argv[2], argv[3:])
    except (PlotError, post.MeasError) as e:
        print(f"plot_datasheet: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
