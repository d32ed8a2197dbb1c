# Block benches at the crossings of supply, temperature and passives

## 1. Run

The specification's ranges (1.62-1.98 V, -20 to 85 C) cross the kit's process and passive
corners in more ways than the four locked corners take. The slow, cold corner with the MIM
and resistors high is the locked ss_cold. The five crossings below are run outside CI from
doc/runs/crossings/crossings.toml, which holds these corners, the project's cell library and
the benches, and no rows. One command runs every bench at every crossing, two at a time, and
writes the table of section 2 to build/crossings/table.md:

    make crossings        (tclsh doc/runs/crossings/run.tcl -j 2)

The runs add up to about 22 minutes of one core (inl_high 81-98 s a crossing, stability
84-151 s, settle 50-55 s, the others a few seconds; 4 min 3 s with `SIGNOFF_JOBS=6`). The crossings are these:

| crossing     | process | vdd    | temp   | res, cap | against the transistors     |
|--------------|---------|--------|--------|----------|-----------------------------|
| ff_hot_low   | ff      | 1.62 V | 85 C   | low      | fast and hot, low supply    |
| ss_cold_low  | ss      | 1.62 V | -20 C  | low      | design review R10's case    |
| ss_hot_low   | ss      | 1.62 V | 85 C   | low      | slow and hot, passives low  |
| ff_cold_high | ff      | 1.98 V | -20 C  | high     | fast and cold, passives high|
| ff_hot_high  | ff      | 1.62 V | 85 C   | high     | fast and hot, passives high |

The circuits, benches and measurements are those of commit 04313b3 (the tree of the CI run
at 3faf067): the integrator with its switched Miller capacitor, the buffer with its own bias
branch and its own 1 us reference filter, a bias line a slice, and the settle bench on both
ranges. The
slice is its schematic here (crossings.toml lists no layout), so every figure is from the
schematic. The benches are ota, ron, stability and noise (seconds to minutes each) and the
channel's inl_high and settle (the rotator as RTL in d_cosim). A first run on commit bc2cec8,
before the integrator and buffer were reworked, and a second on commit 57b240f, before the
buffer's reference filter, are summed up at the end of section 3.

## 2. Figures

The table gives each figure against the sign-off configuration's row (its limit holds at
every corner) or, marked budget, against the architecture's design target, which gates
nothing. Every run printed its figures.

| figure | row or budget | bar | ff_hot_low | ss_cold_low | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| ota.tail_vsd_v | tail_headroom | >= 0.15 | 0.8619 | 0.4984 | 0.6886 | 1.031 | 0.8619 |
| ota.gain_043_db | OTA gain budget at 0.43 V | >= 74 | 77.24 | 93.28 | 87.45 | 91.28 | 77.23 |
| ota.gain_140_db | OTA gain budget at 1.40 V | >= 74 | 67.56 (under) | 81.92 | 75.01 | 88.55 | 67.56 (under) |
| ota.gbw_mhz | integrator GBW budget (ss_hot) | >= 75 | 132.1 | 195.5 | 157.1 | 153.4 | 103 |
| ron.ron_smp_ohm | ron_input | <= 500 | 346.7 | 358.9 | 475.6 | 201 | 346.7 |
| ron.ron_rst_ohm | ron_reset | <= 5000 | 1398 | 3739 | 2319 | 882.1 | 1398 |
| ron.ron_trk_ohm | ron_mux | <= 1000 | 346.8 | 849.4 | 557 | 211.6 | 346.8 |
| ron.ron_fb_ohm | ron_flip | <= 1000 | 346.8 | 849.4 | 557 | 211.6 | 346.8 |
| ron.ron_shunt_ohm | ron_shunt | <= 1000 | 346.7 | 358.9 | 475.6 | 201 | 346.7 |
| ron.ron_series_ohm | ron_series | <= 200 | 102.7 | 193.7 | 151.4 | 59.54 | 102.7 |
| stability.pm_int_deg | integrator_stability | >= 60 | 77.04 | 63.8 | 64.01 | 77.21 | 85.49 |
| stability.pm_buf_deg | buffer_stability | >= 60 | 67.38 | 56.31 (missed) | 58.43 (missed) | 71.11 | 74.08 |
| noise.qn_fc | input_noise | <= 0.3 | 0.3324 (missed) | 0.2519 | 0.3101 (missed) | 0.2394 | 0.298 |
| inl_high.inl_pct | inl_high | <= 0.1 | 0.1386 (missed) | 0.02275 | 0.0226 | 0.01769 | 0.106 (missed) |
| settle.settle_pct | hold_settling | <= 0.025 | 0.05725 (missed) | 0.002903 | 0.01362 | 0.002756 | 0.04136 (missed) |

Other figures of the same runs: high-range gain 2.276 V/pC at ss_cold_low, 2.277 at
ss_hot_low, 2.283 at ff_hot_low, 1.773 at ff_cold_high and 1.777 at ff_hot_high (inl_high);
memory up to 0.015 % at ss_cold_low, 0.044 at ss_hot_low, 0.015 at ff_cold_high, and 0.142
and 0.175 % at ff_hot_low and ff_hot_high; the buffer's az residual 1040 and 1106 uV at
ff_hot_low and ff_hot_high, 366 uV at ss_hot_low (settle).

## 3. What it shows

**Fast and hot at 1.62 V, the channel works but misses three rows.** With the passives low
it reads inl_high 0.139 % FS, hold settling 0.057 % FS and input_noise 0.332 fC; with them
high 0.106 % FS and 0.041 % FS, noise met at 0.298 fC. The OTA bench's gain at out = 1.40 V falls
to 67.6 dB there against the 74 dB budget, and the memory reads 0.14-0.18 %: the held value
still follows the previous sample. Which of the two sets the INL miss was not run apart.

**Slow with the passives low, the buffer misses its margin row.** buffer_stability reads
56.3 deg at ss, -20 C (R10's case) and 58.4 deg at ss, 85 C, against 60; the locked corners
give at least 61.7 deg. The integrator keeps 63.8 deg and more at every crossing. inl_high
reads 0.023 % FS at both (0.0945 and 0.384 on commit bc2cec8), and input_noise
0.310 fC at ss, 85 C, with the passives low.

**Fast and cold at 1.98 V with the passives high meets every row.**

**On commit 57b240f**, before the buffer's reference filter and with the settle bench on
the high range alone, the same rows were missed at the same crossings: inl_high 0.133 and
0.109 % FS, hold settling 0.058 and 0.043 % FS at ff_hot_low and ff_hot_high; the filter and
the second range moved no row across its limit here.

**On commit bc2cec8** the channel did not work at ff, 85 C, 1.62 V (high-range gain 0.007 V/pC,
every OTA bench stopped on its operating-point check), and inl_high missed at ss, 85 C with
the passives low (0.384 % FS). Neither is seen on the present design.

The rows missed here are listed in signoff/pending as the project's own (crossing_*).
What was not run: inl_low, mismatch, function and supply at the crossings; the block benches
at 1.98 V and 85 C or at 27 C.
