* ==========================================================================
* trimdac.spice  5-bit capacitive offset trim of the first integrator
* ==========================================================================
* Bit i moves 2^i units of 10 fF on each side between VTP and VTN. With
* bit set, the positive side samples VTP and gives up VTN, which adds
* +2^i LSB to the input (LSB = 4 Cu (VTP - VTN) / Cs1 = 250 uV), and a
* clear bit subtracts as much, so the code acts as offset binary.
* TOPP and TOPN are the top-plate nodes of the Cs1 units.

.subckt trimdac VDD VSS TOPP TOPN VTP VTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 P1D P1DB P2D P2DB

XB0 VDD VSS TOPP TOPN VTP VTN TRIM0 P1D P1DB P2D P2DB trimbit1
XB1 VDD VSS TOPP TOPN VTP VTN TRIM1 P1D P1DB P2D P2DB trimbit2
XB2 VDD VSS TOPP TOPN VTP VTN TRIM2 P1D P1DB P2D P2DB trimbit4
XB3 VDD VSS TOPP TOPN VTP VTN TRIM3 P1D P1DB P2D P2DB trimbit8
XB4 VDD VSS TOPP TOPN VTP VTN TRIM4 P1D P1DB P2D P2DB trimbit16

.ends trimdac

* --------------------------------------------------------------------------
* one bit: static level muxes, then phase switches on each side
* --------------------------------------------------------------------------
* The positive side samples VX in phi1 and returns to VY in phi2, the
* negative side the other way round.
.subckt trimswitch VDD VSS VTP VTN BIT P1D P1DB P2D P2DB BOTP BOTN
XIV BIT VSS VSS VDD VDD bitb sky130_fd_sc_hd__inv_1

* level muxes, VX = BIT ? VTP : VTN and VY the other one
XMXN VX  BIT  VTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mid-rail, 14 kohm at ss_cold with the pfet
XMXP VX  bitb VTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNXN VX  bitb VTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNXP VX  BIT  VTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYN VY  bitb VTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYP VY  BIT  VTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNYN VY  BIT  VTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNYP VY  bitb VTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive side
XP1N BOTP P1D  VX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 160 fF at most, 5 ns
XP1P BOTP P1DB VX VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2N BOTP P2D  VY VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2P BOTP P2DB VY VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative side
XN1N BOTN P1D  VY VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1P BOTN P1DB VY VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N BOTN P2D  VX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2P BOTN P2DB VX VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trimswitch

* --------------------------------------------------------------------------
* bits of 1, 2, 4, 8 and 16 units
* --------------------------------------------------------------------------
.subckt trimbit1 VDD VSS TOPP TOPN VTP VTN BIT P1D P1DB P2D P2DB
XSW VDD VSS VTP VTN BIT P1D P1DB P2D P2DB botp botn trimswitch
XCP0 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ 10 fF unit
XCN0 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends trimbit1

.subckt trimbit2 VDD VSS TOPP TOPN VTP VTN BIT P1D P1DB P2D P2DB
XSW VDD VSS VTP VTN BIT P1D P1DB P2D P2DB botp botn trimswitch
XCP0 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP1 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN0 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN1 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends trimbit2

.subckt trimbit4 VDD VSS TOPP TOPN VTP VTN BIT P1D P1DB P2D P2DB
XSW VDD VSS VTP VTN BIT P1D P1DB P2D P2DB botp botn trimswitch
XC0 TOPP TOPN botp botn trimcaps4
.ends trimbit4

.subckt trimbit8 VDD VSS TOPP TOPN VTP VTN BIT P1D P1DB P2D P2DB
XSW VDD VSS VTP VTN BIT P1D P1DB P2D P2DB botp botn trimswitch
XC0 TOPP TOPN botp botn trimcaps4
XC1 TOPP TOPN botp botn trimcaps4
.ends trimbit8

.subckt trimbit16 VDD VSS TOPP TOPN VTP VTN BIT P1D P1DB P2D P2DB
XSW VDD VSS VTP VTN BIT P1D P1DB P2D P2DB botp botn trimswitch
XC0 TOPP TOPN botp botn trimcaps4
XC1 TOPP TOPN botp botn trimcaps4
XC2 TOPP TOPN botp botn trimcaps4
XC3 TOPP TOPN botp botn trimcaps4
.ends trimbit16

.subckt trimcaps4 TOPP TOPN BOTP BOTN
XCP0 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP2 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN0 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN1 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN2 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends trimcaps4
