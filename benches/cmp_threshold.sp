cmp_threshold  quantizer threshold bench
* ==========================================================================
* cmp_threshold.sp  quantizer thresholds, overload and strobe delay
* ==========================================================================

.include ../circuits/quantizer.spice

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
VIBS  VDD   IBS   0

XLAD  VREFP VREFN 0 R3P R1P VTP VCM R1N R3N VCMI ladder

* --------------------------------------------------------------------------
* Phases from the clock generator, with the modulator's gate loads
* --------------------------------------------------------------------------
VCLK  CLKS  0  pulse(0 {vdd} {t0} 2n 2n {per/2 - 2n} {per})
RCLK  CLKS  CLK  50
XCLK  VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LAT STB CHA CHB clkgen

CP1   P1    0  2p
CP1B  P1B   0  2p
CP2   P2    0  2p
CP2B  P2B   0  2p
CP1D  P1D   0  1p
CP1DB P1DB  0  1p
CP2D  P2D   0  1p
CP2DB P2DB  0  1p
CCHA  CHA   0  0.5p
CCHB  CHB   0  0.5p

* The latch regenerates in well under a nanosecond, and with steps of
* 0.2 ns it can resolve the wrong way. These breakpoints, every 0.25 ns
* from 490 to 516 ns after each rising clock edge, bring the step down to
* about 0.1 ns while LAT rises and the outputs settle. Elsewhere the run
* is capped at 1 ns. The set-reset latches are open only in the short
* strobe STB, so the later steps cannot disturb the held outputs.
VBRK  BRK   0  pwl(0 0
+ 490n 0 490.25n 1m 490.5n 0 490.75n 1m 491n 0 491.25n 1m 491.5n 0 491.75n 1m 492n 0 492.25n 1m 492.5n 0
+ 492.75n 1m 493n 0 493.25n 1m 493.5n 0 493.75n 1m 494n 0 494.25n 1m 494.5n 0 494.75n 1m 495n 0 495.25n 1m
+ 495.5n 0 495.75n 1m 496n 0 496.25n 1m 496.5n 0 496.75n 1m 497n 0 497.25n 1m 497.5n 0 497.75n 1m 498n 0
+ 498.25n 1m 498.5n 0 498.75n 1m 499n 0 499.25n 1m 499.5n 0 499.75n 1m 500n 0 500.25n 1m 500.5n 0 500.75n 1m
+ 501n 0 501.25n 1m 501.5n 0 501.75n 1m 502n 0 502.25n 1m 502.5n 0 502.75n 1m 503n 0 503.25n 1m 503.5n 0
+ 503.75n 1m 504n 0 504.25n 1m 504.5n 0 504.75n 1m 505n 0 505.25n 1m 505.5n 0 505.75n 1m 506n 0 506.25n 1m
+ 506.5n 0 506.75n 1m 507n 0 507.25n 1m 507.5n 0 507.75n 1m 508n 0 508.25n 1m 508.5n 0 508.75n 1m 509n 0
+ 509.25n 1m 509.5n 0 509.75n 1m 510n 0 510.25n 1m 510.5n 0 510.75n 1m 511n 0 511.25n 1m 511.5n 0 511.75n 1m
+ 512n 0 512.25n 1m 512.5n 0 512.75n 1m 513n 0 513.25n 1m 513.5n 0 513.75n 1m 514n 0 514.25n 1m 514.5n 0
+ 514.75n 1m 515n 0 515.25n 1m 515.5n 0 515.75n 1m 516n 0 {per} 0) r=0 td={t0}
RBRK  BRK   0  1k

* --------------------------------------------------------------------------
* Summer output
* --------------------------------------------------------------------------
* One case a cycle, changed in the middle of phi2: +0.6 to start, each
* threshold 5 mV below and above, then +0.6 and -0.6 of overload.
* w follows the case while phi2 is low and is shorted to zero in phi2, as
* the summer resets. The source is 20 kohm, the closed-loop output
* resistance 1/(beta gm) of a single stage with beta 0.25 and gm 200 uS,
* which the two-stage sumamp beats. The 180 fF are the feedback caps into
* the summing node (150 fF) and 30 fF of wiring.
VWC   WC    0  pwl(0 0.6
+ {t0 + 0*per + 750n} 0.6   {t0 + 0*per + 751n} -0.38
+ {t0 + 1*per + 750n} -0.38 {t0 + 1*per + 751n} -0.37
+ {t0 + 2*per + 750n} -0.37 {t0 + 2*per + 751n} -0.13
+ {t0 + 3*per + 750n} -0.13 {t0 + 3*per + 751n} -0.12
+ {t0 + 4*per + 750n} -0.12 {t0 + 4*per + 751n} 0.12
+ {t0 + 5*per + 750n} 0.12  {t0 + 5*per + 751n} 0.13
+ {t0 + 6*per + 750n} 0.13  {t0 + 6*per + 751n} 0.37
+ {t0 + 7*per + 750n} 0.37  {t0 + 7*per + 751n} 0.38
+ {t0 + 8*per + 750n} 0.38  {t0 + 8*per + 751n} 0.6
+ {t0 + 9*per + 750n} 0.6   {t0 + 9*per + 751n} -0.6)
BWP   WPS   0  v = {vdd/2} + 0.5*v(WC)*(1 - v(P2)/{vdd})
BWN   WNS   0  v = {vdd/2} - 0.5*v(WC)*(1 - v(P2)/{vdd})
RWP   WPS   WP  20k
RWN   WNS   WN  20k
CWP   WP    0   180f
CWN   WN    0   180f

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
tran 5n 10.75u 0 1n

let period = 976.5625e-9
let start = 100e-9
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]

* --------------------------------------------------------------------------
* Cases and thresholds
* --------------------------------------------------------------------------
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

* --------------------------------------------------------------------------
* Decisions and strobe delay
* --------------------------------------------------------------------------
* Each output is read 300 ns after LAT rises, and again 1 ns before the
* next rise to see that it held. Where it changes, the delay runs from LAT
* at half supply to the output within 10% of its new level.
let state = vector(4)
let errors = 0
let worst = 0
let missing = 0
let unheld = 0

let n = 0
while n lt 11
  let tfrom = start + n*period + 400e-9
  let tlat = -1
  meas tran tlat when v(lat)=$&half rise=1 td=$&tfrom
  if tlat lt tfrom
    let missing = missing + 1
    let tlat = tfrom + 100e-9
  end
  let tread = tlat + 300e-9
  let thold = tlat - 1e-9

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
let ifrom = start + 2*period
let ito = start + 10*period
meas tran iq avg i(vddq) from=$&ifrom to=$&ito
let idd_ua = -1e6*iq/4

let cmp_errors = errors + unheld + missing
let cmp_delay_ns = worst*1e9
echo "cmp_errors = $&cmp_errors"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "diag_missing_edges = $&missing"
echo "diag_unheld_outputs = $&unheld"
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
