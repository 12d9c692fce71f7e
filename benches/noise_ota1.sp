ota1 in-band input noise
* ==========================================================================
* noise_ota1.sp  ota1 in-band input noise, three estimates from .noise
* ==========================================================================
* .noise cannot chop, so the chopper clocks are held at DC and the three
* figures are estimates built from its spectra, each input-referred,
* differential, in the 4 kHz band and at the corner's temperature:
*
*   white_uv2        S * pi/2 * beta * f_u / OSR, OSR = 128. S is the
*                    white density of ota1's own devices at 100 kHz, and
*                    beta * f_u the -3 dB frequency of the closed phi2 loop
*                    from the amplifier input to the summing nodes. For one
*                    pole, S * pi/2 * beta * f_u is the variance sampled on
*                    the summing nodes, and 1/OSR folds it into the band.
*   flicker_out_uv2  flicker of the devices outside the choppers (cascodes,
*                    bias, common-mode feedback), integrated from fs/65536
*                    to 4 kHz.
*   flicker_fs2_uv2  flicker of the devices inside the choppers (input
*                    pair, fold sinks, loads) at fs/2 = 512 kHz times the
*                    band, the residue that the chopper leaves in band.
*
* The loop is int1's own network and ota1 held in phi2, with a test source
* between the network's SN and ota1's INP. Its transfer to the summing
* nodes gives beta * f_u, and the same source is the input of .noise.

.include ../circuits/int1.spice

.param vcm  = {vdd/2}
.param vcmi = {vdd/2 - 0.4375}
.param vt   = 0.0139

* --------------------------------------------------------------------------
* Supplies, references, bias, input
* --------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vvcm  vcm   0 {vcm}
vvcmi vcmi  0 {vcmi}
vvtp  vtp   0 {vcm + vt}
vvrp  vrps  0 {vcm + 0.5}
vvrn  vrns  0 {vcm - 0.5}
rrp   vrps  vrefp 50
rrn   vrns  vrefn 50
ibias vdd   ibias 10u
xbias 0 ibias ib1 nc2 nc3 nc4 nc5 nc6 nc7 bias

vin  ins 0 {vcm}
rinp ins inp 2.5k
rinn ins inn 2.5k

* --------------------------------------------------------------------------
* phi2 loop, choppers frozen in state A
* --------------------------------------------------------------------------
* y = 0 (two units up, two down), mid-scale trim, no reset. The servos
* only set the operating point, through 1 GH.

xnet vdd 0 inp inn vcm vcmi vrefp vrefn vtp 0 0 0 0 vdd
+ vdd vdd 0 0 0 0 vdd vdd 0 vdd 0 vdd vdd 0 vdd 0 0 0 sp sn outp outn int1_net
xota vdd 0 ib1 sna sp outp outn vcm 0 vdd vdd 0 vdd 0 cmc cmc ota1
vts  sna sn dc 0 ac 1

esx  sxp 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
esn  sxn 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
lsx  sxp sp 1e9
lsn  sxn sn 1e9
esc  sc  0 vol='vdd - 1.25 + 100*(0.5*(v(outp) + v(outn)) - v(vcm))'
lsc  sc  cmc 1e9

.option klu=0

.control
set noaskquit
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* closed-loop transfer to the summing nodes
ac dec 40 1k 2g
let h2 = mag(v(sn) - v(sp))^2
wrdata noise_loop.dat h2

* spectra of every device, output-referred, with the input-referred total
noise v(outp,outn) vts dec 20 10 100meg 1
setplot noise1
write noise_spectra.raw
rusage time
rusage all
.endc

.end
