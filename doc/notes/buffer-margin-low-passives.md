# Buffer margin with the passives low

**Seen.** buffer_stability read 56.3 deg at ss, -20 C, 1.62 V and 58.4 deg at ss, 85 C, 1.62 V
with res and cap low (the crossing run), against 60. The track case (az closed, the held slice
on the bus) is the worst. The split bias lines of kniva_bufota took it to 52.9 and 55.9 deg.

**Cause.** Rz is fixed poly, Cc a MIM. With both low and the nfets slow, 1/gm2 rises while Rz and
Cc fall: the zero moves up and the crossing moves up with gm1/Cc, toward the second pole.

**Fix.** Margin rather than a tracking zero: Cc 1.27 to 1.70 pF (MIM side 25 to 29 um) and Rz
0.5/6 to 0.5/9. The stability bench (schematic) reads pm_buf_deg 79.9 at tt, 82.8 ss_hot, 83.1
ss_cold, 75.9 ff_cold, 77.8 ff_hot, 71.9 at ss_cold with the passives low, 72.7 at ss_hot low
and 86.7 at ff, -20 C, 1.98 V with them high. Runs at ss_cold low: Cc 1.27 pF with Rz 0.5/9
57.3 deg, 0.5/12 59.9; Cc 1.70 pF with 0.5/6 65.9; Cc 1.46 pF with 0.5/7 61.8, 0.5/9 65.1.

**Cost.** Rz's thermal noise raises the noise bench's buffer term at ss_hot from 0.128 to
0.138 fC, and the total from 0.2978 to 0.2999 fC against 0.3 (scratch copy of the noise
bench with its buffer cases on kniva_bufota). Rz 0.5/6 with Cc 1.70 pF gives 0.2895 fC but
hold_settling 0.032 % at ff_hot; 0.5/8 gives 0.2957 fC and 0.0255 %.

**Then.** That first fix slowed the flip loop where the pair has least headroom: the crossing run
read hold_settling 0.136 % FS at ff, 85 C, 1.62 V with the passives high (doc/notes/
buffer-mirror-triode-hot.md). The buffer now has Cc 1.70 pF with Rz 0.5/7 and a stage-1 mirror
twice as wide. The stability bench (schematic) reads pm_buf_deg 73.5 at tt, 75.7 ss_hot, 76.4
ss_cold, 69.9 ff_cold, 69.6 ff_hot, 65.9 at ss_cold with the passives low, 66.3 at ss_hot low,
79.7 at ff, -20 C, 1.98 V high and 77.8 at ff, 85 C, 1.62 V high; the noise bench's total at
ss_hot 0.2964 fC (buffer term 0.128 fC).
