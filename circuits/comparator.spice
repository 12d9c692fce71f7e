* ==========================================================================
* comparator.spice  switched-capacitor threshold comparator with latch
* ==========================================================================

.subckt comparator VDD VSS IBN INP INN THP THN P1 P1B P2 P2B LAT STB Q QB

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
XBD  IBN  IBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 5 uA, 1.25 uA/um, gm/ID 8.3 tt
XTA  CS   IBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ tail, two units for 10 uA
XTB  CS   IBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------
* Switch phases
* ------------------------------------------------------------------------
* Both bottom-plate phases are delayed by an RC of 10 to 20 ns. The input
* switch then stays closed until the latch has decided on the live input,
* and the threshold switch opens only after the top plate is released.
XDR1 P1B  P1R  VSS sky130_fd_pr__res_high_po_0p35 l=149.8   $ 150 kohm
XDC1 P1R  VSS  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51      $ 150 fF
XDI1 P1R  VSS  VSS VDD VDD P1E  sky130_fd_sc_hd__inv_1
XDJ1 P1E  VSS  VSS VDD VDD P1EB sky130_fd_sc_hd__inv_1

XDR2 P2B  P2R  VSS sky130_fd_pr__res_high_po_0p35 l=149.8
XDC2 P2R  VSS  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XDI2 P2R  VSS  VSS VDD VDD P2E  sky130_fd_sc_hd__inv_1
XDJ2 P2E  VSS  VSS VDD VDD P2EB sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------
* input phase, phi1 delayed
XSIPN BP   P1E  INP  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 52 uS worst with the pfet at mid rail
XSIPP BP   P1EB INP  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSINN BN   P1E  INN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XSINP BN   P1EB INN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* threshold phase, phi2 delayed
XSTPN BP   P2E  THP  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XSTPP BP   P2EB THP  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSTNN BN   P2E  THN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XSTNP BN   P2EB THN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* input capacitors, 50 fF a side
XCP  GP   BP   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN  GN   BN   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Each top plate is reset to its own preamp output in phi2 rather than to
* a fixed level. This fits the 1.6 V supply and stores the pair offset.
XAZP GP   P2   DP   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small to keep the injected charge low
XAZN GN   P2   DN   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------
* input pair, body on its own source
XPP  DP   GP   CS  CS  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.83 uA/um, gm/ID 12.5 tt, 15 ss_cold
XPN  DN   GN   CS  CS  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads
XRLP DP   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=69.4   $ 70 kohm, output level 0.35 V, gain 3.2
XRLN DN   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=69.4

* The latch kicks its inputs by about 0.5 V when it resets. These caps keep
* DP and DN above ground, where the reset switches would start to conduct.
XCDP DP   VSS  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 100 fF, 7 ns with the load
XCDN DN   VSS  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------
* Regenerative latch, evaluates while LAT is high
* ------------------------------------------------------------------------
XLIA LAT  LATB VDD VSS latchinv
XLIB LAT  LATB VDD VSS latchinv                             $ two fingers, as inv_2

XLT  LS   LATB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ decides in under 1 ns at ss_cold

* input pair
XLP  LA   DP   LS  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2 um2, sigma(Vth) 3.5 mV before preamp gain
XLN  LB   DN   LS  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* cross-coupled pair
XXPA XA   XB   LA  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ small, to keep the latch nodes light
XXPB XB   XA   LB  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XXNA XA   XB   VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XXNB XB   XA   VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* reset to ground
XRXA XA   LATB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum, the reset has all of phi1
XRXB XB   LATB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRLA LA   LATB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRLB LB   LATB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------
* Set-reset latch and output drivers
* ------------------------------------------------------------------------
* Each latch node drives one inverter and nothing else, so its load is the
* same after either decision. A gate with a transistor stack on XA or XB
* keeps a floating node charged by the last decision, and its discharge at
* the next strobe held that side back against up to 14 mV at DP-DN.
XIA  XA    XAN   VDD VSS latchinv
XIB  XB    XBN   VDD VSS latchinv

* set and reset, high only in the short strobe STB after the decision
XIS  STB   STBN  VDD VSS latchinv
XGS  XAN   STBN  SET   VDD VSS latchnor
XGR  XBN   STBN  RESET VDD VSS latchnor

XSR1 RESET QBI   QI    VDD VSS latchnor
XSR2 SET   QI    QBI   VDD VSS latchnor

* A held pair with only its gates and diffusion on QI and QBI flipped within
* one time step of 5 to 10 ns at ff_cold, with both of its inputs idle.
* With the 25 fF below, no step cap of 3 to 10 ns flipped it at any corner.
XCQ  QI   VSS  sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39   $ 25 fF, 21 fF with low passives
XCQB QBI  VSS  sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

XOQ  QBI   Q     VDD VSS latchinv
XOQB QI    QB    VDD VSS latchinv

.ends comparator

* --------------------------------------------------------------------------
* Latch gates
* --------------------------------------------------------------------------
* Plain devices at the kit cells' widths, with their diffusion. The kit's
* cell netlists give their drains no junction, and a held set-reset pair of
* those cells flipped in steps of 2 to 10 ns with both inputs idle.

.subckt latchinv A Y VDD VSS
XN  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.18  as=0.18  pd=1.86 ps=1.86
XP  Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.27  as=0.27  pd=2.54 ps=2.54
.ends latchinv

.subckt latchnor A B Y VDD VSS
XNA Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.09  as=0.18  pd=0.93 ps=1.86
XNB Y   B   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.09  as=0.18  pd=0.93 ps=1.86
XPA mid A   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.135 as=0.27  pd=1.27 ps=2.54
XPB Y   B   mid VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.27  as=0.135 pd=2.54 ps=1.27
.ends latchnor
