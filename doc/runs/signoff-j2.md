# signoff run -j 2 of every configuration at commit 3faf067

## 1. Run

`.ci/run` on a clean clone of commit 3faf067, beside the shared lock, with an empty HOME,
TERM=dumb and CI=true, under `/usr/bin/time`, on an 8-core machine with nothing else running.
`make test` built the rotator, drew and extracted the slice, took the rotator through the
OpenROAD flow (`make flow`), ran pytest (252 passed) and then `signoff run -j 2` on each
configuration in signoff/, two benches at a time. kniva.toml ended SIGNOFF OPEN (hold_settling
at ss_cold, in signoff/pending) and slice.toml SIGNOFF PASS; every figure equals that of the
datasheet's run at 19b27e0.

| what                                  | figure                 |
|---------------------------------------|------------------------|
| signoff run -j 2 signoff/kniva.toml   | 2108 s (35 min 8 s), OPEN |
| signoff run -j 2 signoff/slice.toml   | 68 s, PASS |
| both configurations                   | 2176 s (36 min 16 s) |
| CI wall time (.ci/run)                | 38 min 56 s |
| CI processor time (user + system, .ci/run and all it started) | 4217 s (70.3 minutes) |
| bench runs of kniva.toml, summed      | 3597 s (60.0 minutes) |

The processor time is `/usr/bin/time`'s, over everything that `.ci/run` started and waited
for, against the 80 CPU-minutes of the whole of CI. The summed time adds up every run's time
from its deck's creation to its log's last write (build/signoff/kniva/spec/BENCH/CORNER/), so
it counts what each run spent on one core and leaves out signoff's own work between runs, the
faults (248 s: the model bench again at four corners, the logic bench, the ron bench), the
slice's configuration, `make flow`, the build and pytest.

No run was made on a 2-core machine. There the two benches that signoff runs at a time have a
core each, as here; what competes is signoff's own work, the flow's second thread and the
faults. The bench runs and faults of kniva.toml come to about 64 CPU-minutes, 32 minutes
of two cores, against the 35 min 8 s measured here with two benches at a time, so a 2-core
host should land near this run's time, within 40 minutes, if its cores are as fast as these;
the CI host read 2078 s for kniva.toml at d9d969d.

## 2. Bench runs

The table below gives each bench's runs, their sum, the slowest run and its time-out in
signoff/kniva.toml.

| bench     | runs | sum    | slowest run | corner or sample | minutes (time-out) |
|-----------|------|--------|-------------|------------------|--------------------|
| mismatch  | 8    | 1076 s | 142 s | tt sample 2 | 15 |
| stability | 4    | 488 s | 146 s | ss_cold | signoff's default (30) |
| inl_low   | 4    | 446 s | 119 s | ff_cold | 15 |
| supply    | 1    | 443 s | 443 s | tt | 45 |
| inl_high  | 4    | 380 s | 98 s | ss_cold | 15 |
| model     | 4    | 256 s | 69 s | ff_cold | 5 |
| settle    | 4    | 221 s | 58 s | ff_cold | 10 |
| function  | 4    | 135 s | 37 s | ff_cold | 10 |
| flow      | 1    | 124 s | 124 s | tt | 15 |
| noise     | 4    | 26 s | 10 s | ss_cold | signoff's default (30) |
| ota       | 1    | 1 s | 1 s | ss_cold | signoff's default (30) |
| logic     | 1    | 0 s | 0 s | tt | 2 |
| ron       | 1    | 0 s | 0 s | ss_cold | signoff's default (30) |

Every run stayed under 5 minutes on one core, the supply bench (the routed rotator as kit
cells at transistor level) under 15, and every time-out is at least three times its bench's
slowest run. signoff takes the benches in the order of their rows, so the flow bench, whose
rows come late in the locked list, runs last; it now takes about two minutes (section 3).

## 3. Earlier runs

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
