# signoff run -j 2 of every configuration at commit 7155ab7

## 1. Run

`.ci/run` on a clean clone of commit 7155ab7, beside the shared lock, with an empty HOME,
TERM=dumb and CI=true, under `/usr/bin/time`, on an 8-core machine with nothing else running.
`make test` built the rotator, took it through the OpenROAD flow (`make flow`), ran pytest (263
passed), drew and extracted the slice and then ran `signoff run -j 2` on each configuration in
signoff/, two benches at a time, at the lock's five corners. kniva.toml ended SIGNOFF OPEN
(model_agreement at ff_hot, in signoff/pending) and slice.toml SIGNOFF PASS; the faults were
caught, 3 of 3 in kniva.toml and 1 of 1 in slice.toml.

| what                                  | figure                 |
|---------------------------------------|------------------------|
| signoff run -j 2 signoff/kniva.toml   | 2629 s (43 min 49 s), OPEN |
| signoff run -j 2 signoff/slice.toml   | 84 s, PASS |
| CI wall time (.ci/run)                | 48 min 27 s |
| CI processor time (user + system, .ci/run and all it started) | 5456 s (90.9 minutes) |
| bench runs of kniva.toml, summed      | 4906 s (81.8 minutes) |

**This run is over the CI budget**: 90.9 CPU-minutes against 80, and 43 min 49 s for
`signoff run -j 2 signoff/kniva.toml` against 40. The same benches on the circuits of 97daa75
took 3695 s (section 3). Pairs of runs on this machine in the hours after, each pair started
together with `signoff sim` on the extracted slices of 1252d13 and of the present commit, show
the circuits as cheap as before, neither side always the slower: inl_high at ff_cold 112 s
(1252d13) against 120 s, settle at ff_cold 110 s against 105 s, two mismatch samples at tt
2 min 18 s against 2 min 8 s, and with eight runs at a time inl_low at ff_cold 132 s against
134 s and at tt 130 s against 119 s, settle at tt 93 s against 108 s. In this run the
unchanged supply and flow benches took 11-16 % longer than in 97daa75's record, so most of the
rise is this machine's speed on the day, which was not measured apart. What the design adds is
the row input_noise_hot: six more noise runs, 53 s.

`.ci/run` on a clean clone of commit 4161ae8 (7155ab7 with this record's first form, comments in
two cells and in the layout script, and the pending row ci_budget), with nothing else running,
ended green with the same figure for every row: kniva.toml SIGNOFF OPEN in 2340 s (39 min 0 s),
slice.toml SIGNOFF PASS in 65 s, CI wall time 42 min 56 s and 4889 s (81.5 minutes) of
processor time, 4450 s of bench runs (mismatch 1114, inl_low 762, settle 543, inl_high 526,
model 489, supply 440, stability 214, function 186, flow 98, noise 76 s), faults 92 s. That is
still 1.5 CPU-minutes over the budget, with 1 minute left under the 40.

`.ci/run` on a clean clone of commit 7d22423 (4161ae8's circuits with the power-up run and its
documents; no circuit changed, a comment in kniva_ota), with nothing else running, ended green
with the same verdicts: kniva.toml SIGNOFF OPEN in 2148 s (35 min 48 s), model_agreement again
0.146 % FS at ff_hot alone, slice.toml SIGNOFF PASS in 61 s, pytest 271 passed, CI wall time
39 min 49 s and 4477 s (74.6 minutes) of processor time. Three commits later, on 4b8cefd
(documents and the power-up run's script only), the same ended green with the same verdicts:
kniva.toml SIGNOFF OPEN in 2389 s (39 min 49 s), slice.toml SIGNOFF PASS in 67 s, pytest 271
passed, CI wall time 43 min 1 s and 4907 s (81.8 minutes). The same circuits have now taken
74.6, 81.5, 81.8 and 90.9 CPU-minutes on this machine, so the budget is held on some runs and
not on others, and ci_budget stays open.

The processor time is `/usr/bin/time`'s, over everything that `.ci/run` started and waited
for. The summed time adds up every run's time from its deck's creation to its folder's last
write (build/signoff/kniva/spec/BENCH/CORNER/), so it counts what each run spent on one core
and leaves out signoff's own work between runs, the faults, the slice's configuration, `make
flow`, the build and pytest.

## 2. Bench runs

The table below gives each bench's runs, their sum, the slowest run and its time-out in
signoff/kniva.toml.

| bench     | runs | sum    | slowest run | corner or sample | minutes (time-out) |
|-----------|------|--------|-------------|------------------|--------------------|
| mismatch  | 8    | 1396 s | 211 s | tt sample 4 | 15 |
| inl_low   | 5    | 716 s  | 152 s | ff_hot | 15 |
| inl_high  | 5    | 590 s  | 131 s | ff_cold | 15 |
| settle    | 5    | 582 s  | 128 s | ss_cold | 10 |
| model     | 5    | 498 s  | 107 s | tt | 8 |
| supply    | 1    | 437 s  | 437 s | tt | 45 |
| stability | 5    | 252 s  | 61 s  | ff_cold | signoff's default (30) |
| function  | 5    | 216 s  | 50 s  | ff_cold | 10 |
| flow      | 1    | 129 s  | 129 s | tt | 15 |
| noise     | 11   | 87 s   | 12 s  | ss_cold | signoff's default (30) |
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

`.ci/run` on a clean clone of commit 97daa75 (five corners, before the noise work of design
review R37) ended green on this machine with a few other simulations running: kniva.toml
SIGNOFF OPEN in 2005 s (33 min 25 s), slice.toml SIGNOFF PASS in 61 s, CI wall time 37 min 0 s
and 4129 s (68.8 minutes) of processor time, 3695 s of bench runs (mismatch 932, inl_low 502,
model 487, inl_high 440, supply 395, settle 369, stability 224, function 200, flow 111, noise
34 s), 110 s of faults. A run of commit fdd5de9 (97daa75 with its documents), with nothing else
running, gave the same figures in 37 min 31 s and 4211 s (70.2 minutes).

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
