# Power-up: valid high on samples taken before the filters settle

**Seen in:** nothing in the datasheet bounded how long rst_n stays low after power-up, and
`valid` counts frames from the release. The power-up run (doc/runs/startup.md, extracted slice,
five corners) with rst_n released 10 us after the supplies (commit a85324a) still had the tail
gates moving 20-67 uV a frame at 85 C, and the first valid zeros at ss_hot read 0.23 mV below
zeros 3-4 us later (ff_hot 0.19 mV), about the 0.2 mV hold-settling limit; tt and the cold
corners were settled.

**Cause:** two filters charge from 0 V after power-up: the buffer's reference filter (vrefb,
250 kohm and 4 pF, 0.68-1.16 us over the corners) and each integrator's tail-gate filter
(0.57-1.19 us, slowest at 85 C). At 85 C the tail current moves the input pair's offset, so
the slices' zero levels follow the tail gates. The datasheet and kniva_ota's comment gave the
tail-gate filter 2-3 us from an estimate of its resistance and the tail's gate capacitance;
the run measures it at 0.57-1.19 us.

**Fix:** rst_n stays low for at least 15 us once vdda, vddd, vref and ibias are at their
values (datasheet, section 3.2 and the pin table). The same run released at 15 us (commit
318420b): every line moves by 1.02 uV a frame at most, and the first zeros read within
0.02 mV of the later ones at ss_hot. The datasheet and the comment now carry the measured time
constant. No circuit changed.
