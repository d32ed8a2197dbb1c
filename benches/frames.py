#!/usr/bin/env python3
# ==============================================================================================
# frames.py  detector charge of every frame, per schedule
# ==============================================================================================
"""Running this file rewrites the generated detector subcircuits, benches/det_<name>.inc, one
for each schedule."""

import os
import sys

# ----------------------------------------------------------------------------------------------
# Timing and transfer
# ----------------------------------------------------------------------------------------------
T0 = 200e-9          # tick 0 of frame 0
TF = 200e-9          # frame
TICK = 12.5e-9       # 80 MHz clock
TICKS = 16           # ticks per frame
SLICES = 4
WARMUP = 4           # frames 0-3: zero charge, one per slice
PULSE_START = 50e-9  # triangle from 50 ns ...
PULSE_END = 150e-9   # ... to 150 ns into the frame
LATE_START = 160e-9  # late aggressor: triangle from 160 ns ...
LATE_END = 180e-9    # ... to 180 ns, 20 ns before the frame's end
HOLD_OFFSET = 0.25e-9  # held value read this long before the end of its presented frame
VREF = 0.45
SPAN = 0.8           # output span of full scale, both ranges
CF = {"high": 0.5e-12, "low": 8e-12}
QFS = {"high": 0.4e-12, "low": 6.4e-12}
QLATE = {"high": 0.4e-12, "low": 2.5e-12}   # charge of a late frame in its last 20 ns
RANGES = ("high", "low")


def frame_start(n):
    """Start of frame n (s)."""
    return T0 + n * TF


def held_time(n):
    """Time at which the sample of frame n is read on `out` (s)."""
    return T0 + (n + 2) * TF - HOLD_OFFSET


def tstop(n_frames):
    """Stop time of a deck running n_frames sampled frames (s)."""
    return T0 + (n_frames + 1) * TF


def nominal_out(q, rng):
    """Nominal held voltage for charge q on range rng."""
    return VREF + q / CF[rng]


# ----------------------------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------------------------
# charge per frame as a fraction of full scale
W = [0, 0, 0, 0]  # warm-up

# function (high range): 0.3 pC of the 0.4 pC FS once and 0 once on every slice. Frames 4-7
# put 0.3 pC on slices 0 and 2, frames 8-11 on slices 1 and 3, so each level meets both a
# loaded and an empty predecessor somewhere.
FUNCTION = W + [0.75, 0, 0.75, 0,
                0, 0.75, 0, 0.75]

# inl_high, inl_low: seven levels, 0 to FS in sixths, and a second zero: eight samples per
# slice. Each slice's own order is a different shuffle, chosen so that neither its previous
# own sample nor the frame before it correlates with its level (a memory term then shows as
# scatter, not as bow). Each slice holds the run FS, 0, 0 in its own sequence, at a
# different place: a zero after its own FS and a zero after its own zero, for the memory
# figure (design review R1).
#   slice 0: 3/6 4/6 6/6 0 0 2/6 5/6 1/6
#   slice 1: 6/6 0 0 1/6 2/6 3/6 5/6 4/6
#   slice 2: 4/6 1/6 2/6 3/6 5/6 6/6 0 0
#   slice 3: 1/6 5/6 2/6 4/6 6/6 0 0 3/6
INL = W + [3/6, 6/6, 4/6, 1/6,
           4/6, 0,   1/6, 5/6,
           6/6, 0,   2/6, 2/6,
           0,   1/6, 3/6, 4/6,
           0,   2/6, 5/6, 6/6,
           2/6, 3/6, 6/6, 0,
           5/6, 5/6, 0,   0,
           1/6, 4/6, 0,   3/6]
INL_LOADED = 1       # the memory figure's loaded predecessor: full scale

# settle: full scale and zero alternating, so that every presented frame steps the output by
# the whole 0.8 V span from the one before (and the buffer's auto-zero starts each frame from
# either end of the span). Frames 4-11 on the high range, 12-17 on the low range, where a
# full-scale sample slews its integrator while the zero before it is held. The deck raises rng
# in the middle of frame 9, so slices entering discharge from frame 10 on latch the low range.
# Frames 10, 12 and 14 are late (design review R23): the sampling slice takes the last QLATE of
# its full scale in 20 ns ending at 180 ns, while another slice holds a zero: a high-range
# late pulse beside a held high-range zero (frame 10), a low-range one beside a held high-range
# zero (12, where the range changes) and beside a held low-range zero (14). Frames 4, 6, 8 and
# 16 stay centred.
SETTLE = W + [1, 0] * 4 + [1, 0] * 3
SETTLE_LATE = (10, 12, 14)
T_RNG_SETTLE = T0 + 9.5 * TF   # rng rises (2.1 us)
SETTLE_LOW_FROM = 12           # first frame sampled on the low range
SETTLE_RANGES = ["high"] * SETTLE_LOW_FROM + ["low"] * (len(SETTLE) - SETTLE_LOW_FROM)
SETTLE_NOTE = (f"rng rises at {round(T_RNG_SETTLE * 1e9)} ns (middle of frame 9); high range "
               "in frames 4-11, low range in frames 12-17.",)

# mismatch: one transient on both ranges. Frames 0-3 warm-up; frames 4-20 the high-range
# part; frames 21-24 zeros while the range changes; frames 25-41 the low-range part. The deck
# raises rng at T_RNG, the middle of frame 20: slices entering discharge from frame 21 on latch
# the low range, so the samples of frames 0-22 are high range and 23-41 low range (frames 21
# and 22 are high-range zeros, 23 and 24 low-range zeros).
# Both parts run the same 17 frames of zero and 0.9 FS, the shortest that an exhaustive search
# finds: given zeros in the 4 frames before the part, on each slice each level, 0 and 0.9 FS,
# has both a zero and a 0.9 FS predecessor, its own (4 frames earlier) and the frame before
# (design review R1, R5). Four or five samples per slice per part.
_M = 0.9
MISMATCH_LOADED = _M  # the memory figure's loaded predecessor
MISMATCH_PART = [0,  0,  _M, 0,
                 _M, _M, _M, _M,
                 0,  _M, 0,  _M,
                 _M, 0,  0,  0,
                 _M]
T_RNG = T0 + 20.5 * TF   # rng rises (4.3 us)
MISMATCH_LOW_FROM = 23   # first frame sampled on the low range
MISMATCH_PARTS = {"high": range(4, 21), "low": range(25, 42)}
MISMATCH = W + MISMATCH_PART + [0, 0, 0, 0] + MISMATCH_PART
MISMATCH_RANGES = (["high"] * MISMATCH_LOW_FROM
                   + ["low"] * (len(MISMATCH) - MISMATCH_LOW_FROM))
MISMATCH_NOTE = (f"rng rises at {round(T_RNG * 1e9)} ns (middle of frame 20); each slice "
                 "latches it entering discharge,",
                 "two frames before it samples. High-range part frames 4-20, low-range part "
                 "frames 25-41.")

# supply: the low range, so that every phase line moves (grp too), half of full scale in
# frames 0-2; the deck runs from reset to the end of frame 3.
SUPPLY = [0.5, 0.5, 0.5]


class Schedule:
    """Charges (C) for frames 0..N-1 on one range (rng), or on a range per frame (rng None,
    ranges a list of one range per frame; .range is then None). note: lines for the .inc
    comment. late: frames whose last QLATE of charge comes from LATE_START to LATE_END (the
    rest, if any, as the centred triangle)."""

    def __init__(self, name, rng, fractions, ranges=None, note=None, late=()):
        self.name = name
        self.note = tuple(note or ())
        self.fractions = list(fractions)
        if ranges is None:
            if rng not in RANGES:
                raise ValueError(f"unknown range {rng!r}")
            self._ranges = [rng] * len(self.fractions)
        else:
            if rng is not None:
                raise ValueError(f"schedule {name}: give one range or a range per frame")
            self._ranges = list(ranges)
            if len(self._ranges) != len(self.fractions):
                raise ValueError(f"schedule {name}: {len(self._ranges)} ranges for "
                                 f"{len(self.fractions)} frames")
            bad = sorted({r for r in self._ranges if r not in RANGES}, key=str)
            if bad:
                raise ValueError(f"unknown range(s) {' '.join(map(repr, bad))}")
        self.range = rng
        self.charges = [f * QFS[r] for f, r in zip(self.fractions, self._ranges)]
        self.late = tuple(sorted(late))
        for n in self.late:
            if not 0 <= n < len(self.charges):
                raise ValueError(f"schedule {name}: late frame {n} outside 0-"
                                 f"{len(self.charges) - 1}")
            if self.charges[n] < QLATE[self._ranges[n]] * (1 - 1e-9):
                raise ValueError(f"schedule {name}: late frame {n} holds less than "
                                 f"{QLATE[self._ranges[n]] * 1e12:g} pC")

    def pulses(self, n):
        """(centred charge, late charge) of frame n (C)."""
        q = self.charges[n]
        if n not in self.late:
            return q, 0.0
        late = QLATE[self._ranges[n]]
        return max(q - late, 0.0), late

    @property
    def n_frames(self):
        return len(self.charges)

    @property
    def tstop(self):
        return tstop(self.n_frames)

    @property
    def qfs(self):
        if self.range is None:
            raise ValueError(f"schedule {self.name} has a range per frame: use qfs_of(n)")
        return QFS[self.range]

    def range_of(self, n):
        """Range frame n's sample is taken on."""
        return self._ranges[n]

    def qfs_of(self, n):
        return QFS[self._ranges[n]]

    def range_runs(self):
        """(first frame, last frame, range) of each run of frames on one range."""
        runs = []
        for n, r in enumerate(self._ranges):
            if runs and runs[-1][2] == r:
                runs[-1][1] = n
            else:
                runs.append([n, n, r])
        return [tuple(x) for x in runs]

    def slice_of(self, n):
        return n % SLICES


SCHEDULES = {
    "function": Schedule("function", "high", FUNCTION),
    "inl_high": Schedule("inl_high", "high", INL),
    "inl_low": Schedule("inl_low", "low", INL),
    "settle": Schedule("settle", None, SETTLE, ranges=SETTLE_RANGES, note=SETTLE_NOTE,
                       late=SETTLE_LATE),
    "mismatch": Schedule("mismatch", None, MISMATCH, ranges=MISMATCH_RANGES,
                         note=MISMATCH_NOTE),
    "supply": Schedule("supply", "low", SUPPLY),
}


# ----------------------------------------------------------------------------------------------
# Detector subcircuits
# ----------------------------------------------------------------------------------------------
def _ns(t):
    """Seconds to an ngspice time in ns, exact for the 0.1 ns grid used here."""
    v = round(t * 1e9, 6)
    return f"{v:g}n"


def pwl_points(schedule):
    """(time s, current A) corners of the detector current for a schedule."""
    pts = [(0.0, 0.0)]
    for n in range(schedule.n_frames):
        s = frame_start(n)
        for q, a, b in zip(schedule.pulses(n), (PULSE_START, LATE_START), (PULSE_END, LATE_END)):
            if q > 1e-9 * QFS["high"]:
                pts += [(s + a, 0.0), (s + (a + b) / 2, 2 * q / (b - a)), (s + b, 0.0)]
    pts.append((schedule.tstop, 0.0))
    return pts


def inc_text(schedule):
    """Text of benches/det_<name>.inc."""
    s = schedule
    lines = [
        f"* det_{s.name}: bench detector current for the {s.name} schedule",
        "* Generated by benches/frames.py (python3 benches/frames.py); do not edit by hand.",
    ]
    if s.range is not None:
        lines.append(f"* {s.range} range, FS {s.qfs * 1e12:g} pC, {s.n_frames} frames; frame n "
                     f"starts at {T0 * 1e9:g} ns + n * {TF * 1e9:g} ns; slice n mod 4 samples it.")
    else:
        lines.append(f"* {s.n_frames} frames; frame n starts at {T0 * 1e9:g} ns + n * "
                     f"{TF * 1e9:g} ns; slice n mod 4 samples it.")
        runs = ", ".join(f"{r} (FS {QFS[r] * 1e12:g} pC) in frames {a}-{b}"
                         for a, b, r in s.range_runs())
        lines.append(f"* Range per sample: {runs}.")
    lines += [f"* {line}" for line in s.note]
    lines.append("* Triangle from 50 ns to 150 ns into the frame, peak 2*Q/100 ns, positive out of "
                 "`in`.")
    if s.late:
        ql = " or ".join(f"{QLATE[r] * 1e12:g} pC ({r})"
                         for r in RANGES if any(s.range_of(n) == r for n in s.late))
        lines.append(f"* Late frames {' '.join(map(str, s.late))}: the last QL of Q, {ql},")
        lines.append("* as a triangle from 160 ns to 180 ns, peak 2*QL/20 ns.")
    lines.append("* Charge per frame (pC):")
    for base in range(0, s.n_frames, 4):
        qs = " ".join(f"{q * 1e12:.6g}" for q in s.charges[base:base + 4])
        tag = ""
        if s.range is None:
            rs = [s.range_of(n) for n in range(base, min(base + 4, s.n_frames))]
            tag = f" ({rs[0]})" if len(set(rs)) == 1 else f" ({' '.join(rs)})"
        lines.append(f"*   frames {base:2d}-{min(base + 3, s.n_frames - 1):2d}{tag}: {qs}")
    lines.append(f"* tstop = {_ns(s.tstop)}")
    lines.append(f".subckt det_{s.name} in")
    pts = pwl_points(s)
    body = [f"{_ns(t)} {i:.10g}" for t, i in pts]
    lines.append("Idet in 0 PWL(")
    for i in range(0, len(body), 4):
        lines.append("+ " + "  ".join(body[i:i + 4]))
    lines.append("+ )")
    lines.append(f".ends det_{s.name}")
    return "\n".join(lines) + "\n"


def inc_path(name, root=None):
    root = root or os.path.dirname(os.path.abspath(__file__))
    return os.path.join(root, f"det_{name}.inc")


def main(argv):
    if len(argv) > 1:
        print("usage: python3 benches/frames.py  (rewrites benches/det_*.inc)", file=sys.stderr)
        return 2
    for name, s in SCHEDULES.items():
        path = inc_path(name)
        with open(path, "w") as f:
            f.write(inc_text(s))
        rng = s.range or "/".join(r for _, _, r in s.range_runs())
        print(f"{os.path.relpath(path)}: {rng} range, {s.n_frames} frames, "
              f"tstop = {_ns(s.tstop)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
