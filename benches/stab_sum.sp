sumamp loop stability
* ==========================================================================
* stab_sum.sp  sumamp loop phase margins in every network
* ==========================================================================

.param vcm  = {vdd/2}
.param vcmi = {vdd/2 - 0.4375}
.param vinj = 1
.param iinj = 0

vdd   vdd   0  {vdd}
vvcm  vcm   0  {vcm}
vvcmi vcmi  0  {vcmi}

* --------------------------------------------------------------------------
* One side of the summer
* --------------------------------------------------------------------------
* X is the summing node and OUT the output that Cfs returns from. U comes
* from the bridge, X1 and X2 from the integrators. In phi1 every input cap
* takes its input, in phi2 VCM, and X is reset to VCMI. GC connects the
* four comparator input caps.

.subckt sum_side X OUT U X1 X2 VCM VCMI VDD VSS G1 G1B G2 G2B GC GCB

* input units, u 100 fF, x1 200 fF, x2 100 fF
XU   X U  G1 G1B G2 G2B VDD VSS VCM sum_unit
XA1  X X1 G1 G1B G2 G2B VDD VSS VCM sum_unit
XA2  X X1 G1 G1B G2 G2B VDD VSS VCM sum_unit
XB   X X2 G1 G1B G2 G2B VDD VSS VCM sum_unit

* feedback cap 200 fF and reset
XF0  X    OUT  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XF1  X    OUT  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRS  X    G2   VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring, 10 fF on X and 30 fF on OUT
XWX  X    VSS  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XWO  OUT  VSS  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* comparator inputs, 50 fF each
XK0  OUT VCMI VDD VSS GC GCB cmp_input
XK1  OUT VCMI VDD VSS GC GCB cmp_input
XK2  OUT VCMI VDD VSS GC GCB cmp_input
XK3  OUT VCMI VDD VSS GC GCB cmp_input

.ends sum_side

* 100 fF unit, input in phi1, VCM in phi2
.subckt sum_unit TOP IN ON ONB OFF OFFB VDD VSS VCM
XC   TOP B   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSN  B   ON   IN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP  B   ONB  IN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN  B   OFF  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP  B   OFFB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sum_unit

* Comparator input switch and cap. The top plate is taken to VCMI, which
* overstates the load of the comparator's floating gate.
.subckt cmp_input IN TOP VDD VSS G GB
XC   TOP B   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XSN  B   G    IN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP  B   GB   IN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmp_input

* --------------------------------------------------------------------------
* sumamp in one network, with probes
* --------------------------------------------------------------------------
* ph1 holds the phase (phi2 when zero) and cmp the comparator switches,
* which follow phi1 by 10 to 20 ns, so either state meets either phase.
* dm, cm and cg select the probe that is excited: differential at the
* outputs, the output common-mode loop at CMC and the first-stage
* common-mode loop at VG. vinj and iinj select the voltage or the current
* injection. The servos only set the operating point. They act through
* 1 GH, so they are open above a few hertz.

.subckt sum_loop VDD VCM VCMI ph1=1 cmp=1 dm=0 cm=0 cg=0

* bias
ibias VDD ibias 10u
xbias 0 ibias nc1 nc2 ibs nc4 nc5 nc6 nc7 bias

* phase levels
vg1  g1  0 {vdd*ph1}
vg1b g1b 0 {vdd*(1-ph1)}
vg2  g2  0 {vdd*(1-ph1)}
vg2b g2b 0 {vdd*ph1}
vgc  gc  0 {vdd*cmp}
vgcb gcb 0 {vdd*(1-cmp)}

* amplifier halves
xamp  VDD 0 ibs sn sp outpa outna cmcr vbp vgs vgl g2 sumamp_amp
xcmfb VDD 0 outpa outna cmcl vbp VCM g1 g1b g2 g2b sumamp_cmfb

* probes
vdp outp outpa dc 0 ac {vinj*dm}
vdn outn outna dc 0 ac {vinj*dm} 180
idp 0 outpa dc 0 ac {iinj*dm}
idn 0 outna dc 0 ac {iinj*dm} 180
vcp cmcr cmcl  dc 0 ac {vinj*cm}
icp 0 cmcl     dc 0 ac {iinj*cm}
vgp vgl  vgs   dc 0 ac {vinj*cg}
igp 0 vgs      dc 0 ac {iinj*cg}

* network, negative-side inputs onto SP
xsidep sp outp un VCM VCM VCM VCMI VDD 0 g1 g1b g2 g2b gc gcb sum_side
xsiden sn outn up VCM VCM VCM VCMI VDD 0 g1 g1b g2 g2b gc gcb sum_side

* input from the bridge
vin  ins 0 {vcm}
rinp ins up 2.5k
rinn ins un 2.5k

* output short in phi2
xron outp g2  outn 0   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop outp g2b outn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* operating point servos
esx  sxp 0 vol='v(VCMI) - 0.5*(v(outpa) - v(outna))'
esn  sxn 0 vol='v(VCMI) + 0.5*(v(outpa) - v(outna))'
lsx  sxp sn 1e9
lsn  sxn sp 1e9
esc  sc  0 vol='v(vbp) + 0.5*(v(outpa) + v(outna)) - v(VCM)'
lsc  sc  cmcl 1e9

.ends sum_loop

* --------------------------------------------------------------------------
* Copies
* --------------------------------------------------------------------------

xdm1 vdd vcm vcmi sum_loop ph1=1 cmp=1 dm=1
xdm2 vdd vcm vcmi sum_loop ph1=1 cmp=0 dm=1
xdm3 vdd vcm vcmi sum_loop ph1=0 cmp=1 dm=1
xdm4 vdd vcm vcmi sum_loop ph1=0 cmp=0 dm=1
xcm1 vdd vcm vcmi sum_loop ph1=1 cmp=1 cm=1
xcm2 vdd vcm vcmi sum_loop ph1=1 cmp=0 cm=1
xcm3 vdd vcm vcmi sum_loop ph1=0 cmp=1 cm=1
xcm4 vdd vcm vcmi sum_loop ph1=0 cmp=0 cm=1
xcg1 vdd vcm vcmi sum_loop ph1=1 cmp=1 cg=1
xcg2 vdd vcm vcmi sum_loop ph1=0 cmp=0 cg=1

* --------------------------------------------------------------------------
* Open loop, for gain, current and output common mode
* --------------------------------------------------------------------------
* The inputs are servoed to hold the outputs at zero difference, and CMC is
* reached as xol.cmc to stand for the settled switched-capacitor loop.

vddol vddol 0  {vdd}
ibol  vdd   ibol 10u
xbol  0 ibol nc11 nc12 ibo nc14 nc15 nc16 nc17 bias
xol   vddol 0 ibo olp oln oop oon vcm vdd 0 0 vdd sumamp
eop   olp 0 vol='v(vcmi) + 0.5*v(olsig) - 0.5*v(olsrv)'
eon   oln 0 vol='v(vcmi) - 0.5*v(olsig) + 0.5*v(olsrv)'
vols  olsig 0 dc 0 ac 1
eod   olod 0 vol='v(oop) - v(oon)'
rod   olod olsrv 1e9
cod   olsrv 0 1
ecl   olcm 0 vol='v(xol.vbp) + 0.5*(v(oop) + v(oon)) - v(vcm)'
lcl   olcm xol.cmc 1e9
cop   oop 0 0.5p
con   oon 0 0.5p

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

* open-loop gain at 1 kHz
let avol = mag(ac1.v(oop) - ac1.v(oon))
let dc_gain = 20 * log10(avol[0])
echo "dc_gain_db = $&dc_gain"

* return ratios, Tian probe
let freq = ac1.frequency
foreach copy xdm1 xdm2 xdm3 xdm4
  let tv = -(ac1.v({$copy}.outpa) - ac1.v({$copy}.outna)) / (ac1.v({$copy}.outp) - ac1.v({$copy}.outn))
  let ti = (2 + ac2.i(v.{$copy}.vdp) - ac2.i(v.{$copy}.vdn)) / (ac2.i(v.{$copy}.vdn) - ac2.i(v.{$copy}.vdp))
  let t_$copy = (tv*ti - 1) / (2 + tv + ti)
end
foreach copy xcm1 xcm2 xcm3 xcm4
  let tv = -ac1.v({$copy}.cmcl) / ac1.v({$copy}.cmcr)
  let ti = (1 + ac2.i(v.{$copy}.vcp)) / (-ac2.i(v.{$copy}.vcp))
  let t_$copy = (tv*ti - 1) / (2 + tv + ti)
end
foreach copy xcg1 xcg2
  let tv = -ac1.v({$copy}.vgs) / ac1.v({$copy}.vgl)
  let ti = (1 + ac2.i(v.{$copy}.vgp)) / (-ac2.i(v.{$copy}.vgp))
  let t_$copy = (tv*ti - 1) / (2 + tv + ti)
end

* phase margin at every unity crossing
* The phase is referred to its value at 1 kHz, which is zero for
* negative feedback, and the worst crossing of each loop counts. A loop
* that never crosses unity gets zero, so that it fails, except in phi2
* with the outputs shorted, where the differential return ratio may stay
* below one at every frequency and then cannot oscillate.
foreach name t_xdm1 t_xdm2 t_xdm3 t_xdm4 t_xcm1 t_xcm2 t_xcm3 t_xcm4 t_xcg1 t_xcg2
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
  let peak = 20 * log10(vecmax(mg))
  if pm gt 360
    let pm = 0
  end
  let low = 20 * log10(mg[0])
  echo "loop $name: $&low dB at 1 kHz, peak $&peak dB, unity at $&ugf MHz, margin $&pm deg"
  let ugf_$name = ugf
  let pm_$name = pm
  let peak_$name = peak
end

* the shorted-output loops count only if they reach unity
if peak_t_xdm3 lt 0
  let pm_t_xdm3 = 999
end
if peak_t_xdm4 lt 0
  let pm_t_xdm4 = 999
end

* worst of each kind
let pm_dm_worst = 999
foreach name t_xdm1 t_xdm2 t_xdm3 t_xdm4
  if pm_$name lt pm_dm_worst
    let pm_dm_worst = pm_$name
  end
end
let pm_cm_worst = 999
foreach name t_xcm1 t_xcm2 t_xcm3 t_xcm4 t_xcg1 t_xcg2
  if pm_$name lt pm_cm_worst
    let pm_cm_worst = pm_$name
  end
end
let ugf_worst = ugf_t_xdm1
if ugf_t_xdm2 lt ugf_worst
  let ugf_worst = ugf_t_xdm2
end
echo "ugf_mhz = $&ugf_worst"
echo "pm_dm_deg = $&pm_dm_worst"
echo "pm_cm_deg = $&pm_cm_worst"
.endc

.end
