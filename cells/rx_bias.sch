v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rx_bias.sch   tail bias lines from IREF
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IREF}
C {opin.sym} -300 30 0 0 {name=p1 lab=NB_CTLE}
C {opin.sym} -300 60 0 0 {name=p2 lab=NB_SUM}
C {opin.sym} -300 90 0 0 {name=p3 lab=NB_DAC}
C {opin.sym} -300 120 0 0 {name=p4 lab=NB_ERR}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode: 25 uA in 5 fins sets 5 uA per fin} -20 40 0 0 0.18 0.18 {}
C {res.sym} 260 0 0 0 {name=R_CTLE value='10k*rfac' m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 260 30 0 0 {name=l8 lab=NB_CTLE}
T {line filter against tail kickback} 270 40 0 0 0.18 0.18 {}
C {capa.sym} 520 0 0 0 {name=C_CTLE value='2p*cfac' m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=NB_CTLE}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=VSS}
T {line filter, 8 MHz corner} 530 40 0 0 0.18 0.18 {}
C {res.sym} 780 0 0 0 {name=R_SUM value='10k*rfac' m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 780 30 0 0 {name=l16 lab=NB_SUM}
T {line filter against tail kickback} 790 40 0 0 0.18 0.18 {}
C {capa.sym} 1040 0 0 0 {name=C_SUM value='2p*cfac' m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l19 lab=NB_SUM}
C {lab_pin.sym} 1040 30 0 0 {name=l20 lab=VSS}
T {line filter, 8 MHz corner} 1050 40 0 0 0.18 0.18 {}
C {res.sym} 1300 0 0 0 {name=R_DAC value='10k*rfac' m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 1300 30 0 0 {name=l24 lab=NB_DAC}
T {line filter against tail kickback} 1310 40 0 0 0.18 0.18 {}
C {capa.sym} 0 200 0 0 {name=C_DAC value='2p*cfac' m=1}
C {lab_pin.sym} 0 170 0 0 {name=l27 lab=NB_DAC}
C {lab_pin.sym} 0 230 0 0 {name=l28 lab=VSS}
T {line filter, 8 MHz corner} 10 240 0 0 0.18 0.18 {}
C {res.sym} 260 400 0 0 {name=R_ERR value='10k*rfac' m=1}
C {lab_pin.sym} 260 370 0 0 {name=l67 lab=IREF}
C {lab_pin.sym} 260 430 0 0 {name=l68 lab=NB_ERR}
T {error DACs: own filtered line at NB_DAC's density, so both trims share one reference} 270 440 0 0 0.18 0.18 {}
C {capa.sym} 520 400 0 0 {name=C_ERR value='2p*cfac' m=1}
C {lab_pin.sym} 520 370 0 0 {name=l71 lab=NB_ERR}
C {lab_pin.sym} 520 430 0 0 {name=l72 lab=VSS}
T {line filter, 8 MHz corner} 530 440 0 0 0.18 0.18 {}
C {capa.sym} 780 400 0 0 {name=Cw_IREF value='cwire*cfac' m=1}
C {lab_pin.sym} 780 370 0 0 {name=l75 lab=IREF}
C {lab_pin.sym} 780 430 0 0 {name=l76 lab=VSS}
C {capa.sym} 1040 400 0 0 {name=Cw_NB_CTLE value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l78 lab=NB_CTLE}
C {lab_pin.sym} 1040 430 0 0 {name=l79 lab=VSS}
C {capa.sym} 1300 400 0 0 {name=Cw_NB_SUM value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l81 lab=NB_SUM}
C {lab_pin.sym} 1300 430 0 0 {name=l82 lab=VSS}
C {capa.sym} 0 600 0 0 {name=Cw_NB_DAC value='cwire*cfac' m=1}
C {lab_pin.sym} 0 570 0 0 {name=l84 lab=NB_DAC}
C {lab_pin.sym} 0 630 0 0 {name=l85 lab=VSS}
C {capa.sym} 1300 600 0 0 {name=Cw_NB_ERR value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l99 lab=NB_ERR}
C {lab_pin.sym} 1300 630 0 0 {name=l100 lab=VSS}
