* ==========================================================================
* summer.spice  feed-forward summing stage ahead of the quantizer
* ==========================================================================
* w = 0.5 u + x1 + 0.5 x2 in phi1, reset in phi2. The summing node SP
* takes the negative-side signals, so OUTP rises with every positive input.
* With CAL high the u capacitors stay on VCM, as the first integrator's do.
*
* The inputs stay on the capacitors until phi2 begins, well after the latch
* strobe, and return to them only once P2D has fallen. Opening them as phi1
* fell moved w by 1.5 to 4.5% of itself a few ns before the comparators
* decided. The bottom plates go to VCM between the rise of P2D and the
* fall of phi2, so neither side overlaps the other.

.subckt summer VDD VSS IBN UP UN X1P X1N X2P X2N VCM VCMI P1 P1B P2 P2B P2D CAL OUTP OUTN
XNET VDD VSS UP UN X1P X1N X2P X2N VCM VCMI P2 P2B P2D CAL OUTP OUTN SP SN summer_net
XAMP VDD VSS IBN SN SP OUTP OUTN VCM P1 P1B P2 P2B sumamp
.ends summer

* --------------------------------------------------------------------------
* capacitor and switch network
* --------------------------------------------------------------------------
* SP and SN are the summing nodes, which the loop-gain bench reaches apart
* from the amplifier.
.subckt summer_net VDD VSS UP UN X1P X1N X2P X2N VCM VCMI P2 P2B P2D CAL OUTP OUTN SP SN

* input and VCM phases
XSX  P2   P2D  VSS VSS VDD VDD sx   sky130_fd_sc_hd__nor2_1   $ neither phi2 nor P2D
XSXI sx   VSS VSS VDD VDD sxb        sky130_fd_sc_hd__inv_1
XSC  P2   P2D  VSS VSS VDD VDD scb  sky130_fd_sc_hd__nand2_1  $ both phi2 and P2D
XSCI scb  VSS VSS VDD VDD sc         sky130_fd_sc_hd__inv_1

* u switch decode
XCI  CAL  VSS VSS VDD VDD calb sky130_fd_sc_hd__inv_1
XSU  sxb  CAL  VSS VSS VDD VDD su   sky130_fd_sc_hd__nor2_1   $ input phase and not CAL
XSUB su   VSS VSS VDD VDD sub        sky130_fd_sc_hd__inv_1
XSV  scb  calb VSS VSS VDD VDD sv   sky130_fd_sc_hd__nand2_1  $ VCM phase or CAL
XSVI sv   VSS VSS VDD VDD svb        sky130_fd_sc_hd__inv_1

* input branches, negative-side signals onto SP
XUP  SP UN  su sub sv svb VDD VSS VCM sumunit1
XUN  SN UP  su sub sv svb VDD VSS VCM sumunit1
XAP  SP X1N sx sxb sc scb VDD VSS VCM sumunit2
XAN  SN X1P sx sxb sc scb VDD VSS VCM sumunit2
XBP  SP X2N sx sxb sc scb VDD VSS VCM sumunit1
XBN  SN X2P sx sxb sc scb VDD VSS VCM sumunit1

* feedback and reset
XFP0 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ Cfs 200 fF, two 100 fF units
XFP1 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XFN0 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XFN1 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XRSP SP   P2  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSN SN   P2  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRON OUTP P2  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROP OUTP P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
CWSP SP   VSS 10f
CWSN SN   VSS 10f
CWOP OUTP VSS 30f   $ to four comparators
CWON OUTN VSS 30f

.ends summer_net

* --------------------------------------------------------------------------
* input branches of one and two 100 fF units
* --------------------------------------------------------------------------
.subckt sumunit1 TOP IN ON ONB OFF OFFB VDD VSS VCM
XC   TOP bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92                                               $ 100 fF
XSN  bot ON   IN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mid-rail, 100 fF in 2 ns
XSP  bot ONB  IN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN  bot OFF  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP  bot OFFB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sumunit1

.subckt sumunit2 TOP IN ON ONB OFF OFFB VDD VSS VCM
XA TOP IN ON ONB OFF OFFB VDD VSS VCM sumunit1
XB TOP IN ON ONB OFF OFFB VDD VSS VCM sumunit1
.ends sumunit2
