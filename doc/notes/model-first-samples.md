# Model bench: the first samples after reset are off by several millivolts

**Seen.** The first cut of the model bench's block simulation fitted seven parameters to its
first four rounds and gave a high-range share of -1.9 % and a previous-presentation term of
+1.1 %, against -0.06 % and +0.05 % once the first round was left out. The inl_high and inl_low
benches at tt show the same in the channel: slice 0's first high-range zero reads 0.4818 V
against 0.4765 V for every later zero, and the first low-range zeros of slices 0 and 1 read
0.4474-0.4476 V against 0.4551-0.4555 V (runs of both benches at tt on the present tree).

**Cause.** In reset every range group is out of the loop with both plates at vref, and the rotator
returns it at tick 0 of frame 0 to each slice whose latched range is low. Slices 2 and 3 are then
in discharge or hold, and their reset absorbs the rejoin's injection; slice 0 is already
sampling and slice 1 waits, so the injection stays in their first samples. Slice 0's first
high-range sample also starts with the reset loop opening at tick 0 of its sample frame, not at
tick 12 of a discharge.

**Fix.** The block schedule leads with a warm-up round that the fit leaves out, and the model
bench's channel schedule keeps frames 0-2 at zero, which no valid frame presents. The model
does not represent the first samples after reset; the channel's valid flag does not mark them.
