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
* Time-step breakpoints through each latch decision
* --------------------------------------------------------------------------
* The strobe comes from clkgen, so it is no breakpoint of its own. Steps of
* 0.5 ns across the latch's regeneration still settled some latches on the
* wrong side, steps of a nanosecond settled most of them so, and steps of
* 2 to 3 ns through clkgen's delay chain moved LAT by 2 ns. This source
* drives nothing. Its corners follow the chain from 2 ns after the falling
* clock edge in eight steps that scale with its delay, hold the step at
* 0.1 ns from 0.6 ns before LAT rises to 1.4 ns after, and release it by
* 3 ns after. LAT rises 7.4 ns (ff_cold) to 15.8 ns (ss_cold) after the
* edge, so dcmean.py sets tlat from a short clkgen run at the bench's
* corner.
*
* A trapezoidal step of 2 to 7 ns across the rise of phi2 or P2D, where
* the chopper divider's master opens and the network's switches move, let
* Newton's method settle the divider's closed slave latch in its other
* state. A breakpoint 3 ns ahead of each phase's rise restarts the step
* small there. Steps held at 0.5 ns through the edges of phi1 and phi2
* cost half as many time points again. The same clkgen run gives tp2 and
* tp2d, the rise of phi2 and P2D after the falling clock edge, and tp1 and
* tp1d, those of phi1 and P1D after the rising one.
.param tlat  = 9.6n
.param tp2   = 44n
.param tp2d  = 52n
.param tp1   = 31n
.param tp1d  = 39n
.param tedge = {tramp + tclk / 2}
.param tpre  = {(tlat - 3n) / 8}
.param tphi2 = {tedge + tp2}
.param tphi1 = {tedge + tclk / 2 + tp1}
vbrk brk 0 pwl(0 0 {tedge + 2n} 0
+ {tedge + 2n + tpre} 0 {tedge + 2n + 2 * tpre} 0 {tedge + 2n + 3 * tpre} 0 {tedge + 2n + 4 * tpre} 0
+ {tedge + 2n + 5 * tpre} 0 {tedge + 2n + 6 * tpre} 0 {tedge + 2n + 7 * tpre} 0 {tedge + tlat - 1n} 0
+ {tedge + tlat - 0.6n} 0 {tedge + tlat - 0.5n} 0 {tedge + tlat - 0.4n} 0 {tedge + tlat - 0.3n} 0 {tedge + tlat - 0.2n} 0 {tedge + tlat - 0.1n} 0 {tedge + tlat} 0
+ {tedge + tlat + 0.1n} 0 {tedge + tlat + 0.2n} 0 {tedge + tlat + 0.3n} 0 {tedge + tlat + 0.4n} 0 {tedge + tlat + 0.5n} 0 {tedge + tlat + 0.6n} 0 {tedge + tlat + 0.7n} 0
+ {tedge + tlat + 0.8n} 0 {tedge + tlat + 0.9n} 0 {tedge + tlat + 1n} 0 {tedge + tlat + 1.1n} 0 {tedge + tlat + 1.2n} 0 {tedge + tlat + 1.3n} 0 {tedge + tlat + 1.4n} 0
+ {tedge + tlat + 2n} 0 {tedge + tlat + 3n} 0
+ {tphi2 - 3n} 0 {tedge + tp2d - 3n} 0 {tphi1 - 3n} 0 {tedge + tclk / 2 + tp1d - 3n} 0
+ {tedge + 2n + tclk} 0) r={tedge + 2n}
rbrk brk 0 1k

xdut vdd 0 clk ibias vrefp vrefn inp inn trim0 trim1 trim2 trim3 trim4 rst cal d0 d1 d2 d3 modulator

* logic loads on the bitstream
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

* KLU solves this netlist 1.4 times faster than Sparse. Between the strobe
* windows the local error control sets the pace, up to 50 ns. The relaxed
* truncation error (trtol = 20) holds every figure, since the set-reset
* latches are open only in the short strobe STB and no later step can swap
* a held decision. The trapezoidal rule needs about a quarter fewer
* Newton iterations than gear with this window, since it rejects few
* steps.
.option klu trtol=20 method=trap

.control
set wr_singlescale
set wr_vecnames
save v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm) v(xdut.lat) v(xdut.cha) v(xdut.xq.xc0.dp) v(xdut.xq.xc0.dn) v(xdut.xq.xc1.dp) v(xdut.xq.xc1.dn) v(xdut.xq.xc2.dp) v(xdut.xq.xc2.dn) v(xdut.xq.xc3.dp) v(xdut.xq.xc3.dn)
* 2 us ramp, 32 start-up cycles, the reset cycle and 128 cycles, ending in phi2
tran 50n 159.72u
let tran_points = length(time)
echo "tran_points = $&tran_points"
wrdata dcmean.dat v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm) v(xdut.lat) v(xdut.cha) v(xdut.xq.xc0.dp) v(xdut.xq.xc0.dn) v(xdut.xq.xc1.dp) v(xdut.xq.xc1.dn) v(xdut.xq.xc2.dp) v(xdut.xq.xc2.dn) v(xdut.xq.xc3.dp) v(xdut.xq.xc3.dn)
rusage all
.endc
.end
