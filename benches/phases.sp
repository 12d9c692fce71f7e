phases  clock generator edges and non-overlap
* ==========================================================================
* phases.sp  clock generator edges and non-overlap
* ==========================================================================

vdd   vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 100n 2n 2n 486.28n 976.5625n)
rclk  clks clk 50

x1 vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat stb cha chb clkgen

* switch-gate loads, estimated from the switches that each phase drives
cp1   p1   0 2p
cp1b  p1b  0 2p
cp2   p2   0 2p
cp2b  p2b  0 2p
cp1d  p1d  0 1p
cp1db p1db 0 1p
cp2d  p2d  0 1p
cp2db p2db 0 1p
clat  lat  0 0.2p
cstb  stb  0 0.1p
ccha  cha  0 0.5p
cchb  chb  0 0.5p

.control
tran 0.2n 4.2u
meas tran t1fall when v(p1)={vdd/2} fall=3
meas tran t2rise when v(p2)={vdd/2} rise=3
meas tran t2fall when v(p2)={vdd/2} fall=3
meas tran t1rise when v(p1)={vdd/2} rise=4
meas tran t1dfall when v(p1d)={vdd/2} fall=3
meas tran tlrise when v(lat)={vdd/2} rise=3
meas tran tsrise when v(stb)={vdd/2} rise=3
meas tran tsfall when v(stb)={vdd/2} fall=3
meas tran tcha when v(cha)={vdd/2} fall=1 td=1.5u
meas tran tchb when v(chb)={vdd/2} rise=1 td=1.5u
meas tran tchb2 when v(chb)={vdd/2} fall=1 td=1.5u
meas tran tcha2 when v(cha)={vdd/2} rise=1 td=1.5u
meas tran ivdd avg i(vdd) from=2.05u to=4.0u
let gap12 = (t2rise - t1fall) * 1e9
let gap21 = (t1rise - t2fall) * 1e9
let nonoverlap = min(gap12, gap21)
echo "nonoverlap_ns = $&nonoverlap"
let lag = (t1dfall - t1fall) * 1e9
echo "p1d_lag_ns = $&lag"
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
