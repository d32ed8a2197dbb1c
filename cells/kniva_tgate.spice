* ==============================================================================
* kniva_tgate.spice  lvt transmission gate, closed while en is high
* ==============================================================================
* Both halves are lvt: standard-Vt gates leave a dead zone near 1 V at 1.62 V on the slow
* corners (design review R3). The parameter is nl, not ln, which would clash with the
* log function. lvt limits: nfet L >= 0.15 um, pfet L >= 0.35 um.
.subckt kniva_tgate a b en enb vdda vssa wn=2 nl=0.15 wp=4 pl=0.35

* nmos half, a and b below vdd - 0.5 V
XMN a en b vssa sky130_fd_pr__nfet_01v8_lvt W={wn} L={nl} nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
* pmos half, a and b above 0.5 V
XMP a enb b vdda sky130_fd_pr__pfet_01v8_lvt W={wp} L={pl} nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends kniva_tgate
