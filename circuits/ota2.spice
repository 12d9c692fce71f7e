* ==========================================================================
* ota2.spice  folded-cascode OTA of the second integrator
* ==========================================================================

.subckt ota2 VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B
Xamp  VDD VSS IBN INP INN OUTP OUTN CMC VBP ota2_amp
Xcmfb VDD VSS OUTP OUTN CMC VBP VCM P1 P1B P2 P2B ota2_cmfb
.ends ota2

* --------------------------------------------------------------------------
* Amplifier and bias
* --------------------------------------------------------------------------
* CMC drives the PMOS load gates and VBP is their gate level at nominal
* current. The common-mode loop is kept on the pins between the two halves
* so that a testbench can break it there.

.subckt ota2_amp VDD VSS IBN INP INN OUTP OUTN CMC VBP

* bias diode and tail
* The 10 uA from IBN also crosses XRC, so the IBN pin itself is the PMOS
* cascode gate and no separate branch is spent on it.
XMPD   PG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=2    nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 10 uA
XRC    PG   IBN  VSS       sky130_fd_pr__res_high_po_0p35 l=22   $ 22 kohm, load VSD 0.3 to 0.35 V
XMPT   TAIL PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=2    nf=1 ad=11.14 as=11.14 pd=77.38  ps=77.38  $ 12 uA, 6 uA a side

* sink and NMOS cascode gates, 2 uA
XMPB1  VCN  PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6.4  l=2    nf=1 ad=1.856 as=1.856 pd=13.38  ps=13.38
XRN    VCN  VBN  VSS       sky130_fd_pr__res_high_po_0p35 l=74   $ 70 kohm, fold nodes 0.3 to 0.4 V
XMNB   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18   $ one sink unit

* load gate level, 2 uA
XMNB2  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMPRL  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=8    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ load replica, 1/1

* input pair, four units a side
* The bulk is tied to the tail to keep VSG low at 1.6 V and -40 C. The
* area is set by offset, 320 um^2 a side, because the stage is not chopped.
XMIA1  FA   INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58  $ gm/ID 17, sigma(dVth) 0.86 mV
XMIA2  FA   INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMIA3  FA   INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMIA4  FA   INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMIB1  FB   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMIB2  FB   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMIB3  FB   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMIB4  FB   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=1 ad=11.6  as=11.6  pd=80.58  ps=80.58

* fold sinks, four 2 uA units a side
XMNSA1 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18   $ gm/ID 6 keeps their offset share small
XMNSA2 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMNSA3 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMNSA4 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMNSB1 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMNSB2 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMNSB3 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18
XMNSB4 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.3  l=20   nf=1 ad=0.957 as=0.957 pd=7.18   ps=7.18

* NMOS cascodes
XMNCN  OUTN VCN  FA   VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2 uA, weak inversion
XMNCP  OUTP VCN  FB   VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58

* PMOS cascodes
XMPCN  OUTN IBN  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPCP  OUTP IBN  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58

* PMOS loads, 2 uA
XMPLN  DL   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=8    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ gm/ID 8, area for offset
XMPLP  DR   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=8    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58

.ends ota2_amp

* --------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* --------------------------------------------------------------------------
* The 25 fF caps are refreshed to VCM - VBP in phi2 and placed across the
* 50 fF sense caps in phi1. Phi2 is the integration phase that must settle
* to 1%, so it sees only the sense caps. In phi1 the output holds and the
* charge shared with the refresh caps is common mode.

.subckt ota2_cmfb VDD VSS OUTP OUTN CMC VBP VCM P1 P1B P2 P2B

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

* control side, 0.2 to 0.7 V
XMS5   BP   P1   CMC  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS6   BN   P1   CMC  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS7   BP   P2   VBP  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS8   BN   P2   VBP  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends ota2_cmfb
