# Slice output switch: a slewing slice reached the held output

**Seen in:** hold_settling on the extracted slice, 0.0303 % FS at ss_cold against 0.025, in the
frames that present a held zero while another slice samples a low-range full scale (design
review R23).

**Cause:** the output switch was one transmission gate from `o` to `bus`. Open, it left
6.46 fF of extracted wiring from `o` to `bus`, and the devices' own drain-source coupling
beside it. The sampling slice's `o` slews by up to 0.8 V while the buffer holds `bus`, so
that charge lands on the held output. A pulse late in the sampling frame leaves it too little
time to settle before the ADC samples.

**Fix:** a T-switch, o-mid-bus. Two lvt transmission gates of 24/48 um are placed in series, and
a 2 um nfet shunt ties `mid` to vref while trk is low. With `mid` at vref, an AC ground, no off
gate faces the held bus with a moving node behind it. The trk driver was first made four
times as wide (wn = 8, wp = 16) for the larger gates; it is back at wn = 2, wp = 4, since its
fast break edge cost inl_high at the hot corners (doc/notes/buffer-flip-az-conduction.md).
The edge charges below were taken with the larger driver. The ron bench now measures the series pair as drawn,
with its shunt.

The shunt's gate is the driver's enb. At the make, enb falls first, so the shunt opens while
the pmos halves begin to conduct and before the nmos halves (on en, one gate delay later) make.
At the break, the shunt closes one gate delay before the nmos halves open. A transient of the
switch and its driver alone (o driven, 1 pF on bus, `mid` shunt current integrated) gives the
charge through the shunt at each edge:

| corner  | make, o = 0.45 / 1.40 V | break, o = 0.45 / 1.40 V |
|---------|-------------------------|--------------------------|
| ss_cold | 1.1 / 2.5 fC            | -22 / 68 fC              |
| tt      | 1.2 / 2.5 fC            | -24 / 67 fC              |
| ff_hot  | 1.1 / 2.3 fC            | -23 / 81 fC              |

At o = 0.45 V no current can pass from o to vref, so the 1.1 fC at the make is the shunt's own
gate charge, and the overlap adds under 1.5 fC. The break's overlap comes at tick 4, after az has
opened (bottom-plate sampling), so it does not reach the held sample. What it adds to vref
settles in the vref network's 0.4 ns.

**Layout:** the bus half of the switch is leftmost in the switch row and sends `bus` down
into the drivers' channel. The bus track therefore shares no channel with `o`, `sum` or `in`.
`mid` takes the track below `o` in the array's channel. Moving the switch row's devices first
brought `o` drops beside `sum`'s exit from the array, and C(sum, o) beside unit 0 rose from
0.51 to 1.12 fF. Two parallel metal3 drops 6.3 um long, 0.65 um apart, extract 0.44 fF, and
a metal3 crossing of a metal4 track 0.10 fF. The series xb-out nfets were therefore drawn with
four fingers of 8 um, and the reset switch's nfet puts its sum pin under the exit. Its pfet is
turned round, and the array is offset 7.81 um. Only one `o` drop now crosses `sum`'s track.

**Result** (extracted slice; the settle bench as at 5e7de9a, on the old and the new slice):

| figure                                 | before    | after     |
|----------------------------------------|-----------|-----------|
| C(o, bus), extracted wiring            | 6.46 fF   | 0.053 fF  |
| C(sum, o) beside unit 0                | 0.51 fF   | 0.33 fF   |
| bus capacitance a slice, switch open (tt, bus 0.9 V) | 26.3 fF | 44.2 fF |
| Ron of the output path, ss_cold        | 849 ohm   | 849 ohm   |
| hold_settling at ss_cold               | 0.0303 %  | 0.0044 %  |
| az residual on sn at ss_cold           | 192 uV    | 261 uV    |
| drawn size (first cut; 160.7 x 447.2 um with the small trk driver) | 156.4 x 446.3 um | 160.7 x 449.2 um |

`signoff run signoff/slice.toml` passes at all five corners: no DRC error, an LVS match, and a
range ratio of -0.017 to -0.170 %. The T-switch adds about 18 fF on `bus` a slice. Of that,
10.2 fF is wiring from `bus` to `mid`, and the rest is the larger bus-side gate's junctions and
overlap. The az residual rises with it. Tying the shunts to a separate ideal 0.45 V source left
the az residual where it was (93.5 uV against 87 uV with the benches that have late pulses), so the
charge that the shunts put into vref does not cause it. If bus capacitance must come down, the
bus-side half can be made smaller and the o-side half larger for the same Ron, for example
14/28 um and 48/96 um for 940 ohm.

The stability bench's own copy of the switch, replaced by the T-switch, reads a smaller hold
phase margin for the integrator: 68.7 deg against 70.5 at tt and 64.2 against 65.6 at ff_cold
(schematic). The integrator_stability row (60 deg) is still met, but ff_cold now lies under
the 65 deg design target. The input noise at tt is unchanged (0.282 fC against 0.283).
