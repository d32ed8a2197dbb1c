* kniva_buffer: flip-around track-and-hold buffer into the 2 pF ADC load.
* az (ticks 0.5-3.5): the OTA in unity feedback (out = sn = vref + Vos); the presented
* slice drives bus through its trk switch (ticks 0.5-4), so C_s holds Vslice - sn.
* az opens first (bottom-plate sampling on sn), then trk, then fb (4.5-16) puts bus onto
* out: out = sn + (Vslice - sn) = Vslice. C_s cancels, and so do the OTA's offset and 1/f
* noise; every OTA input stays at vref, so out may swing to 1.40 V at a 1.62 V supply.
* Ports: bus vref out vbp az fb vdda vssa.
* Include after kniva_ota, kniva_tgate, kniva_capbank and kniva_drv.
.subckt kniva_buffer bus vref out vbp az fb vdda vssa
* amplifier: 650 uA version (slew >= 60 V/us into 2 pF + C_s at ss_hot, design review R5);
* its input pair is small (40/1, one finger group): its offset and 1/f noise cancel
XOTA vref sn out o1 vbp vdda vssa kniva_ota wi=40 li=1 ni=1 mt=6 m2=20 wl=10 ll=2 wd=16 ld=0.5
+ wc=12 lc=0.5 cc=25 lz=6
* C_s: two 0.5 pF units; kT/C of 1 pF is 64 uV at out (0.03 fC at the input on the high
* range); top plate on sn, the node that must not pick up substrate noise
XCS1 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
* az switch, out-sn: both ends at vref when it opens, so its injection is a fixed offset
XAZ out sn az_en az_enb vdda vssa kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
* fb switch, bus-out: carries 0.43-1.40 V; Ron <= 1 kohm at ss_cold, and its pole with the
* 2 pF load stays far above the loop's crossing
XFB bus out fb_en fb_enb vdda vssa kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XDAZ az az_en az_enb vdda vssa kniva_drv wn=1 wp=2
XDFB fb fb_en fb_enb vdda vssa kniva_drv wn=2 wp=4
* estimated wire loads (estimates: not drawn yet)
CWSN sn vssa 10f
CWOUT out vssa 50f
.ends kniva_buffer
