Bantra block bench summer_dac: summer gain, DAC steps and h2 settling
* ============================================================================
* summer_dac.sp   Summer with its h2 and offset DACs
* ============================================================================
.include "../../build/netlists/rx_bias.spice"
.include "../../build/netlists/rx_term.spice"
.include "../../build/netlists/ctle.spice"
.include "../../build/netlists/summer.spice"
.include "../../build/netlists/tap_dac.spice"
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
Csop  sop  0 3.5f
Cson  son  0 3.5f

* ----------------------------------------------------------------------------
* Summer, DACs and slicer load
* ----------------------------------------------------------------------------
* Each block returns its current through its own 0 V source.
Xsum  inp  inn  outp outn nb_sum vdd vss_sum summer
Vsum  vss_sum 0 0
Xh2   outp outn d db h5 h4 h3 h2 h1 h0 nb_dac vdd vss_h2 tap_dac
Vh2   vss_h2 0 0
Xos1  outp outn vdd 0 o5 o4 o3 o2 o1 o0 nb_dac vdd vss_os tap_dac
Xos2  outp outn vdd 0 o5 o4 o3 o2 o1 o0 nb_dac vdd vss_os tap_dac
Vos   vss_os 0 0
Cslp  outp 0 3.5f
Csln  outn 0 3.5f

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
* Decision drive: SR latch and mux as in the lane
* ----------------------------------------------------------------------------
* Two slicer-like output stages pulse the latch's set and reset low, and the
* mux passes candidate A with its clock held low. Its H and HB drive D and DB.
* The latch raises one output a stage before the other falls, and that order
* keeps one DAC switch on through each step: driven by two inverters at once,
* the same DAC settled in 47 ps at ss with 13% overshoot.
Vset  set1  0 pwl(0 {vdd} 40p {vdd} 55p 0 300p 0 315p {vdd} 345p {vdd} 360p 0)
Vrst  rst1  0 pwl(0 0 100p 0 115p {vdd} 145p {vdd} 160p 0)
* Vdo and Vdob flip D and DB for the operating points and stay at zero in the
* transient.
Vdo   set   set1  0
Vdob  rst   rst1  0
Ns1   sb   set  0   0   nmos_lvt nfin=3 l=20n
Ns2   sb   set  vdd vdd pmos_lvt nfin=2 l=20n
Nr1   rb   rst  0   0   nmos_lvt nfin=3 l=20n
Nr2   rb   rst  vdd vdd pmos_lvt nfin=2 l=20n
Xlat  sb   rb   qa  qab vdd 0 sr_latch
Xmux  qa   qab  qa  qab vdd 0 vdd 0 ymux d db vdd 0 sel_mux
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

* h2 settling: at ss D falls near 145 ps and rises near 370 ps, and the
* falling one of D and DB leads the other by 7 to 20 ps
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
  tran 0.25p 500p
  let vd = v(outp) - v(outn)
  meas tran v_low  find vd at=95p
  meas tran v_high find vd at=295p
  * each step is timed from the later of D and DB
  meas tran td_d_fall  when v(d)=$half fall=1
  meas tran td_db_rise when v(db)=$half rise=1
  meas tran td_d_rise  when v(d)=$half rise=1
  meas tran td_db_fall when v(db)=$half fall=1
  let td_fall = td_d_fall
  if td_db_rise gt td_fall
    let td_fall = td_db_rise
  end
  let td_rise = td_d_rise
  if td_db_fall gt td_rise
    let td_rise = td_db_fall
  end
  let band = 0.05 * (v_high - v_low)
  let lev_a = v_high - band
  let lev_b = v_high + band
  let lev_c = v_low + band
  let lev_d = v_low - band
  set lev_a = "$&lev_a"
  set lev_b = "$&lev_b"
  set lev_c = "$&lev_c"
  set lev_d = "$&lev_d"
  * The band edges past the final level are crossed only on overshoot, so those
  * measures may fail and leave the preset zero.
  let ta = 0
  let tb = 0
  let tc = 0
  let tdd = 0
  meas tran ta  when vd=$lev_a cross=last from=100p to=295p
  meas tran tb  when vd=$lev_b cross=last from=100p to=295p
  meas tran tc  when vd=$lev_c cross=last from=300p to=495p
  meas tran tdd when vd=$lev_d cross=last from=300p to=495p
  meas tran vmax max vd from=110p to=295p
  meas tran vmin min vd from=310p to=495p
  let settle_up   = (max(ta, tb) - td_fall) * 1e12
  let settle_down = (max(tc, tdd) - td_rise) * 1e12
  let over_up   = (vmax - v_high) / (v_high - v_low) * 100
  let over_down = (v_low - vmin) / (v_high - v_low) * 100
  let step_mv = (v_high - v_low) * 1000
  echo "h2_step_code{$code}_mv = $&step_mv"
  echo "h2_settle_up_code{$code}_ps = $&settle_up"
  echo "h2_settle_down_code{$code}_ps = $&settle_down"
  echo "h2_overshoot_up_code{$code}_pct = $&over_up"
  echo "h2_overshoot_down_code{$code}_pct = $&over_down"
end
.endc
.end
