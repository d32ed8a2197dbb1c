KNIVA switch bench: on-resistance of each lvt transmission gate over the signal range
* Design review R3: every gate that passes 0.43-1.40 V is lvt, and its Ron is held over
* that range at ss_cold, 1.62 V (project rows in signoff/kniva.toml). Each gate is an
* instance of kniva_tgate at the size it has in kniva_slice or kniva_buffer (keep them in
* step), closed (en = vdd, enb = 0), one end forced by the swept source, 10 uA drawn from
* the other end: Ron = (v(a) - v(b)) / 10 uA.
*   ron_smp_ohm     input switch, at vref (0.45 V) only: it always switches there
*   ron_rst_ohm     reset switch, 0.43-1.40 V
*   ron_trk_ohm     output (mux) switch, 0.43-1.40 V
*   ron_fb_ohm      flip switch, 0.43-1.40 V
*   ron_shunt_ohm   group shunt switch, at vref only (both its ends sit at vref)
*   ron_series_ohm  Ron(xt-sum) at vref plus the worst Ron(xb-out) over 0.43-1.40 V
*   ron_az_ohm      auto-zero switch, at vref (printed; no row)
Vg en 0 {vdd}
Va a 0 0.45
XSMP a b1 en 0 vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRST a b2 en 0 vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRK a b3 en 0 vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XFB  a b4 en 0 vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XSH  a b5 en 0 vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XSXT a b6 en 0 vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXB1 a b7 en 0 vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXB2 a b7 en 0 vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XAZ  a b8 en 0 vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
Vdd vdd 0 {vdd}
I1 b1 0 10u
I2 b2 0 10u
I3 b3 0 10u
I4 b4 0 10u
I5 b5 0 10u
I6 b6 0 10u
I7 b7 0 10u
I8 b8 0 10u
.control
set num_threads=1
op
let ron_smp_ohm = (v(a) - v(b1)) / 10u
let ron_shunt_ohm = (v(a) - v(b5)) / 10u
let ron_xt = (v(a) - v(b6)) / 10u
let ron_az_ohm = (v(a) - v(b8)) / 10u
dc Va 0.43 1.40 0.01
let ron_rst_ohm = vecmax((v(a) - v(b2)) / 10u)
let ron_trk_ohm = vecmax((v(a) - v(b3)) / 10u)
let ron_fb_ohm = vecmax((v(a) - v(b4)) / 10u)
let ron_series_ohm = op1.ron_xt + vecmax((v(a) - v(b7)) / 10u)
echo "ron_smp_ohm = $&op1.ron_smp_ohm"
echo "ron_shunt_ohm = $&op1.ron_shunt_ohm"
echo "ron_az_ohm = $&op1.ron_az_ohm"
echo "ron_rst_ohm = $&ron_rst_ohm"
echo "ron_trk_ohm = $&ron_trk_ohm"
echo "ron_fb_ohm = $&ron_fb_ohm"
echo "ron_series_ohm = $&ron_series_ohm"
.endc
.end
