offset  first integrator offset, trim reference and chopper leak
* ==========================================================================
* offset.sp  int1 offset, trim reference and chopper leak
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
* Clock, DAC at y = 0 in two patterns, input short and reset
* --------------------------------------------------------------------------

vclk  clks 0 pulse(0 {vdd} {tstart} 2n 2n {tclk / 2 - 2n} {tclk})
rclk  clks clk 50
xclk  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen
clat  lat  0 20f

* The DAC sits at y = 0 with units 0 and 1 on VREFP and units 2 and 3 on
* VREFN in one cycle, and the other way round in the next, changing 20 ns
* into each cycle with the trim code. Any imbalance of the units then
* alternates with the chopper state, so the fit puts it into the
* difference of the two state offsets and not into their mean: the model
* takes the units of each side from the capacitor deck instead. Held at
* one pattern, a Cs1 unit a tenth short moved x1 by 0.12 V a cycle, and
* the five reads could not fix the leak.
.param tdac = {tstart + 20n}
vd0   d0   0 pulse({vdd} 0 {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd1   d1   0 pulse({vdd} 0 {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd2   d2   0 pulse(0 {vdd} {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd3   d3   0 pulse(0 {vdd} {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd0b  d0b  0 pulse(0 {vdd} {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd1b  d1b  0 pulse(0 {vdd} {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd2b  d2b  0 pulse({vdd} 0 {tdac} 2n 2n {tclk - 2n} {2 * tclk})
vd3b  d3b  0 pulse({vdd} 0 {tdac} 2n 2n {tclk - 2n} {2 * tclk})

vcal  cal  0 {vdd}
vrst  rst  0 pwl(0 {vdd} {tstart + 20n} {vdd} {tstart + 22n} 0)

* --------------------------------------------------------------------------
* Trim code of each cycle
* --------------------------------------------------------------------------
* Cycle n starts at tstart + (n - 1) tclk, and the code changes 20 ns
* later, while int1 samples, as the engine changes it. Cycles 1 to 5
* integrate codes 31, 0, 0, 31 and 31 with no reset between, one cycle
* each, so that x1 swings to about +4 mV, then to -4 mV and back.
.param t2 = {tstart + tclk + 20n}
.param t4 = {t2 + 2 * tclk}

vt0   trim0 0 pwl(0 {vdd} {t2} {vdd} {t2 + 2n} 0 {t4} 0 {t4 + 2n} {vdd})
vt1   trim1 0 pwl(0 {vdd} {t2} {vdd} {t2 + 2n} 0 {t4} 0 {t4 + 2n} {vdd})
vt2   trim2 0 pwl(0 {vdd} {t2} {vdd} {t2 + 2n} 0 {t4} 0 {t4 + 2n} {vdd})
vt3   trim3 0 pwl(0 {vdd} {t2} {vdd} {t2 + 2n} 0 {t4} 0 {t4 + 2n} {vdd})
vt4   trim4 0 pwl(0 {vdd} {t2} {vdd} {t2 + 2n} 0 {t4} 0 {t4 + 2n} {vdd})

xint  vdd 0 ib1 inp inn vcm vcmi vrefp vrefn vtp trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d0b d1b d2b d3b p1 p1b p1d p1db p2 p2b p2d p2db cha chb rst cal x1p x1n int1
cl1p  x1p  0 420f
cl1n  x1n  0 420f

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The run starts in phi2 with the integrators in reset, which ends 20 ns
* into the first cycle. The summing nodes start at VCMI, the chopper
* divider in a set state, and the common-mode control from a servo that
* opens 1 ns into the run.

.ic v(xint.sp)={vcmi} v(xint.sn)={vcmi} v(xclk.chq)={vdd}
esrv  srv 0 vol='vdd - 1.25 + 100 * (0.5 * (v(x1p) + v(x1n)) - v(vcm))'
ssrv  srv xint.cmc gsrv 0 servo
vgsrv gsrv 0 pwl(0 1 1n 1 2n 0)
.model servo sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Gear, because with the trapezoidal method a step across phi2's falling
* edge flipped the divider's master latch at ff_cold with one mismatch
* seed, and because trapezoidal steps moved single trim reads by up to
* 100 uV at ff_cold.
.option method=gear

* x1 and the code are read at the end of phi1 of cycles 2 to 6. Each step
* of x1 is one integration, in the chopper state read with it. The first
* integration after the reset is left out, since it read up to 13 uV off
* the later ones at ff_cold.
.control
set noaskquit
save v(x1p) v(x1n) v(cha) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
let tstop = tstart + 5.5 * tclk
tran 20n $&tstop 0 50n
let x1 = v(x1p) - v(x1n)
let n = 2
while n <= 6
  let t = tstart + (n - 0.55) * tclk
  meas tran x1_now find x1 at=$&t
  meas tran chop_now find v(cha) at=$&t
  echo "x1_$&n = $&x1_now"
  echo "chop_$&n = $&chop_now"
  meas tran bit0 find v(trim0) at=$&t
  meas tran bit1 find v(trim1) at=$&t
  meas tran bit2 find v(trim2) at=$&t
  meas tran bit3 find v(trim3) at=$&t
  meas tran bit4 find v(trim4) at=$&t
  echo "code_$&n = $&bit0 $&bit1 $&bit2 $&bit3 $&bit4"
  let n = n + 1
end
rusage all
.endc
.end
