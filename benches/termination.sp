Bantra bench termination: differential return loss to 7 GHz
* ============================================================================
* termination.sp   Differential return loss at the pads, CTLE attached
* ============================================================================
.include "../build/netlists/rx_bias.spice"
.include "../build/netlists/rx_term.spice"
.include "../build/netlists/ctle.spice"
.include "../build/netlists/summer.spice"
.param vdd=0.70

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 25u
Xbias iref nb_ctle nb_sum nb_dac nb_err vdd 0 rx_bias

* ----------------------------------------------------------------------------
* Pads, CTLE and its summer load
* ----------------------------------------------------------------------------
Xterm rxp  rxn  vcm  vdd 0 rx_term
Xctle rxp  rxn  outp outn nb_ctle vdd 0 ctle
Xsume outp outn sep sen nb_sum vdd 0 summer
Xsumo outp outn sop son nb_sum vdd 0 summer
Csep  sep  0 3.5f
Csen  sen  0 3.5f
Csop  sop  0 3.5f
Cson  son  0 3.5f

* ----------------------------------------------------------------------------
* 100 ohm differential port
* ----------------------------------------------------------------------------
* Both legs sit at the divider's own level, so the port moves no bias.
Vsp   srcp 0    dc {0.72*vdd} ac 0.5
Vsn   srcn 0    dc {0.72*vdd} ac 0.5 180
Rsp   srcp rxp  50
Rsn   srcn rxn  50

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
ac lin 700 10e6 7e9
let vport = v(rxp) - v(rxn)
let iport = ((v(srcp) - v(rxp)) - (v(srcn) - v(rxn))) / 100
let zport = vport / iport
let s11   = (zport - 100) / (zport + 100)
let rl    = -db(s11)
meas ac rl_worst min rl from=10e6 to=7e9
echo "return_loss_db = $&rl_worst"
.endc
.end
