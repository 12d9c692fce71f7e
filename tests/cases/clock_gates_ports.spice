* an instance with one node short of its subcircuit's ports
.subckt top VDD VSS CK CKB
XA VDD VSS CK leaf
.ends top

.subckt leaf VDD VSS G GB
XN out G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
