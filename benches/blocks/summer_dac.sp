Bantra block bench summer_dac: summer gain, DAC steps and h2 settling
* ============================================================================
* summer_dac.sp   Summer with its h2 and offset DACs
* ============================================================================
.include "../../build/netlists/rx_bias.spice"
.include "../../build/netlists/rx_term.spice"
.include "../../build/netlists/ctle.spice"
.include "../../build/netlists/summer.spice"
.include "../../build/netlists/tap_dac.spice"
.include "../../build/netlists/slicer.spice"
.include "../../build/netlists/trim_dac.spice"
.include "../../build/netlists/trim_dac_err.spice"
.include "../../build/netlists/sr_latch.spice"
.include "../../build/netlists/sel_mux.spice"
.param vdd=0.70

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 25u
Xbias iref nb_ctle nb_sum nb_dac nb_err vdd 0 rx_bias

* ----------------------------------------------------------------------------
* Pads and CTLE set the summer's input common mode
* ----------------------------------------------------------------------------
Xterm rxp  rxn  vcm  vdd 0 rx_term
Ip    0    rxp  dc 0 ac 0.5m
In    0    rxn  dc 0 ac 0.5m 180
Xctle rxp  rxn  inp  inn nb_ctle vdd 0 ctle
Xsumo inp  inn  sop  son nb_sum vdd 0 summer

* ----------------------------------------------------------------------------
* Summer, DACs and slicers: one phase's SP and SN as in the lane
* ----------------------------------------------------------------------------
* Each block returns its current through its own 0 V source.
Xsum  inp  inn  outp outn nb_sum vdd vss_sum summer
Vsum  vss_sum 0 0
Xh2   outp outn d db h5 h4 h3 h2 h1 h0 nb_dac vdd vss_h2 tap_dac
Vh2   vss_h2 0 0
Xos1  outp outn vdd 0 o5 o4 o3 o2 o1 o0 nb_dac vdd vss_os tap_dac
Xos2  outp outn vdd 0 o5 o4 o3 o2 o1 o0 nb_dac vdd vss_os tap_dac
Vos   vss_os 0 0

* Two data slicers with their trims at +21 and -21, near +-h1 at tt, and the
* error slicer at code 0, each holding an SR latch.
Vc0   c0   0 0
Vc1   c1   0 {vdd}
Xsa   outp outn tap  tan  ck qpa qna vdd 0 slicer
Xta   tap  tan  c0 c0 c1 c0 c1 c0 c1 nb_dac vdd 0 trim_dac
Xsb   outp outn tbp  tbn  ck qpb qnb vdd 0 slicer
Xtb   tbp  tbn  c1 c0 c1 c0 c1 c0 c1 nb_dac vdd 0 trim_dac
Xse   outp outn tep  ten  ck qpe qne vdd 0 slicer
Xte   tep  ten  c0 c0 c0 c0 c0 c0 c0 nb_err vdd 0 trim_dac_err
Xla   qna  qpa  la   lab  vdd 0 sr_latch
Xlb   qnb  qpb  lb   lbb  vdd 0 sr_latch
Xle   qne  qpe  le   leb  vdd 0 sr_latch

* h2 and offset codes, set from the control block
Vh5   h5 0 0
Vh4   h4 0 0
Vh3   h3 0 0
Vh2b  h2 0 0
Vh1   h1 0 0
Vh0   h0 0 0
Vo5   o5 0 0
Vo4   o4 0 0
Vo3   o3 0 0
Vo2   o2 0 0
Vo1   o1 0 0
Vo0   o0 0 0

* ----------------------------------------------------------------------------
* Clock: CK from two inverters, with a long low phase
* ----------------------------------------------------------------------------
* CK is high for one UI as in the lane and low for 6 UI, so that no slicer
* edge falls inside a step's settling. Each step comes after a CK fall, as
* the worst DAC inputs of the lane do, and is read 5 ps before the next rise.
.param ui     = 71.4285p
.param tclock = 100p
.param cycle  = 500p
.csparam tclock = {tclock}
.csparam cycle  = {cycle}
Vck   cks  0 pulse(0 {vdd} {tclock} 20p 20p {ui-20p} {cycle})
* sized as the clock inverters of mux_hold.sp
Nck1  ckb  cks  vdd vdd pmos_lvt nfin=4 l=20n
Nck2  ckb  cks  0   0   nmos_lvt nfin=4 l=20n
Nck3  ck   ckb  vdd vdd pmos_lvt nfin=12 l=20n
Nck4  ck   ckb  0   0   nmos_lvt nfin=12 l=20n
* the error mux and the divider
Cck   ck   0 2f

* ----------------------------------------------------------------------------
* Decision drive: SR latch and mux as in the lane
* ----------------------------------------------------------------------------
* Two slicer-like output stages pulse the latch's set and reset low while the
* mux selects candidate A, which gives the data steps of cycles 0 and 1. The
* latch raises one output a stage before the other falls, and that order
* keeps one DAC switch on through each step.
Vset  set1  0 pwl(0 {vdd} 40p {vdd} 55p 0 690p 0 705p {vdd} 750p {vdd} 765p 0)
Vrst  rst1  0 pwl(0 0 190p 0 205p {vdd} 250p {vdd} 265p 0)
* Vdo and Vdob flip D and DB for the operating points and stay at zero in the
* transient.
Vdo   set   set1  0
Vdob  rst   rst1  0
Ns1   sb   set  0   0   nmos_lvt nfin=3 l=20n
Ns2   sb   set  vdd vdd pmos_lvt nfin=2 l=20n
Nr1   rb   rst  0   0   nmos_lvt nfin=3 l=20n
Nr2   rb   rst  vdd vdd pmos_lvt nfin=2 l=20n
Xlat  sb   rb   qa  qab vdd 0 sr_latch

* In cycles 2 and 3 A holds 1 and B holds 0, and the select turns while CK
* is high, as the other phase's Y does. The mux's DAC select latch passes it
* at the CK fall, so H and HB switch together.
Vsel  sels  0 pwl(0 {vdd} 1125p {vdd} 1140p 0 1625p 0 1640p {vdd})
* the other phase's Y output stage, 10/7 fins
Nsl1  selb sels vdd vdd pmos_lvt nfin=5 l=20n
Nsl2  selb sels 0   0   nmos_lvt nfin=5 l=20n
Nsl3  sel  selb vdd vdd pmos_lvt nfin=10 l=20n
Nsl4  sel  selb 0   0   nmos_lvt nfin=7 l=20n
Xmux  qa   qab  0   vdd sel ck 0 0 ymux d db vdd 0 sel_mux
* The operating points failed at ff under KLU without a start near D high.
.nodeset v(qa)={vdd} v(qab)=0 v(d)={vdd} v(db)=0 v(ymux)={vdd}
.nodeset v(xmux.select_b)={vdd} v(xmux.select)=0 v(xmux.pick2_a)={vdd} v(xmux.pick2_b)=0

.control
* Operating point, every code at zero
op
let vh     = v(vdd)
let sum_cm = (v(outp) + v(outn)) / 2
let i_sum  = i(vsum) * 1000
let i_h2   = i(vh2) * 1e6
let i_os   = i(vos) * 1e6
set vh = "$&vh"
set cm0 = "$&sum_cm"
echo "ctle_cm_v = $&v(inp)"
echo "sum_cm_v = $&sum_cm"
echo "sum_tail_ma = $&i_sum"
echo "h2_dac_ua = $&i_h2"
echo "os_dac_ua = $&i_os"

* h2 DAC at magnitudes 0, 1 and 31 for each sign and decision
foreach s 0 1
  foreach dd 1 0
    let xs  = $s * $vh
    let xd  = (1 - $dd) * $vh
    let xdb = -xd
    alter vh5  dc = $&xs
    alter vdo  dc = $&xdb
    alter vdob dc = $&xd
    alter vh4  dc = 0
    alter vh3  dc = 0
    alter vh2b dc = 0
    alter vh1  dc = 0
    alter vh0  dc = 0
    op
    let x = v(outp) - v(outn)
    set vd0 = "$&x"
    alter vh0 dc = $vh
    op
    let x = v(outp) - v(outn)
    set vd1 = "$&x"
    alter vh4  dc = $vh
    alter vh3  dc = $vh
    alter vh2b dc = $vh
    alter vh1  dc = $vh
    op
    let x = v(outp) - v(outn)
    let cm = (v(outp) + v(outn)) / 2
    let lsb  = (x - $vd0) / 31 * 1000
    let step = ($vd1 - $vd0) * 1000
    echo "lsb_s{$s}_d{$dd}_mv = $&lsb"
    echo "step1_s{$s}_d{$dd}_mv = $&step"
    let shift = (cm - $cm0) * 1000
    echo "cm_shift_s{$s}_d{$dd}_mv = $&shift"
  end
end

* offset DAC pair, D tied high
alter vh5  dc = 0
alter vdo  dc = 0
alter vdob dc = 0
alter vh4  dc = 0
alter vh3  dc = 0
alter vh2b dc = 0
alter vh1  dc = 0
alter vh0  dc = 0
op
let x = v(outp) - v(outn)
set vd0 = "$&x"
foreach bit vo4 vo3 vo2 vo1 vo0
  alter $bit dc = $vh
end
op
let lsb = (v(outp) - v(outn) - $vd0) / 31 * 1000
echo "os_lsb_s0_mv = $&lsb"
alter vo5 dc = $vh
op
let lsb = (v(outp) - v(outn) - $vd0) / 31 * 1000
echo "os_lsb_s1_mv = $&lsb"
foreach bit vo5 vo4 vo3 vo2 vo1 vo0
  alter $bit dc = 0
end

* h2 DAC transfer, every magnitude, S5 = 0 and D = 1
set prev = $vd0
set stepmin = 1e3
set stepmax = -1e3
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let x4 = $b4 * $vh
          let x3 = $b3 * $vh
          let x2 = $b2 * $vh
          let x1 = $b1 * $vh
          let x0 = $b0 * $vh
          alter vh4  dc = $&x4
          alter vh3  dc = $&x3
          alter vh2b dc = $&x2
          alter vh1  dc = $&x1
          alter vh0  dc = $&x0
          op
          let x = v(outp) - v(outn)
          let step = ($prev - x) * 1000
          if step > 0.1
            if step < $stepmin
              set stepmin = "$&step"
            end
            if step > $stepmax
              set stepmax = "$&step"
            end
          end
          set prev = "$&x"
        end
      end
    end
  end
end
let lsb_fit = ($vd0 - x) / 31 * 1000
let dnl = max(abs($stepmax / lsb_fit - 1), abs($stepmin / lsb_fit - 1))
echo "h2_step_min_mv = $stepmin"
echo "h2_step_max_mv = $stepmax"
echo "h2_dnl_lsb = $&dnl"

* summer gain and pole, every code at zero
foreach bit vh5 vh4 vh3 vh2b vh1 vh0
  alter $bit dc = 0
end
ac dec 40 1e6 200e9
let sg   = (v(outp) - v(outn)) / (v(inp) - v(inn))
let sgdb = db(sg)
meas ac sum_gain_db find sgdb at=10e6
let sgrel = sgdb - sum_gain_db + 3
meas ac f3db when sgrel=0 fall=1
let gain = 10^(sum_gain_db / 20)
let pole = f3db / 1e9
echo "sum_gain = $&gain"
echo "sum_pole_ghz = $&pole"

* h2 settling, each step timed from the last crossing of the later of D
* and DB in its cycle. Cycles 0 and 2 raise the output and cycles 1 and 3
* lower it. The first two follow the data, the last two the select.
let half = $vh / 2
set half = "$&half"
foreach code 31 10
  if $code = 31
    foreach bit vh4 vh3 vh2b vh1 vh0
      alter $bit dc = $vh
    end
  else
    foreach bit vh4 vh2b vh0
      alter $bit dc = 0
    end
  end
  tran 0.25p 2100p
  let vd = v(outp) - v(outn)
  foreach k 0 1 2 3
    if $k = 0
      set way = up
    end
    if $k = 1
      set way = down
    end
    if $k = 2
      set way = select_up
    end
    if $k = 3
      set way = select_down
    end
    let tstart = tclock + $k * cycle
    let tread  = tstart + cycle - 5e-12
    let tbefore = tstart - 5e-12
    meas tran v_before find vd at=$&tbefore
    meas tran v_after  find vd at=$&tread
    meas tran td_d  when v(d)=$half cross=last from=$&tstart to=$&tread
    meas tran td_db when v(db)=$half cross=last from=$&tstart to=$&tread
    let td_in = td_d
    if td_db gt td_in
      let td_in = td_db
    end
    let step = v_after - v_before
    let size = abs(step)
    let toward = step / size
    let band = 0.05 * size
    * The output crosses the near edge of the band on its way in and the far
    * edge only on overshoot, so the far measure may fail and keep its preset.
    let lev_near = v_after - toward * band
    let lev_far  = v_after + toward * band
    let ta = td_in
    meas tran tnear when vd=$&lev_near cross=last from=$&td_in to=$&tread
    meas tran ta    when vd=$&lev_far  cross=last from=$&td_in to=$&tread
    let settle = tnear
    if ta gt settle
      let settle = ta
    end
    let settle = (settle - td_in) * 1e12
    let along = toward * vd
    meas tran peak max along from=$&td_in to=$&tread
    let over = (peak - toward * v_after) / size * 100
    let step_mv = size * 1000
    echo "h2_step_{$way}_code{$code}_mv = $&step_mv"
    echo "h2_settle_{$way}_code{$code}_ps = $&settle"
    echo "h2_overshoot_{$way}_code{$code}_pct = $&over"
  end
end
.endc
.end
