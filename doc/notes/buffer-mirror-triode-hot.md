# Buffer flip loop slow at ff, 85 C: the input pair at the triode edge

**Seen.** After the buffer's margin fix (Cc 1.27 to 1.70 pF, Rz 0.5/6 to 0.5/9,
doc/notes/buffer-margin-low-passives.md), the crossing run read hold_settling 0.136 % FS at
ff, 85 C, 1.62 V with res and cap high (worst frame 7, a centred high-range full scale;
az residual 1142 uV; schematic slice), against 0.025. It read 0.0041 % there before the change.
The stability bench gave 85.4 deg of margin there, so the loop was damped, not ringing.

**Cause.** `out` settles there on one exponential from 80 to 150 ns, with a time constant of
6-9 ns, not a fast step and a slow small tail, so it is not a pole-zero doublet. The flip loop
crosses at 22.6 MHz (55 MHz at ss, -20 C, 1.62 V, passives low), and 1/(2 pi 22.6 MHz) is 7 ns.
The stage-1 mirror diode (nfet lvt W=10 L=2) puts d1 at 0.778 V while the tail sits at
1.036 V at ff, 85 C, 1.62 V, so the pair's diode-side device keeps a Vsd of 0.258 V against a
vdsat of 0.296 V. Its gds is 112 uS against the mirror's 0.35 mS (11 uS at ss, -20 C), and a
quarter of that side's signal is lost. The larger Cc then took another quarter off the
crossing.

**Fix.** The mirror twice as wide (W=20, four fingers), which puts d1 0.12 V lower, and Rz
0.5/7 with Cc 1.70 pF, since the wider mirror alone with Rz 0.5/9 read 0.3053 fC at ss_hot.
The flip loop crosses at 30.4 MHz at ff, 85 C, 1.62 V, passives high. Figures (settle at the
locked corners on the extracted slice, the rest schematic):

| corner                          | pm_buf_deg | settle_pct |
|---------------------------------|-----------:|-----------:|
| tt                              | 73.5       | 0.0038     |
| ss_hot                          | 75.7       | 0.0030     |
| ss_cold                         | 76.4       | 0.0083     |
| ff_cold                         | 69.9       | 0.0056     |
| ff_hot                          | 69.6       | 0.0150     |
| ss, -20 C, 1.62 V, passives low | 65.9       | 0.0040     |
| ss, 85 C, 1.62 V, passives low  | 66.3       | 0.0032     |
| ff, -20 C, 1.98 V, passives high| 79.7       | 0.0025     |
| ff, 85 C, 1.62 V, passives high | 77.8       | 0.0027     |

The noise bench reads 0.2964 fC at ss_hot (buffer term 0.128 fC), against 0.2999 with the
first fix. The buffer's current is unchanged at 765 uA.
