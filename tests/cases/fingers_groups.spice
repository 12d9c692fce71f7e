* fingers_groups.spice  parallel fingers, dummies and devices that stay apart
.subckt pair VDD VSS INP INN OUTP OUTN TAIL BIAS
* input pair, four fingers a side, two of them flipped
X0 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.5
X1 TAIL INP OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.29 ps=2.58 w=1 l=0.5
X2 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58   $ finger at the edge
+ as=0.29 ps=2.58 w=1 l=0.5
X3 tail inp outp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 TAIL INN OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5

* tail source, already a multiple
X6 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=2 l=1 m=2
X7 VSS BIAS TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.6 ps=4 w=2 l=1

* loads in one bin, widths in two notations
X8 OUTP BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
X9 OUTP BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=650000u l=150000u

* dummies
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.5
X11 vdd VDD Vdd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X12 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5

C0 OUTP VSS 5f
.ends pair

.subckt top VDD VSS INP INN OUTP OUTN TAIL BIAS
* project subcircuit, repeated and never merged
XA VDD VSS INP INN OUTP OUTN TAIL BIAS pair
XB VDD VSS INP INN OUTP OUTN TAIL BIAS pair
.ends top
