* ==========================================================================
* ota1.spice  chopped folded-cascode OTA of the first integrator
* ==========================================================================
* CMO is the common-mode feedback output and LG the load gates. The parent
* joins them, so that a testbench can break the common-mode loop there.
*
* Every mirror and replica is written in the unit fingers it is drawn in,
* one width and length for each family, because the kit's models depend on
* the finger width. The finger counts set the ratios, so the replicas carry
* their branch's current density on both netlists.

.subckt ota1 VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B CHA CHB CMO LG

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* PMOS mirror from IBN in 4 um fingers, 1.25 uA each. NMOS mirror from VBN
* in 1.5 um fingers, 3.75 uA each.

* input diode and tail
XMPD1  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 10 uA from IBN, gm/ID 10
XMPD2  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPD3  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPD4  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPD5  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPD6  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPD7  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPD8  IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT1  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 30 uA, slew 15 uA a side
XMPT2  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT3  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT4  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT5  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT6  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT7  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT8  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT9  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT10 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT11 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT12 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT13 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT14 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT15 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT16 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT17 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT18 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT19 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT20 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT21 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT22 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT23 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPT24 TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* sink gate, 7.5 uA
XMPBN1 VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPBN2 VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPBN3 VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPBN4 VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPBN5 VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPBN6 VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND1  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMND2  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58

* NMOS cascode gate, 2.5 uA
* The triode device under the replica sets the fold nodes, and the replica
* sits on it with the cascodes' own body effect.
XMPBC1 VCN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPBC2 VCN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMNRC  VCN  VCN  CNB  VSS  sky130_fd_pr__nfet_01v8     w=2.35 l=0.5  nf=1 ad=0.68  as=0.68  pd=5.28   ps=5.28   $ cascode replica, 1/6
XMNRB  CNB  VCN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.07 l=10   nf=1 ad=0.31  as=0.31  pd=2.72   ps=2.72   $ fold level in triode, 0.06 to 0.09 V over the sinks' VDSAT

* load gate level, 3.75 uA
* The replica load is diode-connected through a replica cascode, so that
* it works at the loads' own VSD. Load, cascode and sink fingers all run at
* the current density of the folded branch, so VBP is the gate level at
* which the loads carry the cascodes' current.
XMNBL  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58   $ one sink finger
XMPRL  RLD  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ one load finger
XMPRK1 VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ two cascode fingers
XMPRK2 VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58

* PMOS cascode gate, 3.75 uA
XMNBC  VCP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58   $ one sink finger
XMPRB  CPB  VCP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.38  as=0.38  pd=3.18   ps=3.18   $ load VSD in triode, 0.25 V at ss_cold
XMPRC1 VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ two cascode fingers
XMPRC2 VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58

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

* fold sinks, 30 uA, eight fingers a side
XMNSA1 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58   $ gm/ID 5.5 to 6.2, VDSAT 0.31 V at ss_hot
XMNSA2 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSA3 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSA4 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSA5 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSA6 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSA7 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSA8 FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB1 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB2 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB3 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB4 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB5 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB6 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB7 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58
XMNSB8 FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    nf=1 ad=0.43  as=0.43  pd=3.58   ps=3.58

* output chopper at the fold nodes
XMSO1  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 0.3 to 0.5 kohm against 3 kohm into the cascode
XMSO2  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSO3  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSO4  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* NMOS cascodes, four fingers a side
XMNCN1 OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58   $ 15 uA, gm/ID 18
XMNCN2 OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58
XMNCN3 OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58
XMNCN4 OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58
XMNCP1 OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58
XMNCP2 OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58
XMNCP3 OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58
XMNCP4 OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=0.5  nf=1 ad=1.01  as=1.01  pd=7.58   ps=7.58

* PMOS cascodes, eight fingers a side
XMPCN1 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ gm/ID 13, VSD 0.1 V
XMPCN2 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCN3 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCN4 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCN5 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCN6 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCN7 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCN8 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP1 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP2 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP3 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP4 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP5 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP6 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP7 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPCP8 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74  as=1.74  pd=12.58  ps=12.58

* load chopper at the PMOS cascode sources
XMSP1  LA   CHAN DL   LA   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ well on the load side against body effect
XMSP2  LB   CHAN DR   LB   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSP3  LA   CHBN DR   LA   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSP4  LB   CHBN DL   LB   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS loads, four fingers a side
XMPLN1 LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 15 uA, gm/ID 9
XMPLN2 LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPLN3 LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPLN4 LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPLP1 LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPLP2 LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPLP3 LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPLP4 LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=2    nf=1 ad=1.45  as=1.45  pd=10.58  ps=10.58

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
