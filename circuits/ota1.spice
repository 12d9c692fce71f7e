* ==========================================================================
* ota1.spice  chopped folded-cascode OTA of the first integrator
* ==========================================================================
* CMO is the common-mode feedback output and LG the load gates. The parent
* joins them, so that a testbench can break the common-mode loop there.

.subckt ota1 VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B CHA CHB CMO LG

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* input diode and tail
XMPD   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=2    nf=1 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 10 uA from IBN, gm/ID 11
XMPT   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=88   l=2    nf=1 ad=25.52 as=25.52 pd=176.6  ps=176.6  $ 28 uA, slew 14 uA a side

* sink gate, 5.4 uA
XMPB1  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16.4 l=2    nf=1 ad=4.76  as=4.76  pd=33.38  ps=33.38
XMNB   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.4  l=4    nf=1 ad=0.7   as=0.7   pd=5.38   ps=5.38   $ sink current density, 1/5

* NMOS cascode gate, 2.5 uA
* The triode device under the replica sets the fold nodes, and the replica
* sits on it with the cascodes' own body effect.
XMPB2  VCN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
XMNRC  VCN  VCN  CNB  VSS  sky130_fd_pr__nfet_01v8     w=2.35 l=0.5  nf=1 ad=0.68  as=0.68  pd=5.28   ps=5.28   $ cascode replica, 1/6
XMNRB  CNB  VCN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.07 l=10   nf=1 ad=0.31  as=0.31  pd=2.72   ps=2.72   $ fold level in triode, 0.06 to 0.09 V over the sinks' VDSAT

* load gate level, 2.5 uA
* The replica load is diode-connected through a replica cascode, so that
* it works at the loads' own VSD and VBP is the gate level at which they
* carry the cascodes' current.
XMNB2  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.2  l=4    nf=1 ad=0.35  as=0.35  pd=2.98   ps=2.98
XMPRL  RLD  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.5  l=2    nf=1 ad=0.73  as=0.73  pd=5.58   ps=5.58   $ load replica, width set for VBP within 25 mV of the loads' gate
XMPRK  VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=7.5  l=1    nf=1 ad=2.18  as=2.18  pd=15.58  ps=15.58  $ cascode replica, 1/6

* PMOS cascode gate, 2.5 uA
XMNB3  VCP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.2  l=4    nf=1 ad=0.35  as=0.35  pd=2.98   ps=2.98
XMPRB  CPB  VCP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2    nf=1 ad=0.25  as=0.25  pd=2.28   ps=2.28   $ load VSD in triode, 0.25 V at ss_cold
XMPRC  VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=9.3  l=1    nf=1 ad=2.7   as=2.7   pd=19.18  ps=19.18  $ cascode replica, 1/5

* chopper gate inverters for the PMOS side
XMVAP  CHAN CHA  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMVAN  CHAN CHA  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMVBP  CHBN CHB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMVBN  CHBN CHB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------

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
XMIB1  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB2  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB3  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB4  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58
XMIB5  FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58

* fold sinks, 29 uA
XMNSA  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=12   l=4    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ gm/ID 6 to 7, VDSAT under 0.3 V at ss_hot
XMNSB  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=12   l=4    nf=1 ad=3.48  as=3.48  pd=24.58  ps=24.58

* output chopper at the fold nodes
XMSO1  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 0.3 to 0.5 kohm against 3 kohm into the cascode
XMSO2  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSO3  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSO4  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* NMOS cascodes
XMNCN  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=14   l=0.5  nf=1 ad=4.06  as=4.06  pd=28.58  ps=28.58  $ 15 uA, gm/ID 18
XMNCP  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=14   l=0.5  nf=1 ad=4.06  as=4.06  pd=28.58  ps=28.58

* PMOS cascodes
XMPCN  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=48   l=1    nf=1 ad=13.92 as=13.92 pd=96.58  ps=96.58  $ gm/ID 13, VSD 0.1 V
XMPCP  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=48   l=1    nf=1 ad=13.92 as=13.92 pd=96.58  ps=96.58

* load chopper at the PMOS cascode sources
XMSP1  LA   CHAN DL   LA   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58  $ well on the load side against body effect
XMSP2  LB   CHAN DR   LB   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSP3  LA   CHBN DR   LA   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSP4  LB   CHBN DL   LB   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS loads
XMPLN  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=20   l=2    nf=1 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 15 uA, gm/ID 9
XMPLP  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=20   l=2    nf=1 ad=5.8   as=5.8   pd=40.58  ps=40.58

* --------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* --------------------------------------------------------------------------
* The 50 fF caps are refreshed to VCM - VBP in phi2 and placed across the
* 100 fF sense caps in phi1, which leaves the integration phase unloaded.

* sense caps
XCCP   OUTP CMO  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCCN   OUTN CMO  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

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
* Transmission gates here, because CMO must reach VDD at power-up, when the
* operating point leaves it at ground and the outputs at the rail.
XMS5   BP   P1   CMO  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS5P  BP   P1B  CMO  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS6   BN   P1   CMO  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS6P  BN   P1B  CMO  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS7   BP   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS7P  BP   P2B  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS8   BN   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMS8P  BN   P2B  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends ota1
