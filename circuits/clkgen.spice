* ==========================================================================
* clkgen.spice  non-overlapping phases, strobe and chopper clocks
* ==========================================================================
* phi1 = CLK and CLKD, phi2 = neither, so the non-overlap is the RC delay
* of CLKD at both edges and needs no feedback loop. The chopper divider
* passes its new state as phi1 rises, so CHA and CHB change 22 to 42 ns
* after phi2 has opened.

.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB

* input buffer
XIN1 CLK   VSS VSS VDD VDD clkn  sky130_fd_sc_hd__inv_1
XIN2 clkn  VSS VSS VDD VDD clki  sky130_fd_sc_hd__inv_2

* non-overlap delay
* XDN1 switches below half supply, so the rising RC node reaches it
* sooner and phi1 opens after a shorter wait than phi2: 22 against 33 ns
* at ff_cold and 41 against 69 ns at ss_cold with the modulator's load.
XRN  clki  clkrc VSS sky130_fd_pr__res_high_po_0p35 l=125       $ 118 kohm
XCN  clkrc VSS   sky130_fd_pr__cap_mim_m3_1 w=14 l=14           $ 400 fF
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

* comparator strobes
* LAT holds the latch from phi1d falling to phi1 rising. STB rises with
* LAT and opens the set-reset latches behind it for 2.7 ns (ff_cold) to
* 6.1 ns (ss_cold) only, because a latch held for the rest of the cycle
* can be flipped by the kick of the comparator's input and threshold
* switches.
XLT  p1i   p1di  VSS VSS VDD VDD lati  sky130_fd_sc_hd__nor2_1
XR3D p1di  p1drc2 VSS sky130_fd_pr__res_high_po_0p35 l=19       $ 18 kohm
XC3D p1drc2 VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10           $ 200 fF: 0.69 RC = 2.5 ns
XI3D p1drc2 VSS VSS VDD VDD p1ddn sky130_fd_sc_hd__inv_1
XST  p1di  p1ddn VSS VSS VDD VDD stbi  sky130_fd_sc_hd__nor2_1

* chopper divider and its non-overlap
* A master latch open in phi2 and a slave open in phi1 toggle once a
* cycle, and the non-overlap keeps the two apart by at least 20 ns. Each is
* a gated set-reset pair of nand gates drawn from plain devices, whose
* drains carry their diffusion. The kit's latch and nand cells hold the
* state on nodes with almost no capacitance, which in slow transients
* jumped to their other state between two time points and left the
* chopper unswitched for a cycle.
XMS  chq_n p2i  ms   VDD VSS divnand
XMR  chq   p2i  mr   VDD VSS divnand
XMQ  ms    chmn chm  VDD VSS divnand
XMQN mr    chm  chmn VDD VSS divnand
XSS  chm   p1i  ss   VDD VSS divnand
XSR  chmn  p1i  sr   VDD VSS divnand
XSQ  ss    chq_n chq VDD VSS divnand
XSQN sr    chq  chq_n VDD VSS divnand

* wiring
CWM  chm   VSS 5f
CWMN chmn  VSS 5f
CWS  chq   VSS 5f
CWSN chq_n VSS 5f

* state capacitors
* A trapezoidal step of about 2 ns across phi2's rise, in the whole
* modulator, settled the closed slave latch in its other state with 5 fF
* on its nodes. 50 fF on each latch node holds the state through such a
* step and adds about 1 ns to a toggle.
XCM  chm   VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCMN chmn  VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS  chq   VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN chq_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Power-up state. Without it the operating point settles both latches at
* their balance point, where both chopper clocks are low, and ota1's
* common-mode capacitors start from its open choppers.
.ic v(chq)=0

* chopper clocks
XCA  chq_n chbd VSS VSS VDD VDD chai sky130_fd_sc_hd__nor2_1
XCB  chq   chad VSS VSS VDD VDD chbi sky130_fd_sc_hd__nor2_1
XCA1 chai  VSS VSS VDD VDD chan sky130_fd_sc_hd__inv_1
XCA2 chan  VSS VSS VDD VDD chad sky130_fd_sc_hd__inv_1
XCB1 chbi  VSS VSS VDD VDD chbn sky130_fd_sc_hd__inv_1
XCB2 chbn  VSS VSS VDD VDD chbd sky130_fd_sc_hd__inv_1

* output drivers
XBP1  VDD VSS p1i  P1   clkdrv8   $ 0.1 to 0.3 pF of gates and wiring
XBP1B VDD VSS p1n  P1B  clkdrv8
XBP2  VDD VSS p2i  P2   clkdrv8
XBP2B VDD VSS p2n  P2B  clkdrv8
XBD1  VDD VSS p1di P1D  clkdrv4
XBD1B VDD VSS p1dn P1DB clkdrv4
XBD2  VDD VSS p2di P2D  clkdrv4
XBD2B VDD VSS p2dn P2DB clkdrv4
XBLT  VDD VSS lati LAT  clkdrv4
XBST  VDD VSS stbi STB  clkdrv4
XBCA  VDD VSS chad CHA  clkdrv4
XBCB  VDD VSS chbd CHB  clkdrv4

.ends clkgen

* --------------------------------------------------------------------------
* Clock drivers
* --------------------------------------------------------------------------
* Two plain inverters stand in for buf_8 and buf_4, which cost 22 and 10
* devices in every whole-modulator time point. The nfets keep the cells'
* 0.65 um fingers as separate devices. Drawn as one wide device, they fall
* in the kit's model bin for 1 to 7 um at 0.15 um, which needs about twice
* the Newton iterations at each clock edge at ff and -40 C. The plain pfets
* are stronger than the cells' hvt ones, so the output pfets are narrower
* and keep the cells' rise times, on which the non-overlap at ff_cold
* depends.

.subckt clkdrv8 VDD VSS IN OUT
XN10 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ three fingers of buf_8
XN11 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN12 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1 mid IN  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58    $ three 1 um fingers
XN20 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ eight fingers, fall in 1.4 ns into 2 pF at tt
XN21 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN22 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN23 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN24 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN25 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN26 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN27 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.6  as=1.6  pd=11.58 ps=11.58   $ rises in about 4 ns, as the cell's 8 um of hvt
.ends clkdrv8

.subckt clkdrv4 VDD VSS IN OUT
XN10 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ input stage of buf_4, light on the RC nodes
XP1 mid IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XN20 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ four fingers of buf_4
XN21 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN22 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XN23 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58    $ rise time of the cell's 4 um of hvt
.ends clkdrv4

* --------------------------------------------------------------------------
* Divider gate
* --------------------------------------------------------------------------

.subckt divnand A B Y VDD VSS
XN1 Y   A mid VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.18 as=0.09 pd=1.86 ps=0.93    $ nand2_1 widths
XN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.09 as=0.18 pd=0.93 ps=1.86
XP1 Y   A VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP2 Y   B VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends divnand
