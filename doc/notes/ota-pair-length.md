# OTA: an L = 2 um input pair cost the integrator loops 15-25 deg of phase margin

**Seen.** First cut of kniva_ota: lvt pair 2 x 100/2 (400 um2 a side), nfet mirror load, nfet
common-source second stage, Miller MIM with a nulling resistor. In unity feedback with 1 pF at
tt it crossed at 106 MHz with 60 deg. In the stability bench (tt, reset and the low-range
sample and hold cases) it gave 38-47 deg. The run: scratch open-loop decks of the OTA
(1 pF, unity feedback) with the pair at 400 um2 as 2 x 100/2 and as 4 x 100/1, and the
stability deck's reset, samp_lo and hold_lo cases at tt.

**Cause.** At a fixed area (the offset budget) and a fixed 50-75 uA a side, the pair's
transit frequency gm/Cgg is set by its inversion level. At L = 2 um the pair sits in moderate
inversion with gm/Cgg near 64 MHz, below the loop's crossing, and its transcapacitances add
phase lag at the crossing. At L = 1 um (W/L = 400) it is in weak inversion: more gm from the
same current (gm/Id near 13/V) and half the lag. Tying the pair to the tail with its well does
not matter here: driving the pair differentially instead of from one side changed nothing.

**Fix.** Pair 4 x 100/1 (wi=100 li=1 ni=4), 400 um2 a side. Its gm/gds at L = 1 um is only
45 at Vsd 0.35 V, which the next note takes up.
