kit  kit devices only
xn d g s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.end
