* an instance of a subcircuit that the netlist does not hold
.subckt top VDD VSS CK CKB
XA VDD VSS CK CKB leaf
.ends top
