* slicer_trim.sp   slicer and trim DAC: trip points, delay, power
.include "../../build/netlists/slicer.spice"
.include "../../build/netlists/trim_dac.spice"
.include "../../build/netlists/trim_dac_err.spice"
.include "../../build/netlists/rx_bias.spice"
.include "../../build/netlists/sr_latch.spice"

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param period  = 142.857p
.param incm    = 0.50
.param rsource = 250
.param iref    = 25u
.param ckfins      = 8
.param ckload      = 2f

* ----------------------------------------------------------------------------
* Supplies and bias lines
* ----------------------------------------------------------------------------
* Each slicer and each DAC returns its current through its own 0 V source.
Vdd     vdd     0       {vdd}
Vsl     vdd     vdd_sl  0
Vdac    vdd     vdd_dac 0
Vsle    vdd     vdd_sle 0
Vdace   vdd     vdd_dace 0

* NB_DAC and NB_ERR from the lane's bias cell
Iref    vdd     iref    {iref}
Xbias   iref    nb_ctle nb_sum  nb      nbe     vdd     0       rx_bias

* ----------------------------------------------------------------------------
* Clock: 7 GHz through two inverters, about 15 ps edges (10 to 90%)
* ----------------------------------------------------------------------------
Vck     cks     0       PULSE(0 {vdd} 50p 20p 20p {period/2-20p} {period})
Nck1    ckb     cks     vdd     vdd     pmos_lvt nfin=4 l=20n
Nck2    ckb     cks     0       0       nmos_lvt nfin=4 l=20n
Nck3    ck      ckb     vdd     vdd     pmos_lvt nfin={ckfins} l=20n
Nck4    ck      ckb     0       0       nmos_lvt nfin={ckfins} l=20n
Cck     ck      0       {ckload}
Nck5    cke     ckb     vdd     vdd     pmos_lvt nfin={ckfins} l=20n
Nck6    cke     ckb     0       0       nmos_lvt nfin={ckfins} l=20n
Ccke    cke     0       {ckload}

* ----------------------------------------------------------------------------
* Inputs: summer output as a differential source with 250 ohm per leg
* ----------------------------------------------------------------------------
* vdl is the static level of a search, Bstep adds a square wave of amplitude v(amp)
* for delay and power.
Vdl     dlev    0       0
Vamp    amp     0       0
Vsquare square  0       PULSE(-1 1 0 1p 1p {period-1p} {2*period})
Bstep   d       dlev    V='v(amp)*v(square)'

Eip     sip     0       VOL='incm+0.5*v(d)'
Ein     sin     0       VOL='incm-0.5*v(d)'
Rip     sip     inp     {rsource*rfac}
Rin     sin     inn     {rsource*rfac}
Vdle    dleve   0       0
Eipe    sipe    0       VOL='incm+0.5*v(dleve)'
Eine    sine    0       VOL='incm-0.5*v(dleve)'
Ripe    sipe    inpe    {rsource*rfac}
Rine    sine    inne    {rsource*rfac}

* ----------------------------------------------------------------------------
* Data slicer on NB_DAC and error slicer on NB_ERR, same code
* ----------------------------------------------------------------------------
Vc6     c6      0       0
Vc5     c5      0       0
Vc4     c4      0       0
Vc3     c3      0       0
Vc2     c2      0       0
Vc1     c1      0       0
Vc0     c0      0       0
Xdac    trp     trn     c6 c5 c4 c3 c2 c1 c0 nb  vdd_dac  0 trim_dac
Xsl     inp     inn     trp trn ck qp qn vdd_sl 0 slicer
Xsr     qn      qp      q qb vdd 0 sr_latch
Xdace   trpe    trne    c6 c5 c4 c3 c2 c1 c0 nbe vdd_dace 0 trim_dac_err
Xsle    inpe    inne    trpe trne cke qpe qne vdd_sle 0 slicer
Xsre    qne     qpe     qe qbe vdd 0 sr_latch

* Selection mux input as the latch load
Nlq1    lq      q       vdd     vdd     pmos_lvt nfin=2 l=20n
Nlq2    lq      q       0       0       nmos_lvt nfin=2 l=20n
Nlq3    lqe     qe      vdd     vdd     pmos_lvt nfin=2 l=20n
Nlq4    lqe     qe      0       0       nmos_lvt nfin=2 l=20n
Bfirst  qfirst  0       V='min(v(qn),v(qp))'
Bkick   kickd   0       V='v(inp)-v(inn)'

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set noaskquit
op
let vnow = v(vdd)
set vddtxt = "$&vnow"
setplot const
let vddv = $vddtxt
let half = vddv/2

* trip points: bisection on a static input, decision read from the SR latch
* after the third edge
foreach code 0 1 -1 2 -2 16 32 -32 40 48 63 -63
  setplot const
  let c = $code
  let m = abs(c)
  let b6 = 0
  if c lt 0
    let b6 = 1
  end
  let k = 0
  while k lt 6
    let bit = floor(m/2^k) - 2*floor(m/2^(k+1))
    let lvl = bit*vddv
    alter vc$&k dc = $&lvl
    let k = k + 1
  end
  let lvl = b6*vddv
  alter vc6 dc = $&lvl
  let lo = -0.16
  let hi = 0.16
  let loe = -0.36
  let hie = 0.36
  let n = 0
  while n lt 15
    setplot const
    let mid = (lo+hi)/2
    let mide = (loe+hie)/2
    alter vdl dc = $&mid
    alter vdle dc = $&mide
    tran 1p 540p
    meas tran tedge when v(ck)=$&half rise=3
    let tread = tedge + 130p
    meas tran qv find v(q) at=$&tread
    meas tran tedgee when v(cke)=$&half rise=3
    let treade = tedgee + 130p
    meas tran qve find v(qe) at=$&treade
    let one = qv gt half
    let onee = qve gt half
    set onetxt = "$&one"
    set oneetxt = "$&onee"
    set tp = $curplot
    setplot const
    destroy $tp
    if $onetxt gt 0.5
      let hi = mid
    else
      let lo = mid
    end
    if $oneetxt gt 0.5
      let hie = mide
    else
      let loe = mide
    end
    let n = n + 1
  end
  let trip = 500*(lo+hi)
  let tripe = 500*(loe+hie)
  if c lt 0
    echo "trip_dac_mv_m$&m = $&trip"
    echo "trip_err_mv_m$&m = $&tripe"
  else
    echo "trip_dac_mv_p$&m = $&trip"
    echo "trip_err_mv_p$&m = $&tripe"
  end
  if c = 0
    let trip0 = trip
  end
  if c = 1
    let tripp1 = trip
    let tripp1e = tripe
  end
  if c = -1
    let tripm1 = trip
    let tripm1e = tripe
  end
  if c = 63
    let tripp63 = trip
    let tripp63e = tripe
  end
  if c = -63
    let tripm63 = trip
    let tripm63e = tripe
  end
end
setplot const
let step = (tripp1-tripm1)/2
let stepe = (tripp1e-tripm1e)/2
let stepfs = (tripp63-tripm63)/126
let stepfse = (tripp63e-tripm63e)/126
echo "step_dac_mv = $&step"
echo "step_dac_fullscale_mv = $&stepfs"
echo "step_err_mv = $&stepe"
echo "step_err_fullscale_mv = $&stepfse"

* delay and power: code 0, input alternating about the code-0 trip point
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
let base = trip0/1000
alter vdl dc = $&base
foreach amp 10 1
  setplot const
  let a = $amp/1000
  alter vamp dc = $&a
  tran 0.5p 1.6n
  let worst = 0
  let worstq = 0
  let e = 5
  while e lt 11
    meas tran tck when v(ck)=$&half rise=$&e
    meas tran tout when v(qfirst)=$&half fall=1 td=$&tck
    meas tran tlr when v(q)=$&half rise=1 td=$&tck
    meas tran tlf when v(q)=$&half fall=1 td=$&tck
    let tlat = tlr
    if tlf lt tlr
      let tlat = tlf
    end
    let dly = tout - tck
    let dlyq = tlat - tck
    if dly gt worst
      let worst = dly
    end
    if dlyq gt worstq
      let worstq = dlyq
    end
    let e = e + 1
  end
  let dps = worst*1e12
  let dpsq = worstq*1e12
  if $amp = 1
    echo "clock_to_output_1mv_ps = $&dps"
    echo "clock_to_latch_1mv_ps = $&dpsq"
  end
  if $amp = 10
    echo "clock_to_output_10mv_ps = $&dps"
    echo "clock_to_latch_10mv_ps = $&dpsq"
    meas tran isl avg i(vsl) from=428.6p to=1.5714n
    meas tran idac avg i(vdac) from=428.6p to=1.5714n
    meas tran kick pp v(kickd) from=428.6p to=1.5714n
    let v10 = 0.1*vddv
    let v90 = 0.9*vddv
    meas tran ckr trig v(ck) val=$&v10 rise=5 targ v(ck) val=$&v90 rise=5
    let psl = isl*vddv*1e6
    let pdac = idac*vddv*1e6
    let kmv = kick*1000
    let ckps = ckr*1e12
    echo "slicer_power_uw = $&psl"
    echo "trim_dac_power_uw = $&pdac"
    echo "kickback_mvpp = $&kmv"
    echo "clock_edge_ps = $&ckps"
  end
end
op
let idace = i(vdace)
let pdace = idace*vddv*1e6
echo "trim_dac_err_power_uw = $&pdace"
.endc
.end
