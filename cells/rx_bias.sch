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
C {nmos_lvt.sym} 260 200 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=IREF}
C {lab_pin.sym} 280 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l34 lab=VSS}
T {error branch: 1 fin at 5 uA} 240 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 200 0 0 {name=N3 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 540 230 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 500 200 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 540 170 0 1 {name=l39 lab=P1}
C {lab_pin.sym} 540 200 0 1 {name=l40 lab=VDD}
T {pmos diode: two in series, 6 fins, for output resistance} 500 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 200 0 0 {name=N4 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 800 230 0 1 {name=l43 lab=P1}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 800 200 0 1 {name=l46 lab=VDD}
T {pmos diode: lower of the two, 6 fins} 760 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 200 0 0 {name=N6 model=pmos_lvt nfin=26 l=20n}
C {lab_pin.sym} 1060 230 0 1 {name=l49 lab=ERRD}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1060 170 0 1 {name=l51 lab=P2}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=VDD}
T {mirror: 26/6 of the branch, for the error trim's 3.9 mV step} 1020 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 200 0 0 {name=N7 model=pmos_lvt nfin=26 l=20n}
C {lab_pin.sym} 1320 230 0 1 {name=l55 lab=P2}
C {lab_pin.sym} 1280 200 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 1320 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1320 200 0 1 {name=l58 lab=VDD}
T {mirror: lower of the two, 26 fins} 1280 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l61 lab=ERRD}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=ERRD}
C {lab_pin.sym} 20 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l64 lab=VSS}
T {error diode: 11.7 uA in 1 fin, 7/3 of NB_DAC density} -20 440 0 0 0.18 0.18 {}
C {res.sym} 260 400 0 0 {name=R_ERR value='10k*rfac' m=1}
C {lab_pin.sym} 260 370 0 0 {name=l67 lab=ERRD}
C {lab_pin.sym} 260 430 0 0 {name=l68 lab=NB_ERR}
T {line filter against tail kickback} 270 440 0 0 0.18 0.18 {}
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
C {capa.sym} 260 600 0 0 {name=Cw_PB value='cwire*cfac' m=1}
C {lab_pin.sym} 260 570 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 260 630 0 0 {name=l88 lab=VSS}
C {capa.sym} 520 600 0 0 {name=Cw_P1 value='cwire*cfac' m=1}
C {lab_pin.sym} 520 570 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 520 630 0 0 {name=l91 lab=VSS}
C {capa.sym} 780 600 0 0 {name=Cw_ERRD value='cwire*cfac' m=1}
C {lab_pin.sym} 780 570 0 0 {name=l93 lab=ERRD}
C {lab_pin.sym} 780 630 0 0 {name=l94 lab=VSS}
C {capa.sym} 1040 600 0 0 {name=Cw_P2 value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l96 lab=P2}
C {lab_pin.sym} 1040 630 0 0 {name=l97 lab=VSS}
C {capa.sym} 1300 600 0 0 {name=Cw_NB_ERR value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l99 lab=NB_ERR}
C {lab_pin.sym} 1300 630 0 0 {name=l100 lab=VSS}
