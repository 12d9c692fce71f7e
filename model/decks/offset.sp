offset  first integrator offset with the input shorted
* ==========================================================================
* offset.sp  int1 input-referred offset at trim code 16
* ==========================================================================
.include ../../circuits/int1.spice

.param tclk   = 976.5625n
.param tstart = 100n
.param vcmi   = {vdd / 2 - 0.4375}
.csparam tclk = {tclk}
.csparam tstart = {tstart}

* --------------------------------------------------------------------------
* Supplies, bridge, references and bias
* --------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vex   vex  0 {vdd}
r1    vex  inp 5k
r2    inp  0   5k
r3    vex  inn 5k
r4    inn  0   5k

vrp   refp 0 {vdd / 2 + 0.5}
vrn   refn 0 {vdd / 2 - 0.5}
rrp   refp vrefp 50
rrn   refn vrefn 50
xlad  vrefp vrefn 0 r3p r1p vtp vcm r1n r3n vcmi ladder
ibias 0 ibias 10u
xbia  0 ibias ib1 ib2 ibs ibc0 ibc1 ibc2 ibc3 bias
vib2  vdd ib2  0
vibs  vdd ibs  0
vic0  vdd ibc0 0
vic1  vdd ibc1 0
vic2  vdd ibc2 0
vic3  vdd ibc3 0

* --------------------------------------------------------------------------
* Clock, DAC at y = 0, code 16, input short and one reset cycle
* --------------------------------------------------------------------------

vclk  clks 0 pulse(0 {vdd} {tstart} 2n 2n {tclk / 2 - 2n} {tclk})
rclk  clks clk 50
xclk  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen
clat  lat  0 20f

vd0   d0   0 {vdd}
vd1   d1   0 {vdd}
vd2   d2   0 0
vd3   d3   0 0
vd0b  d0b  0 0
vd1b  d1b  0 0
vd2b  d2b  0 {vdd}
vd3b  d3b  0 {vdd}

vt0   trim0 0 0
vt1   trim1 0 0
vt2   trim2 0 0
vt3   trim3 0 0
vt4   trim4 0 {vdd}
vcal  cal   0 {vdd}
vrst  rst   0 pwl(0 {vdd} {tstart + tclk + 20n} {vdd} {tstart + tclk + 22n} 0)

xint  vdd 0 ib1 inp inn vcm vcmi vrefp vrefn vtp trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d0b d1b d2b d3b p1 p1b p1d p1db p2 p2b p2d p2db cha chb rst cal x1p x1n int1
cl1p  x1p  0 420f
cl1n  x1n  0 420f

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The run starts in phi2 of a reset cycle. The summing nodes start at VCMI
* and the common-mode control from a servo that opens 1 ns into the run.
* The chopper divider starts in its other state, so that both reads fall
* in the chopper state of the trim benches' reads. At ff_cold the two
* states read 12 uV apart.

.ic v(xint.sp)={vcmi} v(xint.sn)={vcmi} v(xclk.chq)={vdd}
esrv  srv 0 vol='vdd - 1.25 + 100 * (0.5 * (v(x1p) + v(x1n)) - v(vcm))'
ssrv  srv xint.cmc gsrv 0 servo
vgsrv gsrv 0 pwl(0 1 1n 1 2n 0)
.model servo sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Gear, because with the trapezoidal method a step across phi2's falling
* edge flipped the divider's master latch at ff_cold with one mismatch
* seed, and the two reads then fell in different chopper states.
.option method=gear

* x1 is read at the end of phi1 of the first cycle after the reset and two
* cycles later. The two integrations between fall in opposite chopper
* states, so the chopped ota1 offset cancels from the difference.
.control
set noaskquit
save v(x1p) v(x1n) v(vtp) v(vcm) v(cha)
let tstop = tstart + 3.5 * tclk
tran 20n $&tstop 0 50n
let x1 = v(x1p) - v(x1n)
let ta = tstart + 1.45 * tclk
let tb = tstart + 3.45 * tclk
meas tran x1_first find x1 at=$&ta
meas tran x1_last find x1 at=$&tb
meas tran chop_first find v(cha) at=$&ta
meas tran chop_last find v(cha) at=$&tb
meas tran vtp_op find v(vtp) at=0
meas tran vcm_op find v(vcm) at=0
let vt = vtp_op - vcm_op
echo "vt = $&vt"
rusage all
.endc
.end
