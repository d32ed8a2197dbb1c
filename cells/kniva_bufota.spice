* ==============================================================================================
* kniva_bufota  two-stage Miller OTA of the output buffer
* ==============================================================================================
* The integrators' kniva_ota at the buffer's sizes, with these changes: the stage-2 load has a
* gate line of its own (vbpl), the tail's gate is vbp itself, and neither cascode gate (vc,
* vcp) carries a capacitor; vcp's reference runs at twice the integrators' current.
* Sizes in um; current sources are copies of the 25 uA unit (pfet_01v8 W=96 L=1).
* Junctions: multi-finger estimate, ad = as = 0.29 um x W, pd = ps = W + 0.58 um per finger.
.subckt kniva_bufota inp inn out o1 vbp vbpl vdda vssa

* ----------------------------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------------------------
* tail: six units (150 uA)
XMT tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=6
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* input pair: small, its offset and 1/f noise cancel in the flip-around
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4
+ ad={40*0.29} as={40*0.29} pd={40+0.58*4} ps={40+0.58*4} nrd={0.29/40} nrs={0.29/40}
XM2 p2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4
+ ad={40*0.29} as={40*0.29} pd={40+0.58*4} ps={40+0.58*4} nrd={0.29/40} nrs={0.29/40}
* cascode, output side only
XK2 o1 vcp p2 p2 sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10
+ ad={100*0.29} as={100*0.29} pd={100+0.58*10} ps={100+0.58*10} nrd={0.29/100} nrs={0.29/100}
* cascode gate: small lvt diode from the tail into a 6 uA sink. The reference's noise reaches
* the pair through M2's drain and halves in power at twice the current; a 1 pF capacitor from
* vcp to the tail, as in kniva_ota, held the flip's kick (hold_settling 0.027 % at ff_hot)
XMX vcp vcp tail tail sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1
+ ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} nrd={0.29/6} nrs={0.29/6}
XMS vcp vs vssa vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nrd={0.29/8} nrs={0.29/8}
XMBS vs vbp vdda vdda sky130_fd_pr__pfet_01v8 W=24 L=1 nf=1
+ ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)} nrd={0.29/24} nrs={0.29/24}
XMSD vs vs vssa vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nrd={0.29/8} nrs={0.29/8}
* nfet lvt mirror load: W=20 puts d1 0.12 V lower, so the pair keeps its Vsd at ff, 85 C;
* at W=10 M1 sat at the triode edge there and the flip crossing fell to 23 MHz
XM3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4
+ ad={20*0.29} as={20*0.29} pd={20+0.58*4} ps={20+0.58*4} nrd={0.29/20} nrs={0.29/20}
XM4 o1 d1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4
+ ad={20*0.29} as={20*0.29} pd={20+0.58*4} ps={20+0.58*4} nrd={0.29/20} nrs={0.29/20}

* ----------------------------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------------------------
* 19 units (475 uA): slew into 2 pF + C_s; one unit went to the load line's diode
XM5 x o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 m=19
+ ad={16*0.29} as={16*0.29} pd={16+1.16} ps={16+1.16} nrd={0.29/16} nrs={0.29/16}
XM7 out vc x vssa sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 m=19
+ ad={12*0.29} as={12*0.29} pd={12+1.16} ps={12+1.16} nrd={0.29/12} nrs={0.29/12}
* load on its own line: out swings 0.9 V at the flip and kicks this line through the
* loads' Cgd; on the tail's line the kick moved the tail, and the pair's Cgs handed it to
* the floating sn (hold_settling 0.070 % at ff_hot)
XM6 out vbpl vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=19
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* cascode gate: half a unit (12.5 uA) into a long lvt diode. No decoupling: the cascodes'
* Cgd kick vc at every step, and with 0.8 pF the kick took 60 ns to recover
XMB vc vbp vdda vdda sky130_fd_pr__pfet_01v8 W=48 L=1 nf=1
+ ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)} nrd={0.29/48} nrs={0.29/48}
XMD vc vc vssa vssa sky130_fd_pr__nfet_01v8_lvt W=3.5 L=4 nf=1
+ ad={3.5*0.29} as={3.5*0.29} pd={2*(3.5+0.29)} ps={2*(3.5+0.29)} nrd={0.29/3.5} nrs={0.29/3.5}

* ----------------------------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------------------------
* Cc 1.70 pF: with 1.27 pF and Rz 0.5/6 the track loop kept 52.9 deg at ss, -20 C, 1.62 V
* with the passives low (design review R26). Rz 0.5/6 (about 650 ohm): the buffer's noise
* above 100 MHz falls with Rz; the noise total at ss, 85 C, 1.98 V reads 0.005 fC less than at
* 0.5/7, and at 0.5/4 the model bench read 0.115 % FS at ss_cold (0.083 at 0.5/7).
* res_generic_po makes noise in .noise
XRZ o1 z sky130_fd_pr__res_generic_po w=0.5 l=6
XCC z out sky130_fd_pr__cap_mim_m3_1 W=29 L=29
.ends kniva_bufota
