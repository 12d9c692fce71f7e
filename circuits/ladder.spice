* ==========================================================================
* ladder.spice  reference ladder, threshold taps and common modes
* ==========================================================================

.subckt ladder VREFP VREFN VSS R3P R1P VTP VCM R1N R3N VCMI

* Every element is one 6.25 kohm unit (0.69 x 12.155 um, about 62.5 mV).
* The 12.5 mV pieces next to VCM are five units in parallel, so every
* ratio is set by unit matching rather than by the end resistance.

* upper coarse segments, 62.5 mV each
XRU7  VREFP NP7   VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 6.25 kohm unit, body sigma 0.7%
XRU6  NP7   NP6   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU5  NP6   NP5   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU4  NP5   NP4   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU3  NP4   R3P   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU2  R3P   NP2   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU1  NP2   R1P   VSS sky130_fd_pr__res_high_po_0p69 l=12.155

* upper fine pieces, 12.5 mV each
XRFP0A R1P   NP08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP0B R1P   NP08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP0C R1P   NP08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP0D R1P   NP08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP0E R1P   NP08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1A NP08  NP06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1B NP08  NP06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1C NP08  NP06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1D NP08  NP06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1E NP08  NP06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2A NP06  NP04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2B NP06  NP04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2C NP06  NP04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2D NP06  NP04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2E NP06  NP04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3A NP04  VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3B NP04  VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3C NP04  VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3D NP04  VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3E NP04  VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4A VTP   VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4B VTP   VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4C VTP   VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4D VTP   VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4E VTP   VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155

* lower fine pieces, 12.5 mV each
XRFN0A VCM   NN02  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN0B VCM   NN02  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN0C VCM   NN02  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN0D VCM   NN02  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN0E VCM   NN02  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN1A NN02  NN04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN1B NN02  NN04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN1C NN02  NN04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN1D NN02  NN04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN1E NN02  NN04  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN2A NN04  NN06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN2B NN04  NN06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN2C NN04  NN06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN2D NN04  NN06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN2E NN04  NN06  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN3A NN06  NN08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN3B NN06  NN08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN3C NN06  NN08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN3D NN06  NN08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN3E NN06  NN08  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN4A NN08  R1N   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN4B NN08  R1N   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN4C NN08  R1N   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN4D NN08  R1N   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFN4E NN08  R1N   VSS sky130_fd_pr__res_high_po_0p69 l=12.155

* lower coarse segments, 62.5 mV each
XRL1  R1N   NN2   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRL2  NN2   R3N   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRL3  R3N   NN4   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRL4  NN4   NN5   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRL5  NN5   NN6   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRL6  NN6   VCMI  VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRL7  VCMI  VREFN VSS sky130_fd_pr__res_high_po_0p69 l=12.155

* VCM decoupling, 4 pF
XCM0  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 25 kohm source, tau 100 ns with the 4 pF
XCM1  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCM2  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCM3  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCM4  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCM5  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCM6  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCM7  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* VCMI decoupling, 4 pF
XCI0  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 5.9 kohm source, tau 23 ns
XCI1  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI2  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI3  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI4  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI5  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI6  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI7  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends ladder
