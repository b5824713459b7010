* mux_hold.sp   both phases' unrolled first tap: hold of the mux output
.include "../../build/netlists/slicer.spice"
.include "../../build/netlists/trim_dac.spice"
.include "../../build/netlists/sr_latch.spice"
.include "../../build/netlists/sel_mux.spice"
.include "../../build/netlists/clk_div.spice"
.include "../../build/netlists/demux4.spice"

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* The line carries 0, 1, 1 repeated. Bit n is the 1 after a 0 and sits at
* main - h1 = +28 mV, so the +h1 slicer says 0 and the -h1 slicer says 1.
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
.csparam period = {period}
.csparam tthis  = {tclock+5*period}
.csparam tnext  = {tclock+6*period}

* Trim codes for +-32 mV from the slicer_trim table, picked by the supply of the corner
.param code_tt  = 22
.param code_ss  = 18
.param code_ff  = 26
.param code     = 'vdd < 0.68 ? code_ss : (vdd > 0.72 ? code_ff : code_tt)'
.param bit0     = 'floor(code/1)  - 2*floor(code/2)'
.param bit1     = 'floor(code/2)  - 2*floor(code/4)'
.param bit2     = 'floor(code/4)  - 2*floor(code/8)'
.param bit3     = 'floor(code/8)  - 2*floor(code/16)'
.param bit4     = 'floor(code/16) - 2*floor(code/32)'
.param bit5     = 'floor(code/32) - 2*floor(code/64)'

* ----------------------------------------------------------------------------
* Supply, bias line and codes
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Inb     vdd     nb      {2*density_dac}
Nbias   nb      nb      0       0       nmos_lvt nfin=2 l=20n
Vc5     c5      0       {bit5*vdd}
Vc4     c4      0       {bit4*vdd}
Vc3     c3      0       {bit3*vdd}
Vc2     c2      0       {bit2*vdd}
Vc1     c1      0       {bit1*vdd}
Vc0     c0      0       {bit0*vdd}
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
Vline   line    0       PWL(0 'main+h1' edge 'h1-main' ui 'h1-main' 'ui+edge' 'main-h1' '2*ui' 'main-h1'
+                           '2*ui+edge' 'main+h1' '3*ui' 'main+h1' r=0 td='tclock+10p+tinsert-(ui+edge)/2')
Elp     slp     0       VOL='incm+0.5*v(line)'
Eln     sln     0       VOL='incm-0.5*v(line)'
Rpe     slp     inpe    {rsource*rfac}
Rne     sln     inne    {rsource*rfac}
Rpo     slp     inpo    {rsource*rfac}
Rno     sln     inno    {rsource*rfac}

* ----------------------------------------------------------------------------
* Even phase on CK0
* ----------------------------------------------------------------------------
Xdae    trpae   trnae   plus  c5 c4 c3 c2 c1 c0 nb vdd 0 trim_dac
Xdbe    trpbe   trnbe   minus c5 c4 c3 c2 c1 c0 nb vdd 0 trim_dac
Xsae    inpe    inne    trpae trnae ck0 qpae qnae vdd 0 slicer
Xsbe    inpe    inne    trpbe trnbe ck0 qpbe qnbe vdd 0 slicer
Xrae    qnae    qpae    qae   qbae  vdd 0 sr_latch
Xrbe    qnbe    qpbe    qbe   qbbe  vdd 0 sr_latch
Xmuxe   qae     qbe     yo    ck0   force force ye ybe vdd 0 sel_mux

* ----------------------------------------------------------------------------
* Odd phase on CK180
* ----------------------------------------------------------------------------
Xdao    trpao   trnao   plus  c5 c4 c3 c2 c1 c0 nb vdd 0 trim_dac
Xdbo    trpbo   trnbo   minus c5 c4 c3 c2 c1 c0 nb vdd 0 trim_dac
Xsao    inpo    inno    trpao trnao ck180 qpao qnao vdd 0 slicer
Xsbo    inpo    inno    trpbo trnbo ck180 qpbo qnbo vdd 0 slicer
Xrao    qnao    qpao    qao   qbao  vdd 0 sr_latch
Xrbo    qnbo    qpbo    qbo   qbbo  vdd 0 sr_latch
Xmuxo   qao     qbo     ye    ck180 force force yo ybo vdd 0 sel_mux

* ----------------------------------------------------------------------------
* Loads: two DAC gates on Y and on YB
* ----------------------------------------------------------------------------
Cdce    ye      0       1f
Cdbe    ybe     0       1f
Cdco    yo      0       1f
Cdbo    ybo     0       1f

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
.tran 0.5p '13*period'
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
.meas tran y_held_after_sample_ps  trig v(ck0) val='vdd/2' rise=6 targ v(ye) val='vdd/2' fall=1 td='tclock+5*period'
.meas tran select_change_after_next_sample_ps trig v(ck0) val='vdd/2' rise=7 targ v(yo) val='vdd/2' rise=1 td='tclock+6*period'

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
.endc
.end
