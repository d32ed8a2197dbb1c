# signoff run -j 2 of every configuration at commit b874f14

## 1. Run

`.ci/run` on a clean clone of commit b874f14, beside the shared lock, with an empty HOME and
CI=true, on an 8-core machine with nothing else running. `make test` built the rotator,
drew and extracted the slice, ran pytest (141 passed) and then `signoff run -j 2` on each
configuration in signoff/, two benches at a time.

| what                                  | figure                 |
|---------------------------------------|------------------------|
| signoff run -j 2 signoff/kniva.toml   | 1682 s (28 min 2 s), SIGNOFF OPEN |
| signoff run -j 2 signoff/slice.toml   | 54 s, SIGNOFF PASS     |
| CI wall time (.ci/run)                | 29 min 36 s            |
| bench runs of kniva.toml, summed      | 3321 s (55.4 minutes)  |

The summed time adds up every run's time from its deck's creation to its log's last write
(build/signoff/kniva/spec/BENCH/CORNER/), so it counts what each run spent on one core and
leaves out signoff's own work between runs, the slice's configuration (DRC, LVS, extraction
and four ratio runs in 54 s of wall time), the build and pytest (about 1.5 minutes). The
whole of CI comes to about 59 CPU-minutes against 80.

## 2. Bench runs

The table below gives each bench's runs, their sum, the slowest run and its time-out in
signoff/kniva.toml.

| bench     | runs | sum    | slowest run | corner or sample | minutes (time-out) |
|-----------|------|--------|-------------|------------------|--------------------|
| mismatch  | 8    | 1154 s | 151 s       | tt sample 2      | 15                 |
| inl_low   | 4    | 556 s  | 152 s       | tt               | 15                 |
| inl_high  | 4    | 513 s  | 156 s       | ss_cold          | 15                 |
| stability | 4    | 420 s  | 126 s       | ss_cold          | signoff's default (30) |
| supply    | 1    | 340 s  | 340 s       | tt               | 45                 |
| settle    | 4    | 160 s  | 45 s        | ss_hot           | 10                 |
| function  | 4    | 157 s  | 40 s        | ss_hot           | 10                 |
| noise     | 4    | 20 s   | 6 s         | ss_cold          | signoff's default (30) |
| ota, ron  | 1, 1 | 1 s    | 1 s         | ss_cold          | signoff's default (30) |

Every run stayed under 5 minutes on one core, the supply bench (the rotator as kit cells at
transistor level) under 15, and every time-out is at least three times its bench's slowest
run. On a machine three times slower the signoff runs would take about 87 minutes, within
CI's 120.

## 3. Earlier run

`.ci/run` on a clean clone of commit 57b240f, with the clock's kit inverters still in every
channel deck, took 52 min 26 s (`signoff run -j 2 signoff/kniva.toml` 50 min 16 s, SIGNOFF
OPEN; slice.toml 93 s, SIGNOFF PASS) on the same machine while other simulations shared it,
so its times are not comparable run by run. It led to the ideal clock source of the channel
decks (doc/notes/ci-channel-bench-cost.md).
