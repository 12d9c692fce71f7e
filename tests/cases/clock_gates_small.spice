* clock gates of known count: two leaves, m, a cell's second input and a resistor
.subckt top VDD VSS CK CKB
XA VDD VSS CK CKB leaf
XB VDD VSS CK CKB leaf
XN out CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3
XI VSS CK VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1
XR CK mid VSS sky130_fd_pr__res_high_po_0p35 l=10
CW CK VSS 5f
.ends top

.subckt leaf VDD VSS G GB
XP out GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XN out G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29
XD G VSS VSS VDD VDD z sky130_fd_sc_hd__inv_1
XS out ck VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends leaf
