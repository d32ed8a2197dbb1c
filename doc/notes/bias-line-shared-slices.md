# Bias line shared by the four slices: each sample followed the previous presentation

**Seen in:** `signoff run -j 7 signoff/kniva.toml` on the drawn, extracted slice (tree of
commit 38a8498). inl_high read 0.061-0.107 % FS over the four corners (0.107 at ss_hot,
limit 0.1) and gain_mismatch 0.193-0.266 % over the eight samples (limit 0.2). The spread
was the same in every sample: the high-range memory read -0.16 % on slices 0 and 1 and
+0.07 % on slice 3, and the INL residue followed the frame presented before the sample, not
the slice's own predecessor. supply_current read 3.549 mA (limit 3.4). A scratch copy of
the supply bench with a 0 V meter in each block's supply gave slices 0.621 mA each, the
buffer 0.796 mA, the bias 0.190 mA and the logic 0.071 mA.

**Cause:** the four integrator OTAs hung on one vbp line, fed by a diode of seven 25 uA
units. The presenting slice steps its output by up to 0.8 V at the start of hold, and the
step couples through its stage-2 load's Cgd (and about 11 fF of drawn C(o, vbp)) into vbp.
The slice that is sampling at that moment sees its tail and load currents move, its sum
node moves off vref with them, and the 2 pF detector on `in` gives or takes the charge of
that movement. The earlier fixes (a faster diode, the buffer's own branch, the drawn
slice's shorter load drain contacts) only shortened the kick.

**Fix:** each slice has its own line: an nfet copy of the bench current, one 25 uA pfet
diode unit and its own 1.6 pF decoupling (kniva_bias, four lines). A slice's line now
carries only its own steps, which settle within its own hold. Scratch runs of the bench
decks on the extracted slice (`signoff sim ... --out build/wip/...`):

| run                            | shared line, 7 units | a line a slice, 1 unit | 2 units |
|--------------------------------|----------------------|------------------------|---------|
| inl_high, ss_hot (% FS)        | 0.107                | 0.032                  | 0.026   |
| inl_high, tt (% FS)            |                      | 0.026                  |         |
| gain_mismatch, samples 1-2 (%) | 0.235-0.266          | 0.059-0.089            | 0.127-0.148 |
| offset_spread, samples 1-2 (mV)| 11.0-28.5            | 9.5-27.2               | 9.6-27.3 |
| hold_settling, ff_cold (% FS)  | 0.0120               | 0.0123                 |         |
| supply_current, tt (mA)        | 3.549                | 3.369                  |         |

One unit a slice was kept: it draws 100 uA for the four lines against 175 uA, and the
two-unit lines gained nothing on the rows.
