* kniva_bias: bias mirror for the five OTAs of KNIVA.
* The bench current (10 uA, from vdda into ibias) sets an nfet diode; a 1:5 nfet mirror
* draws 50 uA through the pfet diode whose gate is vbp. Every OTA current source is a
* copy of that diode's 25 uA unit (pfet_01v8 W=48 L=0.5), so OTA currents follow the
* bench current. Supply: 10 uA bench + 50 uA mirror = 60 uA.
* Ports: ibias vbp vdda vssa.
.subckt kniva_bias ibias vbp vdda vssa
* nfet diode for the 10 uA bench current: L=2 for ro and matching to the 1:5 copy
XMN0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* 1:5 copy, 50 uA into the pfet diode (five units of the diode above)
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=5
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* no cascode: the drain sits at vbp (a diode), so Vds of XMN1 is near 0.6-0.8 V, close to
* that of XMN0 (Vgs), which keeps the 1:5 ratio within a few percent
XMP0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 m=2
+ ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)} nrd={0.29/48} nrs={0.29/48}
* vbp decoupling to vdda: pfet gate capacitor, 20 x 10 um (about 1.6 pF), holds vbp
* against the kick of five OTAs' current-source gates
XMC vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
.ends kniva_bias
