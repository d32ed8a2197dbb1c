* ==============================================================================
* kniva_buffer.spice  flip-around buffer into the ADC load
* ==============================================================================
* Every OTA input stays at vref (az on sn, flip through C_s), so out may swing to 1.40 V
* at a 1.62 V supply, and the OTA's offset and 1/f noise cancel.
* Include after kniva_bufota, kniva_tgate and kniva_drv.
.subckt kniva_buffer bus vref out ibias az fb vdda vssa

* ------------------------------------------------------------------------------
* own bias branches
* ------------------------------------------------------------------------------
* The integrators' output steps kick their vbp line through the stage-2 loads' Cgd, so
* the buffer takes its own copies of the bench current (design review R21). ibias is the
* gate of kniva_bias's nfet diode (4/2). The buffer's own steps kick its loads' line in
* turn, so the loads have a line of their own, and the tail, vc and the stage-1 cascode
* keep a quiet one (doc/notes/buffer-flip-bias-kick.md).
* tail line: 2.5:1 copy into one 25 uA unit, about 1.7 pF of decoupling
XMN1 vbpb ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=2
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XMP0 vbpb vbpb vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
XMC vdda vbpb vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
* load line: 10:1 copy into four units (100 uA) for 19 loads, no decoupling, so the flip's
* kick recovers within about 40 ns (three units left 0.028 % at ff_hot, four 0.018 %)
XMN2 vbpl ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=8
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XMP2 vbpl vbpl vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=4
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}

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
* 625 uA: slew >= 60 V/us into 2 pF + C_s at ss_hot (R5); the stage-2 cascode gate vc
* takes half a 25 uA unit, so its kick from the flip step recovers before 120 ns
XOTA vrefb sn out o1 vbpb vbpl vdda vssa kniva_bufota
* C_s, two 0.5 pF units: kT/C 64 uV at out; top plate on sn
XCS1 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* ------------------------------------------------------------------------------
* switches and drivers
* ------------------------------------------------------------------------------
* az, out-sn: opens with both ends at vref, a fixed injection. Its nmos is standard Vt, not
* lvt: the flip pulls the floating sn 0.2-0.5 V below ground, and an off lvt nmos with its
* gate at 0 V then conducts from out into sn (inl_high 0.48 % at ff_hot). It only ever passes
* vref, so the standard device's Vth costs no headroom.
XAZN out az_en sn vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
XAZP out az_enb sn vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nrd={0.29/8} nrs={0.29/8}
* fb, bus-out: Ron <= 1 kohm over 0.43-1.40 V at ss_cold
XFB bus out fb_en fb_enb vdda vssa kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XDAZ az az_en az_enb vdda vssa kniva_drv wn=1 wp=2
XDFB fb fb_en fb_enb vdda vssa kniva_drv wn=2 wp=4

* estimated wire loads (not drawn)
CWSN  sn  vssa 10f
CWOUT out vssa 50f
.ends kniva_buffer
