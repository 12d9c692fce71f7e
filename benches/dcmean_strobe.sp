dcmean_strobe  latch strobe timing of the clock generator
* ==========================================================================
* dcmean_strobe.sp  latch strobe timing of the clock generator
* ==========================================================================
.param tclk=976.5625n

vdd   vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 100n 2n 2n {tclk / 2 - 2n} {tclk})
rclk  clks clk 50

x1 vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen

* switch-gate loads of the modulator
cp1   p1   0 2p
cp1b  p1b  0 2p
cp2   p2   0 2p
cp2b  p2b  0 2p
cp1d  p1d  0 1p
cp1db p1db 0 1p
cp2d  p2d  0 1p
cp2db p2db 0 1p
ccha  cha  0 0.5p
cchb  chb  0 0.5p

* strobe inputs of the four comparators
xl0 lat 0 0 vdd vdd latb0 sky130_fd_sc_hd__inv_2
xl1 lat 0 0 vdd vdd latb1 sky130_fd_sc_hd__inv_2
xl2 lat 0 0 vdd vdd latb2 sky130_fd_sc_hd__inv_2
xl3 lat 0 0 vdd vdd latb3 sky130_fd_sc_hd__inv_2
cs  stb  0 30f

.option klu
.control
tran 0.1n 3.2u
* third falling clock edge, 100 ns + 2.5 tclk
let edge = 2.54140625e-6
meas tran lat_rise when v(lat)={vdd / 2} rise=1 td=2.5u
let lat_after = (lat_rise - edge) * 1e9
echo "lat_after_ns = $&lat_after"
.endc
.end
