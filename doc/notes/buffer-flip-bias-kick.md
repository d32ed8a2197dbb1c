# Hold settling at ff_hot: the flip kicks the buffer's own bias line and cascode gate

**Seen.** hold_settling read 0.0609 % FS at ff_hot (`signoff sim signoff/kniva.toml settle
--corner ff_hot`, extracted slice, schematic buffer), az_residual_uv 1035 and buf_bias_move_uv
151, against 0.025 %. At the flip of a full-scale bus the buffer's inverting input sn falls
below ground (-296 mV on the extracted slice, -409 mV with the output T-switch of design review
R23), where the az switch's nfet junctions conduct at 85 C. `out` settles from 120 to 200 ns
along a tail of about 25 ns (487 uV, 561 uV with the T-switch).

**Runs.** Scratch copies of the settle deck at ff_hot, each with one ideal element as a
diagnosis (none of them is a design):

| copy | settle % FS | az residual uV |
|---|---:|---:|
| as built | 0.0609 | 1035 |
| az nfet with no junction area on either side | 0.0608 | 1035 |
| fb as an ideal conductance ramped over 20 ns (sn -182 mV) | 0.0818 | 1111 |
| vc ideal | 0.0567 | 736 |
| vbpb ideal | 0.0263 | 470 |
| tail, vc and cascode bias ideal, loads on the real vbpb | 0.0358 | 800 |
| loads on an ideal line, the rest on the real vbpb | 0.0255 | 477 |
| vbpb, vc and vrefb ideal (T-switch copy) | 0.0150 | 53 |

**Cause.** Not the junctions: removing them moves nothing. The flip swings `out` by up to 0.9 V,
and the stage-2 loads' Cgd (twenty 96 um devices, near triode at 1.35 V on 1.62 V) kicks the
bias line by about 4 mV, which its 100 uA diode and 20 pF restore with tau near 25 ns. The tail
hangs on the same line, and the pair's Cgs (about 0.2 pF against C_s of 1 pF) hands the tail's
movement to sn, whose charge is fixed in the flip. The cascodes' Cgd kick vc the same way, and
its 0.8 pF of decoupling held the kick past 120 ns. The sn excursion itself costs little: a flip
switch that closes slowly keeps sn higher but moves the step, and its kicks, later.

**Fix.** kniva_bufota, the buffer's own copy of the OTA: the loads on a line of their own (a
10:1 copy into four units, no decoupling), the tail, vc and the stage-1 cascode on a quiet line
(one unit, 1.7 pF), no decoupling on vc, stage 2 at 19 units so the current stays 765 uA. Cc
1.70 pF and Rz 0.5/9 came from the buffer's margin (doc/notes/buffer-margin-low-passives.md);
the buffer now has Rz 0.5/7 and a wider stage-1 mirror (doc/notes/buffer-mirror-triode-hot.md),
and the figures below are those of the first fix.
On a copy of the extracted slice with the output T-switch and the settle schedule's late frames:
hold_settling 0.0038 % at tt, 0.0028 ss_hot, 0.0068 ss_cold, 0.0052 ff_cold, 0.0222 ff_hot;
0.0239 % at ff_hot on the extracted slice as drawn.

**Not fixed.** sn still falls to -207 to -449 mV at the flip (-372 mV at ff_hot). A flip driver
whose make edge runs through poly (100, 200, 400 kohm to the pmos gate and three times that to
the nmos) keeps sn at -346, -244 and -154 mV and reads 0.0562, 0.0326 and 0.0471 %. The az
residual at ff_hot is 725 uV against the 80 uV aim (103 uV with Cc 1.27 pF and Rz 0.5/6, which
miss the margin row).
