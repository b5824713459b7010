Bantra bench ctle: CTLE gain and peaking at 7 GHz
* ============================================================================
* ctle.sp   CTLE gain and peaking with its summer load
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
* Pads and CTLE
* ----------------------------------------------------------------------------
* The pads are driven by AC currents, so the input common mode is the VCM of
* rx_term alone, and the gain is taken from pad to CTLE output.
Xterm rxp  rxn  vcm  vdd 0 rx_term
Ip    0    rxp  dc 0 ac 0.5m
In    0    rxn  dc 0 ac 0.5m 180
Xctle rxp  rxn  outp outn nb_ctle vdd 0 ctle

* even and odd summers, three slicer inputs as 3.5 fF on each output
Xsume outp outn sep sen nb_sum vdd 0 summer
Xsumo outp outn sop son nb_sum vdd 0 summer
Csep  sep  0 3.5f
Csen  sen  0 3.5f
Csop  sop  0 3.5f
Cson  son  0 3.5f

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
op
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"

ac dec 40 1e6 100e9
let gain  = (v(outp) - v(outn)) / (v(rxp) - v(rxn))
let gdb   = db(gain)
meas ac gain_dc find gdb at=10e6
meas ac gain_7g find gdb at=7e9

* frequency of the largest gain, found without a zero crossing
let top       = gdb ge (maximum(gdb) - 1e-6)
let peak_freq = mean(top * real(frequency)) / mean(top) / 1e9
let peaking   = gain_7g - gain_dc
echo "peaking_db = $&peaking"
echo "dc_gain_db = $&gain_dc"
echo "peak_freq_ghz = $&peak_freq"
.endc
.end
