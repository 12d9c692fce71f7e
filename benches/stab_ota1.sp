ota1 loop stability
* ==========================================================================
* stab_ota1.sp  ota1 loop phase margins in every network
* ==========================================================================

.param vcm  = {vdd/2}
.param vcmi = {vdd/2 - 0.4375}
.param vt   = 0.0139

.include ../circuits/int1.spice
.include ../circuits/int2.spice
.include ../circuits/summer.spice

* --------------------------------------------------------------------------
* Supplies, references, bias, input
* --------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vvcm  vcm   0  {vcm}
vvcmi vcmi  0  {vcmi}
vvtp  vtp   0  {vcm + vt}
vvrp  vrps  0  {vcm + 0.5}
vvrn  vrns  0  {vcm - 0.5}
rrp   vrps  vrefp  50
rrn   vrns  vrefn  50
ibias vdd   ibias  10u
xbias 0 ibias ib1 ib2 ibs nc4 nc5 nc6 nc7 bias

vin   ins   0  {vcm}
rinp  ins   inp  2.5k
rinn  ins   inn  2.5k

* --------------------------------------------------------------------------
* ota1 in int1's network, with probes
* --------------------------------------------------------------------------
* The loop is held in one phase state at a time, phi1 or phi2, with or
* without reset, and the control section steps the phase levels by alter.
* One copy serves every state, because the netlist's expansion time grows
* faster than its device count, and another analysis of one copy costs
* less than another copy.
* The chopper stays in state A.

vg1   g1    0  {vdd}
vg1b  g1b   0  0
vg2   g2    0  0
vg2b  g2b   0  {vdd}
vrs   grs   0  0
vcha  cha   0  {vdd}
vchb  chb   0  0

* int1 network at y = 0 (two units up, two down) and mid-scale trim
xnet vdd 0 inp inn vcm vcmi vrefp vrefn vtp 0 0 0 0 vdd
+ vdd vdd 0 0 0 0 vdd vdd g1 g1b g1 g1b g2 g2b g2 g2b grs 0 sp sn outp outn int1_net

* ota1, SN on INP and SP on INN as in int1
xota vdd 0 ib1 sn sp outpa outna vcm g1 g1b g2 g2b cha chb cmo lg ota1

* probes
* The differential probe sits between the network and ota1's outputs, and
* the common-mode loop is broken between CMO and LG, which int1 joins.
* Every source is off here and the control section excites one kind of
* probe at a time.
vdp   outp  outpa  dc 0 ac 0
vdn   outn  outna  dc 0 ac 0 180
idp   0     outpa  dc 0 ac 0
idn   0     outna  dc 0 ac 0 180
vcp   lg    cmo    dc 0 ac 0
icp   0     cmo    dc 0 ac 0

* next stages, loading x1 as in the modulator
xint2 vdd 0 ib2 outp outn vcm vcmi g1 g1b g1 g1b g2 g2b g2 g2b grs x2p x2n int2
xsum  vdd 0 ibs inp inn outp outn x2p x2n vcm vcmi g1 g1b g2 g2b g2 0 wp wn summer

* --------------------------------------------------------------------------
* Operating point servos
* --------------------------------------------------------------------------
* The servos only set the operating point. They act through 1 GH, so they
* are open above a few hertz, and stiff enough at DC to hold the floating
* nodes against switch leakage. Each amplifier's summing nodes and
* common-mode control float at DC with the phases held. SN feeds each
* amplifier's INP, so SN takes VCMI - vod/2 and SP takes VCMI + vod/2.
* ota1's CMO is servoed to the level that puts its outputs at VCM.
* ota2 and sumamp are reached inside by their schematic names to servo
* their CMC nets, which otherwise leave their outputs at a rail and the
* operating point singular at ss_hot and ff_cold.

* ota1
esx   sxp   0  vol='v(vcmi) + 0.5*(v(outpa) - v(outna))'
esn   sxn   0  vol='v(vcmi) - 0.5*(v(outpa) - v(outna))'
lsx   sxp   sp   1e9
lsn   sxn   sn   1e9
esc   sc    0  vol='vdd - 1.25 + 100*(0.5*(v(outpa) + v(outna)) - v(vcm))'
lsc   sc    cmo  1e9

* ota2 in int2
es2p  s2p   0  vol='v(vcmi) + 0.5*(v(x2p) - v(x2n))'
es2n  s2n   0  vol='v(vcmi) - 0.5*(v(x2p) - v(x2n))'
ls2p  s2p   xint2.sp  1e9
ls2n  s2n   xint2.sn  1e9
es2c  s2c   0  vol='v(xint2.xota.vbp) + 0.5*(v(x2p) + v(x2n)) - v(vcm)'
ls2c  s2c   xint2.xota.cmc  1e9

* sumamp in the summer
eswp  swp   0  vol='v(vcmi) + 0.5*(v(wp) - v(wn))'
eswn  swn   0  vol='v(vcmi) - 0.5*(v(wp) - v(wn))'
lswp  swp   xsum.sp  1e9
lswn  swn   xsum.sn  1e9
eswc  swc   0  vol='v(xsum.xamp.vbp) + 0.5*(v(wp) + v(wn)) - v(vcm)'
lswc  swc   xsum.xamp.cmc  1e9

* --------------------------------------------------------------------------
* Open loop, for gain, current and transconductance
* --------------------------------------------------------------------------
* The inputs are servoed to the output difference held by volt, 0 V for
* the gain and 0.5 V for the gain at the edge of x1's swing, one output
* 0.25 V above VCM and the other as far below. The load gates take their
* level from a servo that holds the output common mode at VCM. For gm1
* the control section turns the output caps into 1 F, which holds the
* outputs still at 1 kHz, so gm1 is read from the terminal currents and
* needs no device names inside ota1.

vddol vddol 0  {vdd}
ibol  vdd   ibol  10u
xbol  0 ibol ibo nc12 nc13 nc14 nc15 nc16 nc17 bias
xol   vddol 0 ibo olp oln oop oon vcm vdd 0 0 vdd vdd 0 olg olg ota1

vols  olsig 0  dc 0 ac 1
volt  olvt  0  0
eop   olp   0  vol='v(vcmi) + 0.5*v(olsig) - 0.5*v(olsrv)'
eon   oln   0  vol='v(vcmi) - 0.5*v(olsig) + 0.5*v(olsrv)'
eod   olod  0  vol='v(oop) - v(oon) - v(olvt)'
rod   olod  olsrv  1e9
cod   olsrv 0  1
ecl   olcm  0  vol='vdd - 1.25 + 100*(0.5*(v(oop) + v(oon)) - v(vcm))'
lcl   olcm  olg  1e9

* output loads, with the current sensors that gm1 reads
vgop  oop   oopc  0
vgon  oon   oonc  0
cop   oopc  0  1p
con   oonc  0  1p

* --------------------------------------------------------------------------
* Starting guesses
* --------------------------------------------------------------------------
* Every analysis finds its operating point afresh. From these guesses
* each takes about 20 iterations, where ngspice's own start falls to
* gmin stepping at about 700. The open-loop outputs start halfway between
* the two differences that the runs hold. At ff_cold, and in phi2 at
* ss_hot, the operating point still falls to gmin or source stepping,
* which makes those runs two to seven times slower.

.nodeset v(outp)={vcm}  v(outn)={vcm}  v(outpa)={vcm}  v(outna)={vcm}  v(sp)={vcmi}  v(sn)={vcmi}
.nodeset v(cmo)={vdd - 1.25}  v(lg)={vdd - 1.25}
.nodeset v(x2p)={vcm}  v(x2n)={vcm}  v(xint2.sp)={vcmi}  v(xint2.sn)={vcmi}  v(xint2.xota.cmc)={vdd - 1.28}
.nodeset v(wp)={vcm}  v(wn)={vcm}  v(xsum.sp)={vcmi}  v(xsum.sn)={vcmi}  v(xsum.xamp.cmc)={vdd - 1.2}
.nodeset v(oop)={vcm + 0.125}  v(oon)={vcm - 0.125}  v(olsrv)=0  v(olg)={vdd - 1.25}

.option klu=0

.control
set noaskquit
set num_threads=1

op
let supply_ua = -i(vddol) * 1e6
let ocm_mv = (0.5 * (v(oop) + v(oon)) - v(vcm)) * 1000
let vhi = v(vdd)
set high = "$&vhi"
echo "supply_ua = $&supply_ua"
echo "ocm_err_mv = $&ocm_mv"

* ------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------
* Each probe takes a voltage and then a current injection, the
* differential and the common-mode probes in runs of their own, since the
* drawn core is not symmetric enough to share one. The open-loop copy
* rides along in the mode that each run needs. Sources are altered in
* place, because a reset reloads the netlist and its expansion takes far
* longer than the analyses.

* phi1, differential, open loop at VCM and then holding its outputs
alter @vdp[acmag] = 1
alter @vdn[acmag] = 1
ac dec 40 1k 2g
set dm1_v = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
alter @cop[capacitance] = 1
alter @con[capacitance] = 1
ac dec 40 1k 2g
set dm1_i = $curplot
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @cop[capacitance] = 1e-12
alter @con[capacitance] = 1e-12

* phi1, common mode, open loop at the edge of the swing
alter @volt[dc] = 0.5
alter @vcp[acmag] = 1
ac dec 40 1k 2g
set cm1_v = $curplot
alter @volt[dc] = 0
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 40 1k 2g
set cm1_i = $curplot
alter @icp[acmag] = 0

* phi2
alter @vg1[dc] = 0
alter @vg1b[dc] = $high
alter @vg2[dc] = $high
alter @vg2b[dc] = 0
alter @vdp[acmag] = 1
alter @vdn[acmag] = 1
ac dec 40 1k 2g
set dm2_v = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
ac dec 40 1k 2g
set dm2_i = $curplot
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vcp[acmag] = 1
ac dec 40 1k 2g
set cm2_v = $curplot
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 40 1k 2g
set cm2_i = $curplot

* reset in phi2, then in phi1, common mode only
alter @vrs[dc] = $high
ac dec 40 1k 2g
set cm4_i = $curplot
alter @icp[acmag] = 0
alter @vcp[acmag] = 1
ac dec 40 1k 2g
set cm4_v = $curplot
alter @vg1[dc] = $high
alter @vg1b[dc] = 0
alter @vg2[dc] = 0
alter @vg2b[dc] = $high
ac dec 40 1k 2g
set cm3_v = $curplot
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 40 1k 2g
set cm3_i = $curplot

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
setplot new
let freq = {$dm1_v}.frequency

* open-loop figures at 1 kHz
let avol = mag({$dm1_v}.v(oop) - {$dm1_v}.v(oon))
let dc_gain = 20 * log10(avol[0])
let gmv = mag({$dm1_i}.i(vgop) - {$dm1_i}.i(vgon))
let gm1 = gmv[0] * 1e6
let avedge = mag({$cm1_v}.v(oop) - {$cm1_v}.v(oon))
let edge_gain = 20 * log10(avedge[0])
echo "dc_gain_db = $&dc_gain"
echo "swing_gain_db = $&edge_gain"
let gain_worst = dc_gain
if edge_gain lt gain_worst
  let gain_worst = edge_gain
end
echo "gain_worst_db = $&gain_worst"
echo "gm1_us = $&gm1"

* return ratios, Tian probe
let tv = -({$dm1_v}.v(outpa) - {$dm1_v}.v(outna)) / ({$dm1_v}.v(outp) - {$dm1_v}.v(outn))
let ti = (2 + {$dm1_i}.i(vdp) - {$dm1_i}.i(vdn)) / ({$dm1_i}.i(vdn) - {$dm1_i}.i(vdp))
let t_dm1 = (tv*ti - 1) / (2 + tv + ti)
let tv = -({$dm2_v}.v(outpa) - {$dm2_v}.v(outna)) / ({$dm2_v}.v(outp) - {$dm2_v}.v(outn))
let ti = (2 + {$dm2_i}.i(vdp) - {$dm2_i}.i(vdn)) / ({$dm2_i}.i(vdn) - {$dm2_i}.i(vdp))
let t_dm2 = (tv*ti - 1) / (2 + tv + ti)
let tv = -{$cm1_v}.v(cmo) / {$cm1_v}.v(lg)
let ti = (1 + {$cm1_i}.i(vcp)) / (-{$cm1_i}.i(vcp))
let t_cm1 = (tv*ti - 1) / (2 + tv + ti)
let tv = -{$cm2_v}.v(cmo) / {$cm2_v}.v(lg)
let ti = (1 + {$cm2_i}.i(vcp)) / (-{$cm2_i}.i(vcp))
let t_cm2 = (tv*ti - 1) / (2 + tv + ti)
let tv = -{$cm3_v}.v(cmo) / {$cm3_v}.v(lg)
let ti = (1 + {$cm3_i}.i(vcp)) / (-{$cm3_i}.i(vcp))
let t_cm3 = (tv*ti - 1) / (2 + tv + ti)
let tv = -{$cm4_v}.v(cmo) / {$cm4_v}.v(lg)
let ti = (1 + {$cm4_i}.i(vcp)) / (-{$cm4_i}.i(vcp))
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
rusage time
rusage all
.endc

.end
