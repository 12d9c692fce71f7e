* ==========================================================================
* int1.spice  chopped first integrator with DAC and trim
* ==========================================================================
* Cs1 is four 500 fF units a side that sample u in phi1 and act as the
* 5-level DAC in phi2, so x1 gains (u - y) each cycle with a1 = Cs1/Cf1 = 1.
* Cf1 is drawn from the same units to hold the ratio. The summing node SP
* drives the inverting input, so OUTP rises with INP.

.subckt int1 VDD VSS IBN INP INN VCM VCMI VREFP VREFN VTP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D0B D1B D2B D3B P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHB RST CAL OUTP OUTN

* capacitor and switch network
XNET VDD VSS INP INN VCM VCMI VREFP VREFN VTP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D0B D1B D2B D3B P1 P1B P1D P1DB P2 P2B P2D P2DB RST CAL SP SN OUTP OUTN int1_net

* amplifier, common-mode feedback output joined to the load gates
XOTA VDD VSS IBN SN SP OUTP OUTN VCM P1 P1B P2 P2B CHA CHB CMC CMC ota1

.ends int1

* --------------------------------------------------------------------------
* Capacitor and switch network
* --------------------------------------------------------------------------
* SP and SN are the summing nodes, OUTP and OUTN the amplifier outputs.
* The nfet switches are 0.65 um fingers, because the kit's 1 to 5 um model
* bin at L = 0.15 um needs about twice the Newton iterations at ff and -40 C.

.subckt int1_net VDD VSS INP INN VCM VCMI VREFP VREFN VTP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D0B D1B D2B D3B P1 P1B P1D P1DB P2 P2B P2D P2DB RST CAL SP SN OUTP OUTN

* input select and DAC decode
XCI   CAL  VSS VSS VDD VDD calb sky130_fd_sc_hd__inv_1
XRI   RST  VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_1
XSI   P1DB CAL  VSS VSS VDD VDD sin  sky130_fd_sc_hd__nor2_1
XSIB  sin  VSS VSS VDD VDD sinb sky130_fd_sc_hd__inv_1
XSC   P1DB calb VSS VSS VDD VDD scal sky130_fd_sc_hd__nor2_1
XSCB  scal VSS VSS VDD VDD scalb sky130_fd_sc_hd__inv_1
XA0  P2DB D0B VSS VSS VDD VDD a0  sky130_fd_sc_hd__nor2_1
XB0  P2DB D0  VSS VSS VDD VDD b0  sky130_fd_sc_hd__nor2_1
XA0I a0 VSS VSS VDD VDD a0b sky130_fd_sc_hd__inv_1
XB0I b0 VSS VSS VDD VDD b0b sky130_fd_sc_hd__inv_1
XA1  P2DB D1B VSS VSS VDD VDD a1  sky130_fd_sc_hd__nor2_1
XB1  P2DB D1  VSS VSS VDD VDD b1  sky130_fd_sc_hd__nor2_1
XA1I a1 VSS VSS VDD VDD a1b sky130_fd_sc_hd__inv_1
XB1I b1 VSS VSS VDD VDD b1b sky130_fd_sc_hd__inv_1
XA2  P2DB D2B VSS VSS VDD VDD a2  sky130_fd_sc_hd__nor2_1
XB2  P2DB D2  VSS VSS VDD VDD b2  sky130_fd_sc_hd__nor2_1
XA2I a2 VSS VSS VDD VDD a2b sky130_fd_sc_hd__inv_1
XB2I b2 VSS VSS VDD VDD b2b sky130_fd_sc_hd__inv_1
XA3  P2DB D3B VSS VSS VDD VDD a3  sky130_fd_sc_hd__nor2_1
XB3  P2DB D3  VSS VSS VDD VDD b3  sky130_fd_sc_hd__nor2_1
XA3I a3 VSS VSS VDD VDD a3b sky130_fd_sc_hd__inv_1
XB3I b3 VSS VSS VDD VDD b3b sky130_fd_sc_hd__inv_1

* sampling and DAC units
XU0P VDD VSS INP VCM VREFP VREFN TOPP sin sinb scal scalb a0b b0 dacunit   $ unit 0, positive side
XU0N VDD VSS INN VCM VREFP VREFN TOPN sin sinb scal scalb b0b a0 dacunit
XU1P VDD VSS INP VCM VREFP VREFN TOPP sin sinb scal scalb a1b b1 dacunit   $ unit 1, positive side
XU1N VDD VSS INN VCM VREFP VREFN TOPN sin sinb scal scalb b1b a1 dacunit
XU2P VDD VSS INP VCM VREFP VREFN TOPP sin sinb scal scalb a2b b2 dacunit   $ unit 2, positive side
XU2N VDD VSS INN VCM VREFP VREFN TOPN sin sinb scal scalb b2b a2 dacunit
XU3P VDD VSS INP VCM VREFP VREFN TOPP sin sinb scal scalb a3b b3 dacunit   $ unit 3, positive side
XU3N VDD VSS INN VCM VREFP VREFN TOPN sin sinb scal scalb b3b a3 dacunit

* top-plate switches
XTP1A  TOPP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 2.3 pF to VCMI in 1 ns
XTP1B  TOPP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP1C  TOPP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP1D  TOPP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP1E  TOPP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP1F  TOPP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN1A  TOPN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN1B  TOPN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN1C  TOPN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN1D  TOPN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN1E  TOPN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN1F  TOPN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP2A  TOPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 0.4 kohm, small beside the OTA's settling
XTP2B  TOPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP2C  TOPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP2D  TOPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP2E  TOPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTP2F  TOPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN2A  TOPN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN2B  TOPN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN2C  TOPN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN2D  TOPN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN2E  TOPN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XTN2F  TOPN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* trim
XTRIM VDD VSS TOPP TOPN VTP VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 P1D P1DB P2D P2DB trimdac

* integrating capacitors
XFP0 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ Cf1 = 4 Cs1 units, 2 pF
XFP1 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XFP2 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XFP3 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XFN0 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XFN1 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XFN2 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XFN3 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset
XRSA   SP RST SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRSB   SP RST SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRSC   SP RST SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XROnA  OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XROnB  OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XROnC  OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XROp OUTP rstb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ outputs near VCM, both devices needed

* wire estimates
* The wiring of SP, SN, OUTP and OUTN at the amplifier comes from the
* extracted ota1 core, so only the network's own routing is estimated.
CWTP  TOPP VSS 40f   $ with the Cs1 top-plate routing
CWTN  TOPN VSS 40f

.ends int1_net

* --------------------------------------------------------------------------
* one 500 fF unit: input or VCM in phi1d, VREFP or VREFN in phi2d
* --------------------------------------------------------------------------
.subckt dacunit VDD VSS IN VCM VREFP VREFN TOP SIN SINB SCAL SCALB HIGHB LOW
XC   TOP bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66                                                  $ 500 fF, sigma(dC/C) 0.03%
XINA   bot SIN IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 11 kohm with the pfet at ss_cold, 0.3 to 1.3 V
XINB   bot SIN IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XINC   bot SIN IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XIP  bot SINB  IN    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNA   bot SCAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCNB   bot SCAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCNC   bot SCAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCP  bot SCALB VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP  bot HIGHB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 2 kohm at VREFP
XRNA   bot LOW VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 1 kohm at VREFN
XRNB   bot LOW VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRNC   bot LOW VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
CWB  bot VSS 15f   $ bottom plate to substrate
.ends dacunit
