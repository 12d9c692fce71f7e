int1 settling of a full DAC step
* ==========================================================================
* settle.sp  int1 full-step settling in phi2
* ==========================================================================
* One reset cycle, then x1 is taken to -0.5 V with u = +0.5 V and y = +1 V.
* The next phi2 applies y = -0.5 V, so x1 steps by u - y = +1 V to +0.5 V.
* The clock then stays low, so this last phi2 lasts to the end of the run
* and gives the final value.
.include ../circuits/int1.spice
.include ../circuits/int2.spice
.include ../circuits/summer.spice

.param vin    = 0.5
.param tclk   = 976.5625n
.param tstart = 20n
.param tfinal = 1u

* --------------------------------------------------------------------------
* Supplies, bridge, references, bias
* --------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vex   vex 0 {vdd}

* bridge of four 5 kohm arms, unbalanced to vin
r1 vex inp {5k * (1 - vin / vdd)}
r2 inp 0   {5k * (1 + vin / vdd)}
r3 vex inn {5k * (1 + vin / vdd)}
r4 inn 0   {5k * (1 - vin / vdd)}

vrp  refp 0 {vdd / 2 + 0.5}
vrn  refn 0 {vdd / 2 - 0.5}
rrp  refp vrefp 50
rrn  refn vrefn 50
xlad vrefp vrefn 0 r3p r1p vtp vcm r1n r3n vcmi ladder

ibias 0 ibias 10u
xbia 0 ibias ib1 ib2 ibs ibc0 ibc1 ibc2 ibc3 bias
vic0 vdd ibc0 0
vic1 vdd ibc1 0
vic2 vdd ibc2 0
vic3 vdd ibc3 0

* --------------------------------------------------------------------------
* Clock, three cycles, then held low
* --------------------------------------------------------------------------

.param tc1 = {tstart}
.param tc2 = {tstart + tclk}
.param tc3 = {tstart + 2 * tclk}
.param th  = {tclk / 2}
vclk clks 0 pwl(0 0 {tc1} 0 {tc1 + 2n} {vdd} {tc1 + th} {vdd} {tc1 + th + 2n} 0
+ {tc2} 0 {tc2 + 2n} {vdd} {tc2 + th} {vdd} {tc2 + th + 2n} 0
+ {tc3} 0 {tc3 + 2n} {vdd} {tc3 + th} {vdd} {tc3 + th + 2n} 0)
rclk clks clk 50
xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen
clat lat 0 20f

* --------------------------------------------------------------------------
* Control inputs and DAC bits
* --------------------------------------------------------------------------
* TRIM = 16 and no input short. The reset covers the first cycle and is
* released just after the second rising clock edge.
* Thermometer code: y = 0 in the reset cycle, +1 V in the second, -0.5 V
* in the third. The bits change a quarter period into phi1.

vt4  trim4 0 {vdd}
vt0  trim0 0 0
vt1  trim1 0 0
vt2  trim2 0 0
vt3  trim3 0 0
vcal cal 0 0
vrst rst 0 pwl(0 {vdd} {tc2 + 10n} {vdd} {tc2 + 12n} 0)

.param tb2 = {tc2 + tclk / 4}
.param tb3 = {tc3 + tclk / 4}
vs0 s0 0 {vdd}
vs1 s1 0 pwl(0 {vdd} {tb3} {vdd} {tb3 + 2n} 0)
vs2 s2 0 pwl(0 0 {tb2} 0 {tb2 + 2n} {vdd} {tb3} {vdd} {tb3 + 2n} 0)
vs3 s3 0 pwl(0 0 {tb2} 0 {tb2 + 2n} {vdd} {tb3} {vdd} {tb3 + 2n} 0)

* drivers, kit cells as in the quantizer's output
xd0  s0 0 0 vdd vdd d0  sky130_fd_sc_hd__buf_1
xd1  s1 0 0 vdd vdd d1  sky130_fd_sc_hd__buf_1
xd2  s2 0 0 vdd vdd d2  sky130_fd_sc_hd__buf_1
xd3  s3 0 0 vdd vdd d3  sky130_fd_sc_hd__buf_1
xd0b s0 0 0 vdd vdd d0b sky130_fd_sc_hd__inv_1
xd1b s1 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_1
xd2b s2 0 0 vdd vdd d2b sky130_fd_sc_hd__inv_1
xd3b s3 0 0 vdd vdd d3b sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------
* First integrator and its loads
* --------------------------------------------------------------------------

xi1 vdd 0 ib1 inp inn vcm vcmi vrefp vrefn vtp trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d0b d1b d2b d3b p1 p1b p1d p1db p2 p2b p2d p2db cha chb rst cal x1p x1n int1
xi2 vdd 0 ib2 x1p x1n vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst x2p x2n int2
xsu vdd 0 ibs inp inn x1p x1n x2p x2n vcm vcmi p1 p1b p2 p2b p2d cal wp wn summer

* x1 routing, the modulator's wire estimate
cwx1p x1p 0 30f
cwx1n x1n 0 30f

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The summing nodes and the common-mode control of each integrator float
* at DC. The summing nodes start at VCMI. The first integrator's
* common-mode control takes the level that puts x1 at VCM from a servo
* that opens 1 ns into the run, so the run starts as from a settled
* common-mode loop rather than from leakage levels.

.ic v(xi1.sp)={vdd / 2 - 0.4375} v(xi1.sn)={vdd / 2 - 0.4375}
.ic v(xi2.sp)={vdd / 2 - 0.4375} v(xi2.sn)={vdd / 2 - 0.4375}
esrv srv 0 vol='vdd - 1.25 + 100 * (0.5 * (v(x1p) + v(x1n)) - v(vcm))'
ssrv srv xi1.cmc gsrv 0 servo
vgsrv gsrv 0 pwl(0 1 1n 1 2n 0)
.model servo sw vt=0.5 vh=0.1 ron=1 roff=1e12

* x1 moves by less than 1 uV after the first 0.5 us of the last phi2, so
* 1 us of it gives the final value. The time step stays at 0.5 ns. The
* chopper and phase edges come from inside clkgen, where no source
* breakpoint marks them, and steps of 1 ns or more misplaced x1 by 25 mV
* across the chopper edge before the step.
.param tstop = {tc3 + th + 40n + tfinal}
.tran 0.5n {tstop}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(p2) v(vcm)
run
let vod = v(x1p) - v(x1n)
wrdata settle.dat vod v(p2) v(x1p) v(x1n) v(vcm)
rusage time
rusage all
.endc

.end
