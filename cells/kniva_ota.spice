* kniva_ota: two-stage Miller OTA with a pfet_01v8_lvt input pair.
* Ports: inp inn out vbp vdda vssa.
* Currents are set in 25 uA units mirrored from kniva_bias (vbp): tail mt units, second
* stage m2 units. Defaults are the integrator's (4 + 14 units = 450 uA at tt).
* Parameters:
*   wi li ni  input pair: each side is ni instances of W=wi, L=li (one mismatch draw a side)
*   mt m2     tail and second-stage current, in 25 uA units
*   wl ll     nfet mirror load, width and length of each side
*   wd ld     nfet second-stage driver, width and length of one 25 uA unit
*   cc        Miller MIM capacitor side (um); C = 2 fF/um2 (cc+0.15)^2
*   lz        nulling resistor length (res_generic_po, w=0.5 um)
.subckt kniva_ota inp inn out vbp vdda vssa wi=100 li=2 ni=2 mt=4 m2=14
+ wl=10 ll=2 wd=4 ld=0.5 cc=22 lz=5
* tail: mt units of the bias pfet (W=48 L=0.5 for 25 uA, Vdsat near 0.1 V)
XMT tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 m={mt}
+ ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)} nrd={0.29/48} nrs={0.29/48}
* input pair: lvt, n-well tied to the common source (tail) so the pair has no body effect
* and keeps the tail's Vsd at ss_cold; large area for offset (see header)
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} nf={wi/10} m={ni} mult={ni}
+ ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)} nrd={0.29/wi} nrs={0.29/wi}
XM2 o1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} nf={wi/10} m={ni} mult={ni}
+ ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)} nrd={0.29/wi} nrs={0.29/wi}
* nfet mirror load: long L for gain and a small mismatch referred to the input
XM3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 W={wl} L={ll} nf=1
+ ad={wl*0.29} as={wl*0.29} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
XM4 o1 d1 vssa vssa sky130_fd_pr__nfet_01v8 W={wl} L={ll} nf=1
+ ad={wl*0.29} as={wl*0.29} pd={2*(wl+0.29)} ps={2*(wl+0.29)} nrd={0.29/wl} nrs={0.29/wl}
* second stage: nfet common source, m2 units
XM5 out o1 vssa vssa sky130_fd_pr__nfet_01v8 W={wd} L={ld} nf=1 m={m2}
+ ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)} nrd={0.29/wd} nrs={0.29/wd}
* second-stage load: m2 units of the bias pfet
XM6 out vbp vdda vdda sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 m={m2}
+ ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)} nrd={0.29/48} nrs={0.29/48}
* Miller compensation: MIM from the nulling resistor to out
XRZ o1 z sky130_fd_pr__res_generic_po w=0.5 l={lz}
XCC z out sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc}
.ends kniva_ota
