# Input noise: each case on its own bias line, the detector plain

**Seen in:** `signoff sim signoff/kniva.toml noise` at the five corners (schematic cells, commit
5e7de9a with the noise bench changed as below). input_noise reads 0.420 fC at ff_hot against
the row's 0.3 fC, where the bench read 0.332 fC before; the other corners read 0.246-0.299 fC.

**Cause.** The bench hung its six OTAs on one kniva_bias line built for one slice, so their
gate capacitance (about 100 mirror units) filtered the line's own noise, which in the channel
reaches each slice's tail unfiltered (design review R27). Its detector was a kit MIM, so at the
cap-low corners it shrank with Cf (design review R25).

**Fix.** Each case now has its own bench current and kniva_bias instance, its slice OTA on one
line of it, and the buffer's OTA on a copy of the buffer's own branch (10:1 into four units);
the detector is a plain 2 pF capacitor. Terms in fC, before and after:

| corner  | sample        | handover      | reset         | hold          | buffer        | qn_fc         |
|---------|---------------|---------------|---------------|---------------|---------------|---------------|
| tt      | 0.161 / 0.173 | 0.116 / 0.117 | 0.011 / 0.009 | 0.142 / 0.153 | 0.113 / 0.114 | 0.269 / 0.283 |
| ss_hot  | 0.174 / 0.183 | 0.120 / 0.130 | 0.013 / 0.011 | 0.139 / 0.150 | 0.127 / 0.128 | 0.283 / 0.299 |
| ss_cold | 0.152 / 0.156 | 0.109 / 0.117 | 0.008 / 0.006 | 0.098 / 0.107 | 0.105 / 0.105 | 0.236 / 0.246 |
| ff_cold | 0.153 / 0.169 | 0.110 / 0.104 | 0.009 / 0.008 | 0.141 / 0.152 | 0.106 / 0.106 | 0.258 / 0.272 |
| ff_hot  | 0.207 / 0.293 | 0.123 / 0.135 | 0.047 / 0.046 | 0.179 / 0.226 | 0.134 / 0.138 | 0.332 / 0.420 |

At ff_hot the sample term grows 41 % and the hold term 26 %, far more than at the other
corners (3-10 %); what makes the line's noise so much larger there was not run apart. Loading
that case's reference node as the channel does (the buffer's 8-unit copy on ibias) moves the
sample term only from 0.293 to 0.290 fC. The ff_hot budget of design review R33 has to be
drawn again from these terms; input_noise stays missed there.

On the circuits of commit 97daa75 (output T-switch, the buffer's own OTA cell, the standard-Vt
az nmos) the CI run reads 0.279, 0.296, 0.246, 0.268 and 0.416 fC at tt, ss_hot, ss_cold,
ff_cold and ff_hot (datasheet, section 5).
