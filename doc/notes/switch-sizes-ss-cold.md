# Switch on-resistance at ss_cold, 1.62 V

**Seen in:** the first run of benches/ron.sp (`signoff sim signoff/kniva.toml ron --corner
ss_cold`), with the first sizes: reset switch 11.3 kohm (limit 5 kohm), output and flip
switches 1019 ohm (limit 1 kohm), range series pair 289 ohm (limit 200 ohm), all at their
worst point inside 0.43-1.40 V. At tt the same gates read 4.5 kohm, 397 ohm and 128 ohm.

**Cause:** at 1.62 V and -20 C on the slow corner both halves of an lvt gate are weak at
mid-swing (0.8-1.0 V): the nfet has about 0.7 V of gate drive less its body-raised
threshold, the pfet likewise. The first sizes were taken from typical-corner arithmetic.

**Fix:** reset W = 3/6 um (3.74 kohm), output and flip W = 12/24 um (849 ohm), xb-out series
W = 64/128 um (series pair 193 ohm), the same sizes in benches/ron.sp, benches/noise.sp and
the cells. The project's rows ron_* in signoff/kniva.toml hold them at ss_cold.
