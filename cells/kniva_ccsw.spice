* ==============================================================================================
* kniva_ccsw  switched Miller capacitor of the integrator OTA
* ==============================================================================================
* Connected while rst is closed or the group is in the loop, the unity-feedback loops; released
* in sample, hold and wait on the high range, where the OTA's own Cc serves alone. Released,
* the capacitor's inner plate is parked on a replica of o1, so that it reconnects with almost
* no step. Every switch is on the OTA's own nodes, never on sum: the loop corrects what they
* inject, and the held charge does not move.
.subckt kniva_ccsw o1 out rst grp vbp vdda vssa cc2=41.7 lz2=6.5 wr=16 lr=0.5

* ----------------------------------------------------------------------------------------------
* Capacitor and switches
* ----------------------------------------------------------------------------------------------
* 3.5 pF: with the OTA's 2.15 pF, the unity-feedback loops see 5.6 pF against gm1 2.0 mS,
* which keeps reset and the low-range hold at or above 65 deg at ff_cold
XCC2 zc out sky130_fd_pr__cap_mim_m3_1 W={cc2} L={cc2}
* connect switch, o1-zs: o1 sits near 0.52 V, so an nfet alone; about 100 ohm at ss_cold
XSC o1 con zs vssa sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2
+ ad={10*0.29} as={10*0.29} pd={10+1.16} ps={10+1.16} nrd={0.29/10} nrs={0.29/10}
* nulling resistor of this branch: about 700 ohm (tt) with the switch; at 480 ohm the
* branch's zero sat too high and reset fell to 55 deg at ff_cold
XR2 zs zc sky130_fd_pr__res_generic_po w=0.5 l={lz2}
* park switch, zc-park
XSP zc fast park vssa sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nrd={0.29/2} nrs={0.29/2}

* ----------------------------------------------------------------------------------------------
* Park replica
* ----------------------------------------------------------------------------------------------
* half a driver unit at the driver's current density, so park sits at the driver's Vgs
* (the OTA's o1); 1/gm near 5 kohm returns zc within about 15 ns after a step on out
XMR park park vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wr} L={lr} nf=1
+ ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)} nrd={0.29/wr} nrs={0.29/wr}
* half a 25 uA unit
XMRB park vbp vdda vdda sky130_fd_pr__pfet_01v8 W=48 L=1 nf=4
+ ad={48*0.29} as={48*0.29} pd={48+0.58*4} ps={48+0.58*4} nrd={0.29/48} nrs={0.29/48}

* ----------------------------------------------------------------------------------------------
* Local gate
* ----------------------------------------------------------------------------------------------
* fast = NOR(rst, grp); the slice feeds it rst_en, so the capacitor is released only after
* the reset switch has opened, and its injection stays off sum
XNN1 fast rst vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XNN2 fast grp vssa vssa sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45
XNP1 nor1 rst vdda vdda sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1
+ ad=0.75 as=0.75 pd=5.78 ps=5.78 nrd=0.11 nrs=0.11
XNP2 fast grp nor1 vdda sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1
+ ad=0.75 as=0.75 pd=5.78 ps=5.78 nrd=0.11 nrs=0.11
* con = not fast
XIN1 con fast vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XIP1 con fast vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
.ends kniva_ccsw
