# Mismatch bench: the low-range transient of a two-transient deck had dead logic

**Seen.** The mismatch bench ran two transients in one deck: the high range, then
`alterparam` + `reset` and a second `tran` on the low range, each writing its own waveform.
The measurement (benches/post.py mismatch) rejected the second one: "logic outputs never
exceed ... V": held1, held0 and valid stayed at 0 V for the whole low-range run. One run of
eight did not finish at all; ngspice hung in a futex wait.

**Cause.** The rotator runs as its RTL in ngspice's d_cosim (Icarus). The Icarus simulation
cannot be restarted: `reset` and a second `tran` rerun the analog circuit from t = 0, but the
co-simulated logic does not start again, and its outputs stay at d_cosim's 0 V. No second
transient on the rotator can be trusted, whichever range it runs.

**Fix.** One transient covers both ranges, with one waveform file (wave.txt), and the range is
switched mid-run through the rng pin. The schedule (benches/frames.py, `mismatch`, 48 frames,
tstop = T0 + 49 TF = 10 us): frames 0-3 warm-up zeros, frames 4-23 the high-range part, frames
24-27 zeros, frames 28-47 the low-range part. The rotator latches a slice's range from rng when
the slice enters discharge, two frames before it samples; rng rises in the middle of frame 23
(4.9 us), so the samples of frames 0-25 are high range and 26-47 low range. Both parts run
the same 20 frames of zero and 0.9 FS: on each slice each level has both a zero and a 0.9 FS
predecessor, its own and the frame before, counting the zeros just before the part (design
review R1, R5). The measurement checks hrng against each presented sample's own range and
takes each range's figures from its own part only, on its own full scale; the figure names
are unchanged. Each part has five samples per slice, where each range's run had eight.

**Later:** parts of 17 frames were tried for CI time and put back (doc/notes/ci-channel-bench-cost.md).
