KNIVA switch bench: on-resistance of each lvt transmission gate over the signal range
* ==============================================================================
* ron.sp  on-resistance of every lvt transmission gate
* ==============================================================================
* The gate sizes copy kniva_slice's and kniva_buffer's and must be changed with them.

* ------------------------------------------------------------------------------
* Closed gates
* ------------------------------------------------------------------------------
* gate drive and swept source
Vg en 0 {vdd}
Va a 0 0.45
* the slice's and the buffer's gates, closed
XSMP a b1 en 0 vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRST a b2 en 0 vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
* the output T-switch as drawn, its shunt open
XTRK1 a m3 en 0 vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRK2 m3 b3 en 0 vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKH m3 0 vr 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XFB  a b4 en 0 vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XSH  a b5 en 0 vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XSXT a b6 en 0 vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXB1 a b7 en 0 vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXB2 a b7 en 0 vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XAZN a en b8 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XAZP a 0 b8 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
Vdd vdd 0 {vdd}
Vr  vr  0 0.45
* 10 uA drawn from each far end
I1 b1 0 10u
I2 b2 0 10u
I3 b3 0 10u
I4 b4 0 10u
I5 b5 0 10u
I6 b6 0 10u
I7 b7 0 10u
I8 b8 0 10u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Ron = (v(a) - v(b)) / 10 uA
.control
set num_threads=1
* at vref, the input, shunt, xt-sum and auto-zero switches
* (the input switch always switches there, and az has no row)
op
let ron_smp_ohm = (v(a) - v(b1)) / 10u
let ron_shunt_ohm = (v(a) - v(b5)) / 10u
let ron_xt = (v(a) - v(b6)) / 10u
let ron_az_ohm = (v(a) - v(b8)) / 10u
* over 0.43-1.40 V, the reset, output (the T-switch's pair), flip and xb-out switches
dc Va 0.43 1.40 0.01
let ron_rst_ohm = vecmax((v(a) - v(b2)) / 10u)
let ron_trk_ohm = vecmax((v(a) - v(b3)) / 10u)
let ron_fb_ohm = vecmax((v(a) - v(b4)) / 10u)
* series pair, xt-sum at vref plus the worst xb-out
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
