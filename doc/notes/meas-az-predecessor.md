# Auto-zero residual: the predecessor's frame index was not pinned by a test

**Seen.** A deliberate slip in a scratch copy of benches/post.py, grouping the zero-predecessor
frames of `az_residual_uv` by frame m-1 instead of m-2 (the presentation before frame m's), left
the tests passing. The run: the tests on that copy, one slip at a time.

**Cause.** The settle schedule alternates full scale and zero, so "previous presentation zero"
(frame m-2) and "this presentation full scale" (frame m-1) select the same frames, except the
frames after the warm-up. The synthetic sn in the test was equal on all those frames, so either
grouping gave the same mean.

**Fix.** The test now gives the two frames after the warm-up unequal sn values (+30 and -30 uV,
mean zero): with the right grouping they cancel, with the wrong one the figure moves by 30 uV.
The same scratch run with each of 20 other slips (held instant, window start, factor-2 spans,
range ratio against 8, worst-of picks taken as first or last, checks removed) fails the tests.
