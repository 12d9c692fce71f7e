* ==========================================================================
* clock_load.spice  switch gates and wiring on each clock phase
* ==========================================================================
* Each gate is a kit device or cell of the size that the phase drives in
* the modulator, with its source and drain held at the level of the nodes
* it switches: VCM for the signal nodes near mid-rail, VCMI for the
* summing nodes, fold nodes and common-mode control levels (0.33 to
* 0.6 V at tt). The cells' other inputs sit at their levels with CAL and
* RST low, so each D-dependent pair has one gate that toggles. Parallel
* gates on one phase and level are one kit device with m, which is exact
* here because no mismatch sample runs on this file.

.subckt clock_load VDD VSS VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB
XI1 VDD VSS VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHB clock_load_int1
XI2 VDD VSS VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB clock_load_int2
XSU VDD VSS VCM VCMI P1 P1B P2 P2B P2D clock_load_summer
XQ  VDD VSS VCMI P1B P2 P2B LAT STB clock_load_quantizer
XW  VSS P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB clock_wiring
.ends clock_load

* --------------------------------------------------------------------------
* First integrator: int1_net, trim DAC and ota1 core
* --------------------------------------------------------------------------

.subckt clock_load_int1 VDD VSS VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHB

* top-plate switches
XT1 VCMI P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=12
XT2 VCMI P2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=12

* input select and DAC decode
XSI  P1DB VSS VSS VSS VDD VDD sin  sky130_fd_sc_hd__nor2_1
XSC  P1DB VDD VSS VSS VDD VDD scal sky130_fd_sc_hd__nor2_1
XA0  P2DB VSS VSS VSS VDD VDD a0   sky130_fd_sc_hd__nor2_1
XB0  P2DB VDD VSS VSS VDD VDD b0   sky130_fd_sc_hd__nor2_1
XA1  P2DB VSS VSS VSS VDD VDD a1   sky130_fd_sc_hd__nor2_1
XB1  P2DB VDD VSS VSS VDD VDD b1   sky130_fd_sc_hd__nor2_1
XA2  P2DB VSS VSS VSS VDD VDD a2   sky130_fd_sc_hd__nor2_1
XB2  P2DB VDD VSS VSS VDD VDD b2   sky130_fd_sc_hd__nor2_1
XA3  P2DB VSS VSS VSS VDD VDD a3   sky130_fd_sc_hd__nor2_1
XB3  P2DB VDD VSS VSS VDD VDD b3   sky130_fd_sc_hd__nor2_1

* trim DAC, two switches of each kind in each of the five bits
XP1N VCM P1D  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
XP1P VCM P1DB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
XP2N VCM P2D  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
XP2P VCM P2DB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

XOTA VDD VSS VCM VCMI P1 P1B P2 P2B CHA CHB clock_load_ota1
.ends clock_load_int1

* The ota1 core is simulated as extracted, so its own clock wiring is taken
* from its capacitance-only extraction (signoff extract signoff/ota1.toml),
* coupling between clock nets kept and the rest to ground. CHAN and CHBN
* are the core's inverted chopper clocks, which swing against CHA and CHB.
.subckt clock_load_ota1 VDD VSS VCM VCMI P1 P1B P2 P2B CHA CHB

* common-mode feedback switches
XS1N VCM  P1  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XS5  VCMI P1  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XS1P VCM  P1B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS5P VCMI P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS3N VCM  P2  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XS7  VCMI P2  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XS3P VCM  P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS7P VCMI P2B VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* input and output choppers, 0.65 um fingers
XSIA VCMI CHA VCMI VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=6
XSIB VCMI CHB VCMI VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=6
XSOA VCMI CHA VCMI VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=12
XSOB VCMI CHB VCMI VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=12

* chopper gate inverters and the load chopper behind them
XVAP CHAN CHA VDD VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVAN CHAN CHA VSS VSS sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XVBP CHBN CHB VDD VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBN CHBN CHB VSS VSS sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSPA VDD  CHAN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XSPB VDD  CHBN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* extracted wiring
CWP1    P1   VSS  9.9f
CWP1P2  P1   P2   11.4f
CWP1B   P1B  VSS  16.7f
CWP1BB  P1B  P2B  11.9f
CWP2    P2   VSS  16.3f
CWP2B   P2B  VSS  22.8f
CWCA    CHA  VSS  41.1f
CWCACB  CHA  CHB  56.2f
CWCAAN  CHA  CHAN 0.8f
CWCABN  CHA  CHBN 33.6f
CWCB    CHB  VSS  81.5f
CWCBAN  CHB  CHAN 0.5f
CWCBBN  CHB  CHBN 1.0f
CWAN    CHAN VSS  49.8f
CWANBN  CHAN CHBN 49.7f
CWBN    CHBN VSS  31.1f
.ends clock_load_ota1

* --------------------------------------------------------------------------
* Second integrator: int2_net and the ota2 common-mode feedback
* --------------------------------------------------------------------------

.subckt clock_load_int2 VDD VSS VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB

* sampling network
XTP1 VCMI P1   VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XTP2 VCMI P2   VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XIPN VCM  P1D  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XIPP VCM  P1DB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XCPN VCM  P2D  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XCPP VCM  P2DB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* ota2 common-mode feedback
XS1N VCM  P1   VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS5  VCMI P1   VCMI VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS1P VCM  P1B  VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS3N VCM  P2   VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS7  VCMI P2   VCMI VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS3P VCM  P2B  VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
.ends clock_load_int2

* --------------------------------------------------------------------------
* Summer: summer_net and the sumamp common-mode feedback and reset
* --------------------------------------------------------------------------

.subckt clock_load_summer VDD VSS VCM VCMI P1 P1B P2 P2B P2D

* input and VCM phase decode, CAL low
XSX P2 P2D VSS VSS VDD VDD sx sky130_fd_sc_hd__nor2_1
XSC P2 P2D VSS VSS VDD VDD scb sky130_fd_sc_hd__nand2_1

* output, summing-node and first-stage reset
XRS  VCMI P2  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
XRON VCM  P2  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROP VCM  P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sumamp common-mode feedback
XS1N VCM  P1  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS5  VCMI P1  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS1P VCM  P1B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS3N VCM  P2  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS7  VCMI P2  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS3P VCM  P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
.ends clock_load_summer

* --------------------------------------------------------------------------
* Quantizer: four comparators
* --------------------------------------------------------------------------

.subckt clock_load_quantizer VDD VSS VCMI P1B P2 P2B LAT STB
XC0 VDD VSS VCMI P1B P2 P2B LAT STB clock_load_comparator
XC1 VDD VSS VCMI P1B P2 P2B LAT STB clock_load_comparator
XC2 VDD VSS VCMI P1B P2 P2B LAT STB clock_load_comparator
XC3 VDD VSS VCMI P1B P2 P2B LAT STB clock_load_comparator
.ends clock_load_quantizer

.subckt clock_load_comparator VDD VSS VCMI P1B P2 P2B LAT STB

* delayed bottom-plate phases, 150 kohm into 150 fF
XDR1 P1B  P1R  VSS sky130_fd_pr__res_high_po_0p35 l=149.8
XDC1 P1R  VSS  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XDR2 P2B  P2R  VSS sky130_fd_pr__res_high_po_0p35 l=149.8
XDC2 P2R  VSS  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* top-plate reset
XAZ  VCMI P2   VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* latch strobe inverters, two fingers on LAT and one on STB
XLN  LATB LAT  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.86 ps=1.86 m=2
XLP  LATB LAT  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.27 as=0.27 pd=2.54 ps=2.54 m=2
XSN  STBN STB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.86 ps=1.86
XSP  STBN STB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends clock_load_comparator

* --------------------------------------------------------------------------
* Routing from clkgen
* --------------------------------------------------------------------------
* Estimated at 15 fF for each block that a phase reaches, about 150 um of
* met2. int1, int2, the summer and the quantizer count as one block each.
.subckt clock_wiring VSS P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB
CWP1   P1   VSS 45f   $ int1, int2, summer
CWP1B  P1B  VSS 60f   $ int1, int2, summer, quantizer
CWP1D  P1D  VSS 30f   $ int1, int2
CWP1DB P1DB VSS 30f
CWP2   P2   VSS 60f   $ int1, int2, summer, quantizer
CWP2B  P2B  VSS 60f
CWP2D  P2D  VSS 45f   $ int1, int2, summer
CWP2DB P2DB VSS 30f
CWLAT  LAT  VSS 15f   $ quantizer
CWSTB  STB  VSS 15f
CWCHA  CHA  VSS 15f   $ int1
CWCHB  CHB  VSS 15f
.ends clock_wiring
