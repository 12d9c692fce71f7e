trimdac  first integrator offset at each trim code
* ==========================================================================
* trimdac.sp  first integrator offset at each trim code
* ==========================================================================
.include ../circuits/int1.spice

.param tclk=976.5625n
.param tstart=100n

vdd  vdd 0 {vdd}
vex  vex 0 {vdd}

* balanced bridge, shorted away by CAL_SHORT
r1 vex inp 5k
r2 inp 0   5k
r3 vex inn 5k
r4 inn 0   5k

* references, ladder and bias
vrp  refp 0 {vdd / 2 + 0.5}
vrn  refn 0 {vdd / 2 - 0.5}
rrp  refp vrefp 50
rrn  refn vrefn 50
xlad vrefp vrefn 0 r3p r1p vtp vcm r1n r3n vcmi ladder
ibias 0 ibias 10u
xbia 0 ibias ib1 ib2 ibs ibc0 ibc1 ibc2 ibc3 bias
vib2 vdd ib2 0
vibs vdd ibs 0
vic0 vdd ibc0 0
vic1 vdd ibc1 0
vic2 vdd ibc2 0
vic3 vdd ibc3 0

* clock
vclk clks 0 pulse(0 {vdd} {tstart} 2n 2n {tclk / 2 - 2n} {tclk})
rclk clks clk 50
xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen
clat lat 0 20f

* DAC at y = 0: two units up, two down
vd0  d0  0 {vdd}
vd1  d1  0 {vdd}
vd2  d2  0 0
vd3  d3  0 0
vd0b d0b 0 0
vd1b d1b 0 0
vd2b d2b 0 {vdd}
vd3b d3b 0 {vdd}

* --------------------------------------------------------------------------
* Trim code, reset and input short
* --------------------------------------------------------------------------
* The first 14 cycles are one reset, while the output common mode settles
* from the power-up operating point. Each code then lasts three cycles: x1
* is read at the end of phi1 of the first and of the third, two
* integrations apart, and the reset follows in phi2 of the third. Both
* reads of a code fall in the same phase and chopper state, so the chopped
* ota1 offset cancels from the difference.
.param tcode = {3 * tclk}
.param tfirst = {tstart + 20n + 14 * tclk}
.param treset = {tfirst + 2.5 * tclk}
.csparam tclk = {tclk}
.csparam tstart = {tstart}
vt0 trim0 0 pulse(0 {vdd} {tfirst - tclk / 2 + 1 * tcode} 2n 2n {1 * tcode - 2n} {2 * tcode})
vt1 trim1 0 pulse(0 {vdd} {tfirst - tclk / 2 + 2 * tcode} 2n 2n {2 * tcode - 2n} {4 * tcode})
vt2 trim2 0 pulse(0 {vdd} {tfirst - tclk / 2 + 4 * tcode} 2n 2n {4 * tcode - 2n} {8 * tcode})
vt3 trim3 0 pulse(0 {vdd} {tfirst - tclk / 2 + 8 * tcode} 2n 2n {8 * tcode - 2n} {16 * tcode})
vt4 trim4 0 pulse(0 {vdd} {tfirst - tclk / 2 + 16 * tcode} 2n 2n {16 * tcode - 2n} {32 * tcode})
vrst rst 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + 2n} 0 {treset} 0
+ {treset + 2n} {vdd} {tfirst + tcode} {vdd}) r={tfirst}
vcal cal 0 {vdd}

xint vdd 0 ib1 inp inn vcm vcmi vrefp vrefn vtp trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d0b d1b d2b d3b p1 p1b p1d p1db p2 p2b p2d p2db cha chb rst cal x1p x1n int1

* next stage: int2 and summer sampling capacitors
cl1p x1p 0 420f
cl1n x1n 0 420f

* --------------------------------------------------------------------------
* Offset at each code
* --------------------------------------------------------------------------
* Gear, although the trapezoidal method needs about 40% fewer Newton
* iterations on this sweep. With trap the codes at ff_cold moved by up to
* 120 uV from one time-step sequence to another, and at ss_cold a step
* across the divider's slave latch left the chopper unswitched for a code.
* The chopper level is kept at the three reads of each code, and the post
* script refuses a sweep in which any code was not chopped.
.option method=gear

.control
set noaskquit
set num_threads=1
save v(x1p) v(x1n) v(cha)
tran 20n 107.2u
let x1 = v(x1p) - v(x1n)
echo "code offset_v" > trimdac.dat
echo "code chop_first chop_second chop_third" > trimdac_chop.dat
let code = 0
while code < 32
  let edge = tstart + (14 + 3 * code) * tclk
  let ta = edge + 0.45 * tclk
  let tb = edge + 2.45 * tclk
  let tm = ta + tclk
  meas tran x1a find x1 at=$&ta
  meas tran x1b find x1 at=$&tb
  meas tran chopa find v(cha) at=$&ta
  meas tran chopm find v(cha) at=$&tm
  meas tran chopb find v(cha) at=$&tb
  let offset = (x1b - x1a) / 2
  echo "$&code $&offset" >> trimdac.dat
  echo "$&code $&chopa $&chopm $&chopb" >> trimdac_chop.dat
  let code = code + 1
end
rusage all
.endc
.end
