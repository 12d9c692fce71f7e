* ==========================================================================
* int2.spice  second integrator
* ==========================================================================
* Cs2 samples x1 in phi1 and gives it to Cf2 in phi2, so x2 gains x1 each
* cycle with a2 = 1. Bottom plates return to VCM in phi2, the common mode
* of x1, so the common-mode charge is the same in both phases.

.subckt int2 VDD VSS IBN XP XN VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB RST OUTP OUTN
XNET VDD VSS XP XN VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB RST OUTP OUTN SP SN int2_net
XOTA VDD VSS IBN SN SP OUTP OUTN VCM P1 P1B P2 P2B ota2
.ends int2

* --------------------------------------------------------------------------
* capacitor and switch network
* --------------------------------------------------------------------------
* SP and SN are the summing nodes, which the loop-gain bench reaches apart
* from the amplifier.
.subckt int2_net VDD VSS XP XN VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB RST OUTP OUTN SP SN

XRI RST VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_1

* positive side
XSP  TOPP botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                               $ Cs2 200 fF
XIPN botp P1D  XP   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ x1 near mid-rail, 200 fF in 3 ns
XIPP botp P1DB XP   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPN botp P2D  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPP botp P2DB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP1 TOPP P1   VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 TOPP P2   SP   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP  SP   OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                               $ Cf2 200 fF

* negative side
XSN  TOPN botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XINN botn P1D  XN   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP botn P1DB XN   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNN botn P2D  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNP botn P2DB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN1 TOPN P1   VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2 TOPN P2   SN   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN  SN   OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* reset
XRS  SP   RST  SN   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRON OUTP RST  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROP OUTP rstb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
CWSP SP   VSS 10f
CWSN SN   VSS 10f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f

.ends int2_net
