* deser_cosim.sp   clk_div, two demux4 and rx_deser2 in d_cosim
.include "../../build/netlists/clk_div.spice"
.include "../../build/netlists/demux4.spice"

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* Run from benches/blocks after make synth cosim: sim_args is a path from the
* working directory, not from the deck.
.param period  = 142.857p
.param ckedge  = 10p
.param tck0    = 100p
.param tvalid  = 80p
.param tdata   = 'tck0 + ckedge/2 + tvalid'
.param dedge   = 15p
.param rdrive  = 300
.param tstop   = 10n

Vdd     vdd     0       {vdd}

* ----------------------------------------------------------------------------
* CK0, divider and the two data demux
* ----------------------------------------------------------------------------
Vck0    cks     0       PULSE(0 {vdd} {tck0} {ckedge} {ckedge} 'period/2-ckedge' {period})
Rck0    cks     ck0     100
Cck0    ck0     0       6f
Xdiv    ck0     ck2     ck2b    ck1g75  vdd     0       clk_div
Cck2b   ck2b    0       0.5f

* one PRBS-7 at 14 Gb/s: even bits on CK0, odd bits 71.4 ps later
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
+ 'tdata+78*period+dedge/2' '0*vdd'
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
+ 'tdata+period/2+79*period+dedge/2' '0*vdd'
+ )
Rde     sde     de      {rdrive}
Rdo     sdo     do      {rdrive}
Cde     de      0       1.5f
Cdo     do      0       1.5f

* DOUT(2k) is even Q(k), DOUT(2k+1) is odd Q(k); EOUT repeats DOUT
Xeven   de  ck2 ck1g75 dout0 dout2 dout4 dout6 vdd 0 demux4
Xodd    do  ck2 ck1g75 dout1 dout3 dout5 dout7 vdd 0 demux4

* ----------------------------------------------------------------------------
* rx_deser2 in Icarus behind threshold bridges
* ----------------------------------------------------------------------------
* d_cosim takes a vector port from its most significant bit down and delays
* its outputs by 1 ns unless told otherwise. RSTN falls after time zero, so
* the asynchronous reset sees an edge.
.model deser_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model deser_out dac_bridge (out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model deser     d_cosim (simulation="ivlng" sim_args=["../../build/logic/rx_deser2_gates.vvp"] delay=1e-12)
Vrstn   rstn    0       PWL(0 {vdd} 50p {vdd} 60p 0 200p 0 220p {vdd})
Ain     [ck1g75 rstn dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+        dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+       [d_ck d_rstn d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+        d_eout7 d_eout6 d_eout5 d_eout4 d_eout3 d_eout2 d_eout1 d_eout0] deser_in
Alogic  [d_ck d_rstn d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+        d_eout7 d_eout6 d_eout5 d_eout4 d_eout3 d_eout2 d_eout1 d_eout0]
+       [w_data15 w_data14 w_data13 w_data12 w_data11 w_data10 w_data9 w_data8
+        w_data7 w_data6 w_data5 w_data4 w_data3 w_data2 w_data1 w_data0
+        w_err15 w_err14 w_err13 w_err12 w_err11 w_err10 w_err9 w_err8
+        w_err7 w_err6 w_err5 w_err4 w_err3 w_err2 w_err1 w_err0 w_ck875] deser
Aout    [w_data15 w_data14 w_data13 w_data12 w_data11 w_data10 w_data9 w_data8
+        w_data7 w_data6 w_data5 w_data4 w_data3 w_data2 w_data1 w_data0 w_ck875]
+       [data15 data14 data13 data12 data11 data10 data9 data8
+        data7 data6 data5 data4 data3 data2 data1 data0 ck875] deser_out

* ----------------------------------------------------------------------------
* Words out: the logic's own events as VCD, the levels at each CK875 rise
* ----------------------------------------------------------------------------
.tran 1p {tstop}

.control
run
rusage time
eprvcd w_ck875 w_data15 w_data14 w_data13 w_data12 w_data11 w_data10 w_data9 w_data8
+ w_data7 w_data6 w_data5 w_data4 w_data3 w_data2 w_data1 w_data0
+ w_err15 w_err14 w_err13 w_err12 w_err11 w_err10 w_err9 w_err8
+ w_err7 w_err6 w_err5 w_err4 w_err3 w_err2 w_err1 w_err0 > deser_cosim.vcd
set wr_singlescale
set wr_vecnames
wrdata deser_cosim.txt v(ck875) v(data15) v(data14) v(data13) v(data12) v(data11) v(data10)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
