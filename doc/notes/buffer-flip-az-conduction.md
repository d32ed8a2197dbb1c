# inl_high at the hot corners: the off az switch conducts below ground

**Seen.** With the output T-switch (doc/notes/slice-output-tswitch.md), inl_high at ff_hot
read 0.759 % FS on the extracted slice with the buffer of commit 5e7de9a, and 0.483 % with
kniva_bufota, against 0.236 % with the single output gate (`signoff sim signoff/kniva.toml
inl_high --corner ff_hot`). The memory figures did not move: every slice's transfer bowed
alike, its full-scale point about 9.5 mV low. The model bench read 0.965 % FS at ff_cold
(block simulation's range ratio 0.60 % off 16), and the crossing run's inl_high rose at every
85 C crossing (0.0995 % FS at ss, 85 C, 1.62 V, passives low). The T-switch's off-state
leakage is tens of pA at ff_hot (30 nA at 1.40 V): not the cause.

**Cause.** A loss of charge on the buffer's floating sn after az opens, at the top of the
swing only. At the trk break (tick 4) the driver's 0.4 ns edge couples the 96 um of pmos gate
into o, mid and bus, while the nmos halves, near off at o = 1.35 V, cannot let the slice take
it back; the floating bus rose 148 mV at full scale (58 mV with the single gate), and sn with
it. At the flip (tick 4.5) the bus falls to `out` first, and sn, whose charge is fixed, falls
to -0.36 V at ff_hot and -0.49 V at ff_cold. The az switch's lvt nmos, gate at 0 V, then has
0.36-0.49 V of Vgs and conducts from `out` into sn. Swapping that one device for a standard
nfet took inl_high at ff_hot from 0.483 to 0.263 % with the same undershoot; removing the
T-switch's shunt (which drains part of the bus rise into vref) took it to 1.154 %.

**Fix.** Two changes, both kept:
- the trk driver back to wn = 2, wp = 4, so that the break edge takes about 1.5 ns and the
  bus kick falls from 148 to 93 mV;
- the az switch's nmos standard Vt (nfet_01v8 4/0.15, lvt pmos 8/0.35 beside it); it only
  ever passes vref, where Vgs = 1.17 V at 1.62 V.

On the extracted slice (schematic buffer), both together:

| figure                  | corner  | T-switch, large driver | both changes |
|-------------------------|---------|------------------------|--------------|
| inl_high                | ff_hot  | 0.483 % FS             | 0.323 % FS   |
| inl_high                | ss_hot  |                        | 0.061 % FS   |
| model_agreement         | ff_cold | 0.965 % FS             | 0.066 % FS   |
| model_agreement         | ff_hot  | 0.602 % FS             | 0.126 % FS   |
| hold_settling           | ff_hot  | 0.0150 % FS            | 0.0160 % FS  |
| sn at the flip, lowest  | ff_hot  | -0.362 V               | -0.307 V     |

Each change alone read inl_high 0.314 (driver) and 0.309 % (az nmos) at ff_hot. What is left
at ff_hot is mostly the integrators' own handover (the frames after a full scale are 0.39 %
off the line before trk makes, in every variant and at 5e7de9a), which stays open with the
integrator at ff_hot.

**Not fixed.** sn still falls 0.2-0.5 V below ground at the flip: the bus steps from the
held value to `out`, which sits at vref with its 2 pF load, before the buffer can follow. A
slow fb edge (three resistor values) and a 20 ns ideal ramp kept sn higher but slowed the
step (doc/notes/buffer-flip-bias-kick.md).
