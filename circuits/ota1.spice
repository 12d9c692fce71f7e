* ==========================================================================
* ota1.spice  chopped folded-cascode OTA of the first integrator
* ==========================================================================

.subckt ota1 VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B CHA CHB
Xamp  VDD VSS IBN INP INN OUTP OUTN CMC VBP CHA CHB ota1_amp
Xcmfb VDD VSS OUTP OUTN CMC VBP VCM P1 P1B P2 P2B ota1_cmfb
.ends ota1

* --------------------------------------------------------------------------
* Amplifier and bias
* --------------------------------------------------------------------------
* CMC drives the PMOS load gates and VBP is their gate level at nominal
* current. The common-mode loop is kept on the pins between the two halves
* so that a testbench can break it there.

.subckt ota1_amp VDD VSS IBN INP INN OUTP OUTN CMC VBP CHA CHB

* bias diode and tail
XMPD   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=2    nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 10 uA from IBN, gm/ID 11
XMPT   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=88   l=2    nf=1 ad=25.52 as=25.52 pd=176.6  ps=176.6  $ 28 uA, slew 14 uA a side at ss_hot

* sink bias, 2.5 uA
XMPB1  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
XMNB   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ L = 4 avoids the narrow-width shift against the sinks

* NMOS cascode gate, 2.5 uA
* The resistor is placed under the cascode replica so that the replica sees
* the cascode's own body effect. Its drop sets the fold nodes near 0.3 V.
XMPB2  VCN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
XMNRC  VCN  VCN  RNB  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ cascode replica, 1/7
XRN    RNB  VSS  VSS       sky130_fd_pr__res_high_po_0p35 l=115  $ 115 kohm at 320 ohm/sq

* load gate level, 2.5 uA
XMNB2  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMPRL  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.5  l=2    nf=1 ad=1.015 as=1.015 pd=7.58   ps=7.58   $ load replica, sized for the loads at VSD 0.3 V

* PMOS cascode gate, 2.5 uA
XMNB3  VCP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XRP    VDD  RPB  VSS       sky130_fd_pr__res_high_po_0p35 l=115  $ load VSD 0.27 to 0.31 V
XMPRC  VCP  VCP  RPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=3.4  l=1    nf=1 ad=0.986 as=0.986 pd=7.38   ps=7.38   $ cascode replica, 1/7

* input chopper
XMSI1  GA   CHA  INP  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMSI2  GB   CHA  INN  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMSI3  GA   CHB  INN  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMSI4  GB   CHB  INP  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

* input pair, five units a side
* The bulk is tied to the tail to keep VSG low at 1.6 V and -40 C.
XMIA1  FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ gm/ID 14, 12.8 at ss_hot
XMIA2  FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIA3  FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIA4  FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIA5  FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB1  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ chopped sigma(Vos) with the sinks 1.7 mV
XMIB2  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB3  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB4  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB5  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58

* fold sinks, 31.5 uA
XMNSA  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=21   l=4    nf=1 ad=6.09  as=6.09  pd=42.58  ps=42.58  $ gm/ID 9
XMNSB  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=21   l=4    nf=1 ad=6.09  as=6.09  pd=42.58  ps=42.58

* output chopper at the fold nodes
XMSO1  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 0.3 to 0.5 kohm against 3 kohm into the cascode
XMSO2  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSO3  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSO4  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* NMOS cascodes
XMNCN  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=14   l=0.5  nf=1 ad=4.06  as=4.06  pd=28.58  ps=28.58  $ 17 uA, gm/ID 18
XMNCP  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=14   l=0.5  nf=1 ad=4.06  as=4.06  pd=28.58  ps=28.58

* PMOS cascodes
XMPCN  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=1    nf=1 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ gm/ID 11
XMPCP  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=24   l=1    nf=1 ad=6.96  as=6.96  pd=48.58  ps=48.58

* PMOS loads
XMPLN  DL   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=32   l=2    nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ gm/ID 10, unchopped sigma(Vos) 1.2 mV
XMPLP  DR   CMC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=32   l=2    nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58

.ends ota1_amp

* --------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* --------------------------------------------------------------------------
* The 50 fF caps are refreshed to VCM - VBP in phi2 and placed across the
* 100 fF sense caps in phi1, which leaves the integration phase unloaded.

.subckt ota1_cmfb VDD VSS OUTP OUTN CMC VBP VCM P1 P1B P2 P2B

* sense caps
XCCP   OUTP CMC  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCCN   OUTN CMC  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh caps
XCSP   AP   BP   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN   AN   BN   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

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

* control side
* Transmission gates here, because CMC must reach VDD at power-up, when the
* operating point leaves it at ground and the outputs at the rail.
XMS5   BP   P1   CMC  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS5P  BP   P1B  CMC  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS6   BN   P1   CMC  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS6P  BN   P1B  CMC  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS7   BP   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS7P  BP   P2B  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS8   BN   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS8P  BN   P2B  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends ota1_cmfb
