Bantra block bench mux_hold: first-tap mux hold and second-tap DAC in time
* ============================================================================
* mux_hold.sp   decision path and second-tap DAC on the summer node
* ============================================================================
.include "../../build/netlists/rx_bias.spice"
.include "../../build/netlists/rx_term.spice"
.include "../../build/netlists/ctle.spice"
.include "../../build/netlists/summer.spice"
.include "../../build/netlists/slicer.spice"
.include "../../build/netlists/trim_dac.spice"
.include "../../build/netlists/trim_dac_err.spice"
.include "../../build/netlists/sr_latch.spice"
.include "../../build/netlists/sel_mux.spice"
.include "../../build/netlists/clk_div.spice"
.include "../../build/netlists/demux4.spice"
.include "../../build/netlists/tap_dac.spice"

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* The line carries 0, 1, 1 repeated up to bit 17. Bit n is the 1 after a 0 and
* sits at main - h1 = +28 mV, so the +h1 slicer says 0 and the -h1 slicer says 1.
* From bit 18 a stress run follows, set out beside the line sources.
.param period   = 142.857p
.param ui       = 'period/2'
.param edge     = 15p
.param main     = 60m
.param h1       = 32m
.param incm     = 0.50
.param rsource  = 250
.param density_dac = 5u
.param tclock   = 100p
.param tinsert  = 12p
.param tbit     = 'tclock+10p+tinsert'
.param high     = 'main+h1'
.param low      = '-main-h1'
.param stress   = 3m
.param level_a  = 'trip_plus-stress'
.param level_b  = 'trip_minus+stress'
.csparam period = {period}
.csparam tthis  = {tclock+5*period}
.csparam tnext  = {tclock+6*period}
.csparam tplus  = {trip_plus}
.csparam tminus = {trip_minus}
.csparam overdrive_stress = {stress}
.csparam h1     = {h1}
.csparam main   = {main}

* Trim codes and trips come from mux_hold.py, which searches them at the corner
* on a copy of the slicer pair. A run without them stops on the undefined names.
.param plus_bit0  = 'floor(code_plus/1)  - 2*floor(code_plus/2)'
.param plus_bit1  = 'floor(code_plus/2)  - 2*floor(code_plus/4)'
.param plus_bit2  = 'floor(code_plus/4)  - 2*floor(code_plus/8)'
.param plus_bit3  = 'floor(code_plus/8)  - 2*floor(code_plus/16)'
.param plus_bit4  = 'floor(code_plus/16) - 2*floor(code_plus/32)'
.param plus_bit5  = 'floor(code_plus/32) - 2*floor(code_plus/64)'
.param minus_bit0 = 'floor(code_minus/1)  - 2*floor(code_minus/2)'
.param minus_bit1 = 'floor(code_minus/2)  - 2*floor(code_minus/4)'
.param minus_bit2 = 'floor(code_minus/4)  - 2*floor(code_minus/8)'
.param minus_bit3 = 'floor(code_minus/8)  - 2*floor(code_minus/16)'
.param minus_bit4 = 'floor(code_minus/16) - 2*floor(code_minus/32)'
.param minus_bit5 = 'floor(code_minus/32) - 2*floor(code_minus/64)'

* ----------------------------------------------------------------------------
* Supply, bias line and codes
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Inb     vdd     nb      {2*density_dac}
Nbias   nb      nb      0       0       nmos_lvt nfin=2 l=20n
Vp5     p5      0       {plus_bit5*vdd}
Vp4     p4      0       {plus_bit4*vdd}
Vp3     p3      0       {plus_bit3*vdd}
Vp2     p2      0       {plus_bit2*vdd}
Vp1     p1      0       {plus_bit1*vdd}
Vp0     p0      0       {plus_bit0*vdd}
Vm5     m5      0       {minus_bit5*vdd}
Vm4     m4      0       {minus_bit4*vdd}
Vm3     m3      0       {minus_bit3*vdd}
Vm2     m2      0       {minus_bit2*vdd}
Vm1     m1      0       {minus_bit1*vdd}
Vm0     m0      0       {minus_bit0*vdd}
Vplus   plus    0       0
Vminus  minus   0       {vdd}
Vforce  force   0       0

* ----------------------------------------------------------------------------
* Clocks: CK0 and CK180 from two inverters each, with real edges
* ----------------------------------------------------------------------------
Vck0    cks0    0       PULSE(0 {vdd} {tclock} 20p 20p {ui-20p} {period})
Vck180  cks180  0       PULSE({vdd} 0 {tclock} 20p 20p {ui-20p} {period})
Nc01    ckb0    cks0    vdd     vdd     pmos_lvt nfin=4 l=20n
Nc02    ckb0    cks0    0       0       nmos_lvt nfin=4 l=20n
Nc03    ck0     ckb0    vdd     vdd     pmos_lvt nfin=12 l=20n
Nc04    ck0     ckb0    0       0       nmos_lvt nfin=12 l=20n
Nc11    ckb180  cks180  vdd     vdd     pmos_lvt nfin=4 l=20n
Nc12    ckb180  cks180  0       0       nmos_lvt nfin=4 l=20n
Nc13    ck180   ckb180  vdd     vdd     pmos_lvt nfin=12 l=20n
Nc14    ck180   ckb180  0       0       nmos_lvt nfin=12 l=20n
* the error slicer and its mux on each line, the divider on CK0 below
Cck0    ck0     0       2f
Cck180  ck180   0       2f

* ----------------------------------------------------------------------------
* Summer outputs: one line waveform, 250 ohm per leg for each phase
* ----------------------------------------------------------------------------
* Bit k of the line is centred on the k-th clock edge, CK0 for even k.
Vpattern pattern 0      PWL(0 'main+h1' edge 'h1-main' ui 'h1-main' 'ui+edge' 'main-h1' '2*ui' 'main-h1'
+                           '2*ui+edge' 'main+h1' '3*ui' 'main+h1' r=0 td='tbit-(ui+edge)/2')

* Stress run from bit 18, levels by bit:
*   18 19 20 21 22 23 24 25 26 27
*   hi hi a  lo lo lo b  hi hi hi
* a lies 3 mV below the +h1 slicer's trip: that slicer decided 1 on bit 18, and
* bit 19 selects it, so it must now turn to 0. b lies 3 mV above the -h1
* slicer's trip, after its 0 on bit 22, with bit 23 selecting it.
Vstress stress  0       PWL(0 {high} 'tbit+19.5*ui-edge/2' {high} 'tbit+19.5*ui+edge/2' {level_a}
+                           'tbit+20.5*ui-edge/2' {level_a} 'tbit+20.5*ui+edge/2' {low}
+                           'tbit+23.5*ui-edge/2' {low} 'tbit+23.5*ui+edge/2' {level_b}
+                           'tbit+24.5*ui-edge/2' {level_b} 'tbit+24.5*ui+edge/2' {high})
Vwindow window  0       PWL(0 0 'tbit+17.5*ui-edge/2' 0 'tbit+17.5*ui+edge/2' 1)
Bline   line    0       V='v(pattern)*(1-v(window))+v(stress)*v(window)'
Elp     slp     0       VOL='incm+0.5*v(line)'
Eln     sln     0       VOL='incm-0.5*v(line)'
Rpe     slp     inpe    {rsource*rfac}
Rne     sln     inne    {rsource*rfac}
Rpo     slp     inpo    {rsource*rfac}
Rno     sln     inno    {rsource*rfac}

* ----------------------------------------------------------------------------
* Even phase on CK0
* ----------------------------------------------------------------------------
Xdae    trpae   trnae   plus  p5 p4 p3 p2 p1 p0 nb vdd 0 trim_dac
Xdbe    trpbe   trnbe   minus m5 m4 m3 m2 m1 m0 nb vdd 0 trim_dac
Xsae    inpe    inne    trpae trnae ck0 qpae qnae vdd 0 slicer
Xsbe    inpe    inne    trpbe trnbe ck0 qpbe qnbe vdd 0 slicer
Xrae    qnae    qpae    qae   qbae  vdd 0 sr_latch
Xrbe    qnbe    qpbe    qbe   qbbe  vdd 0 sr_latch
Xmuxe   qae qbae qbe qbbe yo ck0   force force ye he hbe vdd 0 sel_mux

* ----------------------------------------------------------------------------
* Odd phase on CK180
* ----------------------------------------------------------------------------
Xdao    trpao   trnao   plus  p5 p4 p3 p2 p1 p0 nb vdd 0 trim_dac
Xdbo    trpbo   trnbo   minus m5 m4 m3 m2 m1 m0 nb vdd 0 trim_dac
Xsao    inpo    inno    trpao trnao ck180 qpao qnao vdd 0 slicer
Xsbo    inpo    inno    trpbo trnbo ck180 qpbo qnbo vdd 0 slicer
Xrao    qnao    qpao    qao   qbao  vdd 0 sr_latch
Xrbo    qnbo    qpbo    qbo   qbbo  vdd 0 sr_latch
Xmuxo   qao qbao qbo qbbo ye ck180 force force yo ho hbo vdd 0 sel_mux

* ----------------------------------------------------------------------------
* Summer nodes: each phase's second-tap DAC on the lane's SP and SN
* ----------------------------------------------------------------------------
* The pads and the CTLE sit at rest, so that SP and SN move with the DAC
* alone. The summers, the DACs on SP and SN and the node slicers' trims take
* their bias from rx_bias as in the lane. The decision slicers' trim DACs
* keep the line nb of the trip search, so that their trips stay the searched
* ones.
Iref    vdd     iref    25u
Ciref   iref    0       50f
Xbias   iref    nb_ctle nb_sum  nb_dac  nb_err  vdd     0       rx_bias
Xterm   rxp     rxn     vcm     vdd     0       rx_term
Xctle   rxp     rxn     cp      cn      nb_ctle vdd     0       ctle

* Code +31, so that every segment switches with H.
Vh5     h5      0       0
Vh4     h4      0       {vdd}
Vcode0  code0   0       0

* The node slicers get clock copies of their own from the same sources,
* sized as the CK0 and CK180 inverters, so that those keep the decision
* path's load. Their trims sit at the searched codes and the error trim at
* code 0.
Nc05    ckb0n   cks0    vdd     vdd     pmos_lvt nfin=4 l=20n
Nc06    ckb0n   cks0    0       0       nmos_lvt nfin=4 l=20n
Nc07    ck0n    ckb0n   vdd     vdd     pmos_lvt nfin=12 l=20n
Nc08    ck0n    ckb0n   0       0       nmos_lvt nfin=12 l=20n
Nc15    ckb180n cks180  vdd     vdd     pmos_lvt nfin=4 l=20n
Nc16    ckb180n cks180  0       0       nmos_lvt nfin=4 l=20n
Nc17    ck180n  ckb180n vdd     vdd     pmos_lvt nfin=12 l=20n
Nc18    ck180n  ckb180n 0       0       nmos_lvt nfin=12 l=20n

* even phase node
Xsume   cp      cn      spe     sne     nb_sum  vdd     0       summer
Xtape   spe     sne     he      hbe     h5 h4 h4 h4 h4 h4 nb_dac vdd 0 tap_dac
Xos1e   spe     sne     vdd     0       code0 code0 code0 code0 code0 code0 nb_dac vdd 0 tap_dac
Xos2e   spe     sne     vdd     0       code0 code0 code0 code0 code0 code0 nb_dac vdd 0 tap_dac
Xnae    spe     sne     tnpae   tnnae   ck0n    nqpae   nqnae   vdd 0 slicer
Xtnae   tnpae   tnnae   plus  p5 p4 p3 p2 p1 p0 nb_dac vdd 0 trim_dac
Xnbe    spe     sne     tnpbe   tnnbe   ck0n    nqpbe   nqnbe   vdd 0 slicer
Xtnbe   tnpbe   tnnbe   minus m5 m4 m3 m2 m1 m0 nb_dac vdd 0 trim_dac
Xnee    spe     sne     tnpee   tnnee   ck0n    nqpee   nqnee   vdd 0 slicer
Xtnee   tnpee   tnnee   code0 code0 code0 code0 code0 code0 code0 nb_err vdd 0 trim_dac_err
Xlnae   nqnae   nqpae   nae     nabe    vdd 0 sr_latch
Xlnbe   nqnbe   nqpbe   nbe     nbbe    vdd 0 sr_latch
Xlnee   nqnee   nqpee   nee     nebe    vdd 0 sr_latch

* odd phase node
Xsumo   cp      cn      spo     sno     nb_sum  vdd     0       summer
Xtapo   spo     sno     ho      hbo     h5 h4 h4 h4 h4 h4 nb_dac vdd 0 tap_dac
Xos1o   spo     sno     vdd     0       code0 code0 code0 code0 code0 code0 nb_dac vdd 0 tap_dac
Xos2o   spo     sno     vdd     0       code0 code0 code0 code0 code0 code0 nb_dac vdd 0 tap_dac
Xnao    spo     sno     tnpao   tnnao   ck180n  nqpao   nqnao   vdd 0 slicer
Xtnao   tnpao   tnnao   plus  p5 p4 p3 p2 p1 p0 nb_dac vdd 0 trim_dac
Xnbo    spo     sno     tnpbo   tnnbo   ck180n  nqpbo   nqnbo   vdd 0 slicer
Xtnbo   tnpbo   tnnbo   minus m5 m4 m3 m2 m1 m0 nb_dac vdd 0 trim_dac
Xneo    spo     sno     tnpeo   tnneo   ck180n  nqpeo   nqneo   vdd 0 slicer
Xtneo   tnpeo   tnneo   code0 code0 code0 code0 code0 code0 code0 nb_err vdd 0 trim_dac_err
Xlnao   nqnao   nqpao   nao     nabo    vdd 0 sr_latch
Xlnbo   nqnbo   nqpbo   nbo     nbbo    vdd 0 sr_latch
Xlneo   nqneo   nqpeo   neo     nebo    vdd 0 sr_latch

* Start Y, H and the DACs' gate nodes in the state of D = 0. The operating point
* with the DACs in failed at ff under KLU; mux_hold.py repeats such a run with
* the default solver.
.nodeset v(ye)=0 v(he)=0 v(hbe)={vdd} v(yo)=0 v(ho)=0 v(hbo)={vdd}
.nodeset v(xtape.gp)=0 v(xtape.gn)={vdd} v(xtapo.gp)=0 v(xtapo.gn)={vdd}

* ----------------------------------------------------------------------------
* Capture clock: the lane's divider and its four demux4
* ----------------------------------------------------------------------------
* The demux captures bit n and bit n+1 on the CK2 edge that follows the next
* CK0 rise, so the capture instants are the divider's own edges. The two
* error demuxes read Y as well, so that CK2 and CK4 carry the lane's load.
Xdiv    ck0     ck2     ck2b    ck4     vdd     0       clk_div
Xdde    ye      ck2     ck4     qde0 qde1 qde2 qde3 vdd 0 demux4
Xdee    ye      ck2     ck4     qee0 qee1 qee2 qee3 vdd 0 demux4
Xddo    yo      ck2     ck4     qdo0 qdo1 qdo2 qdo3 vdd 0 demux4
Xdeo    yo      ck2     ck4     qeo0 qeo1 qeo2 qeo3 vdd 0 demux4

* ----------------------------------------------------------------------------
* Fixed early instants: CK0 copied and delayed by ideal lines
* ----------------------------------------------------------------------------
Ecopy   ckc     0       ck0     0       1
T150    ckc     0       ck150   0       Z0=50 TD=150p
R150    ck150   0       50
T175    ckc     0       ck175   0       Z0=50 TD=175p
R175    ck175   0       50

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Bit n is line bit 10, sampled on the 6th CK0 rise; the next even sample is
* the 7th, and the CK2 edge after it (its 7th crossing) captures bits n and n+1.
.tran 0.5p '15.5*period'
.meas tran even_y_at_next_sample_v  find v(ye)  when v(ck0)='vdd/2'   rise=7
.meas tran even_y_at_capture_v      find v(ye)  when v(ck2)='vdd/2'   cross=7
.meas tran even_y_at_capture_150_v  find v(ye)  when v(ck150)='vdd/2' rise=6
.meas tran even_y_at_capture_175_v  find v(ye)  when v(ck175)='vdd/2' rise=6
.meas tran even_a_at_capture_v      find v(qae) when v(ck2)='vdd/2'   cross=7
.meas tran even_b_at_capture_v      find v(qbe) when v(ck2)='vdd/2'   cross=7
.meas tran even_select_at_capture_v find v(yo)  when v(ck2)='vdd/2'   cross=7
.meas tran odd_y_at_capture_v       find v(yo)  when v(ck2)='vdd/2'   cross=7
.meas tran odd_y_at_capture_175_v   find v(yo)  when v(ck175)='vdd/2' rise=6

* decision delays of the even phase
.meas tran clock_edge_ps       trig v(ck0) val='0.1*vdd' rise=6 targ v(ck0) val='0.9*vdd' rise=6
.meas tran slicer_60mv_ps      trig v(ck0) val='vdd/2' rise=6 targ v(qnbe) val='vdd/2' fall=1 td='tclock+5*period-10p'
.meas tran slicer_4mv_ps       trig v(ck0) val='vdd/2' rise=6 targ v(qpae) val='vdd/2' fall=1 td='tclock+5*period-10p'
.meas tran sr_latch_reset_ps   trig v(qpae) val='vdd/2' fall=1 td='tclock+5*period' targ v(qae) val='vdd/2' fall=1 td='tclock+5*period'
.meas tran sr_latch_set_ps     trig v(qnae) val='vdd/2' fall=1 td='tclock+7*period' targ v(qae) val='vdd/2' rise=1 td='tclock+7*period'
.meas tran clock_to_y_fall_ps  trig v(ck0) val='vdd/2' fall=7 targ v(ye) val='vdd/2' fall=1 td='tclock+6*period'
.meas tran clock_to_y_rise_ps  trig v(ck0) val='vdd/2' fall=8 targ v(ye) val='vdd/2' rise=1 td='tclock+7*period'
.meas tran y_valid_after_sample_ps trig v(ck0) val='vdd/2' rise=7 targ v(ye) val='vdd/2' fall=1 td='tclock+6*period'
.meas tran y_valid_rise_after_sample_ps trig v(ck0) val='vdd/2' rise=8 targ v(ye) val='vdd/2' rise=1 td='tclock+7*period'
.meas tran y_held_after_sample_ps  trig v(ck0) val='vdd/2' rise=6 targ v(ye) val='vdd/2' fall=1 td='tclock+5*period'
.meas tran select_change_after_next_sample_ps trig v(ck0) val='vdd/2' rise=7 targ v(yo) val='vdd/2' rise=1 td='tclock+6*period'

* stress run: the selected slicer 3 mV past its trip, right after an opposite decision
.meas tran stress_a_clock_to_output_ps trig v(ck0) val='vdd/2' rise=11 targ v(qpae) val='vdd/2' fall=1 td='tclock+10*period'
.meas tran stress_b_clock_to_output_ps trig v(ck0) val='vdd/2' rise=13 targ v(qnbe) val='vdd/2' fall=1 td='tclock+12*period'
.meas tran stress_a_y_valid_ps trig v(ck0) val='vdd/2' rise=11 targ v(ye) val='vdd/2' fall=1 td='tclock+10*period'
.meas tran stress_b_y_valid_ps trig v(ck0) val='vdd/2' rise=13 targ v(ye) val='vdd/2' rise=1 td='tclock+12*period'

* capture edges after the even sample of their bits, one of each polarity
.meas tran capture_after_sample_ps      trig v(ck0) val='vdd/2' rise=6 targ v(ck2) val='vdd/2' cross=7
.meas tran next_capture_after_sample_ps trig v(ck0) val='vdd/2' rise=7 targ v(ck2) val='vdd/2' cross=8

* Every decision after settling, read at its CK2 edge, odd also at 175 ps.
* The capture margins are printed in seconds like the .meas figures: the odd
* Y valid before the earlier capture edge, the even Y held past the later one.
* A .meas param line fails when batch mode runs the deck a second time.
.control
run
let half = v(vdd)[0]/2
let ui = period/2

meas tran tcap1 trig v(ck0) val=$&half rise=6 targ v(ck2) val=$&half cross=7
meas tran tcap2 trig v(ck0) val=$&half rise=7 targ v(ck2) val=$&half cross=8
meas tran tvalid trig v(ck0) val=$&half rise=7 targ v(ye) val=$&half fall=1 td=$&tnext
meas tran theld trig v(ck0) val=$&half rise=6 targ v(ye) val=$&half fall=1 td=$&tthis
let early = tcap1
let late = tcap2
if tcap2 lt tcap1
  let early = tcap2
  let late = tcap1
end
let capture_setup = early - ui - tvalid
let capture_hold = theld - late
echo "capture_setup_ps = $&capture_setup"
echo "capture_hold_ps = $&capture_hold"

* DAC inputs: H and HB pass the candidates unheld, and the other candidate
* may pass first until the DAC select latch takes its new value at the CK
* fall, so each is timed by its last crossing before the next even sample.
* The names are echoed in seconds like the .meas figures.
meas tran ts7 when v(ck0)=$&half rise=7
meas tran ts8 when v(ck0)=$&half rise=8
meas tran ts11 when v(ck0)=$&half rise=11
meas tran ts13 when v(ck0)=$&half rise=13
let te7 = ts7 + period
let te8 = ts8 + period
let te11 = ts11 + period
let te13 = ts13 + period
meas tran th7 when v(he)=$&half cross=last from=$&ts7 to=$&te7
let vth7 = th7 - ts7
echo "h_valid_after_sample_ps = $&vth7"
meas tran tb7 when v(hbe)=$&half cross=last from=$&ts7 to=$&te7
let vtb7 = tb7 - ts7
echo "hb_valid_rise_after_sample_ps = $&vtb7"
meas tran th8 when v(he)=$&half cross=last from=$&ts8 to=$&te8
let vth8 = th8 - ts8
echo "h_valid_rise_after_sample_ps = $&vth8"
meas tran tb8 when v(hbe)=$&half cross=last from=$&ts8 to=$&te8
let vtb8 = tb8 - ts8
echo "hb_valid_fall_after_sample_ps = $&vtb8"
meas tran th11 when v(he)=$&half cross=last from=$&ts11 to=$&te11
let vth11 = th11 - ts11
echo "stress_a_h_valid_ps = $&vth11"
meas tran tb11 when v(hbe)=$&half cross=last from=$&ts11 to=$&te11
let vtb11 = tb11 - ts11
echo "stress_a_hb_valid_ps = $&vtb11"
meas tran th13 when v(he)=$&half cross=last from=$&ts13 to=$&te13
let vth13 = th13 - ts13
echo "stress_b_h_valid_ps = $&vth13"
meas tran tb13 when v(hbe)=$&half cross=last from=$&ts13 to=$&te13
let vtb13 = tb13 - ts13
echo "stress_b_hb_valid_ps = $&vtb13"

* Second-tap DAC output of each phase on its summer node. For each sample of
* the phase from the 4th to the 13th it is the last time before the next
* sample of the phase that the output lies more than 5% of its full swing
* from its level there. A band edge that is never crossed leaves its preset
* time, so the measures tu and tl may fail.
foreach odd 0 1
  if $odd = 0
    let dac = v(spe) - v(sne)
    let clock = v(ck0)
  else
    let dac = v(spo) - v(sno)
    let clock = v(ck180)
  end
  let dmax = -1
  let dmin = 1
  let k = 4
  while k le 14
    meas tran tk when clock=$&half rise=$&k
    meas tran dk find dac at=$&tk
    if dk gt dmax
      let dmax = dk
    end
    if dk lt dmin
      let dmin = dk
    end
    let k = k + 1
  end
  let band = 0.05*(dmax - dmin)
  let settled = 0
  let k = 4
  while k lt 14
    let kn = k + 1
    meas tran tk when clock=$&half rise=$&k
    meas tran tn when clock=$&half rise=$&kn
    if tn - tk lt 0.9*period
      echo "Error: samples $&k and $&kn are not one period apart"
    end
    meas tran dn find dac at=$&tn
    let up = dn + band
    let down = dn - band
    let tu = tk
    let tl = tk
    meas tran tu when dac=$&up cross=last from=$&tk to=$&tn
    meas tran tl when dac=$&down cross=last from=$&tk to=$&tn
    let late = tu - tk
    if tl - tk gt late
      let late = tl - tk
    end
    if late gt settled
      let settled = late
    end
    let k = k + 1
  end
  let swing = (dmax - dmin)*1000
  if $odd = 0
    echo "dac_swing_mv = $&swing"
    echo "dac_settled_after_sample_ps = $&settled"
  else
    echo "odd_dac_swing_mv = $&swing"
    echo "odd_dac_settled_after_sample_ps = $&settled"
  end
end

let errors = 0
let k = 4
while k lt 17
  let r = k/2 + 1
  let pos = k - 3*floor(k/3)
  let want = 1
  if pos eq 0
    let want = 0
  end
  let c = r + 1
  meas tran yk find v(ye) when v(ck2)=$&half cross=$&c
  let got = yk gt half
  if got ne want
    let errors = errors + 1
  end
  let k = k + 2
end
echo "even_decision_errors = $&errors"
let errors = 0
let k = 5
while k lt 17
  let r = (k-1)/2 + 1
  let pos = k - 3*floor(k/3)
  let want = 1
  if pos eq 0
    let want = 0
  end
  let c = r + 1
  meas tran yk find v(yo) when v(ck2)=$&half cross=$&c
  let got = yk gt half
  if got ne want
    let errors = errors + 1
  end
  let k = k + 2
end
echo "odd_decision_errors = $&errors"
let errors = 0
let k = 5
while k lt 17
  let r = (k-1)/2 + 1
  let pos = k - 3*floor(k/3)
  let want = 1
  if pos eq 0
    let want = 0
  end
  meas tran yk find v(yo) when v(ck175)=$&half rise=$&r
  let got = yk gt half
  if got ne want
    let errors = errors + 1
  end
  let k = k + 2
end
echo "odd_decision_errors_175 = $&errors"

* Overdrive at each slicer's sampling instant: the line there minus the
* slicer's trip at its code. The small decisions of the repeated pattern aim
* at 2*h1 - main past the trip, those of the stress run at the stress level.
let intended = 2*h1 - main
let overdrive_misses = 0

meas tran level_even_plus find v(line) when v(ck0)=$&half rise=6
let od = (level_even_plus - tplus)*1000
let want = -intended*1000
echo "overdrive_even_plus_mv = $&od"
if abs(od - want) gt 0.2*abs(want)
  let overdrive_misses = overdrive_misses + 1
end
meas tran level_even_minus find v(line) when v(ck0)=$&half rise=7
let od = (level_even_minus - tminus)*1000
let want = intended*1000
echo "overdrive_even_minus_mv = $&od"
if abs(od - want) gt 0.2*abs(want)
  let overdrive_misses = overdrive_misses + 1
end
meas tran level_odd_plus find v(line) when v(ck180)=$&half rise=7
let od = (level_odd_plus - tplus)*1000
let want = -intended*1000
echo "overdrive_odd_plus_mv = $&od"
if abs(od - want) gt 0.2*abs(want)
  let overdrive_misses = overdrive_misses + 1
end
meas tran level_odd_minus find v(line) when v(ck180)=$&half rise=8
let od = (level_odd_minus - tminus)*1000
let want = intended*1000
echo "overdrive_odd_minus_mv = $&od"
if abs(od - want) gt 0.2*abs(want)
  let overdrive_misses = overdrive_misses + 1
end
meas tran level_stress_a find v(line) when v(ck0)=$&half rise=11
let od = (level_stress_a - tplus)*1000
let want = -overdrive_stress*1000
echo "overdrive_stress_a_mv = $&od"
if abs(od - want) gt 0.2*abs(want)
  let overdrive_misses = overdrive_misses + 1
end
meas tran level_stress_b find v(line) when v(ck0)=$&half rise=13
let od = (level_stress_b - tminus)*1000
let want = overdrive_stress*1000
echo "overdrive_stress_b_mv = $&od"
if abs(od - want) gt 0.2*abs(want)
  let overdrive_misses = overdrive_misses + 1
end
echo "overdrive_misses = $&overdrive_misses"

* Stress run decisions, each Y read at the next sample of its own phase
let errors = 0
let k = 18
while k lt 27
  let want = 1 - (k ge 20)*(k le 23)
  if k - 2*floor(k/2) eq 0
    let r = k/2 + 2
    meas tran ys find v(ye) when v(ck0)=$&half rise=$&r
  else
    let r = (k+1)/2 + 1
    meas tran ys find v(yo) when v(ck180)=$&half rise=$&r
  end
  let got = ys gt half
  if got ne want
    let errors = errors + 1
  end
  let k = k + 1
end
echo "stress_decision_errors = $&errors"

* Batch mode runs a deck with .meas lines a second time after the control
* block, which doubled the CPU and repeated the operating point, so it stops here.
quit
.endc
.end
