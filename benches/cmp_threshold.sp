cmp_threshold  quantizer threshold bench
* ==========================================================================
* cmp_threshold.sp  quantizer thresholds, overload and strobe delay
* ==========================================================================

.include ../circuits/summer.spice
.include ../circuits/quantizer.spice
.include clock_load.spice

.param per = 976.5625n
.param t0  = 100n

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VDDQ  VDDQ  0  {vdd}
VRP   VRPS  0  {vdd/2 + 0.5}
VRN   VRNS  0  {vdd/2 - 0.5}
RRP   VRPS  VREFP  50
RRN   VRNS  VREFN  50
IBI   VDD   IBIAS  10u

XBIAS 0 IBIAS IB1 IB2 IBS IBC0 IBC1 IBC2 IBC3 bias
VIB1  VDD   IB1   0
VIB2  VDD   IB2   0

XLAD  VREFP VREFN 0 R3P R1P VTP VCM R1N R3N VCMI ladder

* --------------------------------------------------------------------------
* Phases from the clock generator
* --------------------------------------------------------------------------
VCLK  CLKS  0  pulse(0 {vdd} {t0} 2n 2n {per/2 - 2n} {per})
RCLK  CLKS  CLK  50
XCLK  VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB clkgen

* gates and wiring of both integrators, which this bench leaves out
VDDL  VDDL  0  {vdd}
VMID  VMID  0  {vdd/2}
VLOW  VLOW  0  {vdd/2 - 0.4375}
XLI1  VDDL 0 VMID VLOW P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHB clock_load_int1
XLI2  VDDL 0 VMID VLOW P1 P1B P1D P1DB P2 P2B P2D P2DB clock_load_int2
XLW   0 P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB clock_wiring

* The latch regenerates in well under a nanosecond, and with steps of
* 0.2 ns it can resolve the wrong way. These breakpoints, every 0.25 ns
* from 494 to 510 ns after each rising clock edge, bring the step down to
* about 0.1 ns while LAT rises (495.7 ns at ff_cold to 504.1 ns at
* ss_cold) and the outputs settle. From 488.5 ns they come every 0.5 ns,
* because w still moves after phi1 falls, and without them its value
* 1 ns ahead of LAT at ff_cold moved by 1.3% of itself with the step
* size. Elsewhere the run is capped at 2 ns, because steps of 5 and 10 ns
* flipped a held set-reset latch, with both of its inputs idle, at the
* slow, cold and the fast, cold crossings.
VBRK  BRK   0  pwl(0 0
+ 488.5n 0 489n 1m 489.5n 0 490n 1m 490.5n 0 491n 1m 491.5n 0 492n 1m 492.5n 0 493n 1m
+ 493.5n 0 494n 1m 494.25n 0 494.5n 1m 494.75n 0 495n 1m 495.25n 0 495.5n 1m 495.75n 0 496n 1m
+ 496.25n 0 496.5n 1m 496.75n 0 497n 1m 497.25n 0 497.5n 1m 497.75n 0 498n 1m 498.25n 0 498.5n 1m
+ 498.75n 0 499n 1m 499.25n 0 499.5n 1m 499.75n 0 500n 1m 500.25n 0 500.5n 1m 500.75n 0 501n 1m
+ 501.25n 0 501.5n 1m 501.75n 0 502n 1m 502.25n 0 502.5n 1m 502.75n 0 503n 1m 503.25n 0 503.5n 1m
+ 503.75n 0 504n 1m 504.25n 0 504.5n 1m 504.75n 0 505n 1m 505.25n 0 505.5n 1m 505.75n 0 506n 1m
+ 506.25n 0 506.5n 1m 506.75n 0 507n 1m 507.25n 0 507.5n 1m 507.75n 0 508n 1m 508.25n 0 508.5n 1m
+ 508.75n 0 509n 1m 509.25n 0 509.5n 1m 509.75n 0 510n 1m {per} 0) r=0 td={t0}
RBRK  BRK   0  1k

* --------------------------------------------------------------------------
* Summer and its inputs
* --------------------------------------------------------------------------
* One case a cycle, changed in the middle of phi2 as the integrators move:
* +0.6 and -0.6 of overload, then each threshold 5 mV below and above.
* The bridge gives u = w through its 2.5 kohm a side, x1 gives w/2 and x2
* stays at zero, so w = u/2 + x1 + x2/2 is the case. x1 and x2 come
* through 1/(gm beta) of their amplifiers in phi1: 5.5 kohm for ota1
* (190 uS, beta 0.95) and 30 kohm for ota2 (100 uS, beta 0.33).
VWC   WC    0  pwl(0 0.6
+ {t0 + 0*per + 750n} 0.6   {t0 + 0*per + 751n} -0.6
+ {t0 + 1*per + 750n} -0.6  {t0 + 1*per + 751n} -0.38
+ {t0 + 2*per + 750n} -0.38 {t0 + 2*per + 751n} -0.37
+ {t0 + 3*per + 750n} -0.37 {t0 + 3*per + 751n} -0.13
+ {t0 + 4*per + 750n} -0.13 {t0 + 4*per + 751n} -0.12
+ {t0 + 5*per + 750n} -0.12 {t0 + 5*per + 751n} 0.12
+ {t0 + 6*per + 750n} 0.12  {t0 + 6*per + 751n} 0.13
+ {t0 + 7*per + 750n} 0.13  {t0 + 7*per + 751n} 0.37
+ {t0 + 8*per + 750n} 0.37  {t0 + 8*per + 751n} 0.38)
RWC   WC    0  1k

* The summer's input switches open as phi1 falls and move w by 1.5%
* (ss_cold) to 4.5% (ff_cold) of itself before LAT. The second overload
* cycle measures that gain at the strobe, and the drive is then scaled so
* that w meets each threshold case where the comparators decide. The
* first cycle still carries the start from the operating point, which
* moved its w by 7 mV with the step size.
EUP   UPS   VMID  WC  0  0.5
EUN   UNS   VMID  WC  0  -0.5
EX1P  X1PS  VMID  WC  0  0.25
EX1N  X1NS  VMID  WC  0  -0.25
RUP   UPS   UP    2.5k
RUN   UNS   UN    2.5k
RX1P  X1PS  X1P   5.5k
RX1N  X1NS  X1N   5.5k
RX2P  VMID  X2P   30k
RX2N  VMID  X2N   30k

VCAL  CAL   0  0
XSU   VDD 0 IBS UP UN X1P X1N X2P X2N VCM VCMI P1 P1B P2 P2B P2D CAL WP WN summer

* The summer's common-mode control floats at DC. A servo holds it where
* the output common mode sits at VCM until 1 ns into the run, so the run
* starts as from a settled common-mode loop, which from the leakage level
* takes more than ten cycles.
ESRV  SRV   0  vol='vdd - 1.2 + 100 * (0.5 * (v(wp) + v(wn)) - v(vcm))'
SSRV  SRV   XSU.XAMP.CMC  GSRV  0  servo
VGSRV GSRV  0  pwl(0 1 1n 1 2n 0)
.model servo sw vt=0.5 vh=0.1 ron=1 roff=1e12

* --------------------------------------------------------------------------
* Quantizer, outputs loaded by a few gates
* --------------------------------------------------------------------------
XQ VDDQ 0 IBC0 IBC1 IBC2 IBC3 WP WN R3P R1P R1N R3N P1 P1B P2 P2B LAT STB
+ D0 D1 D2 D3 D0B D1B D2B D3B quantizer

CL0   D0  0  5f
CL1   D1  0  5f
CL2   D2  0  5f
CL3   D3  0  5f

.control
set num_threads=1
set noaskquit

let period = 976.5625e-9
let start = 100e-9
let ncase = 10

* --------------------------------------------------------------------------
* Cases and thresholds
* --------------------------------------------------------------------------
let wcase = vector(ncase)
let wcase[0] = 0.6
let wcase[1] = -0.6
let wcase[2] = -0.38
let wcase[3] = -0.37
let wcase[4] = -0.13
let wcase[5] = -0.12
let wcase[6] = 0.12
let wcase[7] = 0.13
let wcase[8] = 0.37
let wcase[9] = 0.38
let tcmp = vector(4)
let tcmp[0] = -0.375
let tcmp[1] = -0.125
let tcmp[2] = 0.125
let tcmp[3] = 0.375

* --------------------------------------------------------------------------
* Overload cycles, then the drive scaled to w at the strobe
* --------------------------------------------------------------------------
* The run stops after the second strobe, ahead of the first threshold
* case, and resumes with the scaled drive.
let tcal = start + period + 600e-9
stop when time > $&tcal
tran 5n 9.75u 0 2n
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let w = v(wp) - v(wn)
let tfrom = start + period + 400e-9
meas tran tlat when v(lat)=$&half rise=1 td=$&tfrom
let thold = tlat - 1e-9
meas tran wlive find w at=$&thold
let gain = wlive / wcase[1]
let gup = 0.5 / gain
let gx1 = 0.25 / gain
alter eup gain = $&gup
alter eun gain = -$&gup
alter ex1p gain = $&gx1
alter ex1n gain = -$&gx1
delete all
resume
let w = v(wp) - v(wn)

* --------------------------------------------------------------------------
* Decisions and strobe delay
* --------------------------------------------------------------------------
* Each output is read 300 ns after LAT rises, and again 1 ns before the
* next rise to see that it held. Where it changes, the delay runs from LAT
* at half supply to the output within 10% of its new level. A threshold
* case counts as missed where w lies more than 2.5 mV from it 1 ns ahead
* of LAT, since the comparators then saw another case. A late crossing is
* a case whose w still lay on the other side of its threshold 5 ns ahead
* of LAT, which the preamplifiers (7 ns) may not follow.
let state = vector(4)
let errors = 0
let worst = 0
let missing = 0
let unheld = 0
let missed = 0
let late = 0
let werror = 0
let kick = 0

let n = 0
while n lt ncase
  let tfrom = start + n*period + 400e-9
  let tlat = -1
  meas tran tlat when v(lat)=$&half rise=1 td=$&tfrom
  if tlat lt tfrom
    let missing = missing + 1
    let tlat = tfrom + 100e-9
  end
  let tread = tlat + 300e-9
  let thold = tlat - 1e-9

  * summer output ahead of the strobe, and its kick while the latches decide
  let tkick = tlat + 2e-9
  let tearly = tlat - 5e-9
  meas tran wlive find w at=$&thold
  meas tran wearly find w at=$&tearly
  meas tran whigh max w from=$&tlat to=$&tkick
  meas tran wlow min w from=$&tlat to=$&tkick
  if n gt 1
    if abs(wlive - wcase[n]) gt werror
      let werror = abs(wlive - wcase[n])
    end
    if abs(wlive - wcase[n]) gt 2.5e-3
      let missed = missed + 1
      let wrong = wcase[n]
      echo "diag_missed: w $&wrong reads $&wlive"
    end
    let k = 0
    while k lt 4
      if abs(wcase[n] - tcmp[k]) lt 0.01
        if (wearly gt tcmp[k]) ne (wcase[n] gt tcmp[k])
          let late = late + 1
          let wrong = wcase[n]
          echo "diag_late: w $&wrong reads $&wearly 5 ns ahead of LAT"
        end
      end
      let k = k + 1
    end
  end
  if whigh - wlive gt kick
    let kick = whigh - wlive
  end
  if wlive - wlow gt kick
    let kick = wlive - wlow
  end

  let k = 0
  foreach out d0 d1 d2 d3
    if n gt 0
      let level = 0
      meas tran level find v($out) at=$&thold
      if (level gt half) ne state[k]
        let unheld = unheld + 1
        let wrong = wcase[n]
        echo "diag_unheld: before w $&wrong output $out"
      end
    end
    let level = 0
    meas tran level find v($out) at=$&tread
    let bit = level gt half
    let want = wcase[n] gt tcmp[k]
    if bit ne want
      let errors = errors + 1
      let wrong = wcase[n]
      echo "diag_wrong: w $&wrong output $out"
    end
    if (n gt 0) & (bit ne state[k])
      let tout = -1
      if bit
        meas tran tout when v($out)=$&high cross=1 td=$&tlat
      else
        meas tran tout when v($out)=$&low cross=1 td=$&tlat
      end
      if tout lt tlat
        let missing = missing + 1
      else
        if tout - tlat gt worst
          let worst = tout - tlat
        end
      end
    end
    let state[k] = bit
    let k = k + 1
  end
  let n = n + 1
end

* --------------------------------------------------------------------------
* Ladder taps at the end of phi2, against the bench references
* --------------------------------------------------------------------------
let tend = start + 6*period - 10e-9
meas tran vrp_end find v(vrps) at=$&tend
meas tran vrn_end find v(vrns) at=$&tend
meas tran r3p_end find v(r3p) at=$&tend
meas tran r1p_end find v(r1p) at=$&tend
meas tran vtp_end find v(vtp) at=$&tend
meas tran vcm_end find v(vcm) at=$&tend
meas tran r1n_end find v(r1n) at=$&tend
meas tran r3n_end find v(r3n) at=$&tend
meas tran vcmi_end find v(vcmi) at=$&tend
let mid = (vrp_end + vrn_end)/2
let e_r3p = 1000*(r3p_end - mid - 0.1875)
let e_r1p = 1000*(r1p_end - mid - 0.0625)
let e_vtp = 1000*(vtp_end - mid - 0.0125)
let e_vcm = 1000*(vcm_end - mid)
let e_r1n = 1000*(r1n_end - mid + 0.0625)
let e_r3n = 1000*(r3n_end - mid + 0.1875)
let e_vcmi = 1000*(vcmi_end - vrn_end - 0.0625)

* --------------------------------------------------------------------------
* Supply current per comparator, bias diode included
* --------------------------------------------------------------------------
let ifrom = start + 1*period
let ito = start + 9*period
meas tran iq avg i(vddq) from=$&ifrom to=$&ito
let idd_ua = -1e6*iq/4

let cmp_errors = errors + unheld + missing + missed
let cmp_delay_ns = worst*1e9
let gain_pct = 100*(gain - 1)
let werror_mv = 1000*werror
let kick_mv = 1000*kick
echo "cmp_errors = $&cmp_errors"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "diag_missing_edges = $&missing"
echo "diag_unheld_outputs = $&unheld"
echo "diag_missed_cases = $&missed"
echo "diag_late_crossings = $&late"
echo "diag_summer_gain_error_pct = $&gain_pct"
echo "diag_case_error_mv = $&werror_mv"
echo "diag_w_kick_mv = $&kick_mv"
echo "diag_idd_per_cmp_ua = $&idd_ua"
echo "diag_tap_r3p_mv = $&e_r3p"
echo "diag_tap_r1p_mv = $&e_r1p"
echo "diag_tap_vtp_mv = $&e_vtp"
echo "diag_tap_vcm_mv = $&e_vcm"
echo "diag_tap_r1n_mv = $&e_r1n"
echo "diag_tap_r3n_mv = $&e_r3n"
echo "diag_tap_vcmi_mv = $&e_vcmi"
rusage all
.endc

.end
