* demux.sp   clk_div and four demux4: clock lags, capture, bit errors
.include "../../build/netlists/clk_div.spice"
.include "../../build/netlists/demux4.spice"

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* CK0 is a bench pulse with the edge of the clock buffer's output. Each
* decision stream changes tvalid after the CK0 edge that sampled it (odd
* streams 71.4 ps later), as the mux output hold latch gives it in mux_hold
* at the corner of the supply.
.param period    = 142.857p
.param ckedge    = 10p
.param tck0      = 100p
.param tvalid_tt = 84p
.param tvalid_ss = 93p
.param tvalid_ff = 80p
.param tvalid    = 'vdd < 0.68 ? tvalid_ss : (vdd > 0.72 ? tvalid_ff : tvalid_tt)'
.param tdata     = 'tck0 + ckedge/2 + tvalid'
.param dedge     = 15p
.param rdrive    = 300
.param words     = 8
.param tsettle   = 1.5n
.param tstop     = 'tsettle + (words + 1)*4*period + 50p'
.csparam period  = {period}
.csparam tck0    = {tck0}
.csparam ckedge  = {ckedge}
.csparam tdata   = {tdata}
.csparam tsettle = {tsettle}
.csparam words   = {words}

* ----------------------------------------------------------------------------
* Supplies: divider and demux on their own sources for their power
* ----------------------------------------------------------------------------
Vdiv    vdiv    0       {vdd}
Vdmx    vdmx    0       {vdd}
Vdd     vdd     0       {vdd}

* ----------------------------------------------------------------------------
* CK0 with the slicer and mux clock loads, then the divider
* ----------------------------------------------------------------------------
Vck0    cks     0       PULSE(0 {vdd} {tck0} {ckedge} {ckedge} 'period/2-ckedge' {period})
Rck0    cks     ck0     100
Cck0    ck0     0       6f
Xdiv    ck0     ck2     ck2b    ck4     vdiv    0       clk_div

* ----------------------------------------------------------------------------
* Decision streams through the mux output driver's resistance
* ----------------------------------------------------------------------------
* data: one PRBS-7 at 14 Gb/s, even bits on CK0, odd bits on CK180
Vde sde 0 PWL(
+ 0 '0*vdd' 'tdata+3*period-dedge/2' '0*vdd' 'tdata+3*period+dedge/2' '1*vdd' 'tdata+4*period-dedge/2' '1*vdd'
+ 'tdata+4*period+dedge/2' '0*vdd' 'tdata+6*period-dedge/2' '0*vdd' 'tdata+6*period+dedge/2' '1*vdd' 'tdata+7*period-dedge/2' '1*vdd'
+ 'tdata+7*period+dedge/2' '0*vdd' 'tdata+9*period-dedge/2' '0*vdd' 'tdata+9*period+dedge/2' '1*vdd' 'tdata+11*period-dedge/2' '1*vdd'
+ 'tdata+11*period+dedge/2' '0*vdd' 'tdata+12*period-dedge/2' '0*vdd' 'tdata+12*period+dedge/2' '1*vdd' 'tdata+14*period-dedge/2' '1*vdd'
+ 'tdata+14*period+dedge/2' '0*vdd' 'tdata+15*period-dedge/2' '0*vdd' 'tdata+15*period+dedge/2' '1*vdd' 'tdata+16*period-dedge/2' '1*vdd'
+ 'tdata+16*period+dedge/2' '0*vdd' 'tdata+17*period-dedge/2' '0*vdd' 'tdata+17*period+dedge/2' '1*vdd' 'tdata+19*period-dedge/2' '1*vdd'
+ 'tdata+19*period+dedge/2' '0*vdd' 'tdata+20*period-dedge/2' '0*vdd' 'tdata+20*period+dedge/2' '1*vdd' 'tdata+24*period-dedge/2' '1*vdd'
+ 'tdata+24*period+dedge/2' '0*vdd' 'tdata+25*period-dedge/2' '0*vdd' 'tdata+25*period+dedge/2' '1*vdd' 'tdata+27*period-dedge/2' '1*vdd'
+ 'tdata+27*period+dedge/2' '0*vdd' 'tdata+30*period-dedge/2' '0*vdd' 'tdata+30*period+dedge/2' '1*vdd' 'tdata+32*period-dedge/2' '1*vdd'
+ 'tdata+32*period+dedge/2' '0*vdd' 'tdata+33*period-dedge/2' '0*vdd' 'tdata+33*period+dedge/2' '1*vdd' 'tdata+34*period-dedge/2' '1*vdd'
+ 'tdata+34*period+dedge/2' '0*vdd' 'tdata+36*period-dedge/2' '0*vdd' 'tdata+36*period+dedge/2' '1*vdd' 'tdata+37*period-dedge/2' '1*vdd'
+ 'tdata+37*period+dedge/2' '0*vdd' 'tdata+38*period-dedge/2' '0*vdd' 'tdata+38*period+dedge/2' '1*vdd' 'tdata+41*period-dedge/2' '1*vdd'
+ 'tdata+41*period+dedge/2' '0*vdd' 'tdata+42*period-dedge/2' '0*vdd' 'tdata+42*period+dedge/2' '1*vdd' 'tdata+45*period-dedge/2' '1*vdd'
+ 'tdata+45*period+dedge/2' '0*vdd' 'tdata+47*period-dedge/2' '0*vdd' 'tdata+47*period+dedge/2' '1*vdd' 'tdata+49*period-dedge/2' '1*vdd'
+ 'tdata+49*period+dedge/2' '0*vdd' 'tdata+51*period-dedge/2' '0*vdd' 'tdata+51*period+dedge/2' '1*vdd' 'tdata+52*period-dedge/2' '1*vdd'
+ 'tdata+52*period+dedge/2' '0*vdd' 'tdata+53*period-dedge/2' '0*vdd' 'tdata+53*period+dedge/2' '1*vdd' 'tdata+54*period-dedge/2' '1*vdd'
+ 'tdata+54*period+dedge/2' '0*vdd' 'tdata+55*period-dedge/2' '0*vdd' 'tdata+55*period+dedge/2' '1*vdd' 'tdata+56*period-dedge/2' '1*vdd'
+ 'tdata+56*period+dedge/2' '0*vdd' 'tdata+57*period-dedge/2' '0*vdd' 'tdata+57*period+dedge/2' '1*vdd' 'tdata+64*period-dedge/2' '1*vdd'
+ 'tdata+64*period+dedge/2' '0*vdd' 'tdata+70*period-dedge/2' '0*vdd' 'tdata+70*period+dedge/2' '1*vdd' 'tdata+71*period-dedge/2' '1*vdd'
+ 'tdata+71*period+dedge/2' '0*vdd' 'tdata+76*period-dedge/2' '0*vdd' 'tdata+76*period+dedge/2' '1*vdd' 'tdata+78*period-dedge/2' '1*vdd'
+ 'tdata+78*period+dedge/2' '0*vdd' 'tdata+82*period-dedge/2' '0*vdd' 'tdata+82*period+dedge/2' '1*vdd' 'tdata+83*period-dedge/2' '1*vdd'
+ 'tdata+83*period+dedge/2' '0*vdd'
+ )
Vdo sdo 0 PWL(
+ 0 '0*vdd' 'tdata+period/2+6*period-dedge/2' '0*vdd' 'tdata+period/2+6*period+dedge/2' '1*vdd' 'tdata+period/2+7*period-dedge/2' '1*vdd'
+ 'tdata+period/2+7*period+dedge/2' '0*vdd' 'tdata+period/2+12*period-dedge/2' '0*vdd' 'tdata+period/2+12*period+dedge/2' '1*vdd' 'tdata+period/2+14*period-dedge/2' '1*vdd'
+ 'tdata+period/2+14*period+dedge/2' '0*vdd' 'tdata+period/2+18*period-dedge/2' '0*vdd' 'tdata+period/2+18*period+dedge/2' '1*vdd' 'tdata+period/2+19*period-dedge/2' '1*vdd'
+ 'tdata+period/2+19*period+dedge/2' '0*vdd' 'tdata+period/2+20*period-dedge/2' '0*vdd' 'tdata+period/2+20*period+dedge/2' '1*vdd' 'tdata+period/2+21*period-dedge/2' '1*vdd'
+ 'tdata+period/2+21*period+dedge/2' '0*vdd' 'tdata+period/2+24*period-dedge/2' '0*vdd' 'tdata+period/2+24*period+dedge/2' '1*vdd' 'tdata+period/2+28*period-dedge/2' '1*vdd'
+ 'tdata+period/2+28*period+dedge/2' '0*vdd' 'tdata+period/2+30*period-dedge/2' '0*vdd' 'tdata+period/2+30*period+dedge/2' '1*vdd' 'tdata+period/2+31*period-dedge/2' '1*vdd'
+ 'tdata+period/2+31*period+dedge/2' '0*vdd' 'tdata+period/2+34*period-dedge/2' '0*vdd' 'tdata+period/2+34*period+dedge/2' '1*vdd' 'tdata+period/2+35*period-dedge/2' '1*vdd'
+ 'tdata+period/2+35*period+dedge/2' '0*vdd' 'tdata+period/2+36*period-dedge/2' '0*vdd' 'tdata+period/2+36*period+dedge/2' '1*vdd' 'tdata+period/2+38*period-dedge/2' '1*vdd'
+ 'tdata+period/2+38*period+dedge/2' '0*vdd' 'tdata+period/2+40*period-dedge/2' '0*vdd' 'tdata+period/2+40*period+dedge/2' '1*vdd' 'tdata+period/2+43*period-dedge/2' '1*vdd'
+ 'tdata+period/2+43*period+dedge/2' '0*vdd' 'tdata+period/2+44*period-dedge/2' '0*vdd' 'tdata+period/2+44*period+dedge/2' '1*vdd' 'tdata+period/2+45*period-dedge/2' '1*vdd'
+ 'tdata+period/2+45*period+dedge/2' '0*vdd' 'tdata+period/2+46*period-dedge/2' '0*vdd' 'tdata+period/2+46*period+dedge/2' '1*vdd' 'tdata+period/2+47*period-dedge/2' '1*vdd'
+ 'tdata+period/2+47*period+dedge/2' '0*vdd' 'tdata+period/2+49*period-dedge/2' '0*vdd' 'tdata+period/2+49*period+dedge/2' '1*vdd' 'tdata+period/2+54*period-dedge/2' '1*vdd'
+ 'tdata+period/2+54*period+dedge/2' '0*vdd' 'tdata+period/2+55*period-dedge/2' '0*vdd' 'tdata+period/2+55*period+dedge/2' '1*vdd' 'tdata+period/2+56*period-dedge/2' '1*vdd'
+ 'tdata+period/2+56*period+dedge/2' '0*vdd' 'tdata+period/2+60*period-dedge/2' '0*vdd' 'tdata+period/2+60*period+dedge/2' '1*vdd' 'tdata+period/2+63*period-dedge/2' '1*vdd'
+ 'tdata+period/2+63*period+dedge/2' '0*vdd' 'tdata+period/2+66*period-dedge/2' '0*vdd' 'tdata+period/2+66*period+dedge/2' '1*vdd' 'tdata+period/2+67*period-dedge/2' '1*vdd'
+ 'tdata+period/2+67*period+dedge/2' '0*vdd' 'tdata+period/2+69*period-dedge/2' '0*vdd' 'tdata+period/2+69*period+dedge/2' '1*vdd' 'tdata+period/2+70*period-dedge/2' '1*vdd'
+ 'tdata+period/2+70*period+dedge/2' '0*vdd' 'tdata+period/2+72*period-dedge/2' '0*vdd' 'tdata+period/2+72*period+dedge/2' '1*vdd' 'tdata+period/2+74*period-dedge/2' '1*vdd'
+ 'tdata+period/2+74*period+dedge/2' '0*vdd' 'tdata+period/2+75*period-dedge/2' '0*vdd' 'tdata+period/2+75*period+dedge/2' '1*vdd' 'tdata+period/2+77*period-dedge/2' '1*vdd'
+ 'tdata+period/2+77*period+dedge/2' '0*vdd' 'tdata+period/2+78*period-dedge/2' '0*vdd' 'tdata+period/2+78*period+dedge/2' '1*vdd' 'tdata+period/2+79*period-dedge/2' '1*vdd'
+ 'tdata+period/2+79*period+dedge/2' '0*vdd' 'tdata+period/2+80*period-dedge/2' '0*vdd' 'tdata+period/2+80*period+dedge/2' '1*vdd' 'tdata+period/2+82*period-dedge/2' '1*vdd'
+ 'tdata+period/2+82*period+dedge/2' '0*vdd' 'tdata+period/2+83*period-dedge/2' '0*vdd' 'tdata+period/2+83*period+dedge/2' '1*vdd'
+ )
* error decisions: the same sequence 64 bits later
Vee see 0 PWL(
+ 0 '0*vdd' 'tdata+1*period-dedge/2' '0*vdd' 'tdata+1*period+dedge/2' '1*vdd' 'tdata+2*period-dedge/2' '1*vdd'
+ 'tdata+2*period+dedge/2' '0*vdd' 'tdata+4*period-dedge/2' '0*vdd' 'tdata+4*period+dedge/2' '1*vdd' 'tdata+5*period-dedge/2' '1*vdd'
+ 'tdata+5*period+dedge/2' '0*vdd' 'tdata+6*period-dedge/2' '0*vdd' 'tdata+6*period+dedge/2' '1*vdd' 'tdata+9*period-dedge/2' '1*vdd'
+ 'tdata+9*period+dedge/2' '0*vdd' 'tdata+10*period-dedge/2' '0*vdd' 'tdata+10*period+dedge/2' '1*vdd' 'tdata+13*period-dedge/2' '1*vdd'
+ 'tdata+13*period+dedge/2' '0*vdd' 'tdata+15*period-dedge/2' '0*vdd' 'tdata+15*period+dedge/2' '1*vdd' 'tdata+17*period-dedge/2' '1*vdd'
+ 'tdata+17*period+dedge/2' '0*vdd' 'tdata+19*period-dedge/2' '0*vdd' 'tdata+19*period+dedge/2' '1*vdd' 'tdata+20*period-dedge/2' '1*vdd'
+ 'tdata+20*period+dedge/2' '0*vdd' 'tdata+21*period-dedge/2' '0*vdd' 'tdata+21*period+dedge/2' '1*vdd' 'tdata+22*period-dedge/2' '1*vdd'
+ 'tdata+22*period+dedge/2' '0*vdd' 'tdata+23*period-dedge/2' '0*vdd' 'tdata+23*period+dedge/2' '1*vdd' 'tdata+24*period-dedge/2' '1*vdd'
+ 'tdata+24*period+dedge/2' '0*vdd' 'tdata+25*period-dedge/2' '0*vdd' 'tdata+25*period+dedge/2' '1*vdd' 'tdata+32*period-dedge/2' '1*vdd'
+ 'tdata+32*period+dedge/2' '0*vdd' 'tdata+38*period-dedge/2' '0*vdd' 'tdata+38*period+dedge/2' '1*vdd' 'tdata+39*period-dedge/2' '1*vdd'
+ 'tdata+39*period+dedge/2' '0*vdd' 'tdata+44*period-dedge/2' '0*vdd' 'tdata+44*period+dedge/2' '1*vdd' 'tdata+46*period-dedge/2' '1*vdd'
+ 'tdata+46*period+dedge/2' '0*vdd' 'tdata+50*period-dedge/2' '0*vdd' 'tdata+50*period+dedge/2' '1*vdd' 'tdata+51*period-dedge/2' '1*vdd'
+ 'tdata+51*period+dedge/2' '0*vdd' 'tdata+52*period-dedge/2' '0*vdd' 'tdata+52*period+dedge/2' '1*vdd' 'tdata+53*period-dedge/2' '1*vdd'
+ 'tdata+53*period+dedge/2' '0*vdd' 'tdata+56*period-dedge/2' '0*vdd' 'tdata+56*period+dedge/2' '1*vdd' 'tdata+60*period-dedge/2' '1*vdd'
+ 'tdata+60*period+dedge/2' '0*vdd' 'tdata+62*period-dedge/2' '0*vdd' 'tdata+62*period+dedge/2' '1*vdd' 'tdata+63*period-dedge/2' '1*vdd'
+ 'tdata+63*period+dedge/2' '0*vdd' 'tdata+66*period-dedge/2' '0*vdd' 'tdata+66*period+dedge/2' '1*vdd' 'tdata+67*period-dedge/2' '1*vdd'
+ 'tdata+67*period+dedge/2' '0*vdd' 'tdata+68*period-dedge/2' '0*vdd' 'tdata+68*period+dedge/2' '1*vdd' 'tdata+70*period-dedge/2' '1*vdd'
+ 'tdata+70*period+dedge/2' '0*vdd' 'tdata+72*period-dedge/2' '0*vdd' 'tdata+72*period+dedge/2' '1*vdd' 'tdata+75*period-dedge/2' '1*vdd'
+ 'tdata+75*period+dedge/2' '0*vdd' 'tdata+76*period-dedge/2' '0*vdd' 'tdata+76*period+dedge/2' '1*vdd' 'tdata+77*period-dedge/2' '1*vdd'
+ 'tdata+77*period+dedge/2' '0*vdd' 'tdata+78*period-dedge/2' '0*vdd' 'tdata+78*period+dedge/2' '1*vdd' 'tdata+79*period-dedge/2' '1*vdd'
+ 'tdata+79*period+dedge/2' '0*vdd' 'tdata+81*period-dedge/2' '0*vdd' 'tdata+81*period+dedge/2' '1*vdd'
+ )
Veo seo 0 PWL(
+ 0 '0*vdd' 'tdata+period/2+2*period-dedge/2' '0*vdd' 'tdata+period/2+2*period+dedge/2' '1*vdd' 'tdata+period/2+3*period-dedge/2' '1*vdd'
+ 'tdata+period/2+3*period+dedge/2' '0*vdd' 'tdata+period/2+4*period-dedge/2' '0*vdd' 'tdata+period/2+4*period+dedge/2' '1*vdd' 'tdata+period/2+6*period-dedge/2' '1*vdd'
+ 'tdata+period/2+6*period+dedge/2' '0*vdd' 'tdata+period/2+8*period-dedge/2' '0*vdd' 'tdata+period/2+8*period+dedge/2' '1*vdd' 'tdata+period/2+11*period-dedge/2' '1*vdd'
+ 'tdata+period/2+11*period+dedge/2' '0*vdd' 'tdata+period/2+12*period-dedge/2' '0*vdd' 'tdata+period/2+12*period+dedge/2' '1*vdd' 'tdata+period/2+13*period-dedge/2' '1*vdd'
+ 'tdata+period/2+13*period+dedge/2' '0*vdd' 'tdata+period/2+14*period-dedge/2' '0*vdd' 'tdata+period/2+14*period+dedge/2' '1*vdd' 'tdata+period/2+15*period-dedge/2' '1*vdd'
+ 'tdata+period/2+15*period+dedge/2' '0*vdd' 'tdata+period/2+17*period-dedge/2' '0*vdd' 'tdata+period/2+17*period+dedge/2' '1*vdd' 'tdata+period/2+22*period-dedge/2' '1*vdd'
+ 'tdata+period/2+22*period+dedge/2' '0*vdd' 'tdata+period/2+23*period-dedge/2' '0*vdd' 'tdata+period/2+23*period+dedge/2' '1*vdd' 'tdata+period/2+24*period-dedge/2' '1*vdd'
+ 'tdata+period/2+24*period+dedge/2' '0*vdd' 'tdata+period/2+28*period-dedge/2' '0*vdd' 'tdata+period/2+28*period+dedge/2' '1*vdd' 'tdata+period/2+31*period-dedge/2' '1*vdd'
+ 'tdata+period/2+31*period+dedge/2' '0*vdd' 'tdata+period/2+34*period-dedge/2' '0*vdd' 'tdata+period/2+34*period+dedge/2' '1*vdd' 'tdata+period/2+35*period-dedge/2' '1*vdd'
+ 'tdata+period/2+35*period+dedge/2' '0*vdd' 'tdata+period/2+37*period-dedge/2' '0*vdd' 'tdata+period/2+37*period+dedge/2' '1*vdd' 'tdata+period/2+38*period-dedge/2' '1*vdd'
+ 'tdata+period/2+38*period+dedge/2' '0*vdd' 'tdata+period/2+40*period-dedge/2' '0*vdd' 'tdata+period/2+40*period+dedge/2' '1*vdd' 'tdata+period/2+42*period-dedge/2' '1*vdd'
+ 'tdata+period/2+42*period+dedge/2' '0*vdd' 'tdata+period/2+43*period-dedge/2' '0*vdd' 'tdata+period/2+43*period+dedge/2' '1*vdd' 'tdata+period/2+45*period-dedge/2' '1*vdd'
+ 'tdata+period/2+45*period+dedge/2' '0*vdd' 'tdata+period/2+46*period-dedge/2' '0*vdd' 'tdata+period/2+46*period+dedge/2' '1*vdd' 'tdata+period/2+47*period-dedge/2' '1*vdd'
+ 'tdata+period/2+47*period+dedge/2' '0*vdd' 'tdata+period/2+48*period-dedge/2' '0*vdd' 'tdata+period/2+48*period+dedge/2' '1*vdd' 'tdata+period/2+50*period-dedge/2' '1*vdd'
+ 'tdata+period/2+50*period+dedge/2' '0*vdd' 'tdata+period/2+51*period-dedge/2' '0*vdd' 'tdata+period/2+51*period+dedge/2' '1*vdd' 'tdata+period/2+55*period-dedge/2' '1*vdd'
+ 'tdata+period/2+55*period+dedge/2' '0*vdd' 'tdata+period/2+56*period-dedge/2' '0*vdd' 'tdata+period/2+56*period+dedge/2' '1*vdd' 'tdata+period/2+58*period-dedge/2' '1*vdd'
+ 'tdata+period/2+58*period+dedge/2' '0*vdd' 'tdata+period/2+61*period-dedge/2' '0*vdd' 'tdata+period/2+61*period+dedge/2' '1*vdd' 'tdata+period/2+63*period-dedge/2' '1*vdd'
+ 'tdata+period/2+63*period+dedge/2' '0*vdd' 'tdata+period/2+64*period-dedge/2' '0*vdd' 'tdata+period/2+64*period+dedge/2' '1*vdd' 'tdata+period/2+65*period-dedge/2' '1*vdd'
+ 'tdata+period/2+65*period+dedge/2' '0*vdd' 'tdata+period/2+67*period-dedge/2' '0*vdd' 'tdata+period/2+67*period+dedge/2' '1*vdd' 'tdata+period/2+68*period-dedge/2' '1*vdd'
+ 'tdata+period/2+68*period+dedge/2' '0*vdd' 'tdata+period/2+69*period-dedge/2' '0*vdd' 'tdata+period/2+69*period+dedge/2' '1*vdd' 'tdata+period/2+72*period-dedge/2' '1*vdd'
+ 'tdata+period/2+72*period+dedge/2' '0*vdd' 'tdata+period/2+73*period-dedge/2' '0*vdd' 'tdata+period/2+73*period+dedge/2' '1*vdd' 'tdata+period/2+76*period-dedge/2' '1*vdd'
+ 'tdata+period/2+76*period+dedge/2' '0*vdd' 'tdata+period/2+78*period-dedge/2' '0*vdd' 'tdata+period/2+78*period+dedge/2' '1*vdd' 'tdata+period/2+80*period-dedge/2' '1*vdd'
+ 'tdata+period/2+80*period+dedge/2' '0*vdd' 'tdata+period/2+82*period-dedge/2' '0*vdd' 'tdata+period/2+82*period+dedge/2' '1*vdd' 'tdata+period/2+83*period-dedge/2' '1*vdd'
+ 'tdata+period/2+83*period+dedge/2' '0*vdd'
+ )
Rde     sde     de      {rdrive}
Rdo     sdo     do      {rdrive}
Ree     see     ee      {rdrive}
Reo     seo     eo      {rdrive}
Cde     de      0       1.5f
Cdo     do      0       1.5f
Cee     ee      0       1f
Ceo     eo      0       1f

* ----------------------------------------------------------------------------
* Four demux4 as in the lane: data and error of each phase
* ----------------------------------------------------------------------------
Xde     de  ck2 ck4 qde0 qde1 qde2 qde3 vdmx 0 demux4
Xee     ee  ck2 ck4 qee0 qee1 qee2 qee3 vdmx 0 demux4
Xdo     do  ck2 ck4 qdo0 qdo1 qdo2 qdo3 vdmx 0 demux4
Xeo     eo  ck2 ck4 qeo0 qeo1 qeo2 qeo3 vdmx 0 demux4
Cq      qde0 0 1f
Cq1     qde1 0 1f
Cq2     qde2 0 1f
Cq3     qde3 0 1f
Cck2b   ck2b 0 0.5f

* ----------------------------------------------------------------------------
* Clock lags after CK0 rises, power and bit check
* ----------------------------------------------------------------------------
* Every figure is measured in the control section, because a deck that has
* both .meas lines and a run command is simulated twice in batch mode.
* A sample that fails keeps the two unequal start values, so it counts as an
* error. A capture in the CK0 period after bit k's sample must give bit k of
* both phases, so each word read at a CK4 fall is checked against the even
* and odd bits of the same sample, and a wrong order, a lost bit or a
* capture outside the common valid window counts as an error.
.tran 1p {tstop}

.control
run
let half = v(vdd)[0]/2
let t0 = tck0 + ckedge/2
let tpower = tsettle + 8*period
meas tran t_ck2_rise when v(ck2)=$&half rise=1 td=$&tsettle
meas tran t_ck2_fall when v(ck2)=$&half fall=1 td=$&tsettle
meas tran t_ck4_rise when v(ck4)=$&half rise=1 td=$&tsettle
meas tran t_ck4_fall when v(ck4)=$&half fall=1 td=$&tsettle
meas tran idiv avg i(vdiv) from=$&tsettle to=$&tpower
meas tran idmx avg i(vdmx) from=$&tsettle to=$&tpower
let ck2_rise_ps = 1e12*(t_ck2_rise - t0 - period*floor((t_ck2_rise - t0)/period))
let ck2_fall_ps = 1e12*(t_ck2_fall - t0 - period*floor((t_ck2_fall - t0)/period))
let ck4_rise_ps = 1e12*(t_ck4_rise - t0 - period*floor((t_ck4_rise - t0)/period))
let ck4_fall_ps = 1e12*(t_ck4_fall - t0 - period*floor((t_ck4_fall - t0)/period))
let div_power_uw = -idiv*2*half*1e6
let demux_power_uw = -idmx*2*half*1e6/4

* CK4 falls where the words are read
let tedge = vector(words)
let j = 0
while j lt words
  let edge = j + 1
  meas tran tword when v(ck4)=$&half fall=$&edge td=$&tsettle
  let tedge[j] = tword
  let j = j + 1
end

linearize v(sde) v(sdo) v(see) v(seo)
+ v(qde0) v(qde1) v(qde2) v(qde3) v(qdo0) v(qdo1) v(qdo2) v(qdo3)
+ v(qee0) v(qee1) v(qee2) v(qee3) v(qeo0) v(qeo1) v(qeo2) v(qeo3)
let step = time[1] - time[0]
let matched = 0
let lost = 0
let compared = 0
let j = 0
while j lt words
  let tread = tran1.tedge[j]
  if j gt 0
    if tread - tran1.tedge[j-1] lt 3.5*period
      let lost = lost + 16
    end
  end
  let iread = floor(tread/step + 0.5)
  let b = 0
  while b lt 4
    let tcap = tread - 6*period + (tran1.ck2_rise_ps - tran1.ck4_rise_ps)*1e-12 + b*period
    let k = floor((tcap - tran1.t0)/period) - 1
    let ieven = floor((tdata + (k + 0.5)*period)/step + 0.5)
    let iodd = floor((tdata + (k + 1)*period)/step + 0.5)
    foreach stream de ee
      let want = -1
      let have = -2
      let want = v(s$stream)[ieven] gt tran1.half
      let have = v(q$stream$&b)[iread] gt tran1.half
      let matched = matched + (want eq have)
    end
    foreach stream do eo
      let want = -1
      let have = -2
      let want = v(s$stream)[iodd] gt tran1.half
      let have = v(q$stream$&b)[iread] gt tran1.half
      let matched = matched + (want eq have)
    end
    let compared = compared + 4
    let b = b + 1
  end
  let j = j + 1
end

let errors = compared - matched + lost
setplot tran1
echo "ck2_rise_ps = $&ck2_rise_ps"
echo "ck2_fall_ps = $&ck2_fall_ps"
echo "ck4_rise_ps = $&ck4_rise_ps"
echo "ck4_fall_ps = $&ck4_fall_ps"
echo "div_power_uw = $&div_power_uw"
echo "demux_power_uw = $&demux_power_uw"
echo "bits_compared = $&tran2.compared"
echo "bit_errors = $&tran2.errors"
.endc
.end
