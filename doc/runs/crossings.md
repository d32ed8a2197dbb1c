# Block benches at the crossings of supply, temperature and passives

## 1. Run

The specification's ranges (1.62-1.98 V, -20 to 85 C) cross the kit's process and passive
corners in more ways than the four locked corners take. The slow, cold corner with the MIM
and resistors high is the locked ss_cold. The five crossings below are run outside CI from
doc/runs/crossings/crossings.toml, which holds these corners, the project's cell library and
the benches, and no rows. One command runs every bench at every crossing, two at a time, and
writes the table of section 2 to build/crossings/table.md:

    make crossings        (tclsh doc/runs/crossings/run.tcl -j 2)

The runs add up to about 21 minutes of one core on the present benches (inl_high 86-96 s a
crossing, settle 86-94 s, stability 54-69 s, the others a few seconds), measured on a
machine shared with other simulations with `-j 5`. The crossings are these:

| crossing     | process | vdd    | temp   | res, cap | against the transistors     |
|--------------|---------|--------|--------|----------|-----------------------------|
| ff_hot_low   | ff      | 1.62 V | 85 C   | low      | fast and hot, low supply    |
| ss_cold_low  | ss      | 1.62 V | -20 C  | low      | design review R10's case    |
| ss_hot_low   | ss      | 1.62 V | 85 C   | low      | slow and hot, passives low  |
| ff_cold_high | ff      | 1.98 V | -20 C  | high     | fast and cold, passives high|
| ff_hot_high  | ff      | 1.62 V | 85 C   | high     | fast and hot, passives high |

The circuits, benches and measurements are those of commit 97daa75: the output T-switch,
the buffer's own OTA cell with split bias lines, Cc 1.70 pF, Rz 0.5/7 and a wider stage-1
mirror, the standard-Vt az nmos, the plain 2 pF bench detector and a bias line a noise case.
ff_hot_low is now also the locked corner ff_hot, where the channel benches run on the drawn
slice; here, as at every crossing, the slice is its schematic (crossings.toml lists no
layout), so every figure is from the schematic. The benches are ota, ron, stability and noise
(seconds to a minute each) and the channel's inl_high and settle (the rotator as RTL in
d_cosim; settle at 0.5 ns and reltol 1e-4, as in CI). The run on commit 04313b3, before these
changes, is summed up at the end of section 3 with the earlier ones.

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
| ron.ron_trk_ohm | ron_mux | <= 1000 | 347.5 | 849.1 | 556 | 211.8 | 347.5 |
| ron.ron_fb_ohm | ron_flip | <= 1000 | 346.8 | 849.4 | 557 | 211.6 | 346.8 |
| ron.ron_shunt_ohm | ron_shunt | <= 1000 | 346.7 | 358.9 | 475.6 | 201 | 346.7 |
| ron.ron_series_ohm | ron_series | <= 200 | 102.7 | 193.7 | 151.4 | 59.54 | 102.7 |
| stability.pm_int_deg | integrator_stability | >= 60 | 76.94 | 62.26 | 62.8 | 75.29 | 83.37 |
| stability.pm_buf_deg | buffer_stability | >= 60 | 68.72 | 63.77 | 65.04 | 79.52 | 76.93 |
| noise.qn_fc | input_noise | <= 0.3 | 0.4157 (missed) | 0.2591 | 0.3235 (missed) | 0.2504 | 0.359 (missed) |
| inl_high.inl_pct | inl_high | <= 0.1 | 0.2165 (missed) | 0.02142 | 0.03813 | 0.0157 | 0.08115 |
| settle.settle_pct | hold_settling | <= 0.025 | 0.0125 | 0.00399 | 0.003066 | 0.002546 | 0.002536 |

Other figures of the same runs: the high-range sample loop crosses at 9.9 MHz at ff_hot_low
and 9.7 MHz at ff_hot_high (stability.fu_sample_hi_mhz); the buffer's az residual reads 207,
183, 86, 205 and 295 uV and sn falls to -0.33, -0.39, -0.34, -0.22 and -0.19 V at the flip
(settle, in the table's order of crossings).

## 3. What it shows

**Every row but input_noise is met at the crossings, except inl_high at ff_hot_low.** The
buffer keeps 63.8 deg at ss, -20 C and 65.0 deg at ss, 85 C with the passives low (56.3 and
58.4 on commit 04313b3), and hold settling is met at every crossing, 0.0125 % FS at the most.
inl_high reads 0.217 % FS at ff, 85 C, 1.62 V with the passives low: the integrator's gain
at the top of the swing there (the OTA bench's 67.6 dB at 1.40 V) and its slow sample loop.
input_noise misses at every 85 C crossing at 1.62 V: 0.416 fC at ff with the passives low,
0.359 fC with them high, 0.324 fC at ss with them low; the noise bench's own bias line a case
raised each of them (doc/notes/noise-bench-own-bias.md).

**On commit 04313b3** buffer_stability missed at ss, 1.62 V with the passives low (56.3 and
58.4 deg), inl_high at ff, 85 C, 1.62 V (0.139 and 0.106 % FS), hold settling there (0.057
and 0.041 % FS) and input_noise (0.332 and 0.310 fC); the integrator kept 63.8 deg and more.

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
