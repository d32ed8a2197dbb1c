# signoff run -j 2 of every configuration at commit 97daa75

## 1. Run

`.ci/run` on a clean clone of commit 97daa75, beside the shared lock, with an empty HOME,
TERM=dumb and CI=true, under `/usr/bin/time`, on an 8-core machine with a few other
simulations running. `make test` built the rotator, drew and extracted the slice, took the
rotator through the OpenROAD flow (`make flow`), ran pytest (263 passed) and then
`signoff run -j 2` on each configuration in signoff/, two benches at a time, at the lock's
five corners. kniva.toml ended SIGNOFF OPEN (inl_high, input_noise and model_agreement at
ff_hot and offset_spread on the present draws, all in signoff/pending) and slice.toml SIGNOFF
PASS; the faults were caught, 3 of 3 in kniva.toml and 1 of 1 in slice.toml.

| what                                  | figure                 |
|---------------------------------------|------------------------|
| signoff run -j 2 signoff/kniva.toml   | 2005 s (33 min 25 s), OPEN |
| signoff run -j 2 signoff/slice.toml   | 61 s, PASS |
| both configurations                   | 2066 s (34 min 26 s) |
| CI wall time (.ci/run)                | 37 min 0 s |
| CI processor time (user + system, .ci/run and all it started) | 4129 s (68.8 minutes) |
| bench runs of kniva.toml, summed      | 3695 s (61.6 minutes) |
| faults of kniva.toml                  | 110 s |

The processor time is `/usr/bin/time`'s, over everything that `.ci/run` started and waited
for, against the 80 CPU-minutes of the whole of CI. The summed time adds up every run's time
from its deck's creation to its log's last write (build/signoff/kniva/spec/BENCH/CORNER/), so
it counts what each run spent on one core and leaves out signoff's own work between runs, the
faults, the slice's configuration, `make flow`, the build and pytest. A run of commit 7677143
the same hour, whose circuits and benches are those of 97daa75 and whose pending list lacked
the offset row, gave the same figure for every row, 4128 CPU-seconds and 36 min 41 s, and
ended SIGNOFF FAIL on that row and a stale pending row.

`.ci/run` on a clean clone of commit fdd5de9 (97daa75 with the documents of this record and the
reasons of signoff/pending), with nothing else running, ended green too: kniva.toml SIGNOFF
OPEN in 2021 s, slice.toml SIGNOFF PASS in 67 s, CI wall time 37 min 31 s and 4211 s
(70.2 minutes) of processor time, with the same figure for every row.

No run was made on a 2-core machine. There the two benches that signoff runs at a time have a
core each, as here; what competes is signoff's own work, the flow's second thread and the
faults. The bench runs and faults of kniva.toml come to about 63 CPU-minutes, 32 minutes of
two cores, against the 33 min 25 s measured here with two benches at a time, so a 2-core host
with cores as fast should stay within 40 minutes.

## 2. Bench runs

The table below gives each bench's runs, their sum, the slowest run and its time-out in
signoff/kniva.toml.

| bench     | runs | sum    | slowest run | corner or sample | minutes (time-out) |
|-----------|------|--------|-------------|------------------|--------------------|
| mismatch  | 8    | 932 s  | 132 s | tt sample 7 | 15 |
| inl_low   | 5    | 502 s  | 105 s | ff_cold | 15 |
| model     | 5    | 487 s  | 104 s | tt | 8 |
| inl_high  | 5    | 440 s  | 92 s  | ff_cold | 15 |
| supply    | 1    | 395 s  | 395 s | tt | 45 |
| settle    | 5    | 369 s  | 79 s  | tt | 10 |
| stability | 5    | 224 s  | 60 s  | tt | signoff's default (30) |
| function  | 5    | 200 s  | 47 s  | ff_cold | 10 |
| flow      | 1    | 111 s  | 111 s | tt | 15 |
| noise     | 5    | 34 s   | 10 s  | ss_cold | signoff's default (30) |
| ota       | 1    | 1 s    | 1 s   | ss_cold | signoff's default (30) |
| logic     | 1    | under 1 s | under 1 s | tt | 2 |
| ron       | 1    | under 1 s | under 1 s | ss_cold | signoff's default (30) |

Every run stayed under 5 minutes on one core, the supply bench (the routed rotator as kit
cells at transistor level) under 15, and every time-out is at least three times its bench's
slowest run. Against the run at 3faf067 (four corners, section 3) the fifth corner added a run
of every corner bench; the stability bench's operating points by source stepping and `alter`
in place of `reset` took it from 122 s to about 45 s a corner; the model and settle benches
run at 0.5 ns and reltol 1e-4 (doc/runs/bench-accuracy.md), about 1.6-1.9 times their time at
2 ns; the planted buffer fault reruns the model bench at tt alone (model_agreement_typ) and
not at every corner.

## 3. Earlier runs

`.ci/run` on a clean clone of commit 3faf067, four corners, ended green: kniva.toml SIGNOFF
OPEN in 2108 s (35 min 8 s), slice.toml SIGNOFF PASS in 68 s, CI wall time 38 min 56 s and
4217 s (70.3 minutes) of processor time, 3597 s of bench runs (mismatch 1076, stability 488,
inl_low 446, supply 443, inl_high 380, model 256, settle 221, function 135, flow 124, noise
26 s), 248 s of faults.

`.ci/run` on a clean clone of commit 9afd0e4 (the synthesis fixed as the note on the Yosys
stall says) ended green: kniva.toml SIGNOFF OPEN in 2348 s (39 min 8 s), slice.toml
SIGNOFF PASS in 62 s, CI wall time 45 min 10 s, 4073 s of bench runs, with the same figures.
Its flow bench took 231 s, since the flow's `make drc` found synthesis out of date (the flow
copies the project's netlist keeping its older time) and routed the rotator a second time;
flow/flow.tcl now runs finish and drc in one make, and the flow takes 109 s in `make flow`
with the same routed netlist.

`.ci/run` on a clean clone of commit a2c135c ended SIGNOFF FAIL in 43 min 46 s (kniva.toml
2271 s): the flow bench's synthesis stalled in Yosys's ABC pass in both of its 120 s
attempts, so the three flow rows gave no value; every other figure was as above.

`.ci/run` on a clean clone of commit 9389ff7 ended SIGNOFF FAIL in 45 min 2 s: Yosys stalled
in its ABC pass inside the flow bench until the bench's 15-minute time-out, so the three flow
rows gave no value (2419 s for kniva.toml, the stall included; slice.toml 60 s, SIGNOFF PASS).
Every other row read as in section 1's run. The cause, found later, was yosys-abc's readline
on a long command line with TERM dumb (doc/notes/flow-yosys-abc-stall.md); the synthesis now
starts one yosys-abc a run.

`.ci/run` on a clean clone of commit b874f14, before the model, the logic bench and the flow,
took 29 min 36 s (`signoff run -j 2 signoff/kniva.toml` 28 min 2 s, SIGNOFF OPEN; slice.toml
54 s, SIGNOFF PASS), with 55.4 CPU-minutes of bench runs.
