phases  clock generator edges and non-overlap
* ==========================================================================
* phases.sp  clock generator edges and non-overlap
* ==========================================================================
.include clock_load.spice

vdd   vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 100n 2n 2n 486.28n 976.5625n)
rclk  clks clk 50

x1 vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen

* switch gates and wiring of the modulator, on a supply of their own
vddl  vddl 0 {vdd}
vcm   vcm  0 {vdd/2}
vcmi  vcmi 0 {vdd/2 - 0.4375}
xload vddl 0 vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clock_load

.control
set num_threads=1

* Every figure lies within 0.07 ns of a run in steps of 0.05 ns at
* ff_cold, and steps of 1 ns moved LAT by 0.24 ns.
tran 0.2n 3.1u 0 0.5n

* --------------------------------------------------------------------------
* Edges of the second cycle
* --------------------------------------------------------------------------
* Each edge is the first one after a point ahead of its clock edge: the
* clock rises at 1076.6 ns and falls at 1564.8 ns, and the chopper toggles
* as phi1 rises in both the second and the third cycle.
meas tran t2fall  when v(p2)={vdd/2} fall=1 td=1.0u
meas tran t1rise  when v(p1)={vdd/2} rise=1 td=1.0u
meas tran t1fall  when v(p1)={vdd/2} fall=1 td=1.5u
meas tran t2rise  when v(p2)={vdd/2} rise=1 td=1.5u
meas tran t2end   when v(p2)={vdd/2} fall=1 td=2.0u
meas tran t1dfall when v(p1d)={vdd/2} fall=1 td=1.5u
meas tran tlrise  when v(lat)={vdd/2} rise=1 td=1.5u
meas tran tsrise  when v(stb)={vdd/2} rise=1 td=1.5u
meas tran tsfall  when v(stb)={vdd/2} fall=1 td=1.5u
meas tran tcha    when v(cha)={vdd/2} fall=1 td=1.0u
meas tran tchb    when v(chb)={vdd/2} rise=1 td=1.0u
meas tran tchb2   when v(chb)={vdd/2} fall=1 td=1.0u
meas tran tcha2   when v(cha)={vdd/2} rise=1 td=1.0u
meas tran ivdd avg i(vdd) from=1.0766u to=3.0297u

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let gap12 = (t2rise - t1fall) * 1e9
let gap21 = (t1rise - t2fall) * 1e9
let nonoverlap = min(gap12, gap21)
echo "nonoverlap_ns = $&nonoverlap"
echo "diag_gap_p1_to_p2_ns = $&gap12"
echo "diag_gap_p2_to_p1_ns = $&gap21"
let lag = (t1dfall - t1fall) * 1e9
echo "p1d_lag_ns = $&lag"
let p2_high = (t2end - t2rise) * 1e9
echo "p2_high_ns = $&p2_high"
let lat_after = (tlrise - t1fall) * 1e9
echo "lat_after_p1_ns = $&lat_after"
let stb_width = (tsfall - tsrise) * 1e9
echo "stb_width_ns = $&stb_width"
let stb_after_lat = (tsrise - tlrise) * 1e9
echo "stb_after_lat_ns = $&stb_after_lat"
let chopgap = min(tchb - tcha, tcha2 - tchb2) * 1e9
echo "chop_gap_ns = $&chopgap"
let iclk = -ivdd * 1e6
echo "clkgen_ua = $&iclk"
rusage all
.endc
.end
