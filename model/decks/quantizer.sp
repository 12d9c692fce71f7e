quantizer  comparator offsets and ladder thresholds
* ==========================================================================
* quantizer.sp  comparator offsets at their thresholds, ladder taps
* ==========================================================================
* The phases are held by sources: 300 ns of phi2, in which each comparator
* stores its threshold and preamplifier offset, then 20 ns of non-overlap
* and phi1 to the end. LAT and STB stay low, so the latches stay in reset
* and do not kick the inputs. In phi1 w steps 20 mV below and above each
* nominal threshold, 80 ns a level, and the preamplifier outputs are read
* at the end of each level.
.include ../../circuits/quantizer.spice

.param t2  = 300n
.param t1  = {t2 + 20n}
.param hold = 80n
.param delta = 0.02
.csparam t1 = {t1}
.csparam hold = {hold}
.csparam delta = {delta}

* --------------------------------------------------------------------------
* Supplies, references, bias
* --------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vrp   vrps  0 {vdd / 2 + 0.5}
vrn   vrns  0 {vdd / 2 - 0.5}
rrp   vrps  vrefp 50
rrn   vrns  vrefn 50
ibias vdd   ibias 10u
xbias 0 ibias ib1 ib2 ibs ibc0 ibc1 ibc2 ibc3 bias
vib1  vdd   ib1 0
vib2  vdd   ib2 0
vibs  vdd   ibs 0
xlad  vrefp vrefn 0 r3p r1p vtp vcm r1n r3n vcmi ladder

* --------------------------------------------------------------------------
* Phases, 2 ns edges
* --------------------------------------------------------------------------

vp2   p2    0 pwl(0 {vdd} {t2} {vdd} {t2 + 2n} 0)
vp2b  p2b   0 pwl(0 0 {t2} 0 {t2 + 2n} {vdd})
vp1   p1    0 pwl(0 0 {t1} 0 {t1 + 2n} {vdd})
vp1b  p1b   0 pwl(0 {vdd} {t1} {vdd} {t1 + 2n} 0)
vlat  lat   0 0
vstb  stb   0 0

* --------------------------------------------------------------------------
* w, below and above each nominal threshold in turn
* --------------------------------------------------------------------------

.param ta = {t1 + 2 * hold}
vw    wd    0 pwl(0 0 {ta} 0
+ {ta + 1n}          {-0.375 - delta} {ta + hold}     {-0.375 - delta}
+ {ta + hold + 1n}   {-0.375 + delta} {ta + 2 * hold} {-0.375 + delta}
+ {ta + 2 * hold + 1n} {-0.125 - delta} {ta + 3 * hold} {-0.125 - delta}
+ {ta + 3 * hold + 1n} {-0.125 + delta} {ta + 4 * hold} {-0.125 + delta}
+ {ta + 4 * hold + 1n} {0.125 - delta}  {ta + 5 * hold} {0.125 - delta}
+ {ta + 5 * hold + 1n} {0.125 + delta}  {ta + 6 * hold} {0.125 + delta}
+ {ta + 6 * hold + 1n} {0.375 - delta}  {ta + 7 * hold} {0.375 - delta}
+ {ta + 7 * hold + 1n} {0.375 + delta}  {ta + 8 * hold} {0.375 + delta})
ewp   wp    0 vol='vdd / 2 + 0.5 * v(wd)'
ewn   wn    0 vol='vdd / 2 - 0.5 * v(wd)'

xq vdd 0 ibc0 ibc1 ibc2 ibc3 wp wn r3p r1p r1n r3n p1 p1b p2 p2b lat stb
+ d0 d1 d2 d3 d0b d1b d2b d3b quantizer
cl0   d0  0 5f
cl1   d1  0 5f
cl2   d2  0 5f
cl3   d3  0 5f

.control
set noaskquit
op
let vref = v(vrefp) - v(vrefn)
let threshold_0 = v(r3n) - v(r3p)
let threshold_1 = v(r1n) - v(r1p)
let threshold_2 = v(r1p) - v(r1n)
let threshold_3 = v(r3p) - v(r3n)
echo "vref = $&vref"
echo "threshold_0 = $&threshold_0"
echo "threshold_1 = $&threshold_1"
echo "threshold_2 = $&threshold_2"
echo "threshold_3 = $&threshold_3"

let tstop = t1 + 10 * hold
tran 1n $&tstop 0 2n
let pre0 = v(xq.xc0.dp) - v(xq.xc0.dn)
let pre1 = v(xq.xc1.dp) - v(xq.xc1.dn)
let pre2 = v(xq.xc2.dp) - v(xq.xc2.dn)
let pre3 = v(xq.xc3.dp) - v(xq.xc3.dn)
foreach k 0 1 2 3
  let tlow = t1 + (3 + 2 * $k) * hold - 1n
  let thigh = t1 + (4 + 2 * $k) * hold - 1n
  meas tran w_low find v(wd) at=$&tlow
  meas tran w_high find v(wd) at=$&thigh
  meas tran pre_low find pre$k at=$&tlow
  meas tran pre_high find pre$k at=$&thigh
  echo "cmp{$k}_w_low = $&w_low"
  echo "cmp{$k}_w_high = $&w_high"
  echo "cmp{$k}_pre_low = $&pre_low"
  echo "cmp{$k}_pre_high = $&pre_high"
end
rusage all
.endc
.end
