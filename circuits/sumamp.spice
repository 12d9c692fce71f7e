* ==========================================================================
* sumamp.spice  two-stage Miller amplifier of the summer
* ==========================================================================

.subckt sumamp VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B
Xamp  VDD VSS IBN INP INN OUTP OUTN CMC VBP VG VG P2 sumamp_amp
Xcmfb VDD VSS OUTP OUTN CMC VBP VCM P1 P1B P2 P2B sumamp_cmfb
.ends sumamp

* --------------------------------------------------------------------------
* Amplifier and bias
* --------------------------------------------------------------------------
* The first-stage common mode is held by its own loop: the loads take
* their gate from the midpoint of two resistors across the first-stage
* outputs. The second-stage drivers then mirror the loads, so their
* current follows the tail, and VBP is the load gate level at that current.
* CMC drives the second-stage loads. The two common-mode loops are kept on
* pins (CMC, VGS/VGL) so that a testbench can break them there.

.subckt sumamp_amp VDD VSS IBN INP INN OUTP OUTN CMC VBP VGS VGL P2

* bias diode and tail
XMPD   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 10 uA from IBN
XMPT1  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 20 uA in two units
XMPT2  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58

* input pair, bulk on the tail
XMIP   NP   INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16   l=1    nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ gm/ID 11, 60 fF on the summing node, L = 1 for gain
XMIN   NN   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16   l=1    nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58

* first-stage loads
XMLP   NP   VGL  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 10 uA a unit, lvt keeps the pair out of triode
XMLN   NN   VGL  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* first-stage common-mode sense
XRCP   NP   VGS  VSS       sky130_fd_pr__res_high_po_0p35 l=500  $ 500 kohm, costs a third of the first-stage gain
XRCN   NN   VGS  VSS       sky130_fd_pr__res_high_po_0p35 l=500

* second stage
XM2P   OUTP NP   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=11   l=1    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58  $ 2.75 load units, 30 uA
XM2N   OUTN NN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=11   l=1    nf=1 ad=3.19  as=3.19  pd=22.58  ps=22.58
XM4P   OUTP CMC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=22   l=1    nf=1 ad=6.38  as=6.38  pd=44.58  ps=44.58
XM4N   OUTN CMC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=22   l=1    nf=1 ad=6.38  as=6.38  pd=44.58  ps=44.58

* load gate level, 10 uA
XM2R   VBP  VGL  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one load unit, full width against the narrow-width shift
XM4R   VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=7.1  l=1    nf=1 ad=2.059 as=2.059 pd=14.78  ps=14.78  $ 1/3.1 of a load, trims the VDS difference to the drivers

* Miller compensation
XRZP   NP   ZP   VSS       sky130_fd_pr__res_high_po_0p35 l=3    $ 4 kohm, zero in the left half plane
XRZN   NN   ZN   VSS       sky130_fd_pr__res_high_po_0p35 l=3
XCCP   ZP   OUTP sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1      $ 300 fF
XCCN   ZN   OUTN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* first-stage reset
* The outputs are shorted in phi2, which kicks the first-stage outputs by
* the charge on the Miller caps. Through the first-stage output resistance
* that kick decays over 200 ns at ss_cold, and what is left at the end of
* phi2 is stored on Cfs. Shorting NP to NN in phi2 clears it at once.
XMRS   NP   P2   NN   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ NP near 0.6 V, a few kohm

.ends sumamp_amp

* --------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* --------------------------------------------------------------------------
* Switched capacitors are used rather than a continuous sense, because they
* draw no static current and stay linear over the full swing at 1.6 V. A
* capacitive sense does not invert, so it drives the second-stage loads,
* the only inverting point in the common-mode path. The 25 fF caps are
* refreshed to VCM - VBP in phi2 and placed across the 50 fF sense caps in
* phi1. The reset in phi2 shorts the outputs only, so the common mode
* stays defined in both phases.

.subckt sumamp_cmfb VDD VSS OUTP OUTN CMC VBP VCM P1 P1B P2 P2B

* sense caps
XCCP   OUTP CMC  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN   OUTN CMC  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh caps
XCSP   AP   BP   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCSN   AN   BN   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* output side, phi1
XMS1N  AP   P1   OUTP VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS1P  AP   P1B  OUTP VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS2N  AN   P1   OUTN VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS2P  AN   P1B  OUTN VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* output side, phi2
XMS3N  AP   P2   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS3P  AP   P2B  VCM  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS4N  AN   P2   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS4P  AN   P2B  VCM  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* control side, lvt for the low gate drive at 1.6 V
XMS5   BP   P1   CMC  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS6   BN   P1   CMC  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS7   BP   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS8   BN   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends sumamp_cmfb
