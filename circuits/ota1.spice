* ==========================================================================
* ota1.spice  chopped folded-cascode OTA of the first integrator
* ==========================================================================
* CMO is the common-mode feedback output and LG the load gates. The parent
* joins them, so that a testbench can break the common-mode loop there.
*
* Every mirror and replica is written in the unit fingers it is drawn in,
* one width and length for each family, because the kit's models depend on
* the finger width. The finger counts set the ratios, so the replicas carry
* their branch's current density on both netlists. nfets at L = 0.15 um are
* 0.65 um fingers, because the kit's 1 to 5 um model bin there needs about
* twice the Newton iterations at ff and -40 C.

.subckt ota1 VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B CHA CHB CMO LG

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* PMOS mirror from IBN in 4 um fingers, 1.25 uA each. NMOS mirror from VBN
* in 3.4 um fingers, 3.75 uA each.

* input diode and tail
XMPD1   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58                  $ 10 uA from IBN, gm/ID 10
XMPD2   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPD3   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPD4   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPD5   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPD6   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPD7   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPD8   IBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58                  $ 30 uA, slew 15 uA a side
XMPT2   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT3   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT4   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT5   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT6   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT7   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT8   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT9   TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT10  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT11  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT12  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT13  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT14  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT15  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT16  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT17  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT18  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT19  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT20  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT21  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT22  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT23  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT24  TAIL IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* sink gate, 7.5 uA
XMPBN1  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPBN2  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPBN3  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPBN4  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPBN5  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPBN6  VBN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMND1   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMND2   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38

* NMOS cascode gate, 2.5 uA
* The triode device under the replica sets the fold nodes, and the replica
* sits on it with the cascodes' own body effect.
XMPBC1  VCN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPBC2  VCN  IBN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNRC   VCN  VCN  CNB  VSS  sky130_fd_pr__nfet_01v8     w=4.7  l=1    nf=1 ad=1.363  as=1.363  pd=9.98   ps=9.98                  $ cascode replica, 1/6
XMNRB   CNB  VCN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=10   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58                  $ fold level in triode, 0.06 V over the sinks' VDSAT

* load gate level, 3.75 uA
* The replica load is diode-connected through a replica cascode, so that
* it works at the loads' own VSD. Load, cascode and sink fingers all run at
* the current density of the folded branch, so VBP is the gate level at
* which the loads carry the cascodes' current.
XMNBL   VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38                  $ one sink finger
XMPRL1  RLD  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08                  $ two load fingers
XMPRL2  RLD  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPRK1  VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58                 $ four cascode fingers
XMPRK2  VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPRK3  VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPRK4  VBP  VCP  RLD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58

* PMOS cascode gate, 3.75 uA
XMNBC   VCP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38                  $ one sink finger
XMPRB   CPB  VCP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2.3  l=2    nf=1 ad=0.667  as=0.667  pd=5.18   ps=5.18                  $ load VSD in triode, 0.19 V at ss_cold, 0.26 V at ss_hot
XMPRC1  VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58                 $ four cascode fingers
XMPRC2  VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPRC3  VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPRC4  VCP  VCP  CPB  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58

* chopper gate inverters for the PMOS side
XMVAP   CHAN CHA  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMVAN   CHAN CHA  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMVBP   CHBN CHB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMVBN   CHBN CHB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------

* input chopper
XMSI1A  GA   CHA  INP  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI1B  GA   CHA  INP  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI1C  GA   CHA  INP  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI2A  GB   CHA  INN  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI2B  GB   CHA  INN  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI2C  GB   CHA  INN  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI3A  GA   CHB  INN  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI3B  GA   CHB  INN  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI3C  GA   CHB  INN  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI4A  GB   CHB  INP  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI4B  GB   CHB  INP  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSI4C  GB   CHB  INP  VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88

* input pair, five units a side
* The bulk is tied to the tail to keep VSG low at 1.6 V and -40 C.
XMIA1   FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58                 $ gm/ID 14, 12.8 at ss_hot
XMIA2   FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIA3   FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIA4   FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIA5   FA   GA   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIB1   FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIB2   FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIB3   FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIB4   FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58
XMIB5   FB   GB   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58

* fold sinks, 30 uA, eight fingers a side
XMNSA1  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38                  $ gm/ID 7 to 9.6, VDSAT 0.25 V at ss_hot
XMNSA2  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSA3  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSA4  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSA5  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSA6  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSA7  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSA8  FA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB1  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB2  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB3  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB4  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB5  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB6  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB7  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
XMNSB8  FB   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4  l=6    nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38

* output chopper at the fold nodes
XMSO1A  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88                  $ 0.3 to 0.5 kohm against 3 kohm into the cascode
XMSO1B  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO1C  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO1D  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO1E  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO1F  FA   CHA  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO2A  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO2B  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO2C  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO2D  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO2E  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO2F  FB   CHA  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO3A  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO3B  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO3C  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO3D  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO3E  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO3F  FA   CHB  SR   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO4A  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO4B  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO4C  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO4D  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO4E  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XMSO4F  FB   CHB  SL   VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88   ps=1.88

* NMOS cascodes, eight fingers a side
XMNCN1  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58                  $ 15 uA, gm/ID 17 to 22, L = 1 for output resistance at the swing edge
XMNCN2  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCN3  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCN4  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCN5  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCN6  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCN7  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCN8  OUTN VCN  SL   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP1  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP2  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP3  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP4  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP5  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP6  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP7  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58
XMNCP8  OUTP VCN  SR   VSS  sky130_fd_pr__nfet_01v8     w=3.5  l=1    nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58

* PMOS cascodes, sixteen fingers a side
XMPCN1  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58                 $ gm/ID 13 to 18, saturated at the 0.25 V VSD of the swing edge
XMPCN2  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN3  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN4  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN5  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN6  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN7  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN8  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN9  OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN10 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN11 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN12 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN13 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN14 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN15 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCN16 OUTN VCP  DL   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP1  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP2  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP3  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP4  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP5  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP6  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP7  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP8  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP9  OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP10 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP11 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP12 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP13 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP14 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP15 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
XMPCP16 OUTP VCP  DR   VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1.5  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58

* load chopper at the PMOS cascode sources
XMSP1   LA   CHAN DL   LA   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58                  $ well on the load side against body effect
XMSP2   LB   CHAN DR   LB   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMSP3   LA   CHBN DR   LA   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMSP4   LB   CHBN DL   LB   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* PMOS loads, eight fingers a side
XMPLN1  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08                  $ 15 uA, gm/ID 9 to 12
XMPLN2  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLN3  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLN4  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLN5  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLN6  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLN7  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLN8  LA   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP1  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP2  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP3  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP4  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP5  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP6  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP7  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08
XMPLP8  LB   LG   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3.75 l=2    nf=1 ad=1.0875 as=1.0875 pd=8.08   ps=8.08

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
XMS1N   AP   P1   OUTP VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS1P   AP   P1B  OUTP VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2N   AN   P1   OUTN VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS2P   AN   P1B  OUTN VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* output side, phi2
XMS3N   AP   P2   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS3P   AP   P2B  VCM  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS4N   AN   P2   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS4P   AN   P2B  VCM  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* control side
* Transmission gates here, because CMO must reach VDD at power-up, when the
* operating point leaves it at ground and the outputs at the rail.
XMS5    BP   P1   CMO  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS5P   BP   P1B  CMO  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS6    BN   P1   CMO  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS6P   BN   P1B  CMO  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS7    BP   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS7P   BP   P2B  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS8    BN   P2   VBP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS8P   BN   P2B  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ota1
