* fingers_flipped.spice  two fingers with drain and source swapped
.subckt flipped X Y G B
X0 X G Y B sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5
X1 Y G X B sky130_fd_pr__pfet_01v8 ad=4 pd=40 as=8 ps=80 w=4 l=0.5
.ends flipped
