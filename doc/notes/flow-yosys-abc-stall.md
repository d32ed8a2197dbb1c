# Flow: Yosys stalled in its ABC pass inside the flow bench

**Seen in:** two `.ci/run`s on clean clones (commits 9389ff7 and a2c135c). The flow bench's
synthesis (tools/synth_rotator.tcl, inside flow/flow.tcl) stopped at "Executing ABC pass" and
wrote nothing more, for 15 minutes in the first run and for 120 s in each of two attempts in
the second, so flow_routed, flow_setup and flow_hold gave no value. The same script finished in
seconds in `make flow` of the same runs and in every local `signoff run`. yosys-abc's first
scratch folder held its output.blif; yosys-abc sat in poll() waiting for input, and Yosys in a
read of yosys-abc's output.

**Cause:** Yosys 0.69 keeps its own yosys-abc running and types each run's command line into it
through a pipe; yosys-abc reads that line with readline. With TERM dumb or unset readline takes
the line as 80 columns wide, and a command line longer than that (`source` and the scratch
folder's absolute path) never comes back as a finished exchange. In CI, TERM is dumb and the
bench's folder is /work/<clone>/build/signoff/kniva/spec/flow/tt/synth/tmp; `make flow` uses the
short relative build/flow, and a local shell has TERM=xterm. Reproduced at will: tclsh running
the synthesis with TERM=dumb and a 70-character TMPDIR stalls every time; with TERM=xterm, or a
32-character TMPDIR, it ends in 1-2 s. Not chance, and not the design.

**Fix:** tools/synth_rotator.tcl names ABC by its command, `abc -exe yosys-abc`, for both of its
ABC runs (so `synth -noabc`, then `abc` and `opt -fast` as synth would run them). Yosys keeps a
yosys-abc running only when the executable is its own default path; any other name makes it
start one yosys-abc a run on a script file, with no readline in the exchange. The netlist is
the same, cell for cell. The two-attempt retry is gone; a synthesis still has 120 s, and a
time-out fails. tests/test_rotator.py runs the synthesis with TERM=dumb and a scratch path over
80 characters and counts two ABC command lines in its log.

**Since:** in `.ci/run` on clean clones of 9afd0e4 and 3faf067 (TERM=dumb, the same long
folder) the flow bench's synthesis ended in about 1.3 s, and the flow rows were met.
