dcmean  whole modulator from the supply ramp on a DC bridge input
* ==========================================================================
* dcmean.sp  whole modulator from the supply ramp on a DC bridge input
* ==========================================================================
.include ../circuits/modulator.spice

.param vin=0
.param tclk=976.5625n
.param tramp=2u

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

* control inputs: TRIM = 16, no reset, no input short
vt4  trim4 0 pwl(0 0 {tramp} {vdd})
vt0  trim0 0 0
vt1  trim1 0 0
vt2  trim2 0 0
vt3  trim3 0 0
vrst rst 0 0
vcal cal 0 0

xdut vdd 0 clk ibias vrefp vrefn inp inn trim0 trim1 trim2 trim3 trim4 rst cal d0 d1 d2 d3 modulator

* logic loads on the bitstream
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm)
* 2 us ramp, then 160.5 clock cycles
tran 5n 158.74u
wrdata dcmean.dat v(d0) v(d1) v(d2) v(d3) v(vinref) v(vdd) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.wp) v(xdut.wn) v(xdut.vcm)
.endc
.end
