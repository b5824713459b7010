* clk_buf.sp   clk_buf insertion delay, skew, duty cycle and power
.include "../build/netlists/clk_buf.spice"
.include "../build/netlists/clk_div.spice"
.include "../build/netlists/slicer.spice"
.include "../build/netlists/sel_mux.spice"

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param period  = 142.857p
.param edge    = 20p
.param swing   = 0.35
.param cm      = 'vdd/2'
.param start   = 100p
.param tmeas   = 'start + 20*period - edge'
.param incm    = 0.50
.param indiff  = 20m
.param rsum    = 250

* ----------------------------------------------------------------------------
* Supplies: the buffer on its own source for its power
* ----------------------------------------------------------------------------
Vbuf    vbuf    0       {vdd}
Vload   vdd     0       {vdd}

* ----------------------------------------------------------------------------
* Bench clock: two 50 ohm sources with 20 ps edges
* ----------------------------------------------------------------------------
* Each leg starts at its common mode and takes half a step first, so the
* coupling capacitors start balanced and the first cycles carry no duty error.
Vckp    ckps    0       PWL(0 {cm} 'start-edge/2' {cm} start 'cm+swing/2'
+                           'start+period/2-edge' 'cm+swing/2' 'start+period/2' 'cm-swing/2'
+                           'start+period-edge' 'cm-swing/2' 'start+period' 'cm+swing/2' r={start})
Vckn    ckns    0       PWL(0 {cm} 'start-edge/2' {cm} start 'cm-swing/2'
+                           'start+period/2-edge' 'cm-swing/2' 'start+period/2' 'cm+swing/2'
+                           'start+period-edge' 'cm+swing/2' 'start+period' 'cm-swing/2' r={start})
Rckp    ckps    ckp     50
Rckn    ckns    ckn     50
Ediff   ckdiff  0       ckp     ckn     1

Xbuf    ckp     ckn     ck0     ck180   vbuf    0       clk_buf

* ----------------------------------------------------------------------------
* Loads: three slicers and two muxes on each phase, the divider on CK0
* ----------------------------------------------------------------------------
Vinp    sump    0       'incm+indiff/2'
Vinn    sumn    0       'incm-indiff/2'
Rinp    sump    inp     {rsum*rfac}
Rinn    sumn    inn     {rsum*rfac}
Rtrp    vdd     trp     '5k*rfac'
Rtrn    vdd     trn     '5k*rfac'
Itrp    trp     0       20u
Itrn    trn     0       20u
Vhigh   high    0       {vdd}

Xse1    inp inn trp trn ck0   qp1 qn1 vdd 0 slicer
Xse2    inn inp trp trn ck0   qp2 qn2 vdd 0 slicer
Xse3    inp inn trp trn ck0   qp3 qn3 vdd 0 slicer
Xme     high 0 0 high high ck0 0 0 ye he hbe vdd 0 sel_mux
Xmee    high 0 high 0 high ck0 high 0 yee hee hbee vdd 0 sel_mux
Xso1    inp inn trp trn ck180 qp4 qn4 vdd 0 slicer
Xso2    inn inp trp trn ck180 qp5 qn5 vdd 0 slicer
Xso3    inp inn trp trn ck180 qp6 qn6 vdd 0 slicer
Xmo     high 0 0 high high ck180 0 0 yo ho hbo vdd 0 sel_mux
Xmoe    high 0 high 0 high ck180 high 0 yoe hoe hboe vdd 0 sel_mux
Cye     ye      0       2f
Cyo     yo      0       2f
Cyee    yee     0       2f
Cyoe    yoe     0       2f

Xdiv    ck0     ck2     ck2b    ck4     vdd     0       clk_div
Cck2    ck2     0       5f
Cck4    ck4     0       8f

* ----------------------------------------------------------------------------
* Measurements, one cycle after 20 periods
* ----------------------------------------------------------------------------
.tran 0.5p 'tmeas + 2*period'

.meas tran t_in_rise  when v(ckdiff)=0       rise=1 td=tmeas
.meas tran t_in_fall  when v(ckdiff)=0       fall=1 td=tmeas
.meas tran t0_rise    when v(ck0)='vdd/2'    rise=1 td=tmeas
.meas tran t0_fall    when v(ck0)='vdd/2'    fall=1 td=tmeas
.meas tran t0_next    when v(ck0)='vdd/2'    rise=2 td=tmeas
.meas tran t180_fall  when v(ck180)='vdd/2'  fall=1 td=tmeas
.meas tran t180_rise  when v(ck180)='vdd/2'  rise=1 td=tmeas
.meas tran ck0_edge   trig v(ck0) val='0.1*vdd' rise=1 td=tmeas targ v(ck0) val='0.9*vdd' rise=1 td=tmeas
.meas tran ibuf       avg i(vbuf) from=tmeas to='tmeas+period'

.meas tran delay_ps      param='(t0_rise - t_in_rise)*1e12'
.meas tran delay_fall_ps param='(t0_fall - t_in_fall)*1e12'
.meas tran skew_rise_ps  param='(t180_fall - t0_rise)*1e12'
.meas tran skew_fall_ps  param='(t180_rise - t0_fall)*1e12'
.meas tran skew_ps       param='abs(skew_rise_ps) > abs(skew_fall_ps) ? skew_rise_ps : skew_fall_ps'
.meas tran duty_pct      param='100*((t0_fall > t0_rise) ? (t0_fall - t0_rise) : (t0_fall - t0_rise + period))/(t0_next - t0_rise)'
.meas tran edge_ps       param='ck0_edge*1e12'
.meas tran power_mw      param='-ibuf*vdd*1e3'
.end
