# Drawn slice: first-cut failures in DRC, LVS and the ratio bench

**Seen in:** `signoff run signoff/slice.toml --only drc,lvs` on the first drawings of
layout/kniva_slice.tcl, and the first full `signoff run signoff/slice.toml`.

1. **No cell kniva_slice in the GDS.** Magic names a cell saved as `save build/layout/NAME`
   after the whole path. Fix: the script works inside build/layout and saves plain names.
2. **rst shorted to vssa (LVS).** On a one-finger device of W = 0.5 um the gate via's pads
   met the drain and source via pads, on metal1 and metal2. Fix: the gate via sits 0.5 um
   above the gate bar on a metal1 stub, and one-finger drain and source pads sit 0.1 um low.
3. **capm.11 and capm.2b_a (DRC).** The trunks under each unit row and the Miller MIM's
   neighbours came within 1.34 um of capm. Fix: trunks 1.5 and 2.7 um below the plates, unit
   pitch up 20.4 um, and the Miller MIM's cell 1.6 um wider on each side.
4. **o split in two (LVS).** The array's exit for unit 0's bottom plate carried the name out
   while the rest of the slice calls the net o, so it got a track of its own. Fix: the exit
   is named o.
5. **Old geometry in new cells.** `load` reads a cell's earlier .mag from the folder, and the
   generator then drew over it. Fix: the script deletes build/layout/*.mag first.
6. **Metal3 notches.** The clash check skipped wires of one net, but two of them 0.4-0.8 um
   apart still break the spacing rule. Fix: the check reports those too, and the row offsets
   (ROWDX) were set again.
7. **Ratio +0.48 to +0.60 % (spec, extracted).** The bench read each range's starting level
   5 ns after rst opened, while the high range (feedback factor 0.14) was still settling from
   the reset's injection, so the high-range step read large. Fix: the pulse comes 60 ns after
   rst opens and the start is read 2 ns before it. The row then reads -0.16 to -0.24 %.
