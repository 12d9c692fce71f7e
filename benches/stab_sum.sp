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
vvrp  vrps  0  {vcm + 0.5}
vvrn  vrns  0  {vcm - 0.5}
rrp   vrps  vrefp  50
rrn   vrns  vrefn  50

.include ../circuits/summer.spice
.include ../circuits/quantizer.spice

* --------------------------------------------------------------------------
* sumamp in one network, with probes
* --------------------------------------------------------------------------
* ph1 holds the phase (phi2 when zero) and cmp the quantizer's switches,
* which follow phi1 by 10 to 20 ns, so either state meets either phase.
* dm, cm and cg select the probe that is excited: differential at the
* outputs, the output common-mode loop at CMC and the first-stage
* common-mode loop at VG. vinj and iinj select the voltage or the current
* injection. The network is the summer's own and the load the quantizer.
* The servos only set the operating point. They act through 1 GH, so
* they are open above a few hertz.

.subckt sum_loop VDD VCM VCMI VREFP VREFN ph1=1 cmp=1 dm=0 cm=0 cg=0

* bias
ibias VDD ibias 10u
xbias 0 ibias nc1 nc2 ibs ibc0 ibc1 ibc2 ibc3 bias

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

* network, integrator outputs at the common mode
xnet VDD 0 up un VCM VCM VCM VCM VCM VCMI g2 g2b g2 0 outp outn sp sn summer_net

* input from the bridge
vin  ins 0 {vcm}
rinp ins up 2.5k
rinn ins un 2.5k

* quantizer and its thresholds, latch held open
xlad VREFP VREFN 0 r3p r1p vtp vcml r1n r3n vcmil ladder
xq   VDD 0 ibc0 ibc1 ibc2 ibc3 outp outn r3p r1p r1n r3n gc gcb gcb gc 0 0
+ d0 d1 d2 d3 d0b d1b d2b d3b quantizer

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

* The differential and output common-mode probes share a copy, because
* the symmetric network keeps each response out of the other's formula.
* This keeps the netlist small, since its expansion time grows faster
* than its device count.
xs1 vdd vcm vcmi vrefp vrefn sum_loop ph1=1 cmp=1 dm=1 cm=1
xs2 vdd vcm vcmi vrefp vrefn sum_loop ph1=1 cmp=0 dm=1 cm=1
xs3 vdd vcm vcmi vrefp vrefn sum_loop ph1=0 cmp=1 dm=1 cm=1
xs4 vdd vcm vcmi vrefp vrefn sum_loop ph1=0 cmp=0 dm=1 cm=1
xcg1 vdd vcm vcmi vrefp vrefn sum_loop ph1=1 cmp=1 cg=1
xcg2 vdd vcm vcmi vrefp vrefn sum_loop ph1=0 cmp=0 cg=1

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
* The sources are altered in place, because a reset reloads this netlist,
* which takes far longer than the analyses.
ac dec 40 1k 2g
foreach copy xs1 xs2 xs3 xs4
  alter @v.{$copy}.vdp[acmag] = 0
  alter @v.{$copy}.vdn[acmag] = 0
  alter @i.{$copy}.idp[acmag] = 1
  alter @i.{$copy}.idn[acmag] = 1
end
foreach copy xs1 xs2 xs3 xs4
  alter @v.{$copy}.vcp[acmag] = 0
  alter @i.{$copy}.icp[acmag] = 1
end
foreach copy xcg1 xcg2
  alter @v.{$copy}.vgp[acmag] = 0
  alter @i.{$copy}.igp[acmag] = 1
end
ac dec 40 1k 2g

* open-loop gain at 1 kHz
let avol = mag(ac1.v(oop) - ac1.v(oon))
let dc_gain = 20 * log10(avol[0])
echo "dc_gain_db = $&dc_gain"

* return ratios, Tian probe
let freq = ac1.frequency
foreach copy xs1 xs2 xs3 xs4
  let tv = -(ac1.v({$copy}.outpa) - ac1.v({$copy}.outna)) / (ac1.v({$copy}.outp) - ac1.v({$copy}.outn))
  let ti = (2 + ac2.i(v.{$copy}.vdp) - ac2.i(v.{$copy}.vdn)) / (ac2.i(v.{$copy}.vdn) - ac2.i(v.{$copy}.vdp))
  let t_dm_$copy = (tv*ti - 1) / (2 + tv + ti)
end
foreach copy xs1 xs2 xs3 xs4
  let tv = -ac1.v({$copy}.cmcl) / ac1.v({$copy}.cmcr)
  let ti = (1 + ac2.i(v.{$copy}.vcp)) / (-ac2.i(v.{$copy}.vcp))
  let t_cm_$copy = (tv*ti - 1) / (2 + tv + ti)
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
foreach name t_dm_xs1 t_dm_xs2 t_dm_xs3 t_dm_xs4 t_cm_xs1 t_cm_xs2 t_cm_xs3 t_cm_xs4 t_xcg1 t_xcg2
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
if peak_t_dm_xs3 lt 0
  let pm_t_dm_xs3 = 999
end
if peak_t_dm_xs4 lt 0
  let pm_t_dm_xs4 = 999
end

* worst of each kind
let pm_dm_worst = 999
foreach name t_dm_xs1 t_dm_xs2 t_dm_xs3 t_dm_xs4
  if pm_$name lt pm_dm_worst
    let pm_dm_worst = pm_$name
  end
end
let pm_cm_worst = 999
foreach name t_cm_xs1 t_cm_xs2 t_cm_xs3 t_cm_xs4 t_xcg1 t_xcg2
  if pm_$name lt pm_cm_worst
    let pm_cm_worst = pm_$name
  end
end
let ugf_worst = ugf_t_dm_xs1
if ugf_t_dm_xs2 lt ugf_worst
  let ugf_worst = ugf_t_dm_xs2
end
echo "ugf_mhz = $&ugf_worst"
echo "pm_dm_deg = $&pm_dm_worst"
echo "pm_cm_deg = $&pm_cm_worst"
rusage all
.endc

.end
