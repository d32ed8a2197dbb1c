#!/usr/bin/env python3
# ==============================================================================================
# records.py  long records on the channel model alone
# ==============================================================================================
"""python3 benches/model/records.py {linearity|stream} {stimuli|result} DIR PARAMS

stimuli writes stim.txt, rng.txt and tstop.txt into DIR; result reads DIR/out.txt, which
benches/model/model_tb.sv wrote with the parameter file PARAMS, and prints the figures."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
import frames as fr  # noqa: E402
import model as mb  # noqa: E402

SEED = 20261223

# ----------------------------------------------------------------------------------------------
# Linearity: 64 levels on each range
# ----------------------------------------------------------------------------------------------
# Frames 0-3 warm-up on the high range; 256 frames of levels 0..63/63 FS, each of the four
# slices taking all 64 levels in its own shuffled order; 4 zeros while rng rises (the low range
# from the frame after them, two frames after the rise); then the same on the low range.
LEVELS = 64
PART = LEVELS * fr.SLICES


def linearity_schedule():
    rng = np.random.default_rng(SEED)
    part = np.zeros(PART)
    for k in range(fr.SLICES):
        part[k::fr.SLICES] = rng.permutation(LEVELS) / (LEVELS - 1)
    fractions = [0.0] * 4 + list(part) + [0.0] * 4 + list(part)
    low_from = 4 + PART + 4
    ranges = ["high"] * low_from + ["low"] * (len(fractions) - low_from)
    return fr.Schedule("linearity", None, fractions, ranges=ranges), low_from


def linearity_parts():
    _, low_from = linearity_schedule()
    return {"high": range(4, 4 + PART), "low": range(low_from, low_from + PART)}


def linearity_result(out, params):
    sched, _ = linearity_schedule()
    wave = mb.read_table(out, mb.MODEL_COLUMNS)
    mb.covers(wave, fr.held_time(sched.n_frames - 1))
    held = mb.at(wave, "out", [fr.held_time(n) for n in range(sched.n_frames)])
    figs = {}
    for rng, part in linearity_parts().items():
        worst = 0.0
        for k in range(fr.SLICES):
            ns = [n for n in part if n % fr.SLICES == k]
            q = np.array([sched.charges[n] for n in ns])
            v = held[ns]
            slope, icept = np.polyfit(q, v, 1)
            inl = np.max(np.abs(v - (icept + slope * q))) / (slope * fr.QFS[rng]) * 100
            figs[f"inl_{rng}_s{k}_pct"] = inl
            worst = max(worst, inl)
        figs[f"inl_{rng}_pct"] = worst
    return figs


# ----------------------------------------------------------------------------------------------
# Fluorescence-like stream
# ----------------------------------------------------------------------------------------------
# 10 us of exponential pulses (1 ns rise, 25 ns decay) on the high range, Poisson arrivals at
# 20 per us, charges exponential with a mean of 15 fC, from frame 4 on; frames of more than
# full scale are counted, not clipped. The current is written at 0.5 ns corners.
STREAM_FROM = fr.frame_start(4)
STREAM_LEN = 10e-6
RATE = 20e6
MEAN_Q = 15e-15
RISE, DECAY = 1e-9, 25e-9
STEP = 0.5e-9


def stream_pulses():
    rng = np.random.default_rng(SEED)
    n = rng.poisson(RATE * STREAM_LEN)
    t = np.sort(rng.uniform(STREAM_FROM, STREAM_FROM + STREAM_LEN, n))
    q = rng.exponential(MEAN_Q, n)
    return t, q


def stream_current(t_grid, arrivals, charges):
    i = np.zeros_like(t_grid)
    for t0, q in zip(arrivals, charges):
        dt = t_grid - t0
        on = dt > 0
        # (1 - exp(-dt/RISE)) exp(-dt/DECAY), scaled to carry q
        shape = (1 - np.exp(-dt[on] / RISE)) * np.exp(-dt[on] / DECAY)
        area = DECAY - DECAY * RISE / (DECAY + RISE)
        i[on] += q * shape / area
    return i


def stream_grid():
    n_frames = int(round((STREAM_FROM + STREAM_LEN - fr.T0) / fr.TF)) + 4
    tstop = fr.tstop(n_frames)
    return np.arange(0, tstop + STEP / 2, STEP), n_frames


def stream_stimuli(folder):
    t, n_frames = stream_grid()
    arrivals, charges = stream_pulses()
    i = stream_current(t, arrivals, charges)
    with open(os.path.join(folder, "stim.txt"), "w") as f:
        f.write("".join(f"{a:.12g} {b:.9g}\n" for a, b in zip(t, i)))
    with open(os.path.join(folder, "rng.txt"), "w") as f:
        f.write("0 0\n")
    return fr.tstop(n_frames)


def frame_charges(t, i, n_frames):
    """Charge of each frame, frame n from its start to the next (the input breaks at the frame
    edge), from the running trapezoid integral taken at the edges, which lie on the grid."""
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    edges = np.interp([fr.frame_start(n) for n in range(n_frames + 1)], t, cum)
    return np.diff(edges)


def stream_result(folder, params):
    t, n_frames = stream_grid()
    arrivals, charges = stream_pulses()
    i = stream_current(t, arrivals, charges)
    q_in = frame_charges(t, i, n_frames)
    wave = mb.read_table(os.path.join(folder, "out.txt"), mb.MODEL_COLUMNS)
    mb.covers(wave, fr.held_time(n_frames - 1))
    held = mb.at(wave, "out", [fr.held_time(n) for n in range(n_frames)])
    # charge read back from each held output with the model's own gain and offsets
    base = params["vref"] + params["offset_hi"] + params["buf_offset"]
    q_out = np.empty(n_frames)
    last = params["vref"]
    for n in range(n_frames):
        v = held[n] - params["az_prev"] * (last - params["vref"])
        q_out[n] = (v - base) / params["gain_hi"]
        last = held[n]
    frames = range(4, n_frames)
    total_in, total_out = q_in[4:].sum(), q_out[4:].sum()
    dev = (q_out[4:] - q_in[4:]) / fr.QFS["high"] * 100
    return {"pulses": float(len(arrivals)),
            "frames": float(len(frames)),
            "frames_over_fs": float(np.sum(q_in[4:] > fr.QFS["high"])),
            "charge_in_pc": total_in * 1e12,
            "charge_out_pc": total_out * 1e12,
            "charge_balance_pct": (total_out / total_in - 1) * 100,
            "frame_dev_max_pct_fs": float(np.max(np.abs(dev))),
            "frame_dev_rms_pct_fs": float(np.sqrt(np.mean(dev ** 2)))}


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 5 or argv[1] not in ("linearity", "stream") or argv[2] not in ("stimuli",
                                                                                  "result"):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    record, step, folder, params_path = argv[1:]
    try:
        params = mb.read_params(params_path)
        if step == "stimuli":
            if record == "linearity":
                sched, low_from = linearity_schedule()
                with open(os.path.join(folder, "stim.txt"), "w") as f:
                    f.write(mb.stimulus_text(sched))
                with open(os.path.join(folder, "rng.txt"), "w") as f:
                    f.write(mb.rng_text(0, fr.frame_start(low_from - 3) + fr.TF / 2))
                tstop = sched.tstop
            else:
                tstop = stream_stimuli(folder)
            with open(os.path.join(folder, "tstop.txt"), "w") as f:
                f.write(f"{tstop * 1e9:.6g}\n")
            return 0
        if record == "linearity":
            figs = linearity_result(os.path.join(folder, "out.txt"), params)
        else:
            figs = stream_result(folder, params)
    except mb.BenchError as e:
        print(f"records {record}: error: {e}", file=sys.stderr)
        return 1
    mb.print_figs(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
