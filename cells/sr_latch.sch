v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sr_latch.sch   NAND latch holding one slicer decision
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=SB}
C {ipin.sym} -300 30 0 0 {name=p1 lab=RB}
C {opin.sym} -300 60 0 0 {name=p2 lab=Q}
C {opin.sym} -300 90 0 0 {name=p3 lab=QB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {set pull-up: 6 fins, Q drives two mux inputs of 10 and 20 fins} -20 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 0 0 0 {name=NP2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=QB}
C {lab_pin.sym} 280 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VDD}
T {hold pull-up: 1 fin, only keeps Q} 240 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=SET_STACK}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VSS}
T {Q pull-down: 8 fins, second stage of a reset into 30 fins of mux input} 500 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 0 0 0 {name=N2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=SET_STACK}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=SB}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VSS}
T {Q pull-down: 8 fins, matched to N1} 760 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 0 0 0 {name=NP3 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 1060 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
T {reset pull-up: 6 fins, QB drives the DAC mux's 20-fin input} 1020 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 0 0 0 {name=NP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=QB}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=Q}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=VDD}
T {hold pull-up: 1 fin, matched to NP2} 1280 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=QB}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=RESET_STACK}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=VSS}
T {QB pull-down: 4 fins, QB falls within a stage of Q rising} -20 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l43 lab=RESET_STACK}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=RB}
C {lab_pin.sym} 280 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l46 lab=VSS}
T {QB pull-down: 4 fins, matched to N3} 240 240 0 0 0.18 0.18 {}
C {capa.sym} 520 200 0 0 {name=Cw_Q value='cwire*cfac' m=1}
C {lab_pin.sym} 520 170 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 520 230 0 0 {name=l50 lab=VSS}
C {capa.sym} 780 200 0 0 {name=Cw_SB value='cwire*cfac' m=1}
C {lab_pin.sym} 780 170 0 0 {name=l52 lab=SB}
C {lab_pin.sym} 780 230 0 0 {name=l53 lab=VSS}
C {capa.sym} 1040 200 0 0 {name=Cw_QB value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 1040 230 0 0 {name=l56 lab=VSS}
C {capa.sym} 1300 200 0 0 {name=Cw_SET_STACK value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l58 lab=SET_STACK}
C {lab_pin.sym} 1300 230 0 0 {name=l59 lab=VSS}
C {capa.sym} 0 400 0 0 {name=Cw_RB value='cwire*cfac' m=1}
C {lab_pin.sym} 0 370 0 0 {name=l61 lab=RB}
C {lab_pin.sym} 0 430 0 0 {name=l62 lab=VSS}
C {capa.sym} 260 400 0 0 {name=Cw_RESET_STACK value='cwire*cfac' m=1}
C {lab_pin.sym} 260 370 0 0 {name=l64 lab=RESET_STACK}
C {lab_pin.sym} 260 430 0 0 {name=l65 lab=VSS}
