# signoff run -j 2 of signoff/kniva.toml at commit 3182948

## 1. Run

`.ci/run` on a clean clone of commit 3182948, beside the shared lock, with an empty HOME and
CI=true, on an 8-core machine with nothing else running. `make test` ran pytest (126 passed)
and then `signoff run -j 2 signoff/kniva.toml`, the only configuration, two benches at a time.

| what                      | figure                 |
|---------------------------|------------------------|
| signoff run -j 2          | 1920 s (32 min 0 s)    |
| verdict                   | SIGNOFF OPEN           |
| CI wall time (.ci/run)    | 32 min 27 s            |
| bench runs, summed        | 3808 s (63.5 minutes)  |

The summed time adds up every run's time from its deck's creation to its log's last write
(build/signoff/kniva/spec/BENCH/CORNER/), so it counts what each run spent on one core and
leaves out signoff's own work between runs.

## 2. Bench runs

The table below gives each bench's slowest run and its time-out in signoff/kniva.toml.

| bench     | runs | slowest run | corner or sample | minutes (time-out) |
|-----------|------|-------------|------------------|--------------------|
| supply    | 1    | 543 s       | tt               | 45                 |
| mismatch  | 8    | 271 s       | tt sample 5      | 15                 |
| inl_low   | 4    | 141 s       | ss_cold          | 15                 |
| inl_high  | 4    | 110 s       | ff_cold          | 15                 |
| stability | 4    | 67 s        | ss_cold          | signoff's default  |
| settle    | 4    | 50 s        | ff_cold          | 10                 |
| function  | 4    | 43 s        | tt               | 10                 |
| noise     | 4    | 5 s         | ss_cold          | signoff's default  |
| ota, ron  | 1, 1 | 1 s         | ss_cold          | signoff's default  |

Every run stayed under 5 minutes on one core, the supply bench (the rotator as kit cells at
transistor level) under 15. The mismatch runs, at 3.4-4.5 minutes, are the closest to that
bound: with mismatch on they took 20-27 s per simulated microsecond of channel, against 13-19 s
for the corner runs of function, settle and inl.

## 3. What is not in it

The drawn slice and its configuration, the faults, the model bench and the flow are not built,
so this run holds none of their cost; the CPU budget of the whole of CI is 80 minutes.
