# OTA: GBW short of its budget (100 MHz tt, 75 MHz ss_hot) after three attempts

**Seen.** The architecture's budget asks the integrator OTA for GBW >= 100 MHz at tt and
>= 75 MHz at ss_hot, and the buffer for >= 75 MHz at ss_hot into 2 pF + C_s, with phase
margin >= 60 deg (row) and 65 deg (target) in every loop at every corner. GBW here is
|A(f)| f at 1 MHz, inside the -20 dB/decade region (benches/ota.sp, gbw_mhz).

Three recorded attempts, integrator OTA (450 uA):
1. Pair 2 x 100/2, tail 100 uA, stage 2 350 uA, Cc 1.0 pF, Rz 0.5-1 kohm: unity-feedback
   crossing 81-106 MHz at tt, but 38-47 deg in the reset and low-range cases at tt (the
   pair-length note). Scratch decks.
2. Pair 4 x 100/1 with the cascodes (gain-headroom note), tail 150 uA, stage 2 300 uA,
   Cc 1.3-1.4 pF, Rz 1.0-1.3 kohm: GBW 87-101 MHz tt, 75-76 MHz ss_hot; phase margin 66-72 deg
   at tt, but 55-61 deg at ff_cold (hold, low range) and 35-53 deg at ss_cold (reset).
   A 200/250 uA split (Cc 2.1 pF) gave 73 MHz tt and 47 MHz ss_hot. Scratch decks.
3. As 2 with Cc 2.07 pF, Rz 870 ohm (the cell as it stands), `signoff sim` runs: GBW 74.0 MHz
   tt, 54.1 MHz ss_hot, 76.8 MHz ss_cold, 95.8 MHz ff_cold; pm_int_deg 72.2 tt, 83.9 ss_hot,
   72.3 ss_cold, 64.1 ff_cold; pm_buf_deg 65.4, 67.7, 67.2, 62.2.

**Cause.** The integrator's loops span a feedback factor from about 0.13 (sample, high range,
Cin of the 400 um2 pair counted) to 1 (reset, hold on the low range) and loads up to 2.5 pF,
and the GBW spreads 1.8x from ss_hot to ff_cold with a constant bench current (gm of a
weak-inversion pair goes as 1/T). The phase margin at ff_cold of the beta = 1 loops sets Cc;
the poles at 300-500 MHz left by the cascodes, the mirror and Rz with the driver's gate then
leave 74 MHz at tt. The buffer (small pair, 650 uA) gives 59 MHz tt and 51 MHz ss_hot into
3 pF (scratch deck), held by the same margin at ff_cold in track (62 deg).

**Consequence (not run here).** The sample-phase loop on the high range crosses at 10.7 MHz
tt and 6.8 MHz ss_hot (stability deck, fu_xshi090_mhz), against about 16 MHz that R12
assumed; the sum node's residue at the frame edge and the az residue of the buffer (R5)
show in the function, settle, INL and mismatch benches. Best figures stand as above.

## A fourth attempt, on the channel (tail and second stage up)

**Seen in:** the corner runs of the whole channel (`signoff sim signoff/kniva.toml inl_high
--corner ss_hot`): inl_high 1.23 % FS with a memory of 1.29 %, every residual following the
charge of the frame before (+0.6 to +1.1 % after a full-scale frame, -0.7 to -0.9 % after a
zero), while the buffer's sampled offset stayed within 0.4 mV. At tt the same bench gave
0.053 %, at ss_cold 0.040 %, at ff_cold 0.094 %.

**Cause:** design review R12. At ss_hot the integrator's GBW is 54 MHz, and the sample-phase
loop crosses at 6.8 MHz (tau 23 ns): 50 ns after the pulse ends, the sum node is still
about 2 mV off vref when the input switch opens, and the detector's 2 pF hands that charge
(about 1 % FS on the high range) to the next slice.

**Attempt:** tail 8 units and second stage 14 (mt=8, m2=14; +150 uA an OTA, about 3.2 mA in
all) in a scratch copy. GBW rose to 84 MHz at tt, but the pair left weak inversion: the
operating point at ss_hot fell outside the bench's range (ota bench error), the input
capacitance doubled (113 fF at tt, 274 fF at ss_hot) and the noise estimate rose to
0.318 fC at tt and 0.511 fC at ss_hot; the phase margin at ff_cold fell to 62.3 deg, and
inl_high at ss_hot rose to 5.3 % FS (gain 1.56-1.61 V/pC): the output stage no longer held
its operating point there.
Rejected; the OTA stays as it is, and inl_high at ss_hot and input_noise at ss_hot stay in
signoff/pending with their figures. A faster integrator needs a new first stage (more
current at the same inversion level, so a wider pair, with its Cgs counted in beta).

## Attempts five to nine: a faster first stage and a switched Miller capacitor

The rule is now the loop (design review R15, R19): the high-range sample loop crosses at
16 MHz or more at every corner, with 60 deg in every configuration. Runs: `signoff sim` of
the ota, stability and noise benches at all four corners, schematic, on the ota branch before
its first commit (build/signoff/run_*); inl_high where said.

5. Tail 12 units, stage 2 ten, pair 8 x 100/1 (800 um2), Cc 1.69 pF, a second 2.45 pF switched
   in unless smp is closed with the group out: sample loop 13.7 MHz at ss_hot (21.2 tt). The
   wider pair's gate capacitance on sum took a fifth of beta; reset fell to 38.9 deg at
   ss_cold (Rz shortened to lz = 6 put the zero under the crossing).
6. Pair 8 x 100/0.5 (400 um2), mirror W/L 20, lz 4.5: sample loop 17.4-28.1 MHz, pm_int 69.6
   deg, but 66.9 dB at ss_hot, out = 1.40 V: the stage-1 cascode sat at Vsd 0.11 V, in triode.
7. Pair 6 x 100/0.7 (420 um2), driver W/L 64 a unit, the stage-1 cascode one device per six
   tail units, Cc 1.80 + 2.67 pF: sample loop 24.9 / 20.1 / 26.5 / 30.6 MHz (tt, ss_hot,
   ss_cold, ff_cold), pm_int 71.2 / 77.4 / 72.9 / 64.1 deg, gain 85.3 / 75.2 / 82.0 / 88.6 dB,
   qn_fc 0.271 / 0.284 / 0.232 / 0.261 fC. inl_high 0.180 % FS at ss_hot, 0.113 ff_cold,
   0.144 tt, 0.096 ss_cold: the residue on the detector was gone, but the held value now
   followed the previous frame (-0.25 % FS per FS at ss_hot), and the high-range hold loop,
   slowed by the second capacitor, recovered from the bus step 2.3x worse than the first cut
   in a scratch transient of one slice (1.3 mV against 0.8 mV at tick 3.5, ss_hot).
8. The second capacitor only in reset and on the low range (gate NOR(rst, grp)), sharing the
   OTA's Rz: high-range hold 55 deg at ff_cold with Cc 1.80 pF alone; with Cc 2.15 pF and
   lz 6 the high-range loops held 66 deg, but the shared Rz left the connected loops a shelf
   (reset 15.7 deg, low-range wait below 0 at ss_cold).
9. As 8 with the second capacitor on o1 through its own switch and resistor (kniva_ccsw,
   3.5 pF, lz2 6.5), Cc 2.15 pF, lz 6: the cell as it stands. Sample loop 21.2 / 17.3 / 22.8 /
   26.1 MHz; pm_int 69.9 / 74.1 / 74.6 / 64.8 deg; GBW of the OTA alone 148 / 119 / 147 /
   188 MHz; gain 85.3 / 75.2 / 82.0 / 88.6 dB; tail Vsd 0.50 V at ss_cold; qn_sample_fc
   0.167 / 0.180 / 0.154 / 0.160 and qn_fc 0.276 / 0.290 / 0.239 / 0.266 fC; idd 553 uA at tt
   plus 12.5 uA of the park replica. inl_high 0.159 % FS at ss_hot and 0.092 at ff_cold.

**Remaining at ss_hot.** A least-squares fit of the inl_high residuals of run 9 on the charges
of the frames before gives -0.21 % FS per FS of the previous frame at ss_hot (-0.11 at
ff_cold), and nothing left of the own slice's predecessor (0.005). sn at the end of az moves
by -0.42 mV per FS of the previous presentation at ss_hot (R5's az residual), and the held
value by -1.5 mV: the previous presentation still reaches the next one through the bus and the
buffer's az, which the buffer's rework (R16, R21) takes up. inl_high at ss_hot stays pending.

**Also seen with run 9.** The mismatch bench at tt (8 samples) gave gain_mismatch 0.246-0.352 %
against 0.2 (0.195 % before), range_ratio 0.168 % and offset_spread 24.6 mV. The spread
hardly moves between samples (sigma 0.034 %): it is the previous-presentation term above,
which the mismatch schedule gives each slice in a different measure (memory -0.20 % on slices
0 and 1, +0.09 % on slice 3). function_all at ss_hot: 11.34 % (was 14.74); inl_low at tt:
0.030 % FS.

**Closed later.** The previous-presentation term did not come mainly through the bus and the
buffer's az: it came through the integrators' shared bias line, into the sampling slice's
currents. With a bias line a slice, inl_high reads 0.012-0.033 % FS and gain_mismatch
0.059-0.152 % on the extracted slice (`.ci/run` at b874f14; doc/notes/bias-line-shared-slices.md).
