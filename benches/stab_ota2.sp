ota2 loop stability
* ==========================================================================
* stab_ota2.sp  ota2 loop phase margins in every network
* ==========================================================================

.param vcm  = {vdd/2}
.param vcmi = {vdd/2 - 0.4375}
.param vinj = 1
.param iinj = 0

vdd   vdd   0  {vdd}
vvcm  vcm   0  {vcm}
vvcmi vcmi  0  {vcmi}

.include ../circuits/int2.spice
.include ../circuits/summer.spice

* --------------------------------------------------------------------------
* ota2 in one network, with probes
* --------------------------------------------------------------------------
* ph1, ph2, rst hold the phase. dm and cm select the probe that is
* excited, vinj and iinj the voltage or the current injection. The
* network is int2's own, and the summer loads x2 as it does in the loop.
* The common-mode loop is broken at CMC, between the two halves of ota2.
* The servos only set the operating point. They act through 1 GH, so
* they are open above a few hertz, and stiff enough at DC to hold the
* nodes against switch leakage. The summer's summing nodes get their own.

.subckt int2_loop VDD VCM VCMI ph1=1 ph2=0 rst=0 dm=0 cm=0

* bias
ibias VDD ibias 10u
xbias 0 ibias nc1 ib2 ibs nc4 nc5 nc6 nc7 bias

* phase levels
vg1  g1   0 {vdd*ph1}
vg1b g1b  0 {vdd*(1-ph1)}
vg2  g2   0 {vdd*ph2}
vg2b g2b  0 {vdd*(1-ph2)}
vrs  grs  0 {vdd*rst}

* amplifier halves, SN on INP and SP on INN as in int2
xamp  VDD 0 ib2 sn sp outpa outna cmcr vbp ota2_amp
xcmfb VDD 0 outpa outna cmcl vbp VCM g1 g1b g2 g2b ota2_cmfb

* probes
vdp outp outpa dc 0 ac {vinj*dm}
vdn outn outna dc 0 ac {vinj*dm} 180
idp 0 outpa dc 0 ac {iinj*dm}
idn 0 outna dc 0 ac {iinj*dm} 180
vcp cmcr cmcl  dc 0 ac {vinj*cm}
icp 0 cmcl     dc 0 ac {iinj*cm}

* network, with x1 from the first integrator at its common mode
xnet VDD 0 x1 x1 VCM VCMI g1 g1b g1 g1b g2 g2b g2 g2b grs outp outn sp sn int2_net
vx1  x1 0 {vcm}

* summer on x2, bridge input and x1 at the common mode
xsum VDD 0 ibs VCM VCM VCM VCM outp outn VCM VCMI g1 g1b g2 g2b g2 0 wp wn summer

* operating point servos
esx  sxp 0 vol='v(VCMI) - 0.5*(v(outpa) - v(outna))'
esn  sxn 0 vol='v(VCMI) + 0.5*(v(outpa) - v(outna))'
lsx  sxp sn 1e9
lsn  sxn sp 1e9
esc  sc  0 vol='v(vbp) + 0.5*(v(outpa) + v(outna)) - v(VCM)'
lsc  sc  cmcl 1e9
esw  swp 0 vol='v(VCMI) - 0.5*(v(wp) - v(wn))'
esv  swn 0 vol='v(VCMI) + 0.5*(v(wp) - v(wn))'
lsw  swp xsum.sn 1e9
lsv  swn xsum.sp 1e9

.ends int2_loop

* --------------------------------------------------------------------------
* Copies
* --------------------------------------------------------------------------

xdm1 vdd vcm vcmi int2_loop ph1=1 ph2=0 rst=0 dm=1 cm=0
xdm2 vdd vcm vcmi int2_loop ph1=0 ph2=1 rst=0 dm=1 cm=0
xcm1 vdd vcm vcmi int2_loop ph1=1 ph2=0 rst=0 dm=0 cm=1
xcm2 vdd vcm vcmi int2_loop ph1=0 ph2=1 rst=0 dm=0 cm=1
xcm3 vdd vcm vcmi int2_loop ph1=1 ph2=0 rst=1 dm=0 cm=1
xcm4 vdd vcm vcmi int2_loop ph1=0 ph2=1 rst=1 dm=0 cm=1

* --------------------------------------------------------------------------
* Open loop, for gain and current
* --------------------------------------------------------------------------
* CMC is reached as xol.cmc only to give it a DC level.

vddol vddol 0  {vdd}
ibol  vdd   ibol 10u
xbol  0 ibol nc11 ibo nc13 nc14 nc15 nc16 nc17 bias
xol   vddol 0 ibo olp oln oop oon vcm vdd 0 0 vdd ota2
eop   olp 0 vol='v(vcmi) + 0.5*v(olsig) - 0.5*v(olsrv)'
eon   oln 0 vol='v(vcmi) - 0.5*v(olsig) + 0.5*v(olsrv)'
vols  olsig 0 dc 0 ac 1
eod   olod 0 vol='v(oop) - v(oon)'
rod   olod olsrv 1e9
cod   olsrv 0 1
ecl   olcm 0 vol='v(xol.vbp) + 0.5*(v(oop) + v(oon)) - v(vcm)'
lcl   olcm xol.cmc 1e9
cop   oop 0 1p
con   oon 0 1p

.control
set noaskquit
set num_threads=1

op
let supply_ua = -i(vddol) * 1e6
let ocm_mv = (0.5 * (v(oop) + v(oon)) - v(vcm)) * 1000
echo "supply_ua = $&supply_ua"
echo "ocm_err_mv = $&ocm_mv"

* voltage, then current injection
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 1k 2g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 2g

* open-loop gain at 1 kHz
let avol = mag(ac1.v(oop) - ac1.v(oon))
let dc_gain = 20 * log10(avol[0])
echo "dc_gain_db = $&dc_gain"

* return ratios, Tian probe
let freq = ac1.frequency
let tv = -(ac1.v(xdm1.outpa) - ac1.v(xdm1.outna)) / (ac1.v(xdm1.outp) - ac1.v(xdm1.outn))
let ti = (2 + ac2.i(v.xdm1.vdp) - ac2.i(v.xdm1.vdn)) / (ac2.i(v.xdm1.vdn) - ac2.i(v.xdm1.vdp))
let t_dm1 = (tv*ti - 1) / (2 + tv + ti)
let tv = -(ac1.v(xdm2.outpa) - ac1.v(xdm2.outna)) / (ac1.v(xdm2.outp) - ac1.v(xdm2.outn))
let ti = (2 + ac2.i(v.xdm2.vdp) - ac2.i(v.xdm2.vdn)) / (ac2.i(v.xdm2.vdn) - ac2.i(v.xdm2.vdp))
let t_dm2 = (tv*ti - 1) / (2 + tv + ti)
let tv = -ac1.v(xcm1.cmcl) / ac1.v(xcm1.cmcr)
let ti = (1 + ac2.i(v.xcm1.vcp)) / (-ac2.i(v.xcm1.vcp))
let t_cm1 = (tv*ti - 1) / (2 + tv + ti)
let tv = -ac1.v(xcm2.cmcl) / ac1.v(xcm2.cmcr)
let ti = (1 + ac2.i(v.xcm2.vcp)) / (-ac2.i(v.xcm2.vcp))
let t_cm2 = (tv*ti - 1) / (2 + tv + ti)
let tv = -ac1.v(xcm3.cmcl) / ac1.v(xcm3.cmcr)
let ti = (1 + ac2.i(v.xcm3.vcp)) / (-ac2.i(v.xcm3.vcp))
let t_cm3 = (tv*ti - 1) / (2 + tv + ti)
let tv = -ac1.v(xcm4.cmcl) / ac1.v(xcm4.cmcr)
let ti = (1 + ac2.i(v.xcm4.vcp)) / (-ac2.i(v.xcm4.vcp))
let t_cm4 = (tv*ti - 1) / (2 + tv + ti)

* phase margin at every unity crossing
* The phase is referred to its value at 1 kHz, which is zero for
* negative feedback, and the worst crossing of each loop counts. A loop
* that never crosses unity gets zero, so that it fails.
foreach name t_dm1 t_dm2 t_cm1 t_cm2 t_cm3 t_cm4
  let t = $name
  let mg = mag(t)
  let ph = cph(t) * 180 / pi
  let ph = ph - 360 * floor((ph[0] + 180) / 360)
  let pm = 999
  let ugf = 0
  let k = 1
  while k < length(mg)
    if mg[k-1] ge 1 & mg[k] lt 1
      let a = (0 - log10(mg[k-1])) / (log10(mg[k]) - log10(mg[k-1]))
      let pmx = 180 + ph[k-1] + a * (ph[k] - ph[k-1])
      if pmx lt pm
        let pm = pmx
        let ugf = 10^(log10(real(freq[k-1])) + a * (log10(real(freq[k])) - log10(real(freq[k-1])))) / 1e6
      end
    end
    let k = k + 1
  end
  if pm gt 360
    let pm = 0
  end
  let low = 20 * log10(mg[0])
  echo "loop $name: $&low dB at 1 kHz, unity at $&ugf MHz, margin $&pm deg"
  let ugf_$name = ugf
  let pm_$name = pm
end

* worst of each kind
let pm_dm_worst = pm_t_dm1
if pm_t_dm2 lt pm_dm_worst
  let pm_dm_worst = pm_t_dm2
end
let pm_cm_worst = pm_t_cm1
if pm_t_cm2 lt pm_cm_worst
  let pm_cm_worst = pm_t_cm2
end
if pm_t_cm3 lt pm_cm_worst
  let pm_cm_worst = pm_t_cm3
end
if pm_t_cm4 lt pm_cm_worst
  let pm_cm_worst = pm_t_cm4
end
echo "ugf_phi2_mhz = $&ugf_t_dm2"
echo "ugf_phi1_mhz = $&ugf_t_dm1"
echo "pm_dm_deg = $&pm_dm_worst"
echo "pm_cm_deg = $&pm_cm_worst"
rusage all
.endc

.end
