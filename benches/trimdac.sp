* trimdac: first integrator with the input shorted, offset at each trim code
.include ../circuits/int1.spice

.param tclk=976.5625n
.param b0=0 b1=0 b2=0 b3=0 b4=1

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
vclk clks 0 pulse(0 {vdd} 100n 2n 2n {tclk / 2 - 2n} {tclk})
rclk clks clk 50
xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat cha chb clkgen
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

* trim code, reset for two cycles, input shorted
vt0 trim0 0 {b0 * vdd}
vt1 trim1 0 {b1 * vdd}
vt2 trim2 0 {b2 * vdd}
vt3 trim3 0 {b3 * vdd}
vt4 trim4 0 {b4 * vdd}
vrst rst 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0)
vcal cal 0 {vdd}

xint vdd 0 ib1 inp inn vcm vcmi vrefp vrefn vtp trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d0b d1b d2b d3b p1 p1b p1d p1db p2 p2b p2d p2db cha chb rst cal x1p x1n int1

* next stage: int2 and summer sampling capacitors
cl1p x1p 0 420f
cl1n x1n 0 420f

* x1 at the end of phi1 in cycles 3 and 11, so the chopper is in the same state
.control
set noaskquit
echo "code offset_v" > trimdac.dat
save v(x1p) v(x1n)
let code = 0
while code < 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  tran 10n 11.4u
  let x1 = v(x1p) - v(x1n)
  meas tran x1a find x1 at=3.469u
  meas tran x1b find x1 at=11.282u
  let offset = (x1b - x1a) / 8
  echo "$&code $&offset" >> trimdac.dat
  destroy all
  let code = code + 1
end
.endc
.end
