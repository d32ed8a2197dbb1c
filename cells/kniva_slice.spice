* ==============================================================================
* kniva_slice.spice  one of four rotating charge integrators
* ==============================================================================
* Include after kniva_ota, kniva_ccsw, kniva_tgate, kniva_capbank, kniva_drv and
* kniva_nov.
.subckt kniva_slice in vref bus vbp smp rst grp trk vdda vssa

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* integrator amplifier: non-inverting input at vref, inverting input is the sum node
XOTA vref sum o o1 vbp vdda vssa kniva_ota
* second Miller capacitor, in while rst is closed or the group is in the loop; the high
* range's sample, hold and wait run on the OTA's own Cc alone (design review R15, R19)
XCCSW o1 o rst_en grp vbp vdda vssa kniva_ccsw
* feedback array: unit 0 sum-o, group xt-xb
XCAP sum o xt xb vssa kniva_capbank

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* input switch, in-sum: both ends sit at vref when it switches, so Ron (nmos at Vgs = 1.35 V:
* about 200 ohm at W = 4) and its injection (a few fC, the same every frame) do not depend
* on the signal; budget Ron <= 500 ohm, injection <= 5 fC
XSMP in sum smp_en smp_enb vdda vssa kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
* reset switch, o-sum: Ron <= 5 kohm over 0.45-1.40 V at ss_cold (3.8 kohm at W = 3) empties
* unit 0 (tau 2 ns); kept small because its charge lands on the 0.5 pF unit (2 fC is 4 mV);
* it opens at vref, where its pmos is off, so only the nmos's charge is injected
XRST o sum rst_en rst_enb vdda vssa kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
* output T-switch onto the bus, o-mid-bus: loads the OTA with C_s (1 pF); Ron of the pair
* <= 1 kohm over 0.43-1.40 V at ss_cold (849 ohm with halves of 24/48 um). While it is open,
* mid is held at vref, an AC ground, so no off gate faces the held bus with a slewing o
* behind it (design review R23).
XTRK1 o mid trk_en trk_enb vdda vssa kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRK2 mid bus trk_en trk_enb vdda vssa kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
* shunt, mid-vref while trk is low, gate on enb: it opens as the pmos halves make and before
* the nmos halves do (under 3 fC through it at the make). It closes one gate delay before the
* nmos halves open, so up to 90 fC of o and bus reach vref then, after az has opened.
XTRKH mid trk_enb vref vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ------------------------------------------------------------------------------
* Range group
* ------------------------------------------------------------------------------
* T-switches on both plates (design review R1, R2), so an unselected group holds zero
* charge and every off switch has vref, an AC ground, on one side
* series side: Ron(xt-sum) + Ron(xb-out) <= 200 ohm at ss_cold, 1.62 V, so
* the pole with the 7.5 pF group stays near 100 MHz or above (R2); xt-sum sits at vref (nmos
* carries it; its pmos is small), xb-out swings 0.43-1.40 V (both halves carry it); both
* switch only in D, while rst closes the loop
XSXT xt sum ser ser_b vdda vssa kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
* (two gates of 32/64 um in parallel: the lvt pfet's model bins end at W = 100 um a finger)
XSXB1 xb o ser ser_b vdda vssa kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXB2 xb o ser ser_b vdda vssa kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
* shunt side: empties the group into vref in D ticks 0-8.5 (tau about
* 7.5 pF x 2 x 250 ohm = 4 ns against 106 ns), and holds it at vref when unselected
XHXT xt vref sh sh_b vdda vssa kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXB xb vref sh sh_b vdda vssa kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35

* ------------------------------------------------------------------------------
* Local drivers
* ------------------------------------------------------------------------------
* output stages sized for edges of a few hundred ps into their gates
XDSMP smp smp_en smp_enb vdda vssa kniva_drv wn=2 wp=4
XDRST rst rst_en rst_enb vdda vssa kniva_drv wn=1 wp=2
* trk's driver kept small: a break edge of about 1.5 ns into 96 um of pmos gate lets the OTA
* take the gates' charge back while the halves still conduct; a four times larger driver left
* it on the floating bus, and the flip then pulled sn further below ground
XDTRK trk trk_en trk_enb vdda vssa kniva_drv wn=2 wp=4
XNOV grp ser ser_b sh sh_b vdda vssa kniva_nov wn=6 wp=12
.ends kniva_slice
