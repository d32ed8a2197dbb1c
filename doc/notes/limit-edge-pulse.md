# Fast pulse on a frame edge: charge lost and vref pulled

**Seen in:** the edge run of the limit runs (`make limits` on commit 1c3dd49,
doc/runs/limits/edge.sp, tt, extracted slice). A 5 pC triangle of 20 ns on the low range,
centred on a frame edge, read 4.59 pC over its two frames (8.2 % short), 0.21 pC in the frame
after them, which should read zero, and 4.0 % not at all; `in` fell to -0.61 V. A 6.4 pC
triangle of 5 ns lost 12 %. Pulses of 1 and 2.5 pC kept their charge within 0.02 %. The first
record of the run (`make limits` on commit 970b5d8 with the limit decks added) also had `out`
fall by 1.5 mV (0.19 % FS) in the last 15 ns of a frame whose edge carried such a pulse, with
`valid` high.

**Cause:** during the 6.25 ns gap after the edge no input switch is closed, so the pulse's
charge in the gap (2.15 pC of the 5 pC pulse) lands on the detector's 2 pF alone and takes `in`
about 1.07 V below vref. Below about -0.3 V the off input switches of the waiting and
discharging slices conduct (gate at 0 V, `in` as their source), and the junctions of every
device on `in` open to the substrate. The waiting slice integrates what it gives up and reads it
as its own next frame; what the slice in discharge gives up goes through its closed reset
switch, and what the junctions pass is gone. The same steep rise before the edge moves the
sampling slice's sum node faster than its loop follows, and its input pair couples the step onto
vref, which the 50 ohm source and 8 pF of decoupling held only to 1.5 mV in a scratch copy of
the first record's deck that saved v(vref). The buffer then referred the flipped C_s to vref, so
`out` followed.

**Fix:** the path from vref to `out` is closed by the buffer's own reference filter, 250 kohm
and 4 pF, 1 us (the note "Hold settling on the low range: the sampling slice's slew reaches
`out`", Fix). On commit 1c3dd49 `out` moves by 0.015 mV or less over the last 15 ns before the
edge of the 20 ns pulses, and by -0.30 mV (0.04 % FS) before that of 6.4 pC in 5 ns. The path of
those 0.30 mV was not run apart. The lost charge is not mended. A local non-overlap of about
1 ns at the input switches in place of the rotator's half tick would leave about 0.5 pC of the
same pulse on the 2 pF alone instead of 2.15 pC. By hand (not simulated), `in`, already near
0.03 V at the edge because the sampling slice lags the rise, would then fall to about -0.2 V
rather than -0.61 V, short of where the junctions and off gates conduct. It waits for the range
comparator's rework (design review R9); signoff/pending keeps the case as edge_pulse_charge.
