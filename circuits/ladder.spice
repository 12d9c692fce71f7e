* ==========================================================================
* ladder.spice  reference ladder, threshold taps and common modes
* ==========================================================================

.subckt ladder VREFP VREFN VSS R3P R1P VTP VCM R1N R3N VCMI

* Every element is one 6.25 kohm unit (0.69 x 12.155 um, about 62.5 mV).
* The fine pieces next to VCM are units in parallel, so every ratio is set
* by unit matching rather than by the end resistance.

* upper coarse segments, 62.5 mV each
XRU7  VREFP NP7   VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 6.25 kohm unit, body sigma 0.7%
XRU6  NP7   NP6   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU5  NP6   NP5   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU4  NP5   NP4   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU3  NP4   R3P   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU2  R3P   NP2   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRU1  NP2   R1P   VSS sky130_fd_pr__res_high_po_0p69 l=12.155

* upper fine pieces, 20.8, 20.8, 6.9, 6.9 and 6.9 mV
* VTP sits two 9-unit pieces above VCM (13.9 mV), so that the trim span
* clears 3.7 mV with the low-cap LSB. The pieces add up to one unit, which
* keeps R1P and every other tap where it was.
XRFP0A R1P   NF1   VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 3 units in parallel
XRFP0B R1P   NF1   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP0C R1P   NF1   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1A NF1   NF2   VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 3 units in parallel
XRFP1B NF1   NF2   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP1C NF1   NF2   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2A NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 9 units in parallel
XRFP2B NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2C NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2D NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2E NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2F NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2G NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2H NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP2I NF2   VTP   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3A VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 9 units in parallel
XRFP3B VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3C VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3D VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3E VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3F VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3G VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3H VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP3I VTP   NT    VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4A NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155   $ 9 units in parallel
XRFP4B NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4C NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4D NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4E NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4F NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4G NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4H NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155
XRFP4I NT    VCM   VSS sky130_fd_pr__res_high_po_0p69 l=12.155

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
