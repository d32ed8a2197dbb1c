# Block benches at the crossings of supply, temperature and passives

## 1. Run

The specification's ranges (1.62-1.98 V, -20 to 85 C) cross the kit's process and passive
corners in more ways than the four locked corners take. The slow, cold corner with the MIM
and resistors high is the locked ss_cold. The five crossings below are run outside CI from
doc/runs/crossings/crossings.toml, which holds these corners, the project's cell library and
the benches, and no rows. One command runs every bench at every crossing, two at a time, and
writes the table of section 2 to build/crossings/table.md:

    make crossings        (tclsh doc/runs/crossings/run.tcl -j 2)

The runs add up to about 24 minutes of one core on the present benches (inl_high 108-121 s a
crossing, settle 91-114 s, stability 60-80 s, the others a few seconds), measured with `-j 6`
on a machine shared with other simulations (4 min 47 s in all). The crossings are these:

| crossing     | process | vdd    | temp   | res, cap | against the transistors     |
|--------------|---------|--------|--------|----------|-----------------------------|
| ff_hot_low   | ff      | 1.62 V | 85 C   | low      | fast and hot, low supply    |
| ss_cold_low  | ss      | 1.62 V | -20 C  | low      | design review R10's case    |
| ss_hot_low   | ss      | 1.62 V | 85 C   | low      | slow and hot, passives low  |
| ff_cold_high | ff      | 1.98 V | -20 C  | high     | fast and cold, passives high|
| ff_hot_high  | ff      | 1.62 V | 85 C   | high     | fast and hot, passives high |

The circuits, benches and measurements are those of commit 3113576: the integrator's tail on
a filtered gate line, 1 pF on its cascode gate, Rz 0.5/5 and a mirror of W=45, and the
buffer's cascode-gate reference at 6 uA with Rz 0.5/6 (doc/notes/noise-hot-tail-line.md), on
the output T-switch, the buffer's own OTA cell with split bias lines, the standard-Vt az nmos,
the plain 2 pF bench detector and a bias line a noise case; the noise bench refers its output
terms through the charge gain that it measures. ff_hot_low is also the locked corner ff_hot,
where the channel benches run on the drawn slice; here, as at every crossing, the slice is its
schematic (crossings.toml lists no layout), so every figure is from the schematic. The benches
are ota, ron, stability and noise (seconds to a minute each) and the channel's inl_high and
settle (the rotator as RTL in d_cosim; settle at 0.5 ns and reltol 1e-4, as in CI). The runs
on earlier commits are summed up at the end of section 3.

## 2. Figures

The table gives each figure against the sign-off configuration's row (its limit holds at
every corner) or, marked budget, against the architecture's design target, which gates
nothing. Every run printed its figures.

| figure | row or budget | bar | ff_hot_low | ss_cold_low | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| ota.tail_vsd_v | tail_headroom | >= 0.15 | 0.8618 | 0.4984 | 0.6885 | 1.031 | 0.8618 |
| ota.gain_043_db | OTA gain budget at 0.43 V | >= 74 | 77.51 | 93.16 | 87.5 | 91.21 | 77.51 |
| ota.gain_140_db | OTA gain budget at 1.40 V | >= 74 | 67.13 (under) | 81.75 | 74.94 | 88.46 | 67.13 (under) |
| ota.gbw_mhz | integrator GBW budget (ss_hot) | >= 75 | 129.6 | 196.1 | 157.8 | 153.8 | 102.6 |
| ron.ron_smp_ohm | ron_input | <= 500 | 346.7 | 358.9 | 475.6 | 201 | 346.7 |
| ron.ron_rst_ohm | ron_reset | <= 5000 | 1398 | 3739 | 2319 | 882.1 | 1398 |
| ron.ron_trk_ohm | ron_mux | <= 1000 | 347.5 | 849.1 | 556 | 211.8 | 347.5 |
| ron.ron_fb_ohm | ron_flip | <= 1000 | 346.8 | 849.4 | 557 | 211.6 | 346.8 |
| ron.ron_shunt_ohm | ron_shunt | <= 1000 | 346.7 | 358.9 | 475.6 | 201 | 346.7 |
| ron.ron_series_ohm | ron_series | <= 200 | 102.7 | 193.7 | 151.4 | 59.54 | 102.7 |
| stability.pm_int_deg | integrator_stability | >= 60 | 73.31 | 63.03 | 63.36 | 74.05 | 81.62 |
| stability.pm_buf_deg | buffer_stability | >= 60 | 67.34 | 62.29 | 63.66 | 77.29 | 75.03 |
| noise.qn_fc | input_noise | <= 0.3 | 0.2611 | 0.2037 | 0.2495 | 0.2449 | 0.2897 |
| inl_high.inl_pct | inl_high | <= 0.1 | 0.07906 | 0.03135 | 0.02892 | 0.02151 | 0.03634 |
| settle.settle_pct | hold_settling | <= 0.025 | 0.01327 | 0.003033 | 0.003144 | 0.002503 | 0.002776 |

Other figures of the same runs: the high-range sample loop crosses at 11.7 MHz at ff_hot_low
and 11.5 MHz at ff_hot_high (stability.fu_sample_hi_mhz); the buffer's az residual reads 147,
23, 179, 142 and 291 uV and sn falls to -0.34, -0.38, -0.35, -0.23 and -0.20 V at the flip
(settle, in the table's order of crossings).

## 3. What it shows

**Every row is met at the crossings.** input_noise reads 0.290 fC at the most (ff, 85 C,
1.62 V, passives high), inl_high 0.079 % FS (the same with the passives low, the corner
ff_hot) and hold settling 0.0133 % FS. The integrator keeps 63.0 and 63.4 deg and the buffer
62.3 and 63.7 deg at ss, 1.62 V with the passives low, under the 65 deg design target
(signoff/pending budget_phase_margin). The OTA bench's gain at 1.40 V stays 67.1 dB at ff,
85 C, 1.62 V, under its 74 dB budget. The noise bench at 1.98 V on the three 85 C crossings
(`signoff sim doc/runs/crossings/crossings.toml noise --at vdd=1.98`, same tree) reads 0.295 fC
at ff with the passives high, 0.265 fC with them low and 0.256 fC at ss with them low.

**On commit 97daa75** input_noise missed at every 85 C crossing at 1.62 V (0.416 fC at ff with
the passives low, 0.359 fC with them high, 0.324 fC at ss with them low, referred by the
nominal Cf) and inl_high at ff, 85 C, 1.62 V with the passives low (0.217 % FS); the buffer
kept 63.8 and 65.0 deg at ss, 1.62 V with the passives low.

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

What was not run: inl_low, mismatch, function and supply at the crossings; the block benches
at 27 C. The noise bench at 1.98 V and 85 C on typical, slow and fast transistors is the
project's row input_noise_hot in signoff/kniva.toml.
