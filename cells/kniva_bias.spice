* kniva_bias: bias mirror for the five OTAs of KNIVA.
* The bench current (10 uA, from vdda into ibias) sets an nfet diode; a 1:20 nfet mirror
* draws 200 uA through the pfet diode whose gate is vbp. Every OTA current source is a
* copy of that diode's 25 uA unit (pfet_01v8 W=96 L=1), so OTA currents follow the
* bench current. Supply: 10 uA bench + 200 uA mirror = 210 uA.
* vbp carries 35-40 pF of current-source gates, and every OTA output step kicks it through
* the second-stage loads' Cgd; the diode's 200 uA (eight units) keeps its recovery near 15 ns.
* With two units (50 uA) the kicks took 60-80 ns to die and showed as memory and INL of
* 0.3-0.8 % FS (doc/notes/bias-kick-recovery.md).
* Ports: ibias vbp vdda vssa.
.subckt kniva_bias ibias vbp vdda vssa
* nfet diode for the 10 uA bench current: L=2 for ro and matching to the 1:20 copy
XMN0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* 1:20 copy, 200 uA into the pfet diode (twenty units of the diode above)
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=20
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* no cascode: the drain sits at vbp (a diode), so Vds of XMN1 is near 0.6-0.8 V, close to
* that of XMN0 (Vgs), which keeps the 1:20 ratio within a few percent
* pfet diode, eight 25 uA units: W/L=96 a unit keeps Vdsat near 0.1 V in every copy (the
* second-stage loads need <= 0.12 V at the top of the swing)
XMP0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* vbp decoupling to vdda: pfet gate capacitor, 20 x 10 um (about 1.6 pF), beside the
* 35-40 pF of the five OTAs' current-source gates; it keeps vbp quiet above a few MHz
XMC vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
.ends kniva_bias
