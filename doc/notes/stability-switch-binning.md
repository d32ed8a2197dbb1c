# Stability deck: a 128 um transmission-gate pfet has no model bin

**Seen.** The first stability run with the range switch xb-out at wn=64 wp=128 (the slice's
values) stopped before the operating point: "could not find a valid modelname" for
m.xres045.xsxb.xmp (pfet_01v8_lvt, W=128, L=0.35, nf=1). The run: plain ngspice of the deck
at tt.

**Cause.** The kit bins each MOSFET on its total W, and the lvt pfet's widest bin ends at
100 um; kniva_tgate draws each half as one device with nf=1.

**Fix.** The deck's switch sizes are parameters at its top; xb-out runs at wn=40 wp=80, the
other switches at the slice's sizes (smp 4/8, rst 3/6, trk 12/24, xt-sum 40/8, shunts 4/8)
and the buffer's (az 4/8, fb 12/24). The slice now splits xb-out into two gates of 32/64 um in
parallel (the same Ron as one 64/128 gate), and benches/stability.sp, benches/noise.sp and
benches/ron.sp do the same.
