# Overload: a saturated frame reads 1.5 FS and spills into the next

**Seen in:** the overload run of the limit runs (`make limits` on commit 1c3dd49,
doc/runs/limits/overload.sp, tt, extracted slice). A frame of 2 FS or 10 FS read
1.675-1.679 V on either range, 150-153 % of the span, with `valid` high. The next frame, a
zero, read +167 mV after 2 FS on the high range, +46 mV after 2 FS on the low range, and
saturated in turn after 10 FS on either range (+906 mV in the frame after that on the high
range). On the high range the overloaded slice's own next zero read 0.90-1.01 mV high, so the
zeros came back within 0.1 % FS only from the fifth frame after 2 FS and the sixth after
10 FS.

**Cause:** the integrator's output stops at its rail near 1.69 V. From then on its sum node no
longer holds `in` at vref, and the rest of the pulse's charge stays on the detector's 2 pF,
which hands it to the next slice at the frame edge like the charge of the gap. Nothing in
the channel flags a saturated output, so the held value of 1.5 FS looks like a valid sample.
Why the overloaded slice's own next zero reads about 1 mV high was not run apart.

**Fix:** not built. The over-range bit of the architecture's later work would flag a frame
whose output passes the linear range (a comparator on the slice output near 1.40 V, latched
per frame) and the frame after it, which holds the spilled charge. A clamp of the slice's
output below its rail would shorten the recovery, at the cost of the linear range that
design review R10 needs up to 1.40 V.
