# Flow: the DRC step routed the rotator a second time

**Seen in:** the flow bench of a `.ci/run` on a clean clone of 9afd0e4, 231 s where the flow
itself takes under two minutes. drc.log began with the flow's synthesis step and went through
floorplan, placement, clock tree and routing again before the KLayout deck ran.

**Cause:** flow/flow.tcl called the stock flow's make twice, `finish` then `drc`. With
SYNTH_NETLIST_FILES the flow copies the project's netlist to 1_2_yosys.v with `cp -p`, so the
copy keeps the netlist's time, older than 1_1_yosys_canonicalize.rtlil, which the copy depends
on in the flow's Makefile. Every new make finds 1_2_yosys.v out of date and runs every step
after it. The routed design was the same both times, so no figure was wrong; the time was
spent twice, in the flow bench and in `make flow`.

**Fix:** one make for both goals, `finish drc`: within one make a target is made once. `make
flow` went from about 230 s to 109 s (142 s of user time on its two threads) with the same
6_final.v and the same figures; the flow bench took 124 s in `.ci/run` at 3faf067.
