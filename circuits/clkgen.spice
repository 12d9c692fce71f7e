* ==========================================================================
* clkgen.spice  non-overlapping phases, strobe and chopper clocks
* ==========================================================================
* phi1 = CLK and CLKD, phi2 = neither, so the non-overlap is the RC delay
* of CLKD at both edges and needs no feedback loop. The chopper divider
* passes its new state as phi1 rises, so CHA and CHB change 25 ns after
* phi2 has opened.

.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LAT CHA CHB

* input buffer
XIN1 CLK   VSS VSS VDD VDD clkn  sky130_fd_sc_hd__inv_1
XIN2 clkn  VSS VSS VDD VDD clki  sky130_fd_sc_hd__inv_2

* non-overlap delay
XRN  clki  clkrc VSS sky130_fd_pr__res_high_po_0p35 l=72        $ 68 kohm
XCN  clkrc VSS   sky130_fd_pr__cap_mim_m3_1 w=14 l=14           $ 400 fF: 26 ns at tt, 20 ns at ff_cold, 47 ns at ss_cold
XDN1 clkrc VSS VSS VDD VDD clkdn sky130_fd_sc_hd__inv_1
XDN2 clkdn VSS VSS VDD VDD clkd  sky130_fd_sc_hd__inv_1

* phases
XA1  clki  clkd VSS VSS VDD VDD p1n sky130_fd_sc_hd__nand2_1
XA2  p1n   VSS VSS VDD VDD p1i       sky130_fd_sc_hd__inv_1
XO2  clki  clkd VSS VSS VDD VDD p2i sky130_fd_sc_hd__nor2_1
XO3  p2i   VSS VSS VDD VDD p2n       sky130_fd_sc_hd__inv_1

* delayed phases
XR1D p1i   p1rc VSS sky130_fd_pr__res_high_po_0p35 l=19         $ 18 kohm
XC1D p1rc  VSS  sky130_fd_pr__cap_mim_m3_1 w=14 l=14            $ 0.69 RC = 5 ns
XI1D p1rc  VSS VSS VDD VDD p1dn sky130_fd_sc_hd__inv_1
XJ1D p1dn  VSS VSS VDD VDD p1di sky130_fd_sc_hd__inv_1
XR2D p2i   p2rc VSS sky130_fd_pr__res_high_po_0p35 l=19
XC2D p2rc  VSS  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XI2D p2rc  VSS VSS VDD VDD p2dn sky130_fd_sc_hd__inv_1
XJ2D p2dn  VSS VSS VDD VDD p2di sky130_fd_sc_hd__inv_1

* comparator strobe, high from phi1d falling to phi1 rising
XLT  p1i p1di VSS VSS VDD VDD lati sky130_fd_sc_hd__nor2_1

* chopper divider and its non-overlap
* A master latch open in phi2 and a slave open in phi1 toggle once a
* cycle. An edge-triggered flip-flop here toggled at random in transients
* with 10 ns steps, because its master and slave raced within one step.
* The non-overlap keeps these two latches apart by at least 20 ns.
XDM  chq_n p2i VSS VSS VDD VDD chm  sky130_fd_sc_hd__dlxtp_1
XDS  chm   p1i VSS VSS VDD VDD chq chq_n sky130_fd_sc_hd__dlxbp_1
XCA  chq_n chbd VSS VSS VDD VDD chai sky130_fd_sc_hd__nor2_1
XCB  chq   chad VSS VSS VDD VDD chbi sky130_fd_sc_hd__nor2_1
XCA1 chai  VSS VSS VDD VDD chan sky130_fd_sc_hd__inv_1
XCA2 chan  VSS VSS VDD VDD chad sky130_fd_sc_hd__inv_1
XCB1 chbi  VSS VSS VDD VDD chbn sky130_fd_sc_hd__inv_1
XCB2 chbn  VSS VSS VDD VDD chbd sky130_fd_sc_hd__inv_1

* output drivers
XBP1  p1i  VSS VSS VDD VDD P1   sky130_fd_sc_hd__buf_8               $ about 2 pF of switch gates
XBP1B p1n  VSS VSS VDD VDD P1B  sky130_fd_sc_hd__buf_8
XBP2  p2i  VSS VSS VDD VDD P2   sky130_fd_sc_hd__buf_8
XBP2B p2n  VSS VSS VDD VDD P2B  sky130_fd_sc_hd__buf_8
XBD1  p1di VSS VSS VDD VDD P1D  sky130_fd_sc_hd__buf_4
XBD1B p1dn VSS VSS VDD VDD P1DB sky130_fd_sc_hd__buf_4
XBD2  p2di VSS VSS VDD VDD P2D  sky130_fd_sc_hd__buf_4
XBD2B p2dn VSS VSS VDD VDD P2DB sky130_fd_sc_hd__buf_4
XBLT  lati VSS VSS VDD VDD LAT  sky130_fd_sc_hd__buf_4
XBCA  chad VSS VSS VDD VDD CHA  sky130_fd_sc_hd__buf_4
XBCB  chbd VSS VSS VDD VDD CHB  sky130_fd_sc_hd__buf_4

.ends clkgen
