* a MOSFET without its width
.subckt top VDD VSS CK CKB
XN out CK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15
.ends top
