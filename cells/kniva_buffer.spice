* ==============================================================================
* kniva_buffer.spice  flip-around buffer into the ADC load
* ==============================================================================
* Every OTA input stays at vref (az on sn, flip through C_s), so out may swing to 1.40 V
* at a 1.62 V supply, and the OTA's offset and 1/f noise cancel.
* Include after kniva_ota, kniva_tgate and kniva_drv.
.subckt kniva_buffer bus vref out ibias az fb vdda vssa

* ------------------------------------------------------------------------------
* own bias branch
* ------------------------------------------------------------------------------
* The integrators' output steps kick their vbp line through the stage-2 loads' Cgd, so
* the buffer takes its own copy of the bench current (design review R21). ibias is the
* gate of kniva_bias's nfet diode (4/2).
* 10:1 copy, 100 uA: four 25 uA units
XMN1 vbpb ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=8
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
* diode, four units for a load of 27: the flip kicks vbpb by about 4 mV, and the tail
* follows it into sn through the pair's Cgs; three units left 190 uV of it after 120 ns at
* ss_hot (hold_settling 0.016 %), four leave 70 uV (0.0067 %)
XMP0 vbpb vbpb vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=4
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* decoupling, about 6.5 pF
XMC vdda vbpb vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1 m=4
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}

* ------------------------------------------------------------------------------
* own reference
* ------------------------------------------------------------------------------
* The flip refers C_s to the OTA's + input, so out follows any change of that input
* between az and the end of hold. A low-range sample near full scale slews its
* integrator, whose pair kicks vref by 1 mV through the 50 ohm pin, and out followed
* (0.098 % FS at 125 ns, doc/notes/buffer-reference-kick.md). The buffer takes vref
* through a 1 us filter; only the OTA's gate hangs on vrefb, so it carries no DC.
* 250 kohm: 225 um of high_po at 0.35 um (1112 ohm/um)
XRREF vref vrefb vssa sky130_fd_pr__res_high_po_0p35 l=225
* 4 pF: eight 0.5 pF units to vssa
XCREF0 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF1 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF2 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF3 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF4 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF5 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF6 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCREF7 vrefb vssa sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* ------------------------------------------------------------------------------
* amplifier and sampling capacitor
* ------------------------------------------------------------------------------
* 650 uA: slew >= 60 V/us into 2 pF + C_s at ss_hot (R5); small pair, its offset cancels.
* The stage-2 cascode gate vc takes half a 25 uA unit (wvb=48, diode 3.5/4): the flip step
* kicks vc by about 45 mV through the cascodes' Cgd, and with the OTA's default 3 uA branch
* it recovered over 100 ns and moved sn, the held output and the az residual with it.
XOTA vrefb sn out o1 vbpb vdda vssa kniva_ota wi=40 li=1 ni=1 mt=6 m2=20 wl=10 ll=2 wd=16 ld=0.5
+ wc=12 lc=0.5 cc=25 lz=6 wvb=48 wvc=3.5
* C_s, two 0.5 pF units: kT/C 64 uV at out; top plate on sn
XCS1 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* ------------------------------------------------------------------------------
* switches and drivers
* ------------------------------------------------------------------------------
* az, out-sn: opens with both ends at vref, a fixed injection
XAZ out sn az_en az_enb vdda vssa kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
* fb, bus-out: Ron <= 1 kohm over 0.43-1.40 V at ss_cold
XFB bus out fb_en fb_enb vdda vssa kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XDAZ az az_en az_enb vdda vssa kniva_drv wn=1 wp=2
XDFB fb fb_en fb_enb vdda vssa kniva_drv wn=2 wp=4

* estimated wire loads (not drawn)
CWSN  sn  vssa 10f
CWOUT out vssa 50f
.ends kniva_buffer
