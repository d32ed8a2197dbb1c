* ==============================================================================
* kniva_drv.spice  local driver of one transmission gate
* ==============================================================================
* en moves one gate delay (about 50 ps) after enb. The gate is a few hundred fF at most,
* so the skew leaves no dead zone worth the name.
.subckt kniva_drv in en enb vdda vssa wn=1 wp=2

* L = 0.15 um throughout, for fast edges and little charge
* first inverter: in -> enb; half size, it drives the gate's pmos and the second inverter
XM1 enb in vssa vssa sky130_fd_pr__nfet_01v8 W={wn/2} L=0.15 nf=1
+ ad={wn/2*0.29} as={wn/2*0.29} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)} nrd={0.58/wn} nrs={0.58/wn}
XM2 enb in vdda vdda sky130_fd_pr__pfet_01v8 W={wp/2} L=0.15 nf=1
+ ad={wp/2*0.29} as={wp/2*0.29} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)} nrd={0.58/wp} nrs={0.58/wp}
* second inverter: enb -> en; drives the gate's nmos
XM3 en enb vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
XM4 en enb vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends kniva_drv
