# Fast pulse on a frame edge: charge lost and vref pulled

**Seen in:** the edge run of the limit runs (`make limits`, doc/runs/limits/edge.sp, tt,
extracted slice). A 5 pC triangle of 20 ns on the low range, centred on a frame edge, read
4.60 pC over its two frames (8.1 % short), 0.21 pC in the frame after them, which should read
zero, and 3.9 % not at all; `in` fell to -0.61 V. A 6.4 pC triangle of 5 ns lost 12 %. Pulses
of 1 and 2.5 pC kept their charge within 0.01 %. In the same run `out` fell by 1.5 mV
(0.19 % FS) in the last ns of a frame whose edge carried such a pulse, with `valid` high.

**Cause:** during the 6.25 ns gap after the edge no input switch is closed, so the pulse's
charge in the gap (2.15 pC of the 5 pC pulse) lands on the detector's 2 pF alone and takes
`in` about 1.07 V below vref. Below about -0.3 V the off input switches of the waiting and
discharging slices conduct (gate at 0 V, `in` as their source), and the junctions of every
device on `in` open to the substrate. The waiting slice integrates what it gives up and
reads it as its own next frame; what the slice in discharge gives up goes through its closed
reset switch, and what the junctions pass is gone. The same steep rise before the edge moves
the sampling slice's sum node faster than its loop follows, and its input pair couples the
step onto vref, which the 50 ohm source and 8 pF of decoupling hold only to 1.5 mV. The
buffer refers the flipped C_s to vref, so `out` follows.

**Fix:** not built. A local non-overlap of about 1 ns at the input switches in place of the
rotator's half tick would leave about 0.5 pC of the same pulse on the 2 pF alone instead of
2.15 pC. By hand (not simulated), `in`, already near 0.05 V at the edge because the sampling
slice lags the rise, would then fall to about -0.2 V rather than -0.61 V, short of where the
junctions and off gates conduct. The buffer's reference can be given its own decoupling behind a
resistor from the integrators' vref, so that a sampling slice's kick no longer reaches `out`.
Both wait for the range comparator's rework (design review R9); signoff/pending keeps the
case as edge_pulse_charge.
