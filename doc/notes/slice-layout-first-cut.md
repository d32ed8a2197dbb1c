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

## Second cut: the new OTA sizes and kniva_ccsw

**Seen in:** `make layout` and `signoff run signoff/slice.toml` after the OTA's new sizes and
the switched Miller capacitor (kniva_ccsw) went into the schematic.

What changed: the tail is 8 cells of 12 fingers of 12 um, the load 8 cells of 10; the input
pair is three rows, ABBA / BAAB / ABBA, six units a side at L = 0.7, so both sides keep one
centroid; two stage-1 cascodes; the mirror is four fingers of 10 um at L = 2; Cc 32.5 um, Rz
6 um. kniva_ccsw's devices sit at the right of the OTA's rows: its 41.7 um MIM beside the
load's second row, its resistor beside Rz, the half-unit park source beside the tail, and its
switches, replica and NOR gate beside the cascode, mirror and driver rows. The slice grew from
about 151 x 353 um to 156 x 454 um (69 800 um2).

8. **Driver and cascode twice their width (LVS).** The script drew wd and wc as one finger's
   width, but the schematic's W is the whole device's over its nf fingers, so XM5 came out 640 um against
   320 and XM7 240 against 120. Fix: 2 cells of 20 fingers of 8 um (driver) and 3 um
   (cascode).
9. **o on vssa's metal3 (clash check).** The load's new cells in the first OTA row put a vssa
   drop 0.34 um from one of o's. Fix: that row is offset 0.5 um (ROWDX).
10. **C(sum, o) beside unit 0 up to 0.58 fF.** Not traced yet: only the channel under the
   array carries both nets' tracks, as before; sum's spine now runs down three pair rows,
   past the rows where kniva_ccsw's MIM brings o's bottom plate to the right. It stays open
   against the 0.5 fF budget (signoff/pending). The ratio row reads -0.22 to -0.28 % over
   the four corners.

## Third cut: in kept from o, bus, xb and xt

**Seen in:** build/extracted/kniva_slice.spice and the channel's inl_high at ss_hot (0.21 %
against 0.1 %; schematic 0.07 %).

11. **in coupled to the nets that step.** C(in, o) 0.810, C(in, bus) 0.184, C(in, xb) 0.547,
    C(in, xt) 0.300 fF a slice. in had a left spine, so its track ran the whole channel under
    the array, next to last, and every switch drop to a higher track (eight of o, six of xb,
    four of xt, two of bus) crossed it. in is the sampling slice's virtual ground: the other
    slices' o and the bus stepped charge into it. The sampling switch also sat 2.5 um from
    xt's outer drain. Fix: in takes the top track of that channel and the innermost right
    spine, so its track runs from the sampling switch to the right edge and crosses only
    vssa; an 8 um gap (GAPIN) before the sampling switch. The four read 0 (no C line).
12. **C(sum, o) beside unit 0 up from 0.58 to 0.62 fF.** With in's spine gone from the left,
    o's moved 0.9 um closer to the rows and their sum tracks. Fix: vdda takes the innermost
    left spine, between o's and the rows; 0.51 fF. The ratio row reads -0.06 to -0.10 %.

## Fourth cut: o kept from vbp

**Seen in:** build/extracted/kniva_slice.spice (C(o, vbp) 62.1 fF a slice) and the channel's
inl_high at ss_hot on the extraction (0.19 % FS; 0.089 % with that capacitor alone taken out).

13. **C(o, vbp) 62.1 fF.** Not the wiring between the load rows: one load cell extracted alone
    gives 7.18 fF gate to drain, 57.5 fF for the eight, and the channels add 4.6 fF. Of each
    finger's 0.65 fF, 0.40 is the drain column's li and contacts beside the gate, 0.25 its
    metal1, full 12 um each; the kit model holds the overlap under the gate, not these. Fix:
    the load's drain columns keep li, contacts and metal1 over 0.36 um at the drain bar only
    (LDC); the pdiff still joins the finger, and the few ohms it adds sit in series with a
    current source. 10.69 fF, of which 6.05 in the cells (pads, drain bar over the gates).
    C(o, vdda) falls from 132.9 to 59.2 fF with it; C(o, sum), C(o, in), C(bus, in) and
    C(sum, vbp) do not move. Flipping the load rows, so that vbp and o meet in fewer
    channels, read 15.6 fF, and a 0.14 um drain bar 10.75 fF; both were left. The ratio row
    reads -0.04 to -0.07 %.
