KNIVA OTA bench: open-loop gain, GBW, phase margin and operating point of kniva_ota
* ==============================================================================
* ota.sp  open-loop gain and phase margin of kniva_ota
* ==============================================================================

.param vref=0.45

* ------------------------------------------------------------------------------
* One copy
* ------------------------------------------------------------------------------
.subckt otacase lvl=0.9
* own supply, vdd through 0.5 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdda 0.5
* bias: 10 uA bench current through a real source impedance
Ibias vdda ibias 10u
Rbias vdda ibias 100meg
XBIAS ibias vbp vbpx1 vbpx2 vbpx3 vdda 0 kniva_bias
* the OTA's own supply pin through a 0 V meter
Vmeas vdda vddo DC 0
* input at vref through 50 ohm, AC 1
Vin vin 0 DC {vref} AC 1
Rin vin inp 50
* integrator OTA, the cell's defaults with its own Cc alone
XOTA inp inn out o1 vbp vddo 0 kniva_ota
* 1 pF load
CL out 0 1p
* R6-style fixture (bench only). 1 F holds inn at AC ground, so the DC loop closes
* only far below 1 Hz.
Vlvl out fx DC {lvl-vref}
Rfx fx inn 1G noisy=0
Cfx inn 0 1
.ends otacase

* ------------------------------------------------------------------------------
* Three output levels
* ------------------------------------------------------------------------------
* the ends and the middle of the integrator's swing
XLO otacase lvl=0.43
XMID otacase lvl=0.90
XHI otacase lvl=1.40

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
* operating point, stop outside 0.40-1.45 V
op
let nbad = 0
let vlo = v(xlo.out)
let vmid = v(xmid.out)
let vhi = v(xhi.out)
foreach c xlo xmid xhi
  let vo = v({$c}.out)
  if vo < 0.40
    let nbad = nbad + 1
  end
  if vo > 1.45
    let nbad = nbad + 1
  end
end
if nbad > 0
  echo ERROR: $&nbad output(s) outside 0.40-1.45 V at the operating point
  quit 1
end
* tail Vsd: vdda of the OTA minus its tail node
let vsd_lo = v(xlo.vddo) - v(xlo.xota.tail)
let vsd_mid = v(xmid.vddo) - v(xmid.xota.tail)
let vsd_hi = v(xhi.vddo) - v(xhi.xota.tail)
let tail_vsd = vsd_lo
if vsd_mid < tail_vsd
  let tail_vsd = vsd_mid
end
if vsd_hi < tail_vsd
  let tail_vsd = vsd_hi
end
* OTA instance alone, bias excluded
let idd = 1e6*i(v.xmid.vmeas)
echo out_op_v = $&vmid
echo out_043_v = $&vlo
echo out_140_v = $&vhi
echo tail_vsd_v = $&tail_vsd
echo idd_ua = $&idd
* open loop
ac dec 20 100 10g
let alo = db(v(xlo.out))
let amid = db(v(xmid.out))
let ahi = db(v(xhi.out))
let phmid = 180/pi*cph(v(xmid.out))
let nfail = 0
let glo = -1000
let gmid = -1000
let ghi = -1000
let g1m = -1000
let fu = -1
let pha = -1000
let phb = -1000
meas ac glo find alo at=1e3
meas ac gmid find amid at=1e3
meas ac ghi find ahi at=1e3
meas ac g1m find amid at=1e6
meas ac fu when amid=0
meas ac pha find phmid when amid=0
meas ac phb find phmid when amid=0 cross=last
foreach q glo gmid ghi g1m pha phb
  if $q < -999
    let nfail = nfail + 1
  end
end
if fu < 0
  let nfail = nfail + 1
end
if nfail > 0
  echo ERROR: $&nfail measure(s) failed
  quit 1
end
* worst of the three levels
let gain = glo
if gmid < gain
  let gain = gmid
end
if ghi < gain
  let gain = ghi
end
* GBW as |A| f at 1 MHz, inside the -20 dB/decade region
let gbw = 10^(g1m/20)
let fum = fu/1e6
* margin in unity feedback with 1 pF, worse of the first and last crossing. It is
* informative only, since no slice loop is a plain follower.
let pm = 180 + pha
if 180 + phb < pm
  let pm = 180 + phb
end
echo gain_db = $&gain
echo gain_043_db = $&glo
echo gain_090_db = $&gmid
echo gain_140_db = $&ghi
echo gbw_mhz = $&gbw
echo fu_ol_mhz = $&fum
echo pm_ol_deg = $&pm
.endc
.end
