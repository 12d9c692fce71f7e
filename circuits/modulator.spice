* ==========================================================================
* modulator.spice  lodrift second-order feed-forward modulator, top level
* ==========================================================================
.include int1.spice
.include int2.spice
.include summer.spice
.include quantizer.spice

.subckt modulator VDD VSS CLK IBIAS VREFP VREFN INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ RST_INT CAL_SHORT D0 D1 D2 D3

* clocks, bias and references
XCLK VDD VSS CLK p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen
XBIA VSS IBIAS ib1 ib2 ibs ibc0 ibc1 ibc2 ibc3 bias
XLAD VREFP VREFN VSS r3p r1p vtp vcm r1n r3n vcmi ladder

* loop
XI1 VDD VSS ib1 INP INN vcm vcmi VREFP VREFN vtp TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 d0b d1b d2b d3b p1 p1b p1d p1db p2 p2b p2d p2db cha chb RST_INT CAL_SHORT x1p x1n int1
XI2 VDD VSS ib2 x1p x1n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db RST_INT x2p x2n int2
XSU VDD VSS ibs INP INN x1p x1n x2p x2n vcm vcmi p1 p1b p2 p2b p2d CAL_SHORT wp wn summer
XQ  VDD VSS ibc0 ibc1 ibc2 ibc3 wp wn r3p r1p r1n r3n p1 p1b p2 p2b lat stb
+ D0 D1 D2 D3 d0b d1b d2b d3b quantizer

* wire estimates
CWX1P x1p VSS 30f   $ int1 to int2 and summer
CWX1N x1n VSS 30f
CWVCM vcm VSS 50f   $ shared reference runs
CWVCI vcmi VSS 50f

.ends modulator
