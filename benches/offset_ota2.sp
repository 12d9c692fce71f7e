ota2 input offset under mismatch
* ==========================================================================
* offset_ota2.sp  ota2 input offset under the kit's mismatch
* ==========================================================================

.param vcm  = {vdd/2}
.param vcmi = {vdd/2 - 0.4375}

vdd   vdd   0  {vdd}
vvcm  vcm   0  {vcm}
vvcmi vcmi  0  {vcmi}

* bias
ibias vdd ibias 10u
xbias 0 ibias nc1 ib2 nc3 nc4 nc5 nc6 nc7 bias

* --------------------------------------------------------------------------
* ota2 in unity differential feedback
* --------------------------------------------------------------------------
* The inputs follow the outputs at VCMI, so the output difference is the
* input offset within 1/A. CMC is reached as xota.cmc only to give the
* common mode its DC level, which the switched-capacitor loop sets in use.

xota vdd 0 ib2 inp inn outp outn vcm vdd 0 0 vdd ota2
einp inp 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
einn inn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
ecm  cm  0 vol='v(xota.vbp) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  cm  xota.cmc 1e9

.control
set noaskquit
op
let vos = (v(outp) - v(outn)) * 1000
let ocm = (0.5 * (v(outp) + v(outn)) - v(vcm)) * 1000
echo "vos_mv = $&vos"
echo "ocm_err_mv = $&ocm"
rusage all
.endc
.end
