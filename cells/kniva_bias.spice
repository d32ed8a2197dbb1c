* ==============================================================================
* kniva_bias.spice  bias mirrors of the four integrator OTAs
* ==============================================================================
* Each slice has a pfet diode and a decoupling capacitor of its own. On one shared line
* the presenting slice's output steps reached the sampling slice's currents through the
* stage-2 loads' Cgd, and each sample followed the previous presentation
* (doc/notes/bias-line-shared-slices.md).
.subckt kniva_bias ibias vbp0 vbp1 vbp2 vbp3 vdda vssa

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* bench current, 10 uA: L=2 for ro and matching
XMN0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}

* ------------------------------------------------------------------------------
* Slice lines
* ------------------------------------------------------------------------------
* copy, 1:2.5 (25 uA): its drain sits at the diode's Vgs, so no cascode
* diode: one 25 uA unit (pfet_01v8 W=96 L=1), the unit of every integrator source; a
* slice's own steps settle on its own line within its hold
* decoupling: about 1.6 pF
XMN1 vbp0 ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5  L=2  nf=1 m=2
+ ad={5*0.29}  as={5*0.29}  pd={2*(5+0.29)}  ps={2*(5+0.29)}  nrd={0.29/5}  nrs={0.29/5}
XMP1 vbp0 vbp0  vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1  nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8}   ps={96+0.58*8}   nrd={0.29/96} nrs={0.29/96}
XMC1 vdda vbp0  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}

XMN2 vbp1 ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5  L=2  nf=1 m=2
+ ad={5*0.29}  as={5*0.29}  pd={2*(5+0.29)}  ps={2*(5+0.29)}  nrd={0.29/5}  nrs={0.29/5}
XMP2 vbp1 vbp1  vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1  nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8}   ps={96+0.58*8}   nrd={0.29/96} nrs={0.29/96}
XMC2 vdda vbp1  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}

XMN3 vbp2 ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5  L=2  nf=1 m=2
+ ad={5*0.29}  as={5*0.29}  pd={2*(5+0.29)}  ps={2*(5+0.29)}  nrd={0.29/5}  nrs={0.29/5}
XMP3 vbp2 vbp2  vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1  nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8}   ps={96+0.58*8}   nrd={0.29/96} nrs={0.29/96}
XMC3 vdda vbp2  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}

XMN4 vbp3 ibias vssa vssa sky130_fd_pr__nfet_01v8 W=5  L=2  nf=1 m=2
+ ad={5*0.29}  as={5*0.29}  pd={2*(5+0.29)}  ps={2*(5+0.29)}  nrd={0.29/5}  nrs={0.29/5}
XMP4 vbp3 vbp3  vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1  nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8}   ps={96+0.58*8}   nrd={0.29/96} nrs={0.29/96}
XMC4 vdda vbp3  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
.ends kniva_bias
