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
* 0.5 ns from 5 to 15 ns after each falling clock edge, around LAT rising
* 5.7 ns (ff_cold) to 13.3 ns (ss_cold) after it, while the latch decides.
.param tw = {tramp + tclk / 2 + 5n}
vbrk brk 0 pwl(0 0 {tw} 0
+ {tw + 0.5n} 0 {tw + 1n} 0 {tw + 1.5n} 0 {tw + 2n} 0 {tw + 2.5n} 0 {tw + 3n} 0 {tw + 3.5n} 0 {tw + 4n} 0 {tw + 4.5n} 0 {tw + 5n} 0
+ {tw + 5.5n} 0 {tw + 6n} 0 {tw + 6.5n} 0 {tw + 7n} 0 {tw + 7.5n} 0 {tw + 8n} 0 {tw + 8.5n} 0 {tw + 9n} 0 {tw + 9.5n} 0 {tw + 10n} 0
+ {tw + tclk} 0) r={tw}
rbrk brk 0 1k

xdut vdd 0 clk ibias vrefp vrefn inp inn trim0 trim1 trim2 trim3 trim4 rst cal d0 d1 d2 d3 modulator

* logic loads on the bitstream
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

* KLU solves this netlist 1.4 times faster than Sparse. Between the strobe
* windows the local error control sets the pace, up to 20 ns. The relaxed
* truncation error (trtol = 20) holds every figure, since the set-reset
* latches are open only in the short strobe STB and no later step can swap
* a held decision.
.option klu trtol=20

.control
set wr_singlescale
set wr_vecnames
save v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm) v(xdut.lat) v(xdut.xq.xc0.dp) v(xdut.xq.xc0.dn) v(xdut.xq.xc1.dp) v(xdut.xq.xc1.dn) v(xdut.xq.xc2.dp) v(xdut.xq.xc2.dn) v(xdut.xq.xc3.dp) v(xdut.xq.xc3.dn)
* 2 us ramp, 32 start-up cycles, the reset cycle and 128 cycles, ending in phi2
tran 20n 159.72u
let tran_points = length(time)
echo "tran_points = $&tran_points"
wrdata dcmean.dat v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm) v(xdut.lat) v(xdut.xq.xc0.dp) v(xdut.xq.xc0.dn) v(xdut.xq.xc1.dp) v(xdut.xq.xc1.dn) v(xdut.xq.xc2.dp) v(xdut.xq.xc2.dn) v(xdut.xq.xc3.dp) v(xdut.xq.xc3.dn)
rusage all
.endc
.end
