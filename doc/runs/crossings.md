# Block benches at the crossings of supply, temperature and passives

## 1. Run

The specification's ranges (1.62-1.98 V, -20 to 85 C) cross the kit's process and passive
corners in more ways than the four locked corners take. The slow, cold corner with the MIM
and resistors high is the locked ss_cold. The five crossings below are run outside CI from
doc/runs/crossings/crossings.toml, which holds these corners, the project's cell library and
the benches, and no rows. One command runs every bench at every crossing, two at a time, and
writes the table of section 2 to build/crossings/table.md:

    make crossings        (tclsh doc/runs/crossings/run.tcl -j 2)

The runs add up to about 18 minutes of one core (inl_high 105-128 s a crossing, settle
40-47 s, stability 16-79 s, the others a few seconds). The crossings are these:

| crossing     | process | vdd    | temp   | res, cap | against the transistors     |
|--------------|---------|--------|--------|----------|-----------------------------|
| ff_hot_low   | ff      | 1.62 V | 85 C   | low      | fast and hot, low supply    |
| ss_cold_low  | ss      | 1.62 V | -20 C  | low      | design review R10's case    |
| ss_hot_low   | ss      | 1.62 V | 85 C   | low      | slow and hot, passives low  |
| ff_cold_high | ff      | 1.98 V | -20 C  | high     | fast and cold, passives high|
| ff_hot_high  | ff      | 1.62 V | 85 C   | high     | fast and hot, passives high |

The circuits, benches and measurements are those of commit bc2cec8, all schematic (no block
is drawn yet). The benches are ota, ron, stability and noise (seconds each) and the channel's
inl_high and settle (about 2 minutes and 45 s a crossing, the rotator as RTL in d_cosim).
The integrator OTA and the buffer are being changed in parallel, so the run is to be repeated
on the final design with the same command.

## 2. Figures

The table gives each figure against the sign-off configuration's row (its limit holds at
every corner) or, marked budget, against the architecture's design target, which gates
nothing. "failed" is a run that stopped on its own check before printing the figure.

| figure | row or budget | bar | ff_hot_low | ss_cold_low | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| ota.tail_vsd_v (V) | tail_headroom | >= 0.15 | failed | 0.4873 | 0.6715 | 1.015 | failed |
| ota.gain_043_db | budget, OTA gain | >= 74 | failed | 93.79 | 86.70 | 91.52 | failed |
| ota.gain_140_db | budget, OTA gain | >= 74 | failed | 84.22 | 76.05 | 89.53 | failed |
| ota.gbw_mhz | budget, 75 at ss_hot | >= 75 | failed | 97.06 | 67.67 (under) | 75.23 | failed |
| ron.ron_smp_ohm | ron_input | <= 500 | 346.7 | 358.9 | 475.6 | 201.0 | 346.7 |
| ron.ron_rst_ohm | ron_reset | <= 5000 | 1398 | 3739 | 2319 | 882.1 | 1398 |
| ron.ron_trk_ohm | ron_mux | <= 1000 | 346.8 | 849.4 | 557.0 | 211.6 | 346.8 |
| ron.ron_fb_ohm | ron_flip | <= 1000 | 346.8 | 849.4 | 557.0 | 211.6 | 346.8 |
| ron.ron_shunt_ohm | ron_shunt | <= 1000 | 346.7 | 358.9 | 475.6 | 201.0 | 346.7 |
| ron.ron_series_ohm | ron_series | <= 200 | 102.7 | 193.7 | 151.4 | 59.54 | 102.7 |
| stability.pm_int_deg | integrator_stability | >= 60 | failed | 59.37 (missed) | 69.31 | 77.78 | failed |
| stability.pm_buf_deg | buffer_stability | >= 60 | failed | 57.24 (missed) | 58.78 (missed) | 71.23 | failed |
| noise.qn_fc (estimate) | input_noise | <= 0.3 | failed | 0.2585 | 0.3500 (missed) | 0.2529 | failed |
| inl_high.inl_pct (% FS) | inl_high | <= 0.1 | 23.06 (missed) | 0.0945 | 0.3839 (missed) | 0.0512 | 26.60 (missed) |
| settle.settle_pct (% FS) | hold_settling | <= 0.025 | 0.3022 (missed) | 0.0145 | 0.0242 | 0.0142 | 0.4426 (missed) |

Other figures of the same runs, for the cases below: high-range gain 2.272-2.274 V/pC at
ss_cold_low, 2.248-2.250 at ss_hot_low, 1.769-1.770 at ff_cold_high and 0.0069-0.0077 at
ff_hot_low (inl_high); memory 0.087, 0.584 and 0.064 % at the same three working crossings;
noise terms at ss_hot_low: sample 0.220, handed over 0.138, reset 0.027, hold 0.189, buffer
0.136 fC; the worst stability cases are the buffer in track at out = 0.45 V (57.2 deg at
ss_cold_low, 58.8 at ss_hot_low) and the integrator in hold on the low range at 1.35 V
(59.4 deg at ss_cold_low).

## 3. What it shows

**Fast and hot at 1.62 V, the channel does not work.** At ff, 85 C, 1.62 V every bench with
an OTA stops on its own operating-point check, with the passives low or high. In the ota
bench the outputs sit at 0.059, 0.272 and 0.763 V where the fixture asks for 0.43, 0.90 and
1.40 V, with the inverting input 0.37-0.63 V below vref and ngspice falling back on dynamic
gmin stepping; the bias and tail look normal (idd 458 uA, tail Vsd 0.84 V). A node set at
the wanted levels gave the same operating point. The channel's high-range gain in transient
is 0.007 V/pC against 2, so the failure is not the operating-point search's alone: inl_high
reads 23-27 % FS and hold settling 0.30-0.44 % FS. Three more runs of the ota bench at ff
with the passives low (`--at`) place the edge in temperature: at 27 C and 1.62 V it works,
though its outputs sit 13-17 mV under their levels (0.417, 0.887 and 1.387 V); at 60 C one
output leaves the range; at 85 C and 1.98 V all three do. An error that grows so fast with
temperature looks like leakage into a high-impedance node of the OTA. The cause is not
found; the OTA at this crossing is the first thing to examine before the locked corners are
called closed.
ff_cold (1.98 V, -20 C) and every slow crossing work.

**Passives low against slow transistors (R10's case) meets inl_high, barely.** At ss, -20 C,
1.62 V with the MIM low the high range reads 2.27 V/pC and inl_high 0.0945 % FS against
0.1, with 6 % of the row left; every switch meets its Ron row (ron_series 193.7 against 200,
as at the locked ss_cold). Both loops miss the 60 deg row here: the buffer in track at
out = 0.45 V has 57.2 deg and the integrator in hold on the low range 59.4 deg, where the
locked corners give at least 62.0 and 62.8.

**Slow and hot with the passives low misses four rows.** inl_high 0.384 % FS (memory
0.58 %), input_noise 0.350 fC (the locked ss_hot reads 0.318), buffer_stability 58.8 deg,
and the OTA's GBW 67.7 MHz against the 75 MHz budget; hold settling meets its row
(0.0242 % FS against 0.025) with 3 % left. These are the gaps of the locked ss_hot corner
(design review R15, R19, R21), made worse by the smaller capacitors.

**Fast and cold at 1.98 V with the passives high meets every row.**

The rows missed here are listed in signoff/pending as the project's own (crossing_*).
What was not run: inl_low, mismatch, function and supply at the crossings; the block benches
at 1.98 V and 85 C or at 27 C, beyond the three ota runs above.
