v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sel_mux.sch   first-tap mux, its hold latch and the DAC drive
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=A}
C {ipin.sym} -300 30 0 0 {name=p1 lab=AB}
C {ipin.sym} -300 60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 90 0 0 {name=p3 lab=BB}
C {ipin.sym} -300 120 0 0 {name=p4 lab=SEL}
C {ipin.sym} -300 150 0 0 {name=p5 lab=CK}
C {ipin.sym} -300 180 0 0 {name=p6 lab=FP}
C {ipin.sym} -300 210 0 0 {name=p7 lab=FM}
C {opin.sym} -300 240 0 0 {name=p8 lab=Y}
C {opin.sym} -300 270 0 0 {name=p9 lab=H}
C {opin.sym} -300 300 0 0 {name=p10 lab=HB}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p12 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {clock inverter: 5 fins, its rise times Y's fall and so the demux hold margin} -20 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {clock inverter: 4 fins} 240 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 0 0 0 {name=NP2 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=SEL_PU}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {select input: 5 fins, PICK_A settles before the CK fall at ss} 500 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 0 0 0 {name=NP3 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=SEL_PU}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=SELECT_B}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDD}
T {select clock: 5 fins, matched to the select input} 760 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 0 0 0 {name=N3 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=SELECT_B}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=SEL_PD}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {select clock: 5 fins, matched to the select input} 1020 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 0 0 0 {name=N2 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=SEL_PD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=SEL}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
T {select input: 5 fins, PICK_A settles before the CK fall at ss} 1280 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 200 0 0 {name=NP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=SELECT_B}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=SELECT}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {select latch inverter: 1 fin, drives only the keeper} -20 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=SELECT}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=SELECT_B}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=VSS}
T {select latch inverter: 1 fin, drives only the keeper} 240 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 200 0 0 {name=NP5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=SELECT}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=SKEEP_PU}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=VDD}
T {select keeper: 1 fin, weaker than the input stage} 500 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 200 0 0 {name=NP6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=SKEEP_PU}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=SELECT_B}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=VDD}
T {select keeper: 1 fin} 760 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 200 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=SELECT_B}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=CKB}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=SKEEP_PD}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=VSS}
T {select keeper: 1 fin} 1020 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 200 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=SKEEP_PD}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=SELECT}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=VSS}
T {select keeper: 1 fin, weaker than the input stage} 1280 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NP7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=FP}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=FP_B}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
T {static inverter: 1 fin} -20 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 400 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=FP_B}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=FP}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=VSS}
T {static inverter: 1 fin} 240 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 400 0 0 {name=NP9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=FP_B}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=PICK_A}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=VDD}
T {force A: 2 fins, static} 500 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 400 0 0 {name=NP10 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=FM}
C {lab_pin.sym} 800 430 0 1 {name=l63 lab=PICK_PU}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=VDD}
T {select pull-up: 8 fins, two in series into four mux gates} 760 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 400 0 0 {name=NP11 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=PICK_PU}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=SELECT_B}
C {lab_pin.sym} 1060 430 0 1 {name=l67 lab=PICK_A}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=VDD}
T {select pull-up: 8 fins, the late input next to PICK_A} 1020 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N9 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=PICK_A}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=SELECT_B}
C {lab_pin.sym} 1320 430 0 1 {name=l71 lab=PICK_PD}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=VSS}
T {select pull-down: 6 fins, two in series into four mux gates} 1280 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 600 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=PICK_A}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=FM}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=PICK_PD}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
T {force B: 1 fin, static} -20 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 600 0 0 {name=N11 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 280 570 0 1 {name=l77 lab=PICK_PD}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=FP_B}
C {lab_pin.sym} 280 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=VSS}
T {select pull-down: 6 fins, matched to N9} 240 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 600 0 0 {name=NP13 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=PICK_A}
C {lab_pin.sym} 540 630 0 1 {name=l83 lab=PICK_B}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=VDD}
T {select inverter: 4 fins, drives two mux gates} 500 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 600 0 0 {name=N13 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 570 0 1 {name=l85 lab=PICK_B}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=PICK_A}
C {lab_pin.sym} 800 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=VSS}
T {select inverter: 4 fins, drives two mux gates} 760 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 600 0 0 {name=NP14 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=A}
C {lab_pin.sym} 1060 630 0 1 {name=l91 lab=AOI_MID}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=VDD}
T {mux pull-up: 6 fins, two in series} 1020 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 600 0 0 {name=NP15 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1320 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=PICK_A}
C {lab_pin.sym} 1320 630 0 1 {name=l95 lab=AOI_MID}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=VDD}
T {mux pull-up: 6 fins} 1280 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 800 0 0 {name=NP16 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=AOI_MID}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=B}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=MUX_B}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VDD}
T {mux pull-up: 6 fins} -20 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 800 0 0 {name=NP17 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 280 770 0 1 {name=l101 lab=AOI_MID}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=PICK_B}
C {lab_pin.sym} 280 830 0 1 {name=l103 lab=MUX_B}
C {lab_pin.sym} 280 800 0 1 {name=l104 lab=VDD}
T {mux pull-up: 6 fins} 240 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 800 0 0 {name=N14 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 770 0 1 {name=l105 lab=MUX_B}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=A}
C {lab_pin.sym} 540 830 0 1 {name=l107 lab=AOI_A}
C {lab_pin.sym} 540 800 0 1 {name=l108 lab=VSS}
T {mux pull-down: 4 fins, data gate next to the output} 500 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 800 0 0 {name=N15 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=AOI_A}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=PICK_A}
C {lab_pin.sym} 800 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l112 lab=VSS}
T {mux pull-down: 4 fins} 760 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 800 0 0 {name=N16 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 770 0 1 {name=l113 lab=MUX_B}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=B}
C {lab_pin.sym} 1060 830 0 1 {name=l115 lab=AOI_B}
C {lab_pin.sym} 1060 800 0 1 {name=l116 lab=VSS}
T {mux pull-down: 4 fins, data gate next to the output} 1020 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 800 0 0 {name=N17 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 770 0 1 {name=l117 lab=AOI_B}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=PICK_B}
C {lab_pin.sym} 1320 830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l120 lab=VSS}
T {mux pull-down: 4 fins} 1280 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=NP18 model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=MUX_B}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=OUT_PU}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
T {Y pull-up: 10 fins, two in series into the demux and the other select, about 1.5 fF} -20 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1000 0 0 {name=NP19 model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 280 970 0 1 {name=l125 lab=OUT_PU}
C {lab_pin.sym} 240 1000 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 280 1030 0 1 {name=l127 lab=Y}
C {lab_pin.sym} 280 1000 0 1 {name=l128 lab=VDD}
T {Y clock: 10 fins, next to Y so Y moves on the CK fall} 240 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1000 0 0 {name=N19 model=nmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 540 970 0 1 {name=l129 lab=Y}
C {lab_pin.sym} 500 1000 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 540 1030 0 1 {name=l131 lab=OUT_PD}
C {lab_pin.sym} 540 1000 0 1 {name=l132 lab=VSS}
T {Y clock: 7 fins, next to Y, slow enough to hold Y past the capture edge} 500 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1000 0 0 {name=N18 model=nmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 800 970 0 1 {name=l133 lab=OUT_PD}
C {lab_pin.sym} 760 1000 0 0 {name=l134 lab=MUX_B}
C {lab_pin.sym} 800 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 800 1000 0 1 {name=l136 lab=VSS}
T {Y pull-down: 7 fins, two in series into the demux and the other select} 760 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1000 0 0 {name=NP20 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l138 lab=Y}
C {lab_pin.sym} 1060 1030 0 1 {name=l139 lab=YB}
C {lab_pin.sym} 1060 1000 0 1 {name=l140 lab=VDD}
T {keeper inverter: 2 fins, drives only the keeper} 1020 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1000 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 970 0 1 {name=l141 lab=YB}
C {lab_pin.sym} 1280 1000 0 0 {name=l142 lab=Y}
C {lab_pin.sym} 1320 1030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l144 lab=VSS}
T {keeper inverter: 1 fin} 1280 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=NP21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=YB}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=OKEEP_PU}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=VDD}
T {hold keeper: 1 fin, Y holds for one CK high} -20 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1200 0 0 {name=NP22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1170 0 1 {name=l149 lab=OKEEP_PU}
C {lab_pin.sym} 240 1200 0 0 {name=l150 lab=CKB}
C {lab_pin.sym} 280 1230 0 1 {name=l151 lab=Y}
C {lab_pin.sym} 280 1200 0 1 {name=l152 lab=VDD}
T {hold keeper: 1 fin} 240 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1200 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1170 0 1 {name=l153 lab=Y}
C {lab_pin.sym} 500 1200 0 0 {name=l154 lab=CK}
C {lab_pin.sym} 540 1230 0 1 {name=l155 lab=OKEEP_PD}
C {lab_pin.sym} 540 1200 0 1 {name=l156 lab=VSS}
T {hold keeper: 1 fin} 500 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1200 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1170 0 1 {name=l157 lab=OKEEP_PD}
C {lab_pin.sym} 760 1200 0 0 {name=l158 lab=YB}
C {lab_pin.sym} 800 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=l160 lab=VSS}
T {hold keeper: 1 fin, Y holds for one CK high} 760 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1200 0 0 {name=NP60 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 1170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l162 lab=CK}
C {lab_pin.sym} 1060 1230 0 1 {name=l163 lab=CKB2}
C {lab_pin.sym} 1060 1200 0 1 {name=l164 lab=VDD}
T {DAC select clock: 8 fins, drives only the DAC select latch} 1020 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1200 0 0 {name=N60 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1320 1170 0 1 {name=l165 lab=CKB2}
C {lab_pin.sym} 1280 1200 0 0 {name=l166 lab=CK}
C {lab_pin.sym} 1320 1230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=l168 lab=VSS}
T {DAC select clock: 6 fins} 1280 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=NP39 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=FM}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=FM_B}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=VDD}
T {static inverter: 1 fin} -20 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1400 0 0 {name=N39 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1370 0 1 {name=l173 lab=FM_B}
C {lab_pin.sym} 240 1400 0 0 {name=l174 lab=FM}
C {lab_pin.sym} 280 1430 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l176 lab=VSS}
T {static inverter: 1 fin} 240 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1400 0 0 {name=NP40 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1370 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 500 1400 0 0 {name=l178 lab=FP}
C {lab_pin.sym} 540 1430 0 1 {name=l179 lab=SF_MID}
C {lab_pin.sym} 540 1400 0 1 {name=l180 lab=VDD}
T {forced select: 2 fins, settles long before the CK fall} 500 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 1400 0 0 {name=NP41 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1370 0 1 {name=l181 lab=SF_MID}
C {lab_pin.sym} 760 1400 0 0 {name=l182 lab=FM_B}
C {lab_pin.sym} 800 1430 0 1 {name=l183 lab=SFB}
C {lab_pin.sym} 800 1400 0 1 {name=l184 lab=VDD}
T {forced select: 2 fins} 760 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1400 0 0 {name=NP42 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1370 0 1 {name=l185 lab=SF_MID}
C {lab_pin.sym} 1020 1400 0 0 {name=l186 lab=SEL}
C {lab_pin.sym} 1060 1430 0 1 {name=l187 lab=SFB}
C {lab_pin.sym} 1060 1400 0 1 {name=l188 lab=VDD}
T {forced select: 2 fins} 1020 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1400 0 0 {name=N40 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1370 0 1 {name=l189 lab=SFB}
C {lab_pin.sym} 1280 1400 0 0 {name=l190 lab=FP}
C {lab_pin.sym} 1320 1430 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {name=l192 lab=VSS}
T {forced select: 2 fins} 1280 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N41 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=SFB}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=FM_B}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=SF_PD}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=VSS}
T {forced select: 2 fins} -20 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1600 0 0 {name=N42 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 1570 0 1 {name=l197 lab=SF_PD}
C {lab_pin.sym} 240 1600 0 0 {name=l198 lab=SEL}
C {lab_pin.sym} 280 1630 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 280 1600 0 1 {name=l200 lab=VSS}
T {forced select: 2 fins} 240 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1600 0 0 {name=NP43 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1570 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 500 1600 0 0 {name=l202 lab=SFB}
C {lab_pin.sym} 540 1630 0 1 {name=l203 lab=SF}
C {lab_pin.sym} 540 1600 0 1 {name=l204 lab=VDD}
T {forced select inverter: 2 fins} 500 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1600 0 0 {name=N43 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1570 0 1 {name=l205 lab=SF}
C {lab_pin.sym} 760 1600 0 0 {name=l206 lab=SFB}
C {lab_pin.sym} 800 1630 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 800 1600 0 1 {name=l208 lab=VSS}
T {forced select inverter: 2 fins} 760 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1600 0 0 {name=NP44 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1060 1570 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l210 lab=SFB}
C {lab_pin.sym} 1060 1630 0 1 {name=l211 lab=P2A_PU}
C {lab_pin.sym} 1060 1600 0 1 {name=l212 lab=VDD}
T {DAC select latch: 12 fins into two AOI select gates of 20 fins each} 1020 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1600 0 0 {name=NP45 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1320 1570 0 1 {name=l213 lab=P2A_PU}
C {lab_pin.sym} 1280 1600 0 0 {name=l214 lab=CK}
C {lab_pin.sym} 1320 1630 0 1 {name=l215 lab=PICK2_A}
C {lab_pin.sym} 1320 1600 0 1 {name=l216 lab=VDD}
T {DAC select clock: 12 fins, next to the output so it moves on the CK fall} 1280 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N45 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=PICK2_A}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=CKB2}
C {lab_pin.sym} 20 1830 0 1 {name=l219 lab=P2A_PD}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=VSS}
T {DAC select clock: 8 fins, next to the output} -20 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1800 0 0 {name=N44 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 280 1770 0 1 {name=l221 lab=P2A_PD}
C {lab_pin.sym} 240 1800 0 0 {name=l222 lab=SFB}
C {lab_pin.sym} 280 1830 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 280 1800 0 1 {name=l224 lab=VSS}
T {DAC select latch: 8 fins into two AOI select gates} 240 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1800 0 0 {name=NP46 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 540 1770 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 500 1800 0 0 {name=l226 lab=SF}
C {lab_pin.sym} 540 1830 0 1 {name=l227 lab=P2B_PU}
C {lab_pin.sym} 540 1800 0 1 {name=l228 lab=VDD}
T {DAC select latch: 12 fins, complement of PICK2_A} 500 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 1800 0 0 {name=NP47 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 800 1770 0 1 {name=l229 lab=P2B_PU}
C {lab_pin.sym} 760 1800 0 0 {name=l230 lab=CK}
C {lab_pin.sym} 800 1830 0 1 {name=l231 lab=PICK2_B}
C {lab_pin.sym} 800 1800 0 1 {name=l232 lab=VDD}
T {DAC select clock: 12 fins} 760 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1800 0 0 {name=N47 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 1770 0 1 {name=l233 lab=PICK2_B}
C {lab_pin.sym} 1020 1800 0 0 {name=l234 lab=CKB2}
C {lab_pin.sym} 1060 1830 0 1 {name=l235 lab=P2B_PD}
C {lab_pin.sym} 1060 1800 0 1 {name=l236 lab=VSS}
T {DAC select clock: 8 fins} 1020 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1800 0 0 {name=N46 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 1770 0 1 {name=l237 lab=P2B_PD}
C {lab_pin.sym} 1280 1800 0 0 {name=l238 lab=SF}
C {lab_pin.sym} 1320 1830 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1320 1800 0 1 {name=l240 lab=VSS}
T {DAC select latch: 8 fins, complement of PICK2_A} 1280 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 2000 0 0 {name=NP48 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1970 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=PICK2_B}
C {lab_pin.sym} 20 2030 0 1 {name=l243 lab=PICK2_A}
C {lab_pin.sym} 20 2000 0 1 {name=l244 lab=VDD}
T {DAC select keeper: 1 fin, holds while CK is high} -20 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2000 0 0 {name=N48 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1970 0 1 {name=l245 lab=PICK2_A}
C {lab_pin.sym} 240 2000 0 0 {name=l246 lab=PICK2_B}
C {lab_pin.sym} 280 2030 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 280 2000 0 1 {name=l248 lab=VSS}
T {DAC select keeper: 1 fin} 240 2040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 2000 0 0 {name=NP49 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1970 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 500 2000 0 0 {name=l250 lab=PICK2_A}
C {lab_pin.sym} 540 2030 0 1 {name=l251 lab=PICK2_B}
C {lab_pin.sym} 540 2000 0 1 {name=l252 lab=VDD}
T {DAC select keeper: 1 fin} 500 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2000 0 0 {name=N49 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1970 0 1 {name=l253 lab=PICK2_B}
C {lab_pin.sym} 760 2000 0 0 {name=l254 lab=PICK2_A}
C {lab_pin.sym} 800 2030 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 800 2000 0 1 {name=l256 lab=VSS}
T {DAC select keeper: 1 fin, holds while CK is high} 760 2040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 2000 0 0 {name=NP50 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1060 1970 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 1020 2000 0 0 {name=l258 lab=AB}
C {lab_pin.sym} 1060 2030 0 1 {name=l259 lab=H_MID}
C {lab_pin.sym} 1060 2000 0 1 {name=l260 lab=VDD}
T {H pull-up: 12 fins, two in series into the DAC's 40 fins of D} 1020 2040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 2000 0 0 {name=NP51 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1320 1970 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1280 2000 0 0 {name=l262 lab=PICK2_A}
C {lab_pin.sym} 1320 2030 0 1 {name=l263 lab=H_MID}
C {lab_pin.sym} 1320 2000 0 1 {name=l264 lab=VDD}
T {H pull-up: 12 fins} 1280 2040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 2200 0 0 {name=NP52 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 2170 0 1 {name=l265 lab=H_MID}
C {lab_pin.sym} -20 2200 0 0 {name=l266 lab=BB}
C {lab_pin.sym} 20 2230 0 1 {name=l267 lab=H}
C {lab_pin.sym} 20 2200 0 1 {name=l268 lab=VDD}
T {H pull-up: 12 fins} -20 2240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 2200 0 0 {name=NP53 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 280 2170 0 1 {name=l269 lab=H_MID}
C {lab_pin.sym} 240 2200 0 0 {name=l270 lab=PICK2_B}
C {lab_pin.sym} 280 2230 0 1 {name=l271 lab=H}
C {lab_pin.sym} 280 2200 0 1 {name=l272 lab=VDD}
T {H pull-up: 12 fins} 240 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 2200 0 0 {name=N50 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 2170 0 1 {name=l273 lab=H}
C {lab_pin.sym} 500 2200 0 0 {name=l274 lab=AB}
C {lab_pin.sym} 540 2230 0 1 {name=l275 lab=H_A}
C {lab_pin.sym} 540 2200 0 1 {name=l276 lab=VSS}
T {H pull-down: 8 fins, falls ahead of HB's rise so the DAC makes before it breaks} 500 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2200 0 0 {name=N51 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 2170 0 1 {name=l277 lab=H_A}
C {lab_pin.sym} 760 2200 0 0 {name=l278 lab=PICK2_A}
C {lab_pin.sym} 800 2230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 800 2200 0 1 {name=l280 lab=VSS}
T {H pull-down: 8 fins} 760 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2200 0 0 {name=N52 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 2170 0 1 {name=l281 lab=H}
C {lab_pin.sym} 1020 2200 0 0 {name=l282 lab=BB}
C {lab_pin.sym} 1060 2230 0 1 {name=l283 lab=H_B}
C {lab_pin.sym} 1060 2200 0 1 {name=l284 lab=VSS}
T {H pull-down: 8 fins, data gate next to the output} 1020 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2200 0 0 {name=N53 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 2170 0 1 {name=l285 lab=H_B}
C {lab_pin.sym} 1280 2200 0 0 {name=l286 lab=PICK2_B}
C {lab_pin.sym} 1320 2230 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1320 2200 0 1 {name=l288 lab=VSS}
T {H pull-down: 8 fins} 1280 2240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 2400 0 0 {name=NP54 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 2370 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l290 lab=A}
C {lab_pin.sym} 20 2430 0 1 {name=l291 lab=HB_MID}
C {lab_pin.sym} 20 2400 0 1 {name=l292 lab=VDD}
T {HB pull-up: 12 fins, two in series into the DAC's 40 fins of DB} -20 2440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 2400 0 0 {name=NP55 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 280 2370 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 240 2400 0 0 {name=l294 lab=PICK2_A}
C {lab_pin.sym} 280 2430 0 1 {name=l295 lab=HB_MID}
C {lab_pin.sym} 280 2400 0 1 {name=l296 lab=VDD}
T {HB pull-up: 12 fins} 240 2440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 2400 0 0 {name=NP56 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 540 2370 0 1 {name=l297 lab=HB_MID}
C {lab_pin.sym} 500 2400 0 0 {name=l298 lab=B}
C {lab_pin.sym} 540 2430 0 1 {name=l299 lab=HB}
C {lab_pin.sym} 540 2400 0 1 {name=l300 lab=VDD}
T {HB pull-up: 12 fins} 500 2440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 2400 0 0 {name=NP57 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 800 2370 0 1 {name=l301 lab=HB_MID}
C {lab_pin.sym} 760 2400 0 0 {name=l302 lab=PICK2_B}
C {lab_pin.sym} 800 2430 0 1 {name=l303 lab=HB}
C {lab_pin.sym} 800 2400 0 1 {name=l304 lab=VDD}
T {HB pull-up: 12 fins} 760 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2400 0 0 {name=N54 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 2370 0 1 {name=l305 lab=HB}
C {lab_pin.sym} 1020 2400 0 0 {name=l306 lab=A}
C {lab_pin.sym} 1060 2430 0 1 {name=l307 lab=HB_A}
C {lab_pin.sym} 1060 2400 0 1 {name=l308 lab=VSS}
T {HB pull-down: 8 fins, falls ahead of H's rise so the DAC makes before it breaks} 1020 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2400 0 0 {name=N55 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 2370 0 1 {name=l309 lab=HB_A}
C {lab_pin.sym} 1280 2400 0 0 {name=l310 lab=PICK2_A}
C {lab_pin.sym} 1320 2430 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1320 2400 0 1 {name=l312 lab=VSS}
T {HB pull-down: 8 fins} 1280 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 2600 0 0 {name=N56 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 2570 0 1 {name=l313 lab=HB}
C {lab_pin.sym} -20 2600 0 0 {name=l314 lab=B}
C {lab_pin.sym} 20 2630 0 1 {name=l315 lab=HB_B}
C {lab_pin.sym} 20 2600 0 1 {name=l316 lab=VSS}
T {HB pull-down: 8 fins, data gate next to the output} -20 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2600 0 0 {name=N57 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 280 2570 0 1 {name=l317 lab=HB_B}
C {lab_pin.sym} 240 2600 0 0 {name=l318 lab=PICK2_B}
C {lab_pin.sym} 280 2630 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 280 2600 0 1 {name=l320 lab=VSS}
T {HB pull-down: 8 fins} 240 2640 0 0 0.18 0.18 {}
C {capa.sym} 0 3000 0 0 {name=Cw_CKB value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l321 lab=CKB}
C {lab_pin.sym} 0 3030 0 0 {name=l322 lab=VSS}
C {capa.sym} 260 3000 0 0 {name=Cw_CK value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2970 0 0 {name=l323 lab=CK}
C {lab_pin.sym} 260 3030 0 0 {name=l324 lab=VSS}
C {capa.sym} 520 3000 0 0 {name=Cw_SEL_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 520 2970 0 0 {name=l325 lab=SEL_PU}
C {lab_pin.sym} 520 3030 0 0 {name=l326 lab=VSS}
C {capa.sym} 780 3000 0 0 {name=Cw_SEL value='cwire*cfac' m=1}
C {lab_pin.sym} 780 2970 0 0 {name=l327 lab=SEL}
C {lab_pin.sym} 780 3030 0 0 {name=l328 lab=VSS}
C {capa.sym} 1040 3000 0 0 {name=Cw_SELECT_B value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 2970 0 0 {name=l329 lab=SELECT_B}
C {lab_pin.sym} 1040 3030 0 0 {name=l330 lab=VSS}
C {capa.sym} 1300 3000 0 0 {name=Cw_SEL_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l331 lab=SEL_PD}
C {lab_pin.sym} 1300 3030 0 0 {name=l332 lab=VSS}
C {capa.sym} 0 3200 0 0 {name=Cw_SELECT value='cwire*cfac' m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l333 lab=SELECT}
C {lab_pin.sym} 0 3230 0 0 {name=l334 lab=VSS}
C {capa.sym} 260 3200 0 0 {name=Cw_SKEEP_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 260 3170 0 0 {name=l335 lab=SKEEP_PU}
C {lab_pin.sym} 260 3230 0 0 {name=l336 lab=VSS}
C {capa.sym} 520 3200 0 0 {name=Cw_SKEEP_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 520 3170 0 0 {name=l337 lab=SKEEP_PD}
C {lab_pin.sym} 520 3230 0 0 {name=l338 lab=VSS}
C {capa.sym} 780 3200 0 0 {name=Cw_FP_B value='cwire*cfac' m=1}
C {lab_pin.sym} 780 3170 0 0 {name=l339 lab=FP_B}
C {lab_pin.sym} 780 3230 0 0 {name=l340 lab=VSS}
C {capa.sym} 1040 3200 0 0 {name=Cw_FP value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 3170 0 0 {name=l341 lab=FP}
C {lab_pin.sym} 1040 3230 0 0 {name=l342 lab=VSS}
C {capa.sym} 1300 3200 0 0 {name=Cw_PICK_A value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 3170 0 0 {name=l343 lab=PICK_A}
C {lab_pin.sym} 1300 3230 0 0 {name=l344 lab=VSS}
C {capa.sym} 0 3400 0 0 {name=Cw_PICK_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l345 lab=PICK_PU}
C {lab_pin.sym} 0 3430 0 0 {name=l346 lab=VSS}
C {capa.sym} 260 3400 0 0 {name=Cw_FM value='cwire*cfac' m=1}
C {lab_pin.sym} 260 3370 0 0 {name=l347 lab=FM}
C {lab_pin.sym} 260 3430 0 0 {name=l348 lab=VSS}
C {capa.sym} 520 3400 0 0 {name=Cw_PICK_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 520 3370 0 0 {name=l349 lab=PICK_PD}
C {lab_pin.sym} 520 3430 0 0 {name=l350 lab=VSS}
C {capa.sym} 780 3400 0 0 {name=Cw_PICK_B value='cwire*cfac' m=1}
C {lab_pin.sym} 780 3370 0 0 {name=l351 lab=PICK_B}
C {lab_pin.sym} 780 3430 0 0 {name=l352 lab=VSS}
C {capa.sym} 1040 3400 0 0 {name=Cw_AOI_MID value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 3370 0 0 {name=l353 lab=AOI_MID}
C {lab_pin.sym} 1040 3430 0 0 {name=l354 lab=VSS}
C {capa.sym} 1300 3400 0 0 {name=Cw_A value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 3370 0 0 {name=l355 lab=A}
C {lab_pin.sym} 1300 3430 0 0 {name=l356 lab=VSS}
C {capa.sym} 0 3600 0 0 {name=Cw_MUX_B value='cwire*cfac' m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l357 lab=MUX_B}
C {lab_pin.sym} 0 3630 0 0 {name=l358 lab=VSS}
C {capa.sym} 260 3600 0 0 {name=Cw_B value='cwire*cfac' m=1}
C {lab_pin.sym} 260 3570 0 0 {name=l359 lab=B}
C {lab_pin.sym} 260 3630 0 0 {name=l360 lab=VSS}
C {capa.sym} 520 3600 0 0 {name=Cw_AOI_A value='cwire*cfac' m=1}
C {lab_pin.sym} 520 3570 0 0 {name=l361 lab=AOI_A}
C {lab_pin.sym} 520 3630 0 0 {name=l362 lab=VSS}
C {capa.sym} 780 3600 0 0 {name=Cw_AOI_B value='cwire*cfac' m=1}
C {lab_pin.sym} 780 3570 0 0 {name=l363 lab=AOI_B}
C {lab_pin.sym} 780 3630 0 0 {name=l364 lab=VSS}
C {capa.sym} 1040 3600 0 0 {name=Cw_OUT_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 3570 0 0 {name=l365 lab=OUT_PU}
C {lab_pin.sym} 1040 3630 0 0 {name=l366 lab=VSS}
C {capa.sym} 1300 3600 0 0 {name=Cw_Y value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 3570 0 0 {name=l367 lab=Y}
C {lab_pin.sym} 1300 3630 0 0 {name=l368 lab=VSS}
C {capa.sym} 0 3800 0 0 {name=Cw_OUT_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l369 lab=OUT_PD}
C {lab_pin.sym} 0 3830 0 0 {name=l370 lab=VSS}
C {capa.sym} 260 3800 0 0 {name=Cw_YB value='cwire*cfac' m=1}
C {lab_pin.sym} 260 3770 0 0 {name=l371 lab=YB}
C {lab_pin.sym} 260 3830 0 0 {name=l372 lab=VSS}
C {capa.sym} 520 3800 0 0 {name=Cw_OKEEP_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 520 3770 0 0 {name=l373 lab=OKEEP_PU}
C {lab_pin.sym} 520 3830 0 0 {name=l374 lab=VSS}
C {capa.sym} 780 3800 0 0 {name=Cw_OKEEP_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 780 3770 0 0 {name=l375 lab=OKEEP_PD}
C {lab_pin.sym} 780 3830 0 0 {name=l376 lab=VSS}
C {capa.sym} 1040 3800 0 0 {name=Cw_CKB2 value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 3770 0 0 {name=l377 lab=CKB2}
C {lab_pin.sym} 1040 3830 0 0 {name=l378 lab=VSS}
C {capa.sym} 1300 3800 0 0 {name=Cw_FM_B value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 3770 0 0 {name=l379 lab=FM_B}
C {lab_pin.sym} 1300 3830 0 0 {name=l380 lab=VSS}
C {capa.sym} 0 4000 0 0 {name=Cw_SF_MID value='cwire*cfac' m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l381 lab=SF_MID}
C {lab_pin.sym} 0 4030 0 0 {name=l382 lab=VSS}
C {capa.sym} 260 4000 0 0 {name=Cw_SFB value='cwire*cfac' m=1}
C {lab_pin.sym} 260 3970 0 0 {name=l383 lab=SFB}
C {lab_pin.sym} 260 4030 0 0 {name=l384 lab=VSS}
C {capa.sym} 520 4000 0 0 {name=Cw_SF_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 520 3970 0 0 {name=l385 lab=SF_PD}
C {lab_pin.sym} 520 4030 0 0 {name=l386 lab=VSS}
C {capa.sym} 780 4000 0 0 {name=Cw_SF value='cwire*cfac' m=1}
C {lab_pin.sym} 780 3970 0 0 {name=l387 lab=SF}
C {lab_pin.sym} 780 4030 0 0 {name=l388 lab=VSS}
C {capa.sym} 1040 4000 0 0 {name=Cw_P2A_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 3970 0 0 {name=l389 lab=P2A_PU}
C {lab_pin.sym} 1040 4030 0 0 {name=l390 lab=VSS}
C {capa.sym} 1300 4000 0 0 {name=Cw_PICK2_A value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 3970 0 0 {name=l391 lab=PICK2_A}
C {lab_pin.sym} 1300 4030 0 0 {name=l392 lab=VSS}
C {capa.sym} 0 4200 0 0 {name=Cw_P2A_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l393 lab=P2A_PD}
C {lab_pin.sym} 0 4230 0 0 {name=l394 lab=VSS}
C {capa.sym} 260 4200 0 0 {name=Cw_P2B_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 260 4170 0 0 {name=l395 lab=P2B_PU}
C {lab_pin.sym} 260 4230 0 0 {name=l396 lab=VSS}
C {capa.sym} 520 4200 0 0 {name=Cw_PICK2_B value='cwire*cfac' m=1}
C {lab_pin.sym} 520 4170 0 0 {name=l397 lab=PICK2_B}
C {lab_pin.sym} 520 4230 0 0 {name=l398 lab=VSS}
C {capa.sym} 780 4200 0 0 {name=Cw_P2B_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 780 4170 0 0 {name=l399 lab=P2B_PD}
C {lab_pin.sym} 780 4230 0 0 {name=l400 lab=VSS}
C {capa.sym} 1040 4200 0 0 {name=Cw_H_MID value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 4170 0 0 {name=l401 lab=H_MID}
C {lab_pin.sym} 1040 4230 0 0 {name=l402 lab=VSS}
C {capa.sym} 1300 4200 0 0 {name=Cw_AB value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 4170 0 0 {name=l403 lab=AB}
C {lab_pin.sym} 1300 4230 0 0 {name=l404 lab=VSS}
C {capa.sym} 0 4400 0 0 {name=Cw_H value='cwire*cfac' m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l405 lab=H}
C {lab_pin.sym} 0 4430 0 0 {name=l406 lab=VSS}
C {capa.sym} 260 4400 0 0 {name=Cw_BB value='cwire*cfac' m=1}
C {lab_pin.sym} 260 4370 0 0 {name=l407 lab=BB}
C {lab_pin.sym} 260 4430 0 0 {name=l408 lab=VSS}
C {capa.sym} 520 4400 0 0 {name=Cw_H_A value='cwire*cfac' m=1}
C {lab_pin.sym} 520 4370 0 0 {name=l409 lab=H_A}
C {lab_pin.sym} 520 4430 0 0 {name=l410 lab=VSS}
C {capa.sym} 780 4400 0 0 {name=Cw_H_B value='cwire*cfac' m=1}
C {lab_pin.sym} 780 4370 0 0 {name=l411 lab=H_B}
C {lab_pin.sym} 780 4430 0 0 {name=l412 lab=VSS}
C {capa.sym} 1040 4400 0 0 {name=Cw_HB_MID value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 4370 0 0 {name=l413 lab=HB_MID}
C {lab_pin.sym} 1040 4430 0 0 {name=l414 lab=VSS}
C {capa.sym} 1300 4400 0 0 {name=Cw_HB value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 4370 0 0 {name=l415 lab=HB}
C {lab_pin.sym} 1300 4430 0 0 {name=l416 lab=VSS}
C {capa.sym} 0 4600 0 0 {name=Cw_HB_A value='cwire*cfac' m=1}
C {lab_pin.sym} 0 4570 0 0 {name=l417 lab=HB_A}
C {lab_pin.sym} 0 4630 0 0 {name=l418 lab=VSS}
C {capa.sym} 260 4600 0 0 {name=Cw_HB_B value='cwire*cfac' m=1}
C {lab_pin.sym} 260 4570 0 0 {name=l419 lab=HB_B}
C {lab_pin.sym} 260 4630 0 0 {name=l420 lab=VSS}
