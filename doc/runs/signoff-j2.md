# signoff run -j 2 of every configuration at commit a2c135c

## 1. Run

`.ci/run` on a clean clone of commit a2c135c, beside the shared lock, with an empty HOME and
CI=true, on an 8-core machine with nothing else running. It ended SIGNOFF FAIL: the flow
bench's synthesis stalled in Yosys's ABC pass in both of its 120 s attempts, so the three flow
rows gave no value (section 3); every other row read as in the datasheet's run at 19b27e0. `make test` built the rotator, drew
and extracted the slice, took the rotator through the OpenROAD flow (`make flow`), ran pytest
(249 passed) and then `signoff run -j 2` on each configuration in signoff/, two benches at
a time.

| what                                  | figure                 |
|---------------------------------------|------------------------|
| signoff run -j 2 signoff/kniva.toml   | 2271 s (37 min 51 s), FAIL |
| signoff run -j 2 signoff/slice.toml   | 65 s, PASS |
| CI wall time (.ci/run)                | 43 min 46 s |
| bench runs of kniva.toml, summed      | 3868 s (64.5 minutes) |

The summed time adds up every run's time from its deck's creation to its log's last write
(build/signoff/kniva/spec/BENCH/CORNER/), so it counts what each run spent on one core and
leaves out signoff's own work between runs, the faults (the model bench again at four corners,
the logic bench, the ron bench), the slice's configuration, `make flow` (a second flow run of
about 3 minutes on two threads), the build and pytest. The flow bench runs OpenROAD on two
threads, so its wall time counts about twice. Together these come to roughly 12 CPU-minutes
more, so the whole of CI is about 76 CPU-minutes against 80.

## 2. Bench runs

The table below gives each bench's runs, their sum, the slowest run and its time-out in
signoff/kniva.toml.

| bench     | runs | sum    | slowest run | corner or sample | minutes (time-out) |
|-----------|------|--------|-------------|------------------|--------------------|
| mismatch  | 8    | 1011 s | 142 s | tt sample 4 | 15 |
| inl_low   | 4    | 554 s | 151 s | ff_cold | 15 |
| supply    | 1    | 481 s | 481 s | tt | 45 |
| stability | 4    | 457 s | 147 s | ss_cold | signoff's default (30) |
| inl_high  | 4    | 446 s | 115 s | ss_cold | 15 |
| settle    | 4    | 252 s | 70 s | tt | 10 |
| flow      | 1    | 240 s | 240 s | tt | 15 |
| model     | 4    | 227 s | 61 s | ff_cold | 5 |
| function  | 4    | 175 s | 49 s | ff_cold | 10 |
| noise     | 4    | 23 s | 8 s | ss_cold | signoff's default (30) |
| ota       | 1    | 1 s | 1 s | ss_cold | signoff's default (30) |
| logic     | 1    | 0 s | 0 s | tt | 2 |
| ron       | 1    | 0 s | 0 s | ss_cold | signoff's default (30) |

Every run stayed under 5 minutes on one core, the supply bench (the routed rotator as kit
cells at transistor level) under 15, and every time-out is at least three times its bench's
slowest run.

## 3. Earlier runs

`.ci/run` on a clean clone of commit 9389ff7 ended SIGNOFF FAIL in 45 min 2 s: Yosys stalled
in its ABC pass inside the flow bench until the bench's 15-minute time-out, so the three flow
rows gave no value (2419 s for kniva.toml, the stall included; slice.toml 60 s, SIGNOFF PASS).
Every other row read as in section 1's run. Each synthesis now has two minutes and one more
try (doc/notes/flow-yosys-abc-stall.md).

`.ci/run` on a clean clone of commit b874f14, before the model, the logic bench and the flow,
took 29 min 36 s (`signoff run -j 2 signoff/kniva.toml` 28 min 2 s, SIGNOFF OPEN; slice.toml
54 s, SIGNOFF PASS), with 55.4 CPU-minutes of bench runs.
