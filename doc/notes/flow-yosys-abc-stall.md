# Flow: Yosys stalled in its ABC pass inside the flow bench

**Seen in:** a `.ci/run` on a clean clone of commit 9389ff7. The flow bench's synthesis
(tools/synth_rotator.tcl, inside flow/flow.tcl) stopped at "Executing ABC pass" and wrote
nothing more for 15 minutes, until signoff's time-out ended the bench, so flow_routed,
flow_setup and flow_hold gave no value and the run ended SIGNOFF FAIL. The same script had
finished in about 10 s in `make rotator` and `make flow` of that CI run, and in every run
before it. yosys-abc's second scratch folder held only its stdcells.genlib.

**Cause:** Yosys 0.69 keeps yosys-abc running and feeds it commands through pipes; now and
then that exchange waits on both sides for good. Yosys's own tracker has reports of such
stalls in the reused ABC process. The design and the script play no part.

**Fix:** flow/flow.tcl and rtl/rotator.mk give each synthesis two minutes (`timeout 120`) and
run a stalled one once more, saying so in their output; a second stall fails. The netlist is
the same either way, since the synthesis is deterministic.

**Not fixed.** The next `.ci/run` (clean clone of a2c135c) stalled in both attempts, at the
same ABC pass, while `make flow` earlier in that run finished the same synthesis. The stall
comes with the flow bench's environment under signoff in CI (env -i, empty HOME), not by
chance; which difference (stdin, the environment, readline's start-up in yosys-abc) is not
found. The three flow rows are in signoff/pending until it is.
