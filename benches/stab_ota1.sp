ota1 loop stability
* ==========================================================================
* stab_ota1.sp  ota1 loop phase margins in every network
* ==========================================================================

.param vcm  = {vdd/2}
.param vcmi = {vdd/2 - 0.4375}
.param vinj = 1
.param iinj = 0

vdd   vdd   0  {vdd}
vvcm  vcm   0  {vcm}
vvcmi vcmi  0  {vcmi}
vvrp  vrps  0  {vcm + 0.5}
vvrn  vrns  0  {vcm - 0.5}
rrp   vrps  vrefp  50
rrn   vrns  vrefn  50

* --------------------------------------------------------------------------
* One side of int1
* --------------------------------------------------------------------------
* X is the OTA input and OUT the output that Cf1 returns from. IN is the
* sampled input and TRIM the trim DAC output. Gate levels hold one phase.

.subckt int1_side X OUT IN TRIM VCMI VREFP VREFN VDD VSS G1 G1B G2 G2B

* sampling units, two on VREFP and two on VREFN in phi2
XU1 T IN VREFP VREFN VDD VSS G1 G1B G2B VSS unit
XU2 T IN VREFP VREFN VDD VSS G1 G1B G2B VSS unit
XU3 T IN VREFP VREFN VDD VSS G1 G1B VDD G2  unit
XU4 T IN VREFP VREFN VDD VSS G1 G1B VDD G2  unit

* top plate
XMT1 T G2 X    VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 T G1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim cap 310 fF and wiring 50 fF
XCT  T    TRIM sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XCW  X    VSS  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* feedback cap 2 pF
XCF  X    OUT  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* load, int2 sampling cap, summer cap and 20 fF wiring
XCL1 OUT  L1   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCL2 OUT  L2   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCL3 OUT  VSS  sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XML1 L1   VDD  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 L2   VDD  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends int1_side

* 500 fF unit, input in phi1, VREFP or VREFN in phi2
.subckt unit T IN VREFP VREFN VDD VSS G1 G1B H L
XC  T B     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XIN B G1    IN    VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP B G1B   IN    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP B H     VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN B L     VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unit

* --------------------------------------------------------------------------
* ota1 in one network, with probes
* --------------------------------------------------------------------------
* ph1, ph2, rst hold the phase. dm and cm select the probe that is
* excited, vinj and iinj the voltage or the current injection.
* The common-mode loop is broken at CMC, between the two halves of ota1.
* The servos only set the operating point. They act through 1 GH, so
* they are open above a few hertz, and stiff enough at DC to hold the
* nodes against switch leakage.

.subckt int1_loop VDD VCM VCMI VREFP VREFN ph1=1 ph2=0 rst=0 dm=0 cm=0

* bias
ibias VDD ibias 10u
xbias 0 ibias ib1 nc2 nc3 nc4 nc5 nc6 nc7 bias

* phase levels
vg1  g1  0 {vdd*ph1}
vg1b g1b 0 {vdd*(1-ph1)}
vg2  g2  0 {vdd*ph2}
vg2b g2b 0 {vdd*(1-ph2)}
vrs  grs  0 {vdd*rst}
vrsb grsb 0 {vdd*(1-rst)}
vcha cha 0 {vdd}
vchb chb 0 0

* amplifier halves
xamp  VDD 0 ib1 xp xn outpa outna cmcr vbp cha chb ota1_amp
xcmfb VDD 0 outpa outna cmcl vbp VCM g1 g1b g2 g2b ota1_cmfb

* probes
vdp outp outpa dc 0 ac {vinj*dm}
vdn outn outna dc 0 ac {vinj*dm} 180
idp 0 outpa dc 0 ac {iinj*dm}
idn 0 outna dc 0 ac {iinj*dm} 180
vcp cmcr cmcl  dc 0 ac {vinj*cm}
icp 0 cmcl     dc 0 ac {iinj*cm}

* network, one int1 side for each output
xsidep xn outp inp VCMI VCMI VREFP VREFN VDD 0 g1 g1b g2 g2b int1_side
xsiden xp outn inn VCMI VCMI VREFP VREFN VDD 0 g1 g1b g2 g2b int1_side

* input from the bridge
vin  ins 0 {vcm}
rinp ins inp 2.5k
rinn ins inn 2.5k

* integrator reset
xrsx xp   grs  xn   0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsn outp grs  outn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp outp grsb outn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* operating point servos
esx  sxp 0 vol='v(VCMI) - 0.5*(v(outpa) - v(outna))'
esn  sxn 0 vol='v(VCMI) + 0.5*(v(outpa) - v(outna))'
lsx  sxp xp 1e9
lsn  sxn xn 1e9
esc  sc  0 vol='v(vbp) + 0.5*(v(outpa) + v(outna)) - v(VCM)'
lsc  sc  cmcl 1e9

.ends int1_loop

* --------------------------------------------------------------------------
* Copies
* --------------------------------------------------------------------------

xdm1 vdd vcm vcmi vrefp vrefn int1_loop ph1=1 ph2=0 rst=0 dm=1 cm=0
xdm2 vdd vcm vcmi vrefp vrefn int1_loop ph1=0 ph2=1 rst=0 dm=1 cm=0
xcm1 vdd vcm vcmi vrefp vrefn int1_loop ph1=1 ph2=0 rst=0 dm=0 cm=1
xcm2 vdd vcm vcmi vrefp vrefn int1_loop ph1=0 ph2=1 rst=0 dm=0 cm=1
xcm3 vdd vcm vcmi vrefp vrefn int1_loop ph1=1 ph2=0 rst=1 dm=0 cm=1
xcm4 vdd vcm vcmi vrefp vrefn int1_loop ph1=0 ph2=1 rst=1 dm=0 cm=1

* --------------------------------------------------------------------------
* Open loop, for gain, transconductance, current and noise
* --------------------------------------------------------------------------
* CMC is reached as xol.cmc only to give it a DC level.

vddol vddol 0  {vdd}
ibol  vdd   ibol 10u
xbol  0 ibol ibo nc12 nc13 nc14 nc15 nc16 nc17 bias
xol   vddol 0 ibo olp oln oop oon vcm vdd 0 0 vdd vdd 0 ota1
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

* outputs held at VCM for the transconductance
ibgm  vdd ibgm 10u
xbgm  0 ibgm ibg nc22 nc23 nc24 nc25 nc26 nc27 bias
xgm   vdd 0 ibg gmp gmn gop gon vcm vdd 0 0 vdd vdd 0 ota1
egp   gmp 0 vol='v(vcmi) + 0.5*v(olsig)'
egn   gmn 0 vol='v(vcmi) - 0.5*v(olsig)'
vgop  gop 0 {vcm}
vgon  gon 0 {vcm}
egc   gmc 0 vol='v(xgm.vbp)'
lgc   gmc xgm.cmc 1e9

.option klu=0

.control
set noaskquit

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

* open-loop figures at 1 kHz
let avol = mag(ac1.v(oop) - ac1.v(oon))
let dc_gain = 20 * log10(avol[0])
let gmv = mag(ac1.i(vgop) - ac1.i(vgon))
let gm1 = gmv[0] * 1e6
echo "dc_gain_db = $&dc_gain"
echo "gm1_us = $&gm1"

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

* input-referred white noise, above the flicker corner
noise v(oop,oon) vols dec 10 1meg 10meg
setplot previous
let nin = inoise_spectrum * 1e9
let n1 = nin[0]
let n10 = nin[length(nin)-1]
echo "noise_1mhz_nv = $&n1"
echo "noise_10mhz_nv = $&n10"
.endc

.end
