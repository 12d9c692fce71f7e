int1 settling of a full DAC step
* ==========================================================================
* settle.sp  int1 full-step settling in phi2
* ==========================================================================
* Two reset cycles, then x1 is taken to -0.5 V with u = +0.5 V and y = +1 V.
* The next phi2 applies y = -0.5 V, so x1 steps by u - y = +1 V to +0.5 V,
* and this last phi2 lasts 2 us to give the final value.

.param tper  = 976.5625n
.param tlast = {3*tper}
.param vcm   = {vdd/2}
.param vcmi  = {vdd/2 - 0.4375}

* --------------------------------------------------------------------------
* Supplies, references, input
* --------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vvcm  vcm   0 {vcm}
vvcmi vcmi  0 {vcmi}
vvrp  vrps  0 {vcm + 0.5}
vvrn  vrns  0 {vcm - 0.5}
rrp   vrps  vrefp 50
rrn   vrns  vrefn 50
vinp  ins_p 0 {vcm + 0.25}
vinn  ins_n 0 {vcm - 0.25}
rinp  ins_p inp 2.5k
rinn  ins_n inn 2.5k
ibias vdd   ibias 10u

* --------------------------------------------------------------------------
* Clock phases
* --------------------------------------------------------------------------
* Phi1 runs [10, 473] ns and phi2 [498, 962] ns of each cycle, the delayed
* phases 5 ns later at both edges. Phi1, phi1d and phi2 are all asserted
* at t = 0, which fixes every floating node for the operating point. Phi2
* is released within 5 ns and phi1 is not asserted again after the last
* cycle.

vp1r  p1r  0 pulse(0 {vdd} 10n 2n 2n {tper/2-27n} {tper})
vp1dr p1dr 0 pulse(0 {vdd} 15n 2n 2n {tper/2-27n} {tper})
vp2r  p2r  0 pulse(0 {vdd} {tper/2+10n} 2n 2n {tper/2-27n} {tper})
vp2dr p2dr 0 pulse(0 {vdd} {tper/2+15n} 2n 2n {tper/2-27n} {tper})
vini1 ini1 0 pwl(0 {vdd} 16n {vdd} 18n 0)
vini2 ini2 0 pwl(0 {vdd} 3n {vdd} 5n 0)
vhold hold 0 pwl(0 0 {tlast+tper/2+13n} 0 {tlast+tper/2+14n} {vdd})
vhdd  holdd 0 pwl(0 0 {tlast+tper/2+18n} 0 {tlast+tper/2+19n} {vdd})
vlive live 0 pwl(0 1 {tlast+tper/2} 1 {tlast+tper/2+1n} 0)

bp1   p1   0 v = max(v(p1r), v(ini1)) * v(live)
bp1d  p1d  0 v = max(v(p1dr), v(ini1)) * v(live)
bp2   p2   0 v = max(max(v(p2r), v(ini2)), v(hold))
bp2d  p2d  0 v = max(v(p2dr), v(holdd))
bp1b  p1b  0 v = {vdd} - v(p1)
bp1db p1db 0 v = {vdd} - v(p1d)
bp2b  p2b  0 v = {vdd} - v(p2)

* integrator reset for the first two cycles
vrst  rst  0 pwl(0 {vdd} {2*tper-7n} {vdd} {2*tper-5n} 0)
brstb rstb 0 v = {vdd} - v(rst)

* --------------------------------------------------------------------------
* DAC bits
* --------------------------------------------------------------------------
* One a unit and side, 1 for VREFP. Reset cycles use y = 0, the third
* cycle y = +1 V and the last y = -0.5 V. Bits change in phi1 only.

.param tb1 = {2*tper}
.param tb2 = {3*tper}
vbp1  bp1v 0 pwl(0 1)
vbp2  bp2v 0 pwl(0 1 {tb2} 1 {tb2+1n} 0)
vbp3  bp3v 0 pwl(0 0 {tb1} 0 {tb1+1n} 1 {tb2} 1 {tb2+1n} 0)
vbn1  bn1v 0 pwl(0 1 {tb1} 1 {tb1+1n} 0 {tb2} 0 {tb2+1n} 1)
vbn3  bn3v 0 pwl(0 0 {tb2} 0 {tb2+1n} 1)
vbn4  bn4v 0 pwl(0 0)

* switch gates: pfet to VREFP low, nfet to VREFN high, in phi2d only
bhp1 hp1 0 v = {vdd} - v(p2d)*v(bp1v)
blp1 lp1 0 v = v(p2d)*(1 - v(bp1v))
bhp2 hp2 0 v = {vdd} - v(p2d)*v(bp2v)
blp2 lp2 0 v = v(p2d)*(1 - v(bp2v))
bhp3 hp3 0 v = {vdd} - v(p2d)*v(bp3v)
blp3 lp3 0 v = v(p2d)*(1 - v(bp3v))
bhn1 hn1 0 v = {vdd} - v(p2d)*v(bn1v)
bln1 ln1 0 v = v(p2d)*(1 - v(bn1v))
bhn2 hn2 0 v = {vdd} - v(p2d)*v(bn1v)
bln2 ln2 0 v = v(p2d)*(1 - v(bn1v))
bhn3 hn3 0 v = {vdd} - v(p2d)*v(bn3v)
bln3 ln3 0 v = v(p2d)*(1 - v(bn3v))
bhn4 hn4 0 v = {vdd} - v(p2d)*v(bn4v)
bln4 ln4 0 v = v(p2d)*(1 - v(bn4v))

* --------------------------------------------------------------------------
* One side of int1
* --------------------------------------------------------------------------

.subckt side X OUT IN TRIM VCMI VREFP VREFN VDD VSS P1 P2 P1D P1DB
+ H1 L1 H2 L2 H3 L3 H4 L4
XU1 T IN VREFP VREFN VDD VSS P1D P1DB H1 L1 unit
XU2 T IN VREFP VREFN VDD VSS P1D P1DB H2 L2 unit
XU3 T IN VREFP VREFN VDD VSS P1D P1DB H3 L3 unit
XU4 T IN VREFP VREFN VDD VSS P1D P1DB H4 L4 unit

* top plate
XT1 T P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 T P2 X    VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim cap 310 fF, wiring 50 fF
XCT T    TRIM sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XCW X    VSS  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Cf1, 2 pF
XCF X    OUT  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* load, Cs2 and Cx1 on virtual grounds, 20 fF wiring
XCL1 OUT  G1  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCL2 OUT  G2  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCL3 OUT  VSS sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XG1  G1   VDD VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2  G2   VDD VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends side

* 500 fF unit, input in phi1d, VREFP or VREFN in phi2d
.subckt unit T IN VREFP VREFN VDD VSS P1D P1DB H L
XC  T   B     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XIN B   P1D   IN    VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP B   P1DB  IN    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP B   H     VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN B   L     VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unit

* --------------------------------------------------------------------------
* Integrator
* --------------------------------------------------------------------------
* The positive side samples INP onto the inverting input, so x1 gains u - y.

xbias 0 ibias ib1 nc2 nc3 nc4 nc5 nc6 nc7 bias
xota  vdd 0 ib1 sn sp outp outn vcm p1 p1b p2 p2b vdd 0 ota1

xsp sp outp inp vcm vcmi vrefp vrefn vdd 0 p1 p2 p1d p1db hp1 lp1 hp2 lp2 hp3 lp3 hp3 lp3 side
xsn sn outn inn vcm vcmi vrefp vrefn vdd 0 p1 p2 p1d p1db hn1 ln1 hn2 ln2 hn3 ln3 hn4 ln4 side

* reset switches
xrs  sp   rst  sn   0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xron outp rst  outn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrop outp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The 0.1 ns step bounds the time step, and the result moves by less
* than 0.1 ns between reltol 1e-3 and 1e-5.
.tran 0.1n {tlast + tper/2 + 2.01u}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
let vod = v(outp) - v(outn)
wrdata settle.dat vod v(p2)
.endc

.end
