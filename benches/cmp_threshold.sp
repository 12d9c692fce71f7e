cmp_threshold  quantizer threshold bench
* ==========================================================================
* cmp_threshold.sp  quantizer thresholds, overload and strobe delay
* ==========================================================================

.include ../circuits/quantizer.spice

.param per = 976.5625n

* ------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VDDQ  VDDQ  0  {vdd}
VRP   VRPS  0  {vdd/2+0.5}
VRN   VRNS  0  {vdd/2-0.5}
RRP   VRPS  VREFP  50
RRN   VRNS  VREFN  50
IBI   VDD   IBIAS  10u

XBIAS 0 IBIAS IB1 IB2 IBS IBC0 IBC1 IBC2 IBC3 bias
VIB1  VDD   IB1   0
VIB2  VDD   IB2   0
VIBS  VDD   IBS   0

XLAD  VREFP VREFN 0 R3P R1P VTP VCM R1N R3N VCMI ladder

* ------------------------------------------------------------------------
* Phases, 2 ns edges
* ------------------------------------------------------------------------
VP1   P1    0  pulse(0 {vdd} 20n 2n 2n 446n {per})
VP1B  P1B   0  pulse({vdd} 0 20n 2n 2n 446n {per})
VP2   P2    0  pulse(0 {vdd} 508.3n 2n 2n 446n {per})
VP2B  P2B   0  pulse({vdd} 0 508.3n 2n 2n 446n {per})
VLAT  LAT   0  pulse(0 {vdd} 472n 2n 2n 496n {per})

* ------------------------------------------------------------------------
* Summer output: held in phi1, reset in phi2, 1 kohm a side
* ------------------------------------------------------------------------
* +0.6 (start-up), T0-5m, T0+5m, T1-5m, T1+5m, T2-5m, T2+5m, T3-5m, T3+5m, +0.6, -0.6
VW    WD    0  pwl(0n 0.6 490n 0.6 500n 0
+ 978.562n 0 983.562n -0.38 1466.56n -0.38 1476.56n 0
+ 1955.12n 0 1960.12n -0.37 2443.12n -0.37 2453.12n 0
+ 2931.69n 0 2936.69n -0.13 3419.69n -0.13 3429.69n 0
+ 3908.25n 0 3913.25n -0.12 4396.25n -0.12 4406.25n 0
+ 4884.81n 0 4889.81n 0.12 5372.81n 0.12 5382.81n 0
+ 5861.38n 0 5866.38n 0.13 6349.38n 0.13 6359.38n 0
+ 6837.94n 0 6842.94n 0.37 7325.94n 0.37 7335.94n 0
+ 7814.5n 0 7819.5n 0.38 8302.5n 0.38 8312.5n 0
+ 8791.06n 0 8796.06n 0.6 9279.06n 0.6 9289.06n 0
+ 9767.62n 0 9772.62n -0.6 10255.6n -0.6 10265.6n 0)
BWP   WPS   0  v = {vdd/2} + v(WD)/2
BWN   WNS   0  v = {vdd/2} - v(WD)/2
RWP   WPS   WP  1k
RWN   WNS   WN  1k

* ------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------
XQ VDDQ 0 IBC0 IBC1 IBC2 IBC3 WP WN R3P R1P R1N R3N P1 P1B P2 P2B LAT
+ D0 D1 D2 D3 D0B D1B D2B D3B quantizer

* output load, a few gates
CL0   D0  0  5f
CL1   D1  0  5f
CL2   D2  0  5f
CL3   D3  0  5f

.tran 0.2n 10.74u

.control
set num_threads=1
run

* Resample on a uniform 0.2 ns grid, so every time maps to an index.
linearize v(vdd) v(lat) v(d0) v(d1) v(d2) v(d3) v(vrps) v(vrns) v(r3p) v(r1p) v(vtp) v(vcm) v(r1n) v(r3n) v(vcmi) i(vddq)
let step = time[1] - time[0]
let period = 976.5625e-9
let half = v(vdd)[0]/2

* ------------------------------------------------------------------------
* Cases and thresholds
* ------------------------------------------------------------------------
let wcase = vector(11)
let wcase[0] = 0.6
let wcase[1] = -0.38
let wcase[2] = -0.37
let wcase[3] = -0.13
let wcase[4] = -0.12
let wcase[5] = 0.12
let wcase[6] = 0.13
let wcase[7] = 0.37
let wcase[8] = 0.38
let wcase[9] = 0.6
let wcase[10] = -0.6
let tcmp = vector(4)
let tcmp[0] = -0.375
let tcmp[1] = -0.125
let tcmp[2] = 0.125
let tcmp[3] = 0.375

* ------------------------------------------------------------------------
* Decisions and strobe delay
* ------------------------------------------------------------------------
let state = vector(4)
let errors = 0
let worst = 0
let dk = v(d0)

let n = 0
while n lt 11
  let isample = floor((n*period + 700e-9)/step)

  let j = floor((n*period + 440e-9)/step)
  while v(lat)[j+1] lt half
    let j = j + 1
  end
  let tlat = time[j] + step*(half - v(lat)[j])/(v(lat)[j+1] - v(lat)[j])

  let k = 0
  while k lt 4
    if k eq 0
      let dk = v(d0)
    end
    if k eq 1
      let dk = v(d1)
    end
    if k eq 2
      let dk = v(d2)
    end
    if k eq 3
      let dk = v(d3)
    end
    let bit = dk[isample] gt half
    let want = wcase[n] gt tcmp[k]
    if bit ne want
      let errors = errors + 1
    end
    if (n gt 0) & (bit ne state[k])
      let m = j
      while (dk[m+1] gt half) ne bit
        let m = m + 1
      end
      let tout = time[m] + step*(half - dk[m])/(dk[m+1] - dk[m])
      if tout - tlat gt worst
        let worst = tout - tlat
      end
    end
    let state[k] = bit
    let k = k + 1
  end
  let n = n + 1
end

* ------------------------------------------------------------------------
* Ladder taps at the end of phi2, against the bench references
* ------------------------------------------------------------------------
let iend = floor((5*period + 955e-9)/step)
let mid = (v(vrps)[iend] + v(vrns)[iend])/2
let e_r3p = 1000*(v(r3p)[iend] - mid - 0.1875)
let e_r1p = 1000*(v(r1p)[iend] - mid - 0.0625)
let e_vtp = 1000*(v(vtp)[iend] - mid - 0.0125)
let e_vcm = 1000*(v(vcm)[iend] - mid)
let e_r1n = 1000*(v(r1n)[iend] - mid + 0.0625)
let e_r3n = 1000*(v(r3n)[iend] - mid + 0.1875)
let e_vcmi = 1000*(v(vcmi)[iend] - v(vrns)[iend] - 0.0625)

* ------------------------------------------------------------------------
* Supply current per comparator, bias branch included
* ------------------------------------------------------------------------
let ifrom = floor(2*period/step)
let ito = floor(10*period/step)
let idd_ua = -1e6*mean(i(vddq)[ifrom,ito])/4

let cmp_errors = errors
let cmp_delay_ns = worst*1e9
echo "cmp_errors = $&cmp_errors"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "diag_idd_per_cmp_ua = $&idd_ua"
echo "diag_tap_r3p_mv = $&e_r3p"
echo "diag_tap_r1p_mv = $&e_r1p"
echo "diag_tap_vtp_mv = $&e_vtp"
echo "diag_tap_vcm_mv = $&e_vcm"
echo "diag_tap_r1n_mv = $&e_r1n"
echo "diag_tap_r3n_mv = $&e_r3n"
echo "diag_tap_vcmi_mv = $&e_vcmi"
.endc

.end
