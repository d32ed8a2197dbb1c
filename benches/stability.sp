KNIVA stability bench: loop gain of every feedback amplifier by the Tian probe
* ==============================================================================
* stability.sp  loop gain of every feedback amplifier, Tian probe
* ==============================================================================
* Every case is its own copy of the leaf cells with its own supply, vref and bias, so the
* cases share nothing and one netlist holds them all.
* Every case has its own bias lines: a kniva_bias for the slice, and the buffer's two
* branches (tail line and load line) copied from kniva_buffer (design review R27).
* The detector is a plain 2 pF capacitor, not a kit MIM: the sensor's capacitance does not
* follow the chip's MIM corner (design review R25). The ADC load stays a kit MIM.
* The buffer's 1 us reference filter is left out: it lies outside the loop.

* ------------------------------------------------------------------------------
* Sizes and probes
* ------------------------------------------------------------------------------
* switch sizes (um), as in the slice and the buffer
.param swln=0.15 swlp=0.35
.param smp_wn=4 smp_wp=8
.param rst_wn=3 rst_wp=6
.param trk_wn=24 trk_wp=48
.param sxt_wn=40 sxt_wp=8
.param sxb_wn=32 sxb_wp=64
.param sh_wn=4 sh_wp=8
.param az_wn=4 az_wp=8
.param fb_wn=12 fb_wp=24
* the buffer's OTA is kniva_bufota; the integrator OTA takes kniva_ota's defaults
.param vref=0.45

* ------------------------------------------------------------------------------
* One configuration
* ------------------------------------------------------------------------------
* In sample, hold and flip the only DC path around an OTA is a capacitor, so each case
* has an R6 fixture (bench only) that places the OTA output at its level.
* switch states, 1 closed and 0 open
*   lvl   slice output level (fixture across unit 0)
*   lvb   buffer output level in flip (fixture across C_s)
*   pi pb probe on the slice OTA (pi=1) or on the buffer OTA (pb=1)
.subckt stbcase lvl=0.45 lvb=0.45 smp=0 rst=0 grp=0 trk=0 az=1 fb=0 pi=0 pb=0
* supply, vref and bias of this case
Vsup vsup 0 {vdd}
Rsup vsup vdda 0.5
Vvr vr 0 {vref}
Rvr vr vref 50
Ibias vdda ibias 10u
Rbias vdda ibias 100meg
XBIAS ibias vbp vbpx1 vbpx2 vbpx3 vdda 0 kniva_bias
* the buffer's tail line and load line, as in kniva_buffer
XBN1 vbpb ibias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=2
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XBP1 vbpb vbpb vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
XBC1 vdda vbpb vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
XBN2 vbpl ibias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=8
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XBP2 vbpl vbpl vdda vdda sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=4
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
* gate levels
Vsmp gsmp 0 {smp*vdd}
Vsmpb gsmpb 0 {(1-smp)*vdd}
Vrst grst 0 {rst*vdd}
Vrstb grstb 0 {(1-rst)*vdd}
Vgrp ggrp 0 {grp*vdd}
Vgrpb ggrpb 0 {(1-grp)*vdd}
Vtrk gtrk 0 {trk*vdd}
Vtrkb gtrkb 0 {(1-trk)*vdd}
Vaz gaz 0 {az*vdd}
Vazb gazb 0 {(1-az)*vdd}
Vfb gfb 0 {fb*vdd}
Vfbb gfbb 0 {(1-fb)*vdd}
* slice: OTA output oa, probe between oa and o (the rest of the loop)
XOI vref sum oa o1 vbp vdda 0 kniva_ota
* second Miller capacitor, gated by the case's rst and grp, so it is in for reset
* and the low range and out for the high range's sample, hold and wait
XCX o1 oa grst ggrp vbp vdda 0 kniva_ccsw
Vprbi oa o DC 0 AC {pi}
Iprbi 0 oa DC 0 AC 0
XCAP sum o xt xb 0 kniva_capbank
XSMP in sum gsmp gsmpb vdda 0 kniva_tgate wn={smp_wn} nl={swln} wp={smp_wp} pl={swlp}
XRST o sum grst grstb vdda 0 kniva_tgate wn={rst_wn} nl={swln} wp={rst_wp} pl={swlp}
XTRK1 o mid gtrk gtrkb vdda 0 kniva_tgate wn={trk_wn} nl={swln} wp={trk_wp} pl={swlp}
XTRK2 mid bus gtrk gtrkb vdda 0 kniva_tgate wn={trk_wn} nl={swln} wp={trk_wp} pl={swlp}
XTRKH mid gtrkb vref 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XSXT xt sum ggrp ggrpb vdda 0 kniva_tgate wn={sxt_wn} nl={swln} wp={sxt_wp} pl={swlp}
XSXB1 xb o ggrp ggrpb vdda 0 kniva_tgate wn={sxb_wn} nl={swln} wp={sxb_wp} pl={swlp}
XSXB2 xb o ggrp ggrpb vdda 0 kniva_tgate wn={sxb_wn} nl={swln} wp={sxb_wp} pl={swlp}
XHXT xt vref ggrpb ggrp vdda 0 kniva_tgate wn={sh_wn} nl={swln} wp={sh_wp} pl={swlp}
XHXB xb vref ggrpb ggrp vdda 0 kniva_tgate wn={sh_wn} nl={swln} wp={sh_wp} pl={swlp}
* detector, 2 pF
CD in 0 2p
* estimated wire loads on sum, the slice output, the bus (it spans four slices), sn
* and the buffer output
CWSUM sum 0 20f
CWO o 0 40f
CWBUS bus 0 100f
CWSN sn 0 10f
CWOUT out 0 50f
* bus: C_s (two 0.5 pF units, top plate on sn)
XCS1 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2 sn bus sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
* buffer: OTA output ob, probe between ob and out
XOB vref sn ob o1b vbpb vbpl vdda 0 kniva_bufota
Vprbb ob out DC 0 AC {pb}
Iprbb 0 ob DC 0 AC 0
XAZN out gaz sn 0 sky130_fd_pr__nfet_01v8 W={az_wn} L={swln} nf=1
+ ad={az_wn*0.29} as={az_wn*0.29} pd={2*(az_wn+0.29)} ps={2*(az_wn+0.29)} nrd={0.29/az_wn} nrs={0.29/az_wn}
XAZP out gazb sn vdda sky130_fd_pr__pfet_01v8_lvt W={az_wp} L={swlp} nf=1
+ ad={az_wp*0.29} as={az_wp*0.29} pd={2*(az_wp+0.29)} ps={2*(az_wp+0.29)} nrd={0.29/az_wp} nrs={0.29/az_wp}
XFB bus out gfb gfbb vdda 0 kniva_tgate wn={fb_wn} nl={swln} wp={fb_wp} pl={swlp}
* ADC load: 2 pF, four MIM units
XL1 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XL2 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XL3 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XL4 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
* R6 fixtures (bench only): 1 Gohm across unit 0 with the slice level in series; 1 Gohm
* across C_s with the buffer level in series; 1 Gohm from `in` to vref (in floats when
* smp is open)
VXI o fxi DC {lvl-vref}
RXI fxi sum 1G noisy=0
VXB bus fxb DC {lvb-vref}
RXB fxb sn 1G noisy=0
RXN in vref 1G noisy=0
.ends stbcase

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* integrator cases, probe at the slice OTA output, level = slice output
* reset ties the output to sum, so it runs at vref (0.45 V) only
XRES045  stbcase lvl=0.45 smp=0 rst=1 grp=0 trk=0 pi=1
* sample with smp closed, group out (hi) or in the loop (lo)
XSHI045  stbcase lvl=0.45 smp=1 grp=0 pi=1
XSHI090  stbcase lvl=0.90 smp=1 grp=0 pi=1
XSHI135  stbcase lvl=1.35 smp=1 grp=0 pi=1
XSLO045  stbcase lvl=0.45 smp=1 grp=1 pi=1
XSLO090  stbcase lvl=0.90 smp=1 grp=1 pi=1
XSLO135  stbcase lvl=1.35 smp=1 grp=1 pi=1
* hold with trk onto the bus, buffer in az
XHHI045  stbcase lvl=0.45 lvb=0.45 grp=0 trk=1 pi=1
XHHI090  stbcase lvl=0.90 lvb=0.90 grp=0 trk=1 pi=1
XHHI135  stbcase lvl=1.35 lvb=1.35 grp=0 trk=1 pi=1
XHLO045  stbcase lvl=0.45 lvb=0.45 grp=1 trk=1 pi=1
XHLO090  stbcase lvl=0.90 lvb=0.90 grp=1 trk=1 pi=1
XHLO135  stbcase lvl=1.35 lvb=1.35 grp=1 trk=1 pi=1
* wait with smp, rst and trk open
XWHI045  stbcase lvl=0.45 grp=0 pi=1
XWHI090  stbcase lvl=0.90 grp=0 pi=1
XWHI135  stbcase lvl=1.35 grp=0 pi=1
XWLO045  stbcase lvl=0.45 grp=1 pi=1
XWLO090  stbcase lvl=0.90 grp=1 pi=1
XWLO135  stbcase lvl=1.35 grp=1 pi=1

* buffer cases, probe at the buffer OTA output
* track with az closed, bus from a slice in hold
XTRK045  stbcase lvl=0.45 lvb=0.45 grp=0 trk=1 pb=1
XTRK090  stbcase lvl=0.90 lvb=0.90 grp=0 trk=1 pb=1
XTRK135  stbcase lvl=1.35 lvb=1.35 grp=0 trk=1 pb=1
* flip with fb closed, level at the buffer output
XFLP045  stbcase lvb=0.45 az=0 fb=1 pb=1
XFLP090  stbcase lvb=0.90 az=0 fb=1 pb=1
XFLP135  stbcase lvb=1.35 az=0 fb=1 pb=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* each loop's output at its fixture's level
.nodeset v(xres045.o)=0.45 v(xshi045.o)=0.45 v(xshi090.o)=0.90 v(xshi135.o)=1.35
.nodeset v(xslo045.o)=0.45 v(xslo090.o)=0.90 v(xslo135.o)=1.35 v(xhhi045.o)=0.45
.nodeset v(xhhi090.o)=0.90 v(xhhi135.o)=1.35 v(xhlo045.o)=0.45 v(xhlo090.o)=0.90
.nodeset v(xhlo135.o)=1.35 v(xwhi045.o)=0.45 v(xwhi090.o)=0.90 v(xwhi135.o)=1.35
.nodeset v(xwlo045.o)=0.45 v(xwlo090.o)=0.90 v(xwlo135.o)=1.35 v(xtrk045.out)=0.45
.nodeset v(xtrk090.out)=0.45 v(xtrk135.out)=0.45 v(xflp045.out)=0.45 v(xflp090.out)=0.90
.nodeset v(xflp135.out)=1.35
* Source stepping, not gmin stepping: on 25 cases the direct iteration fails and gmin
* stepping took 27 s of each of the three operating points at ss_cold, source stepping 4 s,
* with the same levels and margins to 0.06 deg.
.options noopiter gminsteps=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
* operating point: every OTA output of the loop under test must lie in 0.40-1.40 V
op
let bad = 0
foreach c xres045 xshi045 xshi090 xshi135 xslo045 xslo090 xslo135 xhhi045 xhhi090 xhhi135 xhlo045 xhlo090 xhlo135 xwhi045 xwhi090 xwhi135 xwlo045 xwlo090 xwlo135
  let vo = v({$c}.o)
  echo out_{$c}_v = $&vo
  if vo < 0.40
    let bad = bad + 1
  end
  if vo > 1.40
    let bad = bad + 1
  end
end
foreach c xtrk045 xtrk090 xtrk135 xflp045 xflp090 xflp135
  let vo = v({$c}.out)
  echo out_{$c}_v = $&vo
  if vo < 0.40
    let bad = bad + 1
  end
  if vo > 1.40
    let bad = bad + 1
  end
end
if bad > 0
  echo "ERROR: $&bad operating point(s) outside 0.40-1.40 V: the loop is saturated"
  quit 1
end
* voltage-probe run, then current-probe run: alter moves each probe's AC magnitude from
* its source to its current source without parsing the netlist again
ac dec 20 10k 10g
foreach c xres045 xshi045 xshi090 xshi135 xslo045 xslo090 xslo135 xhhi045 xhhi090 xhhi135 xhlo045 xhlo090 xhlo135 xwhi045 xwhi090 xwhi135 xwlo045 xwlo090 xwlo135
  alter v.{$c}.vprbi acmag=0
  alter i.{$c}.iprbi acmag=1
end
foreach c xtrk045 xtrk090 xtrk135 xflp045 xflp090 xflp135
  alter v.{$c}.vprbb acmag=0
  alter i.{$c}.iprbb acmag=1
end
ac dec 20 10k 10g
setplot ac2
let pm_int = 1000
let pm_buf = 1000
let nfail = 0
let ncase = 0
* Tian, v and i at the OTA side, 1 voltage run, 2 current run
* slice loops: probe at the slice OTA output (oa, vprbi)
foreach c xres045 xshi045 xshi090 xshi135 xslo045 xslo090 xslo135 xhhi045 xhhi090 xhhi135 xhlo045 xhlo090 xhlo135 xwhi045 xwhi090 xwhi135 xwlo045 xwlo090 xwlo135
  let v1 = ac1.v({$c}.oa)
  let i1 = ac1.i(v.{$c}.vprbi)
  let v2 = ac2.v({$c}.oa)
  let i2 = ac2.i(v.{$c}.vprbi)
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ufa = -1
  let phs = -1000
  let phl = -1000
  meas ac ufa when tdb=0
  meas ac phs find tph when tdb=0
  meas ac phl find tph when tdb=0 cross=last
  if ufa < 0
    let nfail = nfail + 1
  end
  if phs < -999
    let nfail = nfail + 1
  end
  if phl < -999
    let nfail = nfail + 1
  end
  let ncase = ncase + 1
  let pma = 180 + phs
  let pmb = 180 + phl
  let pmc = pma
  if pmb < pma
    let pmc = pmb
  end
  let fum = ufa/1e6
  echo pm_{$c}_deg = $&pmc
  echo fu_{$c}_mhz = $&fum
  if pmc < pm_int
    let pm_int = pmc
  end
end
* buffer loops: probe at the buffer OTA output (ob, vprbb)
foreach c xtrk045 xtrk090 xtrk135 xflp045 xflp090 xflp135
  let v1 = ac1.v({$c}.ob)
  let i1 = ac1.i(v.{$c}.vprbb)
  let v2 = ac2.v({$c}.ob)
  let i2 = ac2.i(v.{$c}.vprbb)
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ufa = -1
  let phs = -1000
  let phl = -1000
  meas ac ufa when tdb=0
  meas ac phs find tph when tdb=0
  meas ac phl find tph when tdb=0 cross=last
  if ufa < 0
    let nfail = nfail + 1
  end
  if phs < -999
    let nfail = nfail + 1
  end
  if phl < -999
    let nfail = nfail + 1
  end
  let ncase = ncase + 1
  let pma = 180 + phs
  let pmb = 180 + phl
  let pmc = pma
  if pmb < pma
    let pmc = pmb
  end
  let fum = ufa/1e6
  echo pm_{$c}_deg = $&pmc
  echo fu_{$c}_mhz = $&fum
  if pmc < pm_buf
    let pm_buf = pmc
  end
end
* every case must have given its crossing and phases: a missing one stops the run
if nfail > 0
  echo ERROR: $&nfail loop-gain measure(s) failed
  quit 1
end
if ncase < 25
  echo ERROR: only $&ncase of 25 cases measured
  quit 1
end
* high-range sample loop: its lowest crossing
let fu_shi = 1e12
foreach c xshi045 xshi090 xshi135
  let v1 = ac1.v({$c}.oa)
  let i1 = ac1.i(v.{$c}.vprbi)
  let v2 = ac2.v({$c}.oa)
  let i2 = ac2.i(v.{$c}.vprbi)
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(t)
  let ufa = -1
  meas ac ufa when tdb=0
  if ufa < 0
    echo ERROR: no crossing in {$c}
    quit 1
  end
  if ufa < fu_shi
    let fu_shi = ufa
  end
end
let fu_shi_mhz = fu_shi/1e6
echo fu_sample_hi_mhz = $&fu_shi_mhz
* worst of each group
echo pm_int_deg = $&pm_int
echo pm_buf_deg = $&pm_buf
.endc
.end
