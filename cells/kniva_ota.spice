* ==============================================================================================
* kniva_ota  two-stage Miller OTA, lvt pfet input
* ==============================================================================================
* Integrator amplifier of each slice (inn = sum); both inputs always sit at vref (0.45 V), so
* the pair never follows the signal. Every current source is a copy of kniva_bias's 25 uA unit
* (pfet_01v8 W=96 L=1, gate vbp; the tail's through a filter). The defaults are the
* integrator's; the buffer has its own cell, kniva_bufota. In the slice, kniva_ccsw hangs a
* second Miller capacitor on o1 in the unity-feedback configurations (design review R19).
* Sizes in um; mt, m2 in 25 uA units; wvb is the width of vc's pfet source (12 is an eighth
* of a unit); cc is the MIM side, C = 2 fF/um2 (cc + 0.15)^2.
* Junctions: multi-finger estimate, ad = as = 0.29 um x W, pd = ps = W + 0.58 um per finger.
.subckt kniva_ota inp inn out o1 vbp vdda vssa wi=100 li=0.7 ni=6 mt=12 m2=10
+ wk=100 lk=0.35 wl=45 ll=2 wd=32 ld=0.5 wc=12 lc=0.5 wvc=1 lvc=4 wvb=12 wx=3 lx=1 cc=32.5 lz=5

* ----------------------------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------------------------
* tail: mt units (300 uA); Vsd 0.50 V at ss_cold with the inputs at vref (R4: >= 0.15 V)
XMT tail vbpt vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m={mt}
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* tail-gate filter: an lvt nfet, gate at vdda, as a resistor into the tail's gates. The bias
* line's noise moves the tail current, and at 85 C that moves the pair's offset: 0.16 fC of
* the sample term at ff, 85 C, 1.98 V came from the line. Its time constant, 0.6-1.2 us over
* the corners (doc/runs/startup.md), sets with vref's filter how long rst_n stays low.
XRFT vbp vdda vbpt vssa sky130_fd_pr__nfet_01v8_lvt W=1 L=16 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nrd={0.29/1} nrs={0.29/1}
* input pair: 6 x 100/0.7 = 420 um2 a side, so the offset is no worse than the first cut's
* 400 um2 (kit lvt mismatch 13.9 mV.um a device: sigma 0.96 mV). W/L = 860 holds 150 uA a
* side near weak inversion (gm/Id 13.4/V at ss_hot, 16.7/V at ss_cold), gm1 2.0 mS at
* ss_hot against 0.91 mS in the first cut. L = 0.5 gave 14.6/V but left the cascode below
* in triode (stage-1 gain fell by 10 dB); a wider pair at L = 1 doubled Cgs on sum and took
* a fifth of the sample loop's beta
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} nf={wi/10} m={ni} mult={ni}
+ ad={wi*0.29} as={wi*0.29} pd={wi+0.58*wi/10} ps={wi+0.58*wi/10} nrd={0.29/wi} nrs={0.29/wi}
XM2 p2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} nf={wi/10} m={ni} mult={ni}
+ ad={wi*0.29} as={wi*0.29} pd={wi+0.58*wi/10} ps={wi+0.58*wi/10} nrd={0.29/wi} nrs={0.29/wi}
* cascode, output side only, one device per six tail units (the buffer's six take one), so
* it runs at the first cut's density and leaves M2 0.21 V and itself 0.18-0.33 V; short L
* keeps the p2 pole near 500 MHz; well on its source. The diode side needs none: M1 drains
* straight into d1 (a cascode there was squeezed to triode and cost 5 mV of offset)
XK2 o1 vcp p2 p2 sky130_fd_pr__pfet_01v8_lvt W={wk} L={lk} nf={wk/10} m={mt/6}
+ ad={wk*0.29} as={wk*0.29} pd={wk+0.58*wk/10} ps={wk+0.58*wk/10} nrd={0.29/wk} nrs={0.29/wk}
* cascode gate: a small lvt diode from the tail, run about 40x denser than the pair, so vcp
* sits one pair Vsg plus about 0.2 V below the tail and M2 keeps Vsd 0.20-0.22 V at every
* corner; it draws 3 uA from the tail into a copy of the nfet diode below
* vcp held to the tail by 1 pF: the 3 uA reference's noise (XMS, XMSD, XMBS) moved p2 and so
* M2's current; 66 x 7.5 um, as low as the cascode row
XCCP vcp tail sky130_fd_pr__cap_mim_m3_1 W=66 L=7.5
XMX vcp vcp tail tail sky130_fd_pr__pfet_01v8_lvt W={wx} L={lx} nf=1
+ ad={wx*0.29} as={wx*0.29} pd={2*(wx+0.29)} ps={2*(wx+0.29)} nrd={0.29/wx} nrs={0.29/wx}
XMS vcp vs vssa vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* 3 uA reference for the sink: an eighth of a unit into an nfet lvt diode (Vds of the sink
* is vcp, 0.15-0.2 V, above its 0.12 V Vdsat)
XMBS vs vbp vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1
+ ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} nrd={0.29/12} nrs={0.29/12}
XMSD vs vs vssa vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* nfet lvt mirror load: W/L = 22.5 in strong inversion. At ff, 85 C the diode side sets M1's
* Vsd; at W/L = 20 M1 sat at its triode edge, where the tail current moves the pair's offset,
* and with the tail filtered inl_high read 0.151 % FS at ff, 85 C, passives high (schematic;
* 0.036 % here). W/L = 25 cost the model's agreement at ff_hot (0.179 % FS, 0.146 here)
XM3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wl} L={ll} nf=2
+ ad={wl*0.29} as={wl*0.29} pd={wl+1.16} ps={wl+1.16} nrd={0.29/wl} nrs={0.29/wl}
XM4 o1 d1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wl} L={ll} nf=2
+ ad={wl*0.29} as={wl*0.29} pd={wl+1.16} ps={wl+1.16} nrd={0.29/wl} nrs={0.29/wl}

* ----------------------------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------------------------
* driver: lvt, W/L = 64 a unit, near weak inversion, so o1 (its Vgs) stays near 0.52 V and
* the stage-1 cascode keeps headroom at ss_hot; kniva_ccsw's park replica copies its density
XM5 x o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wd} L={ld} nf=2 m={m2}
+ ad={wd*0.29} as={wd*0.29} pd={wd+1.16} ps={wd+1.16} nrd={0.29/wd} nrs={0.29/wd}
* cascode: lifts the nfet side's output resistance out of the way, so the gain at the top of
* the swing is set by the pfet load alone; needs about 0.3 V at out = 0.43 V
XM7 out vc x vssa sky130_fd_pr__nfet_01v8_lvt W={wc} L={lc} nf=2 m={m2}
+ ad={wc*0.29} as={wc*0.29} pd={wc+1.16} ps={wc+1.16} nrd={0.29/wc} nrs={0.29/wc}
* load: m2 units (250 uA), Vdsat 0.09-0.11 V (<= 0.12 V), so at out = 1.40 V and 1.62 V
* supply it still has twice its Vdsat
XM6 out vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m={m2}
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* cascode gate: wvb/96 of a unit (3 uA by default) into a long lvt diode (vc near 0.85 V at
* tt), decoupled by an nfet
* gate capacitor (about 0.7 pF) against the cascodes' Cgd from out
XMB vc vbp vdda vdda sky130_fd_pr__pfet_01v8 W={wvb} L=1 nf=1
+ ad={wvb*0.29} as={wvb*0.29} pd={2*(wvb+0.29)} ps={2*(wvb+0.29)} nrd={0.29/wvb} nrs={0.29/wvb}
XMD vc vc vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wvc} L={lvc} nf=1
+ ad={wvc*0.29} as={wvc*0.29} pd={2*(wvc+0.29)} ps={2*(wvc+0.29)} nrd={0.29/wvc} nrs={0.29/wvc}
XMCV vssa vc vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1
+ ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nrd={0.29/10} nrs={0.29/10}

* ----------------------------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------------------------
* Cc 2.15 pF alone is the high-range sample loop's (GBW 119 MHz at ss_hot, loop crossing
* 17.3 MHz with the 2 pF detector), and the hold and wait loops on the high range; the
* sample noise term goes as 1/Cc. Rz 0.5/5 (about 540 ohm) against 1/gm2 near 250 ohm puts
* the LHP zero near 255 MHz, which lifts the high-range hold loop (beta near 0.7). Above
* 1/(Rz C_o1) the output node rises above 1/gm of stage 2, and half the sample term lies
* above 100 MHz: 0.5/6 read 0.01 fC more on that term, 0.5/4 cost 3 deg more at ff_cold.
* res_generic_po: a plain resistor, so it makes noise in .noise (res_high_po is silent)
XRZ o1 z sky130_fd_pr__res_generic_po w=0.5 l={lz}
XCC z out sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc}
.ends kniva_ota
