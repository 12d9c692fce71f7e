dcmean  whole modulator from the supply ramp on a DC bridge input
* ==========================================================================
* dcmean.sp  whole modulator from the supply ramp on a DC bridge input
* ==========================================================================
.include ../circuits/modulator.spice

.param vin=0
.param tclk=976.5625n
.param tramp=2u
.param startup=32
.param tcontrol=5n

* supply and bridge excitation, separate sources
vdd   vdd 0 pwl(0 0 {tramp} {vdd})
vex   vex 0 pwl(0 0 {tramp} {vdd})

* bridge of four 5 kohm arms, unbalanced to vin
r1 vex inp {5k * (1 - vin / vdd)}
r2 inp 0   {5k * (1 + vin / vdd)}
r3 vex inn {5k * (1 + vin / vdd)}
r4 inn 0   {5k * (1 - vin / vdd)}
vvin vinref 0 {vin}

* references and bias
vrp  refp 0 pwl(0 0 {tramp} {vdd / 2 + 0.5})
vrn  refn 0 pwl(0 0 {tramp} {vdd / 2 - 0.5})
rrp  refp vrefp 50
rrn  refn vrefn 50
ibias 0 ibias pwl(0 0 {tramp} 10u)

* clock, 50 ohm and 2 ns edges
vclk clks 0 pulse(0 {vdd} {tramp} 2n 2n {tclk / 2 - 2n} {tclk})
rclk clks clk 50

* control inputs: TRIM = 16, no input short
vt4  trim4 0 pwl(0 0 {tramp} {vdd})
vt0  trim0 0 0
vt1  trim1 0 0
vt2  trim2 0 0
vt3  trim3 0 0
vcal cal 0 0

* --------------------------------------------------------------------------
* Integrator reset
* --------------------------------------------------------------------------
* RST_INT follows the supply up and falls just after the first rising
* clock edge, as the calibration engine holds it through its own reset, so
* the run starts from a known state and not from numerical noise. It is
* high again for cycle 32 alone, after the start-up cycles and just ahead
* of the 128-cycle window. Both edges come tcontrol after a rising clock
* edge, where the engine's outputs change.
.param trelease = {tramp + tcontrol}
.param treset   = {tramp + startup * tclk + tcontrol}
vrst rst 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 2n} 0
+ {treset} 0 {treset + 2n} {vdd} {treset + tclk} {vdd} {treset + tclk + 2n} 0)

* --------------------------------------------------------------------------
* Time-step breakpoints through each latch strobe
* --------------------------------------------------------------------------
* The strobe comes from clkgen, so it is no breakpoint of its own, and with
* nanosecond steps the solver stepped across it and settled the latches on
* the wrong side. This source drives nothing. Its corners hold the step near
* 0.5 ns from 3 to 22 ns after each falling clock edge, which covers the
* strobe at every corner.
.param tw = {tramp + tclk / 2 + 3n}
vbrk brk 0 pwl(0 0 {tw} 0
+ {tw + 0.5n} 0 {tw + 1n} 0 {tw + 1.5n} 0 {tw + 2n} 0 {tw + 2.5n} 0 {tw + 3n} 0
+ {tw + 3.5n} 0 {tw + 4n} 0 {tw + 4.5n} 0 {tw + 5n} 0 {tw + 5.5n} 0 {tw + 6n} 0
+ {tw + 6.5n} 0 {tw + 7n} 0 {tw + 7.5n} 0 {tw + 8n} 0 {tw + 8.5n} 0 {tw + 9n} 0
+ {tw + 9.5n} 0 {tw + 10n} 0 {tw + 10.5n} 0 {tw + 11n} 0 {tw + 11.5n} 0 {tw + 12n} 0
+ {tw + 12.5n} 0 {tw + 13n} 0 {tw + 13.5n} 0 {tw + 14n} 0 {tw + 14.5n} 0 {tw + 15n} 0
+ {tw + 15.5n} 0 {tw + 16n} 0 {tw + 16.5n} 0 {tw + 17n} 0 {tw + 17.5n} 0 {tw + 18n} 0
+ {tw + 18.5n} 0 {tw + 19n} 0
+ {tw + tclk} 0) r={tw}
rbrk brk 0 1k

xdut vdd 0 clk ibias vrefp vrefn inp inn trim0 trim1 trim2 trim3 trim4 rst cal d0 d1 d2 d3 modulator

* logic loads on the bitstream
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

* KLU solves this netlist 1.4 times faster than Sparse. The 10 ns step lets
* the local error control set the pace between edges. trtol = 20 and a
* strobe window cut to 4 ns ran in 283 to 308 s, but steps of 2 to 5 ns
* after that window let decided set-reset latches swap states before phi2,
* and one run at tt then read 100 start-up cycles. The trapezoidal method
* held the ota2 output common mode 50 to 150 mV off at ss_cold.
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm)
* 2 us ramp, 32 start-up cycles, the reset cycle and 128 cycles, ending in phi2
tran 10n 159.72u
let tran_points = length(time)
echo "tran_points = $&tran_points"
wrdata dcmean.dat v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm)
rusage all
.endc
.end
