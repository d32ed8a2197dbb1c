* ==============================================================================
* kniva_bias.spice  bias mirror of the four integrator OTAs
* ==============================================================================
* Every integrator current source is a copy of the pfet diode's 25 uA unit (pfet_01v8
* W=96 L=1); the buffer copies ibias into a diode of its own (kniva_buffer).
.subckt kniva_bias ibias vbp vdda vssa

* bench current, 10 uA: L=2 for ro and matching
XMN0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* 1:17.5 copy, 175 uA; its drain sits at vbp, near the diode's Vgs, so no cascode
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 W=7 L=2 nf=1 m=10
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* diode, seven units for a load of 91 (four OTAs of 22.75)
* vbp carries about 75 pF of gates, and each output step kicks it through the stage-2
* loads' Cgd; the diode's gm sets the recovery (near 15 ns). Two units for the whole
* channel took 60-80 ns and showed as memory and INL (doc/notes/bias-kick-recovery.md).
XMP0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=7
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* decoupling, about 1.6 pF
XMC vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
.ends kniva_bias
