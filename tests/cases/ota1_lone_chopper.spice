* ==========================================================================
* ota1_lone_chopper.spice  input chopper with one switch left unpaired
* ==========================================================================
.subckt ota1 VDD VSS INP INN CHA CHB GA GB
XMSI1 GA CHA INP VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
XMSI3 GA CHB INN VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
XMSI4 GB CHB INP VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
.ends ota1
