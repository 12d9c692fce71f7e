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
XBP1  VDD VSS p1i  P1   clkdrv8   $ about 2 pF of switch gates
XBP1B VDD VSS p1n  P1B  clkdrv8
XBP2  VDD VSS p2i  P2   clkdrv8
XBP2B VDD VSS p2n  P2B  clkdrv8
XBD1  VDD VSS p1di P1D  clkdrv4
XBD1B VDD VSS p1dn P1DB clkdrv4
XBD2  VDD VSS p2di P2D  clkdrv4
XBD2B VDD VSS p2dn P2DB clkdrv4
XBLT  VDD VSS lati LAT  clkdrv4
XBCA  VDD VSS chad CHA  clkdrv4
XBCB  VDD VSS chbd CHB  clkdrv4

.ends clkgen

* --------------------------------------------------------------------------
* Clock drivers
* --------------------------------------------------------------------------
* Two plain inverters stand in for buf_8 and buf_4, which cost 22 and 10
* devices in every whole-modulator time point. The nfets have the summed
* width of the cell's fingers. The plain pfets are stronger than the
* cells' hvt ones, so the output pfets are narrower and keep the cells'
* rise times, on which the non-overlap at ff_cold depends.

.subckt clkdrv8 VDD VSS IN OUT
XN1 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.48  ps=4.48    $ three 0.65 um fingers of buf_8
XP1 mid IN  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58    $ three 1 um fingers
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=5.2  l=0.15 nf=1 ad=1.51 as=1.51 pd=10.98 ps=10.98   $ eight 0.65 um fingers, falls in 1.4 ns into 2 pF at tt
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.6  as=1.6  pd=11.58 ps=11.58   $ rises in about 4 ns, as the cell's 8 um of hvt
.ends clkdrv8

.subckt clkdrv4 VDD VSS IN OUT
XN1 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88  ps=1.88    $ input stage of buf_4, light on the RC nodes
XP1 mid IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1 ad=0.75 as=0.75 pd=5.78  ps=5.78    $ four 0.65 um fingers
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58    $ rise time of the cell's 4 um of hvt
.ends clkdrv4
