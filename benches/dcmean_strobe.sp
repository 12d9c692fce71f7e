dcmean_strobe  latch strobe and phase timing of the clock generator
* ==========================================================================
* dcmean_strobe.sp  latch strobe and phase timing of the clock generator
* ==========================================================================
.include clock_load.spice

.param tclk=976.5625n

vdd   vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 100n 2n 2n {tclk / 2 - 2n} {tclk})
rclk  clks clk 50

x1 vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen

* switch gates and wiring of the modulator, on a supply of their own
vddl  vddl 0 {vdd}
vcm   vcm  0 {vdd / 2}
vcmi  vcmi 0 {vdd / 2 - 0.4375}
xload vddl 0 vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clock_load

.option klu
.control
set num_threads=1
tran 0.2n 2.3u

* second falling clock edge, 100 ns + 1.5 tclk, and the rising one after it
let edge = 1.56484375e-6
let next = edge + 488.28125e-9
meas tran lat_rise when v(lat)={vdd / 2} rise=1 td=1.5u
meas tran p2_rise when v(p2)={vdd / 2} rise=1 td=1.5u
meas tran p2d_rise when v(p2d)={vdd / 2} rise=1 td=1.5u
meas tran p1_rise when v(p1)={vdd / 2} rise=1 td=1.9u
meas tran p1d_rise when v(p1d)={vdd / 2} rise=1 td=1.9u
let lat_after = (lat_rise - edge) * 1e9
let p2_after = (p2_rise - edge) * 1e9
let p2d_after = (p2d_rise - edge) * 1e9
let p1_after = (p1_rise - next) * 1e9
let p1d_after = (p1d_rise - next) * 1e9
echo "lat_after_ns = $&lat_after"
echo "p2_after_ns = $&p2_after"
echo "p2d_after_ns = $&p2d_after"
echo "p1_after_ns = $&p1_after"
echo "p1d_after_ns = $&p1d_after"
.endc
.end
