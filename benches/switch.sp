switch  mid-rail switch resistance and settling
* ==========================================================================
* switch.sp  mid-rail switch resistance and settling
* ==========================================================================

VDD   VDD   0  {vdd}

* --------------------------------------------------------------------------
* Signal level, VCM - 0.5 V to VCM + 0.5 V
* --------------------------------------------------------------------------
* The sweep spans the signal range at every corner, 0.3 to 1.3 V at 1.6 V.
* Each switch carries 1 mV from its own source, so the current gives its
* on-resistance at the level.
VMID  MID   0    {vdd/2}
VLEV  LVL   MID  0

* n 3 x 0.65/0.15 with p 4/0.35: int1 input, CAL_SHORT, int1 output reset
XANA  LVL  VDD  SA   0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XANB  LVL  VDD  SA   0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XANC  LVL  VDD  SA   0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XAP   LVL  0    SA   VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSA   SA   LVL  1m

* n 1/0.15 with p 2/0.35: int2, summer and comparator sampling
XBN   LVL  VDD  SB   0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP   LVL  0    SB   VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSB   SB   LVL  1m

* n 2/0.15 with p 2/0.35: trim DAC level mux
XCN   LVL  VDD  SC   0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP   LVL  0    SC   VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSC   SC   LVL  1m

* n 1/0.15 with p 1/0.35: trim DAC phase switches, ota1 common-mode refresh
XDN   LVL  VDD  SD   0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP   LVL  0    SD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VSD   SD   LVL  1m

* --------------------------------------------------------------------------
* Top-plate switches to VCMI, in series with the sampling switches
* --------------------------------------------------------------------------
VCMI  CMI   0    {vdd/2 - 0.4375}
XT4A  CMI  VDD  ST4  0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ int1, six fingers
XT4B  CMI  VDD  ST4  0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XT4C  CMI  VDD  ST4  0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XT4D  CMI  VDD  ST4  0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XT4E  CMI  VDD  ST4  0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XT4F  CMI  VDD  ST4  0    sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
VST4  ST4  CMI  1m
XT1   CMI  VDD  ST1  0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ int2
VST1  ST1  CMI  1m

* --------------------------------------------------------------------------
* MIM capacitance at the corner, 500 fF nominal
* --------------------------------------------------------------------------
VCAP  CAP   0    dc 0 ac 1
XCAP  CAP   0    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
set num_threads=1
set noaskquit

ac lin 1 1meg 1meg
let cap_scale = abs(imag(i(vcap))) / (2*pi*1e6) / 500e-15
let cap_pct = 100*(cap_scale - 1)
echo "diag_mim_corner_pct = $&cap_pct"

dc vlev -0.5 0.5 0.01
let cap_scale = ac1.cap_scale
let level = v(lvl)
let window = 468e-9

* --------------------------------------------------------------------------
* On-resistance of each switch type
* --------------------------------------------------------------------------
let ron_n2p4 = 1e-3/abs(i(vsa))
let ron_n1p2 = 1e-3/abs(i(vsb))
let ron_n2p2 = 1e-3/abs(i(vsc))
let ron_n1p1 = 1e-3/abs(i(vsd))
let ron_top4 = 1e-3/abs(i(vst4))
let ron_top1 = 1e-3/abs(i(vst1))

let ron_worst = 0
foreach type n2p4 n1p2 n2p2 n1p1
  let ron = ron_$type
  let worst = vecmax(ron)
  let k = 0
  while ron[k] lt worst
    let k = k + 1
  end
  let at = level[k]
  let kohm = worst/1e3
  echo "diag_ron_kohm_$type = $&kohm"
  echo "switch $type: at most $&kohm kohm, at $&at V"
  if worst gt ron_worst
    let ron_worst = worst
  end
end
let top4 = ron_top4[0]/1e3
let top1 = ron_top1[0]/1e3
echo "diag_ron_kohm_top4 = $&top4"
echo "diag_ron_kohm_top1 = $&top1"

* --------------------------------------------------------------------------
* Time constants of each use
* --------------------------------------------------------------------------
* int1 input: four 500 fF units a side behind the 2.5 kohm bridge arm
* CAL_SHORT: the same units on VCM, which the ladder decouples with 4 pF
* trim DAC: level mux and phase switch in series into 16 units of 10 fF
* int2: 200 fF with its own top-plate switch
* summer input: 100 fF behind the bridge arm
* comparator: 50 fF on a ladder tap of 21.5 kohm shared by two comparators
let tau_int1_input = (2.5e3 + ron_n2p4/4 + ron_top4[0]) * 2e-12 * cap_scale
let tau_cal_short = (ron_n2p4/4 + ron_top4[0]) * 2e-12 * cap_scale
let tau_trim = (ron_n2p2 + ron_n1p1) * 160e-15 * cap_scale
let tau_int2 = (ron_n1p2 + ron_top1[0]) * 200e-15 * cap_scale
let tau_summer_input = (2.5e3 + ron_n1p2) * 100e-15 * cap_scale
let tau_comparator = (21.5e3*2 + ron_n1p2) * 50e-15 * cap_scale

let taus_min = 1e9
foreach use int1_input cal_short trim int2 summer_input comparator
  let tau = tau_$use
  let worst = vecmax(tau)
  let k = 0
  while tau[k] lt worst
    let k = k + 1
  end
  let at = level[k]
  let taus = window/worst
  let tau_ns = worst*1e9
  echo "diag_taus_$use = $&taus"
  echo "use $use: tau $&tau_ns ns at $&at V"
  if taus lt taus_min
    let taus_min = taus
  end
end

let switch_taus_min = taus_min
let switch_ron_max_kohm = ron_worst/1e3
echo "switch_taus_min = $&switch_taus_min"
echo "switch_ron_max_kohm = $&switch_ron_max_kohm"
rusage all
.endc

.end
