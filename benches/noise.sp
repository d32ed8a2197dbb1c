KNIVA noise bench: high-range input-referred noise with the 2 pF detector (estimate)
* ==============================================================================
* noise.sp  high-range input-referred noise, an estimate
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in transient, so each
* term is a .noise run of the slice or the buffer frozen in one phase (design review R11).
* Each case has its own bench current and kniva_bias line, as each slice has in the channel.
* The detector is a plain 2 pF capacitor, the sensor's, off the MIM corner (ADC load: MIM).

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* slice output at mid-swing, placed by the R6 fixtures (1 Gohm, noisy=0, across Cf)
.param vo=0.85
Vdd vdd 0 {vdd}
Vref vref_src 0 DC 0.45 AC 1
Rref vref_src vref 50
Von on 0 {vdd}
Voff off 0 0

* ------------------------------------------------------------------------------
* Case A, slice in sample on the high range
* ------------------------------------------------------------------------------
* smp closed, rst open, group shunted, second Cc out
IbiasA vdd ibiasa 10u
XBIASA ibiasa vbpa vbpa1 vbpa2 vbpa3 vdd 0 kniva_bias
XOA vref suma oa o1a vbpa vdd 0 kniva_ota
XCXA o1a oa off off vbpa vdd 0 kniva_ccsw
XCA suma oa xta xba 0 kniva_capbank
XSMPA ina suma on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRSTA oa suma off on vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRKA1 oa mida off on vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKA2 mida busa off on vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKAH mida on vref 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XSXTA xta suma off on vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXBA1 xba oa off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXBA2 xba oa off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XHXTA xta vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXBA xba vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
CDETA ina 0 2p
* charge gain: an AC current into the detector node, off but in its own AC run
IQA 0 ina DC 0 AC 0
CBUSA busa 0 100f
RFA oa fa 1G noisy=0
VFA fa suma DC {vo-0.45}

* ------------------------------------------------------------------------------
* Case B, slice in reset
* ------------------------------------------------------------------------------
* rst closed, smp open, group shunted, second Cc in
IbiasB vdd ibiasb 10u
XBIASB ibiasb vbpb vbpb1 vbpb2 vbpb3 vdd 0 kniva_bias
XOB vref sumb ob o1b vbpb vdd 0 kniva_ota
XCXB o1b ob on off vbpb vdd 0 kniva_ccsw
XCB sumb ob xtb xbb 0 kniva_capbank
XSMPB inb sumb off on vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRSTB ob sumb on off vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRKB1 ob midb off on vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKB2 midb busb off on vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKBH midb on vref 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XSXTB xtb sumb off on vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXBB1 xbb ob off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXBB2 xbb ob off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XHXTB xtb vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXBB xbb vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
CDETB inb 0 2p
CBUSB busb 0 100f

* ------------------------------------------------------------------------------
* Case B', OTA input capacitance at sum
* ------------------------------------------------------------------------------
* a copy held at vref by 1 Gohm and 1 uF at DC, the AC source sees its input at 1 MHz
IbiasM vdd ibiasm 10u
XBIASM ibiasm vbpm vbpm1 vbpm2 vbpm3 vdd 0 kniva_bias
XOM vref nm om o1m vbpm vdd 0 kniva_ota
XCXM o1m om on off vbpm vdd 0 kniva_ccsw
CMO om 0 1p
RMF om nm2 1G noisy=0
CMF nm2 0 1u
VM nm nm2 DC 0 AC 1

* ------------------------------------------------------------------------------
* Case C, slice in hold on the high range
* ------------------------------------------------------------------------------
* second Cc out, trk closed onto C_s, buffer in az; the buffer on its own branches from the
* case's bench current, as in kniva_buffer (a tail line of one 25 uA unit, a load line of four)
IbiasC vdd ibiasc 10u
XBIASC ibiasc vbpc vbpc1 vbpc2 vbpc3 vdd 0 kniva_bias
XMNBC vbpbc ibiasc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=2
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XMPBC vbpbc vbpbc vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
XMCBC vdd vbpbc vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
XMNBCL vbpbcl ibiasc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=8
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XMPBCL vbpbcl vbpbcl vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=4
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
XOC vref sumc oc o1c vbpc vdd 0 kniva_ota
XCXC o1c oc off off vbpc vdd 0 kniva_ccsw
XCC sumc oc xtc xbc 0 kniva_capbank
XSMPC inc sumc off on vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRSTC oc sumc off on vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRKC1 oc midc on off vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKC2 midc busc on off vdd 0 kniva_tgate wn=24 nl=0.15 wp=48 pl=0.35
XTRKCH midc off vref 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XSXTC xtc sumc off on vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXBC1 xbc oc off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXBC2 xbc oc off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XHXTC xtc vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXBC xbc vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
CDETC inc 0 2p
RFC oc fc 1G noisy=0
VFC fc sumc DC {vo-0.45}
CBUSC busc 0 100f
XCS1C snc busc sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2C snc busc sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XOBC vref snc outc o1bc vbpbc vbpbcl vdd 0 kniva_bufota
XAZNC outc on snc 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XAZPC outc off snc vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
XFBC busc outc off on vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XLC outc 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* ------------------------------------------------------------------------------
* Case D, buffer in flip
* ------------------------------------------------------------------------------
* az open, fb closed, C_s from sn to out; the buffer's own branch as in case C
IbiasD vdd ibiasd 10u
XBIASD ibiasd vbpd vbpd1 vbpd2 vbpd3 vdd 0 kniva_bias
XMNBD vbpbd ibiasd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=2
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XMPBD vbpbd vbpbd vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
XMCBD vdd vbpbd vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 nf=1
+ ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} nrd={0.29/20} nrs={0.29/20}
XMNBDL vbpbdl ibiasd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=8
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nrd={0.29/5} nrs={0.29/5}
XMPBDL vbpbdl vbpbdl vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 m=4
+ ad={96*0.29} as={96*0.29} pd={96+0.58*8} ps={96+0.58*8} nrd={0.29/96} nrs={0.29/96}
XCS1D snd busd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2D snd busd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XOBD vref snd outd o1bd vbpbd vbpbdl vdd 0 kniva_bufota
XAZND outd off snd 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XAZPD outd on snd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
XFBD busd outd on off vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
CBUSD busd 0 100f
XLD outd 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
RFD busd fd 1G noisy=0
VFD fd snd DC {vo-0.45}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
* operating points, stop outside 0.40-1.40 V
op
echo "out_op_sample_v = $&v(oa)"
echo "out_op_reset_v = $&v(ob)"
echo "out_op_hold_v = $&v(oc)"
echo "out_op_flip_v = $&v(outd)"
let opv = vector(4)
let opv[0] = v(oa)
let opv[1] = v(ob)
let opv[2] = v(oc)
let opv[3] = v(outd)
if (vecmin(opv) < 0.40) | (vecmax(opv) > 1.40)
  echo "error: an operating point lies outside 0.40-1.40 V: the noise figures would describe a saturated amplifier"
  quit 1
end
* OTA input capacitance at 1 MHz, case B'
ac lin 1 1meg 1meg
let cin = abs(imag(i(vm))) / (2*pi*1e6)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"
* Each term is integrated to 10 GHz from the corner below which correlated double
* sampling takes the 1/f noise away.
* A slice is referred to its own reset, which opens about 450 ns before the end of its
* sample (350 kHz), and the buffer's flip to its auto-zero, about 155 ns earlier (1 MHz).
* Terms at out are referred to the input through the case's own charge gain: the high-range
* Cf that an AC current into the detector node meets at the slice output at 100 kHz, stop
* outside 400-600 fF (MIM corners +-13 %)
alter @vref[acmag] = 0
alter @vm[acmag] = 0
alter @iqa[acmag] = 1
ac lin 1 100k 100k
let cf = 1 / (2*pi*1e5 * abs(v(oa)))
let cf_ff = cf*1e15
echo "cf_ff = $&cf_ff"
if (cf_ff < 400) | (cf_ff > 600)
  echo "error: the sample case's charge gain is outside 400-600 fF: the terms at out would be referred by a broken loop"
  quit 1
end
alter @vref[acmag] = 1
alter @iqa[acmag] = 0
set cf_f = $&cf
* sample, v(o) x Cf
noise v(oa) vref dec 20 350k 10G
let q_sample = onoise_total * $cf_f
set q_sample = $&q_sample
* handover, v(in) x Cdet. The previous slice's noise on in is frozen on the detector
* when its input switch opens, and the next slice takes it.
noise v(ina) vref dec 20 350k 10G
let q_handover = onoise_total * 2e-12
set q_handover = $&q_handover
* reset, v(sum) x Cin. The noise frozen on sum when rst opens is later moved onto Cf.
noise v(sumb) vref dec 20 350k 10G
let q_reset = onoise_total * ac1.cin
set q_reset = $&q_reset
* hold, v(bus) - v(sn) when az opens (kT/C of C_s)
noise v(busc,snc) vref dec 20 350k 10G
let q_hold = onoise_total * $cf_f
set q_hold = $&q_hold
* buffer in flip, v(out) x Cf
noise v(outd) vref dec 20 1meg 10G
let q_buffer = onoise_total * $cf_f
set q_buffer = $&q_buffer
* in fC, added in quadrature
let qn_sample_fc = $q_sample*1e15
let qn_handover_fc = $q_handover*1e15
let qn_reset_fc = $q_reset*1e15
let qn_hold_fc = $q_hold*1e15
let qn_buffer_fc = $q_buffer*1e15
let qn_fc = sqrt(qn_sample_fc^2 + qn_handover_fc^2 + qn_reset_fc^2 + qn_hold_fc^2 + qn_buffer_fc^2)
echo "note: the noise figures are an estimate from .noise (ngspice has no periodic noise analysis)"
echo "qn_sample_fc = $&qn_sample_fc"
echo "qn_handover_fc = $&qn_handover_fc"
echo "qn_reset_fc = $&qn_reset_fc"
echo "qn_hold_fc = $&qn_hold_fc"
echo "qn_buffer_fc = $&qn_buffer_fc"
echo "qn_fc = $&qn_fc"
.endc
.end
