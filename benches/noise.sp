KNIVA noise bench: high-range input-referred noise with the 2 pF detector (estimate)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this
* is an ESTIMATE from .noise of the slice and the buffer frozen in each phase, every term
* referred to the input as charge and added in quadrature (design review R11):
*   qn_sample_fc    OTA noise at the slice output at the end of sample: v(o) x Cf
*   qn_handover_fc  the previous slice's noise on `in`, frozen on the detector when its input
*                   switch opens and handed to the next slice: v(in) x Cdet
*   qn_reset_fc     noise on the sum node frozen when rst opens (amplifier and switch): the
*                   charge v(sum) x Cin that the loop later moves onto Cf; Cin is measured
*                   at 1 MHz on a copy of the OTA
*   qn_hold_fc      v(bus) - v(sn) when az opens (held slice, trk, buffer in az: kT/C of C_s)
*   qn_buffer_fc    buffer noise at out in flip: v(out) x Cf
* Voltages at out are referred to the input by the nominal high-range gain (Cf = 0.5 pF).
* Noise is integrated to 10 GHz from the corner below which correlated double sampling takes
* the low-frequency (1/f) noise away: a slice's output is referred to its own reset, which
* opens about 450 ns before the end of its sample, so its terms start at 1/(2 pi 450 ns) =
* 350 kHz; the buffer's flip output is referred to its auto-zero, about 155 ns earlier, so
* its term starts at 1 MHz.
* Operating points: design review R6 fixture, 1 Gohm (noisy=0) across the feedback
* capacitor with a DC term that places the slice output at 0.85 V (mid-swing); the deck
* prints every output at its operating point and fails outside 0.40-1.40 V.
.param vo=0.85
Vdd vdd 0 {vdd}
Vref vref_src 0 DC 0.45 AC 1
Rref vref_src vref 50
Ibias vdd ibias 10u
XBIAS ibias vbp vdd 0 kniva_bias
Von on 0 {vdd}
Voff off 0 0

* --- A: slice in sample, high range (smp closed, rst open, group shunted; second Cc out) ---
XOA vref suma oa o1a vbp vdd 0 kniva_ota
XCXA o1a oa off off vbp vdd 0 kniva_ccsw
XCA suma oa xta xba 0 kniva_capbank
XSMPA ina suma on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRSTA oa suma off on vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRKA oa busa off on vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XSXTA xta suma off on vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXBA1 xba oa off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXBA2 xba oa off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XHXTA xta vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXBA xba vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XCDETA ina 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
CBUSA busa 0 100f
RFA oa fa 1G noisy=0
VFA fa suma DC {vo-0.45}

* --- B: slice in reset (rst closed, smp open, group shunted; second Cc in) ---
XOB vref sumb ob o1b vbp vdd 0 kniva_ota
XCXB o1b ob on off vbp vdd 0 kniva_ccsw
XCB sumb ob xtb xbb 0 kniva_capbank
XSMPB inb sumb off on vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRSTB ob sumb on off vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRKB ob busb off on vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XSXTB xtb sumb off on vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXBB1 xbb ob off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXBB2 xbb ob off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XHXTB xtb vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXBB xbb vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XCDETB inb 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
CBUSB busb 0 100f

* --- B': input capacitance of the OTA at the sum node (a copy held at vref by 1 Gohm
* and 1 uF at DC; the AC source sees the input at 1 MHz) ---
XOM vref nm om o1m vbp vdd 0 kniva_ota
XCXM o1m om on off vbp vdd 0 kniva_ccsw
CMO om 0 1p
RMF om nm2 1G noisy=0
CMF nm2 0 1u
VM nm nm2 DC 0 AC 1

* --- C: slice in hold, high range (second Cc out); trk closed onto C_s; the buffer in az ---
XOC vref sumc oc o1c vbp vdd 0 kniva_ota
XCXC o1c oc off off vbp vdd 0 kniva_ccsw
XCC sumc oc xtc xbc 0 kniva_capbank
XSMPC inc sumc off on vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XRSTC oc sumc off on vdd 0 kniva_tgate wn=3 nl=0.15 wp=6 pl=0.35
XTRKC oc busc on off vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XSXTC xtc sumc off on vdd 0 kniva_tgate wn=40 nl=0.15 wp=8 pl=0.35
XSXBC1 xbc oc off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XSXBC2 xbc oc off on vdd 0 kniva_tgate wn=32 nl=0.15 wp=64 pl=0.35
XHXTC xtc vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XHXBC xbc vref on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XCDETC inc 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
RFC oc fc 1G noisy=0
VFC fc sumc DC {vo-0.45}
CBUSC busc 0 100f
XCS1C snc busc sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2C snc busc sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XOBC vref snc outc o1bc vbp vdd 0 kniva_ota wi=40 li=1 ni=1 mt=6 m2=20 wl=10 ll=2 wd=16
+ ld=0.5 wc=12 lc=0.5 cc=25 lz=6 wvb=48 wvc=3.5
XAZC outc snc on off vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XFBC busc outc off on vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
XLC outc 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* --- D: buffer in flip (az open, fb closed: C_s from sn to out) ---
XCS1D snd busd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCS2D snd busd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XOBD vref snd outd o1bd vbp vdd 0 kniva_ota wi=40 li=1 ni=1 mt=6 m2=20 wl=10 ll=2 wd=16
+ ld=0.5 wc=12 lc=0.5 cc=25 lz=6 wvb=48 wvc=3.5
XAZD outd snd off on vdd 0 kniva_tgate wn=4 nl=0.15 wp=8 pl=0.35
XFBD busd outd on off vdd 0 kniva_tgate wn=12 nl=0.15 wp=24 pl=0.35
CBUSD busd 0 100f
XLD outd 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
RFD busd fd 1G noisy=0
VFD fd snd DC {vo-0.45}

.control
set num_threads=1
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
ac lin 1 1meg 1meg
let cin = abs(imag(i(vm))) / (2*pi*1e6)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"
noise v(oa) vref dec 20 350k 10G
let q_sample = onoise_total * 0.5e-12
noise v(ina) vref dec 20 350k 10G
let q_handover = onoise_total * 2e-12
noise v(sumb) vref dec 20 350k 10G
let q_reset = onoise_total * ac1.cin
noise v(busc,snc) vref dec 20 350k 10G
let q_hold = onoise_total * 0.5e-12
noise v(outd) vref dec 20 1meg 10G
let q_buffer = onoise_total * 0.5e-12
let qn_sample_fc = noise2.q_sample*1e15
let qn_handover_fc = noise4.q_handover*1e15
let qn_reset_fc = noise6.q_reset*1e15
let qn_hold_fc = noise8.q_hold*1e15
let qn_buffer_fc = q_buffer*1e15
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
