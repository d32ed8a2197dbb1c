# Hold settling on the low range: the sampling slice's slew reaches `out`

**Seen.** The model bench (err_window_pct, the worst difference over the whole of valid) showed the held output 0.66 mV off its final value at 125 ns of a
frame in which another slice sampled a low-range full scale (6.4 pC, the bench's 100 ns
triangle). A scratch copy of the settle bench on the low range (full scale and zero alternating)
read 0.098 % FS at tt against the hold settling row's 0.025 %, in the frames that present a zero
while a full scale is sampled. The settle bench then alternated full scale and zero on the high
range only, where the same frames read 0.005 %.

**Cause.** The low-range full scale asks the sampling integrator for up to 128 uA through its
8 pF, beyond what its output stage sources, so it slews: `in` falls to 0.34 V and the
integrator's output overshoots by 0.2-0.4 V when the loop takes hold again (115-140 ns). Two
paths carry that into `out`.
1. vref. The sampling slice's input pair kicks vref by about 1 mV through the pin's 50 ohm
   (the 8 pF of decoupling does nothing at that speed). The flip refers C_s to the buffer's
   + input, so `out` followed vref one for one. With vref ideal the same run read 0.131 mV
   (0.016 %) at tt.
2. The bus. The drawn slice has 6.46 fF from its output `o` to `bus` (extracted), and in hold
   `bus` is `out` through the flip switch. The overshoot's reversal at about 137 ns puts about
   0.5 fC onto the 2 pF load faster than the buffer answers: 0.24 mV at ss_cold. With that one
   capacitor taken out of a copy of the extracted netlist (a diagnostic, not a design), the
   spike fell to 0.027 mV.

**Fix.** The settle bench now runs both ranges: frames 4-11 on the high range, 12-17 on the
low range, rng raised in the middle of frame 9 (4.0 us, about 60 s a corner). The buffer takes
its reference through its own filter, 250 kohm of high_po and 4 pF of MIM (tau 1 us), and only
the OTA's gate hangs on it, so it carries no DC. Its noise reaches `out` only as the change
between the auto-zero and the end of hold, about 17 uV rms by hand (0.009 fC at the input, not
in the noise bench's .noise, since high_po makes no noise there). Attempts on the bus path:

| attempt | change | worst settle, ss_cold | kept |
|---|---|---|---|
| 1 | buffer reference filter, 50 kohm, 200 ns | 0.0205 % at tt (from 0.098 %) | no, widened |
| 1b | buffer reference filter, 250 kohm, 1 us | 0.0165 % tt, 0.0303 % ss_cold, 0.0241 % ff_cold, 0.0102 % ss_hot | yes |
| 2 | flip switch twice as wide (wn 24, wp 48) | spike 0.239 to 0.219 mV | no |
| 3 | trk switch drawn with 2 fingers a side, not 4; `bus` moved to the far side of its channel from `o` | C(bus, o) 6.46 to 6.31 fF, and 6.12 fF, extracted | no |

Figures from scratch copies of the settle bench (`signoff sim` at the corner named, the drawn
slice extracted) and of `make layout extract`. Neither the finger count nor the track order
moves C(bus, o) much, and `bus` next to `o` raised it to 8.14 fF: most of it is the trk
switch's own source and drain metal, which scales with the switch's width, and that width is
set by the output switch's Ron row (849 ohm at ss_cold against 1 kohm). The case stays open in
signoff/pending (kniva:spec:hold_settling, 0.0303 % FS at ss_cold on the low range). A cure
needs either a switch with less metal between its ends for the same Ron (a shorter, wider
contact pitch) or a buffer that answers a 0.5 fC kick on its load faster, which the supply
row (3.37 mA of 3.4) does not leave room for.
