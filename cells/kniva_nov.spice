* ==============================================================================
* kniva_nov.spice  non-overlapping driver of the range group's T-switches
* ==============================================================================
* Each side makes only after the other has broken, about 0.3 ns later at tt, well inside
* the half tick between the rotator's edges.
.subckt kniva_nov in ser ser_b sh sh_b vdda vssa wn=4 wp=8

* input inverter (minimum size: it drives two NOR inputs)
XMI1 inb in vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XMI2 inb in vdda vdda sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 nrd=0.22 nrs=0.22
* NOR a: a = !(inb | sh): high once in is high and the shunt side has fallen
XNA1 a inb vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XNA2 a sh vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XNA3 na1 inb vdda vdda sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 nrd=0.11 nrs=0.11
XNA4 a sh na1 vdda sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 nrd=0.11 nrs=0.11
* NOR b: b = !(in | ser)
XNB1 b in vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XNB2 b ser vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XNB3 nb1 in vdda vdda sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 nrd=0.11 nrs=0.11
XNB4 b ser nb1 vdda sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 nrd=0.11 nrs=0.11
* output drivers, wn and wp sized for the series gates (about 0.3 pF)
* a -> ser_b -> ser and b -> sh_b -> sh. The NORs are fed back from after the output
* chain, so the other side waits for this side's real edge.
XDA a ser ser_b vdda vssa kniva_drv wn={wn} wp={wp}
XDB b sh sh_b vdda vssa kniva_drv wn={wn} wp={wp}
.ends kniva_nov
