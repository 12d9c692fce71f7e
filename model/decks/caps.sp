caps  integrator capacitors from AC currents
* ==========================================================================
* caps.sp  int1 and int2 capacitors and summing-node parasitics
* ==========================================================================
* Both networks are held in phi2, with their summing nodes and outputs on
* sources. Each run drives one set of nets at 100 kHz and reads the
* currents into the summing-node sources, so each capacitor is read on
* its own network with the kit's mismatch. The amplifiers sit on the
* held nodes, so that their input capacitance is part of the parasitics.
* The last run holds int1 in phi1 and reads the top-plate nodes from
* their own VCMI source.
.include ../../circuits/int1.spice
.include ../../circuits/int2.spice

.param vcm  = {vdd / 2}
.param vcmi = {vdd / 2 - 0.4375}
.param vt   = 0.0139
.csparam vhigh = {vdd}

* --------------------------------------------------------------------------
* Supplies, references, bias
* --------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vvcm  vcm   0 {vcm}
vvcmi vcmi  0 {vcmi}
vcmi1 vcmi1 0 dc {vcmi} ac 0
vvtp  vtp   0 dc {vcm + vt} ac 0
vvrp  vrefp 0 dc {vcm + 0.5} ac 0
vvrn  vrefn 0 {vcm - 0.5}
vlg   lg    0 {vdd - 1.25}
ibias vdd   ibias 10u
xbias 0 ibias ib1 ib2 nc3 nc4 nc5 nc6 nc7 bias

* --------------------------------------------------------------------------
* Phase levels, phi2 with the chopper in state A until the last run
* --------------------------------------------------------------------------

vp1   p1    0 0
vp1b  p1b   0 {vdd}
vp2   p2    0 {vdd}
vp2b  p2b   0 0
vcha  cha   0 {vdd}
vchb  chb   0 0

* --------------------------------------------------------------------------
* First integrator
* --------------------------------------------------------------------------
* The control section sets D and TRIM by alter.

vd0   d0    0 0
vd1   d1    0 0
vd2   d2    0 0
vd3   d3    0 0
vd0b  d0b   0 {vdd}
vd1b  d1b   0 {vdd}
vd2b  d2b   0 {vdd}
vd3b  d3b   0 {vdd}
vt0   trim0 0 0
vt1   trim1 0 0
vt2   trim2 0 0
vt3   trim3 0 0
vt4   trim4 0 0

vsp   sp    0 dc {vcmi} ac 0
vsn   sn    0 dc {vcmi} ac 0 180
vop   outp  0 dc {vcm} ac 0
von   outn  0 dc {vcm} ac 0 180

xnet1 vdd 0 vcm vcm vcm vcmi1 vrefp vrefn vtp trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d0b d1b d2b d3b p1 p1b p1 p1b p2 p2b p2 p2b 0 0 sp sn outp outn int1_net
xota1 vdd 0 ib1 sn sp outp outn vcm p1 p1b p2 p2b cha chb lg lg ota1

* --------------------------------------------------------------------------
* Second integrator
* --------------------------------------------------------------------------
* The network's VCM pin has a source of its own, which reaches the summing
* nodes only through Cs2 in phi2.

vcm2  cm2   0 dc {vcm} ac 0
vsp2  sp2   0 dc {vcmi} ac 0
vsn2  sn2   0 dc {vcmi} ac 0 180
vop2  op2   0 dc {vcm} ac 0
von2  on2   0 dc {vcm} ac 0 180

xnet2 vdd 0 vcm vcm cm2 vcmi p1 p1b p1 p1b p2 p2b p2 p2b 0 op2 on2 sp2 sn2 int2_net
xamp2 vdd 0 ib2 sn2 sp2 op2 on2 cmc2 vbp2 ota2_amp
ecmc2 cmc2 0 vbp2 0 1

.control
set noaskquit
let high = vhigh
let omega = 2 * pi * 100e3

* Cs1 units: D(k) high puts positive unit k and the other three negative
* units on VREFP
foreach k 0 1 2 3
  alter vd$k dc = $&high
  alter vd{$k}b dc = 0
  alter vvrp acmag = 1
  ac lin 1 100k 100k
  let cs_sp = imag(i(vsp)) / omega
  let cs_sn = imag(i(vsn)) / omega
  echo "unit{$k}_sp = $&cs_sp"
  echo "unit{$k}_sn = $&cs_sn"
  alter vvrp acmag = 0
  alter vd$k dc = 0
  alter vd{$k}b dc = $&high
end

* trim units: bit b set puts its negative caps and the other bits'
* positive caps on VTP
foreach b 0 1 2 3 4
  alter vt$b dc = $&high
  alter vvtp acmag = 1
  ac lin 1 100k 100k
  let ct_sp = imag(i(vsp)) / omega
  let ct_sn = imag(i(vsn)) / omega
  echo "trim{$b}_sp = $&ct_sp"
  echo "trim{$b}_sn = $&ct_sn"
  alter vvtp acmag = 0
  alter vt$b dc = 0
end

* Cf1 and Cf2, outputs driven apart
alter vop acmag = 1
alter von acmag = 1
alter vop2 acmag = 1
alter von2 acmag = 1
ac lin 1 100k 100k
let cf1_sp = imag(i(vsp)) / omega
let cf1_sn = -imag(i(vsn)) / omega
let cf2_sp = imag(i(vsp2)) / omega
let cf2_sn = -imag(i(vsn2)) / omega
echo "cf1_sp = $&cf1_sp"
echo "cf1_sn = $&cf1_sn"
echo "cf2_sp = $&cf2_sp"
echo "cf2_sn = $&cf2_sn"
alter vop acmag = 0
alter von acmag = 0
alter vop2 acmag = 0
alter von2 acmag = 0

* Cs2 from its bottom plates
alter vcm2 acmag = 1
ac lin 1 100k 100k
let cs2_sp = imag(i(vsp2)) / omega
let cs2_sn = imag(i(vsn2)) / omega
echo "cs2_sp = $&cs2_sp"
echo "cs2_sn = $&cs2_sn"
alter vcm2 acmag = 0

* everything on the summing nodes, driven apart
alter vsp acmag = 1
alter vsn acmag = 1
alter vsp2 acmag = 1
alter vsn2 acmag = 1
ac lin 1 100k 100k
let total1_sp = -imag(i(vsp)) / omega
let total1_sn = imag(i(vsn)) / omega
let total2_sp = -imag(i(vsp2)) / omega
let total2_sn = imag(i(vsn2)) / omega
echo "total1_sp = $&total1_sp"
echo "total1_sn = $&total1_sn"
echo "total2_sp = $&total2_sp"
echo "total2_sn = $&total2_sn"
alter vsp acmag = 0
alter vsn acmag = 0
alter vsp2 acmag = 0
alter vsn2 acmag = 0

* top plates in phi1, both sides from VCMI: Cs1, the trim units, their
* wiring and the switch diffusion
alter vp1 dc = $&high
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&high
alter vcmi1 acmag = 1
ac lin 1 100k 100k
let top1 = -imag(i(vcmi1)) / omega / 2
echo "top1 = $&top1"
rusage all
.endc
.end
