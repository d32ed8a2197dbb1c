#!/usr/bin/env python3
# ==============================================================================================
# plot_function.py  function bench output as a PNG
# ==============================================================================================
"""The waveform is checked against the function schedule, as benches/post.py checks it,
before it is plotted."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402
import post  # noqa: E402

TITLE = ("KNIVA function bench, high range: drawn slice extracted, typical corner "
         "(tt, 1.8 V, 27 C)")


def plot(wave, sched, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t_ns = (wave["time"] - fr.T0) * 1e9
    th = post.logic_threshold(wave)
    held = post.held_values(wave, sched)

    fig, ax = plt.subplots(figsize=(9, 4), dpi=100)
    ax.fill_between(t_ns, 0, 1, where=wave["valid"] > th, transform=ax.get_xaxis_transform(),
                    color="tab:green", alpha=0.12, linewidth=0, label="valid")
    ax.plot(t_ns, wave["vout"], color="tab:blue", linewidth=1.0, label="v(out)")
    reads = [(fr.held_time(n) - fr.T0) * 1e9 for n in range(fr.WARMUP, sched.n_frames)]
    ax.plot(reads, held[fr.WARMUP:], "o", color="tab:red", markersize=3,
            label="held value read")
    ax.set_xlabel("time from frame 0 (ns)")
    ax.set_ylabel("v(out) (V)")
    ax.set_xlim(-fr.T0 * 1e9, (sched.tstop - fr.T0) * 1e9)
    ax.set_ylim(fr.VREF - 0.05, fr.VREF + fr.SPAN + 0.15)    # full scale, room for the legend
    for n in range(sched.n_frames + 1):
        ax.axvline(n * fr.TF * 1e9, color="0.85", linewidth=0.5, zorder=0)

    q = ax.twinx()
    starts = [n * fr.TF * 1e9 for n in range(sched.n_frames)]
    q.bar(starts, [c * 1e12 for c in sched.charges], width=fr.TF * 1e9, align="edge",
          color="tab:orange", alpha=0.25, label="charge in its sample frame")
    q.set_ylabel("injected charge (pC)")
    q.set_ylim(0, 2 * sched.qfs * 1e12)

    lines = ax.get_legend_handles_labels()
    bars = q.get_legend_handles_labels()
    ax.legend(lines[0] + bars[0], lines[1] + bars[1], loc="upper left", fontsize=7, ncol=4)
    ax.set_title(TITLE, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/plot_function.py WAVE PNG", file=sys.stderr)
        return 2
    sched = fr.SCHEDULES["function"]
    try:
        wave = post.read_wave(argv[1])
        post.check_wave(wave, sched)
    except post.MeasError as e:
        print(f"plot_function: error: {e}", file=sys.stderr)
        return 1
    plot(wave, sched, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
