loops  amplifier figures in their own networks
* ==========================================================================
* loops.sp  gain, bandwidth, offset, noise and slew of the three amplifiers
* ==========================================================================
* Each amplifier works in its own network with the phases held: ota1 and
* ota2 in phi2, where they integrate, and sumamp in phi1, where it sums.
* A test source sits between each network's SN and the amplifier's INP.
* It carries the AC input, the .noise input and a step for the slew rate.
* Servos through 1 GH set the floating summing nodes and common-mode
* controls at DC and are open above a few hertz. With the summing nodes
* following the outputs at DC, each amplifier is in unity feedback there,
* so its output difference at the operating point is its input offset.
* ota1's choppers are frozen in state A, as .noise needs. ota1's servo
* subtracts vhold from the output difference, so that the last runs hold
* its output at the edge of x1's swing.
.include ../../circuits/int1.spice
.include ../../circuits/int2.spice
.include ../../circuits/summer.spice

.param vcm  = {vdd / 2}
.param vcmi = {vdd / 2 - 0.4375}
.param vt   = 0.0139
.param step = 0.4

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vvcm  vcm   0 {vcm}
vvcmi vcmi  0 {vcmi}
vvtp  vtp   0 {vcm + vt}
vvrp  vrps  0 {vcm + 0.5}
vvrn  vrns  0 {vcm - 0.5}
rrp   vrps  vrefp 50
rrn   vrns  vrefn 50
vin   ins   0 {vcm}
rinp  ins   inp 2.5k
rinn  ins   inn 2.5k

* --------------------------------------------------------------------------
* ota1 in int1's network, y = 0 and code 16
* --------------------------------------------------------------------------

ibias1 vdd ibias1 10u
xbias1 0 ibias1 ib1 nc12 nc13 nc14 nc15 nc16 nc17 bias

xnet  vdd 0 inp inn vcm vcmi vrefp vrefn vtp 0 0 0 0 vdd
+ vdd vdd 0 0 0 0 vdd vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 sp sn outp outn int1_net
xota  vdd 0 ib1 sna sp outp outn vcm 0 vdd vdd 0 vdd 0 cmc cmc ota1
vts1  sna sn dc 0 ac 1 pulse(0 {step} 20n 1n 1n 1 2)

vhold hold 0 0
esx   sxp 0 vol='v(vcmi) + 0.5 * (v(outp) - v(outn) - v(hold))'
esn   sxn 0 vol='v(vcmi) - 0.5 * (v(outp) - v(outn) - v(hold))'
lsx   sxp sp 1e9
lsn   sxn sn 1e9
esc   sc  0 vol='vdd - 1.25 + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))'
lsc   sc  cmc 1e9

* --------------------------------------------------------------------------
* ota2 in int2's network, x1 at its common mode
* --------------------------------------------------------------------------

ibias2 vdd ibias2 10u
xbias2 0 ibias2 nc21 ib2 nc23 nc24 nc25 nc26 nc27 bias

xnet2 vdd 0 vcm vcm vcm vcmi 0 vdd 0 vdd vdd 0 vdd 0 0 x2p x2n sp2 sn2 int2_net
xota2 vdd 0 ib2 sn2a sp2 x2p x2n vcm 0 vdd vdd 0 ota2
vts2  sn2a sn2 dc 0 ac 1 pulse(0 {step} 20n 1n 1n 1 2)

es2p  s2p 0 vol='v(vcmi) + 0.5 * (v(x2p) - v(x2n))'
es2n  s2n 0 vol='v(vcmi) - 0.5 * (v(x2p) - v(x2n))'
ls2p  s2p sp2 1e9
ls2n  s2n sn2 1e9
es2c  s2c 0 vol='v(xota2.vbp) + 0.5 * (v(x2p) + v(x2n)) - v(vcm)'
ls2c  s2c xota2.cmc 1e9

* --------------------------------------------------------------------------
* sumamp in the summer's network, every input at its common mode
* --------------------------------------------------------------------------

ibias3 vdd ibias3 10u
xbias3 0 ibias3 nc31 nc32 ibs nc34 nc35 nc36 nc37 bias

xnet3 vdd 0 vcm vcm vcm vcm vcm vcm vcm vcmi 0 vdd 0 0 wp wn sp3 sn3 summer_net
xsum  vdd 0 ibs sn3a sp3 wp wn vcm vdd 0 0 vdd sumamp
vts3  sn3a sn3 dc 0 ac 1

es3p  s3p 0 vol='v(vcmi) + 0.5 * (v(wp) - v(wn))'
es3n  s3n 0 vol='v(vcmi) - 0.5 * (v(wp) - v(wn))'
ls3p  s3p sp3 1e9
ls3n  s3n sn3 1e9
es3c  s3c 0 vol='v(xsum.vbp) + 0.5 * (v(wp) + v(wn)) - v(vcm)'
ls3c  s3c xsum.cmc 1e9

* --------------------------------------------------------------------------
* Starting guesses
* --------------------------------------------------------------------------

.nodeset v(outp)={vcm} v(outn)={vcm} v(sp)={vcmi} v(sn)={vcmi} v(cmc)={vdd - 1.25}
.nodeset v(x2p)={vcm} v(x2n)={vcm} v(sp2)={vcmi} v(sn2)={vcmi} v(xota2.cmc)={vdd - 1.28}
.nodeset v(wp)={vcm} v(wn)={vcm} v(sp3)={vcmi} v(sn3)={vcmi} v(xsum.cmc)={vdd - 1.2}

* KLU breaks .noise
.option klu=0

.control
set noaskquit
set filetype=ascii
set wr_singlescale
set wr_vecnames

* open-loop gain at the amplifier pins and closed-loop transfer to the
* summing nodes
ac dec 20 100 2g
let gain1 = (v(outp) - v(outn)) / (v(sna) - v(sp))
let gain2 = (v(x2p) - v(x2n)) / (v(sn2a) - v(sp2))
let gain3 = (v(wp) - v(wn)) / (v(sn3a) - v(sp3))
let loop1 = (v(sn) - v(sp))
let loop2 = (v(sn2) - v(sp2))
wrdata loops_ac.dat real(gain1) imag(gain1) real(gain2) imag(gain2) real(gain3) imag(gain3)
+ real(loop1) imag(loop1) real(loop2) imag(loop2)

* ota1 noise, output-referred by device with the input-referred total
noise v(outp,outn) vts1 dec 20 10 100meg 1
setplot noise1
write loops_noise.raw

* Slew from a step on the test sources of ota1 and ota2. The first point
* is the operating point, where the output differences are the offsets.
tran 0.2n 320n 0 0.5n
let slew1 = v(outp) - v(outn)
let slew2 = v(x2p) - v(x2n)
wrdata loops_step.dat slew1 slew2
let vod1 = v(outp)[0] - v(outn)[0]
let vod2 = v(x2p)[0] - v(x2n)[0]
let vod3 = v(wp)[0] - v(wn)[0]
echo "vod1_op = $&vod1"
echo "vod2_op = $&vod2"
echo "vod3_op = $&vod3"

* ota1's gain with its output held 0.5 V apart, each sign
alter vhold dc = 0.5
ac lin 1 100 100
let edge = mag((v(outp) - v(outn)) / (v(sna) - v(sp)))
echo "gain1_high = $&edge"
alter vhold dc = -0.5
ac lin 1 100 100
let edge = mag((v(outp) - v(outn)) / (v(sna) - v(sp)))
echo "gain1_low = $&edge"
rusage all
.endc
.end
