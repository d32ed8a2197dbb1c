* kniva_ota: two-stage Miller OTA of KNIVA, pfet_01v8_lvt input.
* Used as the integrator amplifier of each slice (inp = vref = 0.45 V, inn = sum node, out
* 0.43-1.40 V) and as the output buffer (inp = vref, inn = sn, out into 2 pF + C_s). Both
* inputs always sit at vref, so the pair never follows the signal.
* Ports: inp inn out vbp vdda vssa. vbp is the gate of kniva_bias's pfet diode (source at
* vdda); every current source here is a copy of its 25 uA unit (pfet_01v8 W=96 L=1).
* Stage 1: lvt pair (well tied to the common source: no body effect, so the tail keeps its
* Vsd at ss_cold, design review R4), an lvt pfet cascode on the output side whose gate (vcp)
* sits a fixed Vsg below the tail, nfet lvt current-mirror load. Stage 2: nfet lvt common source with an
* nfet lvt cascode (gate vc), pfet current-source load. Miller MIM with a poly nulling
* resistor (res_generic_po: a plain resistor model, so it makes noise in .noise; the
* res_high_po models are behavioural and silent there).
* Parameters (defaults are the integrator's; the buffer instance sets its own):
*   wi li ni   input pair: each side is ni instances of W=wi, L=li (one draw a side:
*              mult=ni scales the kit's mismatch to the whole device)
*   mt m2      tail and second-stage current in 25 uA units (6 + 12: 150 + 300 uA)
*   wk lk      stage-1 pfet cascode (output side)
*   wl ll      nfet mirror load, each side
*   wd ld      second-stage driver, one 25 uA unit (m2 of them)
*   wc lc      second-stage cascode, one unit (m2 of them)
*   wvc lvc    diode that sets the stage-2 cascode gate vc
*   wvb        width of the vc branch's pfet source (L=1; 12 is an eighth of a unit)
*   wx lx      diode that sets the stage-1 cascode gate vcp below the tail
*   cc         Miller MIM side in um: C = 2 fF/um2 (cc+0.15)^2 (2.07 pF at 32)
*   lz         nulling resistor length in um (res_generic_po, w=0.5; 870 ohm at 8, tt)
* Supply at tt: 150 + 300 uA plus two 3 uA bias branches, 456 uA.
* Junctions: multi-finger estimate, ad = as = 0.29 um x W, pd = ps = W + 0.58 um per finger.
.subckt kniva_ota inp inn out vbp vdda vssa wi=100 li=1 ni=4 mt=6 m2=12
+ wk=100 lk=0.35 wl=10 ll=2 wd=16 ld=0.5 wc=12 lc=0.5 wvc=1 lvc=4 wvb=12 wx=3 lx=1 cc=32 lz=8
*
* --- stage 1 ---
* tail: mt units; Vsd 0.48 V at ss_cold with the inputs at 0.45 V (R4 asks >= 0.15 V)
XMT tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m={mt}
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* input pair: 4 x 100/1 = 400 um2 a side. Offset: the kit's lvt mismatch for these bins is
* 13.9 mV.um a device, so the pair alone gives sigma 0.98 mV (0.8 mV would need 650 um2).
* L=1 rather than 2: at L=2 the same area has half the transit frequency (gm/Cgg about
* 64 MHz), which cost 10-15 deg of margin; W/L=400 keeps the pair in weak inversion
* (gm/Id near 13/V) and its Cgs, which loads the sum node and lowers beta, moderate
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} nf={wi/10} m={ni} mult={ni}
+ ad={wi*0.29} as={wi*0.29} pd={wi+0.58*wi/10} ps={wi+0.58*wi/10} nrd={0.29/wi} nrs={0.29/wi}
XM2 p2 inp tail tail sky130_fd_pr__pfet_01v8_lvt W={wi} L={li} nf={wi/10} m={ni} mult={ni}
+ ad={wi*0.29} as={wi*0.29} pd={wi+0.58*wi/10} ps={wi+0.58*wi/10} nrd={0.29/wi} nrs={0.29/wi}
* cascode, output side only: without it the L=1 pair at Vsd 0.35 V (gm/gds near 45) leaves
* 69-72 dB at ss_hot, out = 1.40 V; short L keeps the p2 pole near 500 MHz; well on its
* source. The diode side needs none: M1 drains straight into d1, whose Vgs (0.76-0.82 V)
* leaves M1 about the Vsd of M2 (a cascode there was squeezed to triode and cost 5 mV of
* systematic offset)
XK2 o1 vcp p2 p2 sky130_fd_pr__pfet_01v8_lvt W={wk} L={lk} nf={wk/10}
+ ad={wk*0.29} as={wk*0.29} pd={wk+0.58*wk/10} ps={wk+0.58*wk/10} nrd={0.29/wk} nrs={0.29/wk}
* cascode gate: a small lvt diode from the tail, run about 40x denser than the pair, so vcp
* sits one pair Vsg plus about 0.2 V below the tail and M2 keeps Vsd 0.20-0.22 V at every
* corner; it draws 3 uA from the tail into a copy of the nfet diode below
XMX vcp vcp tail tail sky130_fd_pr__pfet_01v8_lvt W={wx} L={lx} nf=1
+ ad={wx*0.29} as={wx*0.29} pd={2*(wx+0.29)} ps={2*(wx+0.29)} nrd={0.29/wx} nrs={0.29/wx}
XMS vcp vs vssa vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* 3 uA reference for the sink: an eighth of a unit into an nfet lvt diode (Vds of the sink
* is vcp, 0.15-0.2 V, above its 0.12 V Vdsat)
XMBS vs vbp vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1
+ ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)} nrd={0.29/12} nrs={0.29/12}
XMSD vs vs vssa vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nrd={0.29/4} nrs={0.29/4}
* nfet lvt mirror load: W/L=5 (strong inversion) for a low gm, so its mismatch adds little
* to the offset (about 0.5 mV), and 20 um2 each so its pole stays near 300 MHz
XM3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wl} L={ll} nf=2
+ ad={wl*0.29} as={wl*0.29} pd={wl+1.16} ps={wl+1.16} nrd={0.29/wl} nrs={0.29/wl}
XM4 o1 d1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wl} L={ll} nf=2
+ ad={wl*0.29} as={wl*0.29} pd={wl+1.16} ps={wl+1.16} nrd={0.29/wl} nrs={0.29/wl}
*
* --- stage 2 ---
* driver: lvt, W/L=32 a unit, near weak inversion, so o1 (its Vgs) stays near 0.55 V and the
* stage-1 cascode keeps headroom at ss_hot
XM5 x o1 vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wd} L={ld} nf=2 m={m2}
+ ad={wd*0.29} as={wd*0.29} pd={wd+1.16} ps={wd+1.16} nrd={0.29/wd} nrs={0.29/wd}
* cascode: lifts the nfet side's output resistance out of the way, so the gain at the top of
* the swing is set by the pfet load alone; needs about 0.3 V at out = 0.43 V
XM7 out vc x vssa sky130_fd_pr__nfet_01v8_lvt W={wc} L={lc} nf=2 m={m2}
+ ad={wc*0.29} as={wc*0.29} pd={wc+1.16} ps={wc+1.16} nrd={0.29/wc} nrs={0.29/wc}
* load: m2 units, Vdsat 0.09-0.11 V (<= 0.12 V), so at out = 1.40 V and 1.62 V supply it still
* has twice its Vdsat
XM6 out vbp vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m={m2}
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* cascode gate: 3 uA into a long lvt diode (vc near 0.85 V at tt), decoupled by an nfet
* gate capacitor (about 0.7 pF) against the cascodes' Cgd from out
XMB vc vbp vdda vdda sky130_fd_pr__pfet_01v8 W={wvb} L=1 nf=1
+ ad={wvb*0.29} as={wvb*0.29} pd={2*(wvb+0.29)} ps={2*(wvb+0.29)} nrd={0.29/wvb} nrs={0.29/wvb}
XMD vc vc vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wvc} L={lvc} nf=1
+ ad={wvc*0.29} as={wvc*0.29} pd={2*(wvc+0.29)} ps={2*(wvc+0.29)} nrd={0.29/wvc} nrs={0.29/wvc}
XMCV vssa vc vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1
+ ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nrd={0.29/10} nrs={0.29/10}
*
* --- compensation ---
* Cc 2.07 pF: GBW 74 MHz at tt, 58-62 MHz at ss_hot (short of the 100/75 MHz budget: the
* phase margin at ff_cold and ss_cold sets it). Rz 870 ohm against 1/gm2 near 220 ohm puts
* the LHP zero near 120 MHz; a longer resistor (lz=10-12) flattens the gain around 0 dB at
* the res-high corners and moves the crossing onto the steep phase of the 300-500 MHz poles
XRZ o1 z sky130_fd_pr__res_generic_po w=0.5 l={lz}
XCC z out sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc}
.ends kniva_ota
