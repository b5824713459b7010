v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac   sign-magnitude threshold DAC for one slicer} -200 -160 0 0 0.4 0.4 {}
C {opin.sym} -300 0 0 0 {name=p0 lab=TRP}
C {opin.sym} -300 30 0 0 {name=p1 lab=TRN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=C6}
C {ipin.sym} -300 90 0 0 {name=p3 lab=C5}
C {ipin.sym} -300 120 0 0 {name=p4 lab=C4}
C {ipin.sym} -300 150 0 0 {name=p5 lab=C3}
C {ipin.sym} -300 180 0 0 {name=p6 lab=C2}
C {ipin.sym} -300 210 0 0 {name=p7 lab=C1}
C {ipin.sym} -300 240 0 0 {name=p8 lab=C0}
C {ipin.sym} -300 270 0 0 {name=p9 lab=NB}
C {iopin.sym} -300 300 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PMIR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference: 1 fin at the bias line, 5 uA on NB_DAC} -20 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 0 0 0 {name=NP1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=PMIR}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=PMIR}
C {lab_pin.sym} 280 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VDD}
T {p mirror diode: 4 fins, 4:1 down to save power} 240 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 0 0 0 {name=NP0 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=MIRROR}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=PMIR}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VDD}
T {p mirror output: 1 fin, 1.25 uA into the n diode} 500 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 0 0 0 {name=N2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=MIRROR}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=MIRROR}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=MIRROR_S}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VSS}
T {n mirror diode: 16 fins, so a 1-fin half LSB carries 1/16} 760 40 0 0 0.18 0.18 {}
C {res.sym} 1040 0 0 0 {name=R1 value='80k*rfac' m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l25 lab=MIRROR_S}
C {lab_pin.sym} 1040 30 0 0 {name=l26 lab=VSS}
T {degeneration: 0.1 V at 1.25 uA, cuts unit mismatch 3x} 1050 40 0 0 0.18 0.18 {}
C {capa.sym} 1300 0 0 0 {name=C1 value='20f*cfac' m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l29 lab=MIRROR}
C {lab_pin.sym} 1300 30 0 0 {name=l30 lab=VSS}
T {mirror line decap} 1310 40 0 0 0.18 0.18 {}
C {capa.sym} 0 200 0 0 {name=C4 value='20f*cfac' m=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=PMIR}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=VDD}
T {p mirror line decap} 10 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l37 lab=SIDE}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 280 230 0 1 {name=l39 lab=UA0}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=VSS}
T {bit 0 half: 1 fin, 1 half LSB of 78 nA on NB_DAC} 240 240 0 0 0.18 0.18 {}
C {res.sym} 520 200 0 0 {name=R10 value='1.28meg*rfac' m=1}
C {lab_pin.sym} 520 170 0 0 {name=l43 lab=UA0}
C {lab_pin.sym} 520 230 0 0 {name=l44 lab=VSS}
T {bit 0 degeneration: 1x the LSB conductance} 530 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 200 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 170 0 1 {name=l47 lab=B0}
C {lab_pin.sym} 760 200 0 0 {name=l48 lab=MIRROR}
C {lab_pin.sym} 800 230 0 1 {name=l49 lab=UB0}
C {lab_pin.sym} 800 200 0 1 {name=l50 lab=VSS}
T {bit 0 half: 1 fin, matched to N10} 760 240 0 0 0.18 0.18 {}
C {res.sym} 1040 200 0 0 {name=R11 value='1.28meg*rfac' m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l53 lab=UB0}
C {lab_pin.sym} 1040 230 0 0 {name=l54 lab=VSS}
T {bit 0 degeneration: matched to R10} 1050 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 200 0 0 {name=NP10 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 230 0 1 {name=l57 lab=B0}
C {lab_pin.sym} 1280 200 0 0 {name=l58 lab=C0B}
C {lab_pin.sym} 1320 170 0 1 {name=l59 lab=SIDE}
C {lab_pin.sym} 1320 200 0 1 {name=l60 lab=VDD}
T {bit 0 switch: 1 fin, low drop at the error step} 1280 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NP11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l63 lab=B0}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=C0}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=OPPOSITE}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=VDD}
T {bit 0 switch: matched to NP10} -20 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 400 0 0 {name=NP30 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 430 0 1 {name=l69 lab=C0B}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=C0}
C {lab_pin.sym} 280 370 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 280 400 0 1 {name=l72 lab=VDD}
T {static inverter: 1 fin} 240 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 400 0 0 {name=N30 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 370 0 1 {name=l75 lab=C0B}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=C0}
C {lab_pin.sym} 540 430 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l78 lab=VSS}
T {static inverter: 1 fin} 500 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 400 0 0 {name=N12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 370 0 1 {name=l81 lab=SIDE}
C {lab_pin.sym} 760 400 0 0 {name=l82 lab=MIRROR}
C {lab_pin.sym} 800 430 0 1 {name=l83 lab=UA1}
C {lab_pin.sym} 800 400 0 1 {name=l84 lab=VSS}
T {bit 1 half: 2 fins, 2 half LSBs of 78 nA on NB_DAC} 760 440 0 0 0.18 0.18 {}
C {res.sym} 1040 400 0 0 {name=R12 value='640k*rfac' m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l87 lab=UA1}
C {lab_pin.sym} 1040 430 0 0 {name=l88 lab=VSS}
T {bit 1 degeneration: 2x the LSB conductance} 1050 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 370 0 1 {name=l91 lab=B1}
C {lab_pin.sym} 1280 400 0 0 {name=l92 lab=MIRROR}
C {lab_pin.sym} 1320 430 0 1 {name=l93 lab=UB1}
C {lab_pin.sym} 1320 400 0 1 {name=l94 lab=VSS}
T {bit 1 half: 2 fins, matched to N12} 1280 440 0 0 0.18 0.18 {}
C {res.sym} 0 600 0 0 {name=R13 value='640k*rfac' m=1}
C {lab_pin.sym} 0 570 0 0 {name=l97 lab=UB1}
C {lab_pin.sym} 0 630 0 0 {name=l98 lab=VSS}
T {bit 1 degeneration: matched to R12} 10 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 600 0 0 {name=NP12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=B1}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=C1B}
C {lab_pin.sym} 280 570 0 1 {name=l103 lab=SIDE}
C {lab_pin.sym} 280 600 0 1 {name=l104 lab=VDD}
T {bit 1 switch: 1 fin, low drop at the error step} 240 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 600 0 0 {name=NP13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 630 0 1 {name=l107 lab=B1}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=C1}
C {lab_pin.sym} 540 570 0 1 {name=l109 lab=OPPOSITE}
C {lab_pin.sym} 540 600 0 1 {name=l110 lab=VDD}
T {bit 1 switch: matched to NP12} 500 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 600 0 0 {name=NP31 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 630 0 1 {name=l113 lab=C1B}
C {lab_pin.sym} 760 600 0 0 {name=l114 lab=C1}
C {lab_pin.sym} 800 570 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 800 600 0 1 {name=l116 lab=VDD}
T {static inverter: 1 fin} 760 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 600 0 0 {name=N31 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 570 0 1 {name=l119 lab=C1B}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=C1}
C {lab_pin.sym} 1060 630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l122 lab=VSS}
T {static inverter: 1 fin} 1020 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 600 0 0 {name=N14 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 570 0 1 {name=l125 lab=SIDE}
C {lab_pin.sym} 1280 600 0 0 {name=l126 lab=MIRROR}
C {lab_pin.sym} 1320 630 0 1 {name=l127 lab=UA2}
C {lab_pin.sym} 1320 600 0 1 {name=l128 lab=VSS}
T {bit 2 half: 4 fins, 4 half LSBs of 78 nA on NB_DAC} 1280 640 0 0 0.18 0.18 {}
C {res.sym} 0 800 0 0 {name=R14 value='320k*rfac' m=1}
C {lab_pin.sym} 0 770 0 0 {name=l131 lab=UA2}
C {lab_pin.sym} 0 830 0 0 {name=l132 lab=VSS}
T {bit 2 degeneration: 4x the LSB conductance} 10 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 800 0 0 {name=N15 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 770 0 1 {name=l135 lab=B2}
C {lab_pin.sym} 240 800 0 0 {name=l136 lab=MIRROR}
C {lab_pin.sym} 280 830 0 1 {name=l137 lab=UB2}
C {lab_pin.sym} 280 800 0 1 {name=l138 lab=VSS}
T {bit 2 half: 4 fins, matched to N14} 240 840 0 0 0.18 0.18 {}
C {res.sym} 520 800 0 0 {name=R15 value='320k*rfac' m=1}
C {lab_pin.sym} 520 770 0 0 {name=l141 lab=UB2}
C {lab_pin.sym} 520 830 0 0 {name=l142 lab=VSS}
T {bit 2 degeneration: matched to R14} 530 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 800 0 0 {name=NP14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 830 0 1 {name=l145 lab=B2}
C {lab_pin.sym} 760 800 0 0 {name=l146 lab=C2B}
C {lab_pin.sym} 800 770 0 1 {name=l147 lab=SIDE}
C {lab_pin.sym} 800 800 0 1 {name=l148 lab=VDD}
T {bit 2 switch: 1 fin, low drop at the error step} 760 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 800 0 0 {name=NP15 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l151 lab=B2}
C {lab_pin.sym} 1020 800 0 0 {name=l152 lab=C2}
C {lab_pin.sym} 1060 770 0 1 {name=l153 lab=OPPOSITE}
C {lab_pin.sym} 1060 800 0 1 {name=l154 lab=VDD}
T {bit 2 switch: matched to NP14} 1020 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 800 0 0 {name=NP32 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 830 0 1 {name=l157 lab=C2B}
C {lab_pin.sym} 1280 800 0 0 {name=l158 lab=C2}
C {lab_pin.sym} 1320 770 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1320 800 0 1 {name=l160 lab=VDD}
T {static inverter: 1 fin} 1280 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1000 0 0 {name=N32 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=l163 lab=C2B}
C {lab_pin.sym} -20 1000 0 0 {name=l164 lab=C2}
C {lab_pin.sym} 20 1030 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l166 lab=VSS}
T {static inverter: 1 fin} -20 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1000 0 0 {name=N16 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 280 970 0 1 {name=l169 lab=SIDE}
C {lab_pin.sym} 240 1000 0 0 {name=l170 lab=MIRROR}
C {lab_pin.sym} 280 1030 0 1 {name=l171 lab=UA3}
C {lab_pin.sym} 280 1000 0 1 {name=l172 lab=VSS}
T {bit 3 half: 8 fins, 8 half LSBs of 78 nA on NB_DAC} 240 1040 0 0 0.18 0.18 {}
C {res.sym} 520 1000 0 0 {name=R16 value='160k*rfac' m=1}
C {lab_pin.sym} 520 970 0 0 {name=l175 lab=UA3}
C {lab_pin.sym} 520 1030 0 0 {name=l176 lab=VSS}
T {bit 3 degeneration: 8x the LSB conductance} 530 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1000 0 0 {name=N17 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 970 0 1 {name=l179 lab=B3}
C {lab_pin.sym} 760 1000 0 0 {name=l180 lab=MIRROR}
C {lab_pin.sym} 800 1030 0 1 {name=l181 lab=UB3}
C {lab_pin.sym} 800 1000 0 1 {name=l182 lab=VSS}
T {bit 3 half: 8 fins, matched to N16} 760 1040 0 0 0.18 0.18 {}
C {res.sym} 1040 1000 0 0 {name=R17 value='160k*rfac' m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l185 lab=UB3}
C {lab_pin.sym} 1040 1030 0 0 {name=l186 lab=VSS}
T {bit 3 degeneration: matched to R16} 1050 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1000 0 0 {name=NP16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1030 0 1 {name=l189 lab=B3}
C {lab_pin.sym} 1280 1000 0 0 {name=l190 lab=C3B}
C {lab_pin.sym} 1320 970 0 1 {name=l191 lab=SIDE}
C {lab_pin.sym} 1320 1000 0 1 {name=l192 lab=VDD}
T {bit 3 switch: 1 fin, low drop at the error step} 1280 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=NP17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1230 0 1 {name=l195 lab=B3}
C {lab_pin.sym} -20 1200 0 0 {name=l196 lab=C3}
C {lab_pin.sym} 20 1170 0 1 {name=l197 lab=OPPOSITE}
C {lab_pin.sym} 20 1200 0 1 {name=l198 lab=VDD}
T {bit 3 switch: matched to NP16} -20 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1200 0 0 {name=NP33 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1230 0 1 {name=l201 lab=C3B}
C {lab_pin.sym} 240 1200 0 0 {name=l202 lab=C3}
C {lab_pin.sym} 280 1170 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 280 1200 0 1 {name=l204 lab=VDD}
T {static inverter: 1 fin} 240 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1200 0 0 {name=N33 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1170 0 1 {name=l207 lab=C3B}
C {lab_pin.sym} 500 1200 0 0 {name=l208 lab=C3}
C {lab_pin.sym} 540 1230 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=l210 lab=VSS}
T {static inverter: 1 fin} 500 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1200 0 0 {name=N18 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 800 1170 0 1 {name=l213 lab=SIDE}
C {lab_pin.sym} 760 1200 0 0 {name=l214 lab=MIRROR}
C {lab_pin.sym} 800 1230 0 1 {name=l215 lab=UA4}
C {lab_pin.sym} 800 1200 0 1 {name=l216 lab=VSS}
T {bit 4 half: 16 fins, 16 half LSBs of 78 nA on NB_DAC} 760 1240 0 0 0.18 0.18 {}
C {res.sym} 1040 1200 0 0 {name=R18 value='80k*rfac' m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l219 lab=UA4}
C {lab_pin.sym} 1040 1230 0 0 {name=l220 lab=VSS}
T {bit 4 degeneration: 16x the LSB conductance} 1050 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1200 0 0 {name=N19 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1320 1170 0 1 {name=l223 lab=B4}
C {lab_pin.sym} 1280 1200 0 0 {name=l224 lab=MIRROR}
C {lab_pin.sym} 1320 1230 0 1 {name=l225 lab=UB4}
C {lab_pin.sym} 1320 1200 0 1 {name=l226 lab=VSS}
T {bit 4 half: 16 fins, matched to N18} 1280 1240 0 0 0.18 0.18 {}
C {res.sym} 0 1400 0 0 {name=R19 value='80k*rfac' m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l229 lab=UB4}
C {lab_pin.sym} 0 1430 0 0 {name=l230 lab=VSS}
T {bit 4 degeneration: matched to R18} 10 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1400 0 0 {name=NP18 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 1430 0 1 {name=l233 lab=B4}
C {lab_pin.sym} 240 1400 0 0 {name=l234 lab=C4B}
C {lab_pin.sym} 280 1370 0 1 {name=l235 lab=SIDE}
C {lab_pin.sym} 280 1400 0 1 {name=l236 lab=VDD}
T {bit 4 switch: 2 fins, low drop at the error step} 240 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1400 0 0 {name=NP19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1430 0 1 {name=l239 lab=B4}
C {lab_pin.sym} 500 1400 0 0 {name=l240 lab=C4}
C {lab_pin.sym} 540 1370 0 1 {name=l241 lab=OPPOSITE}
C {lab_pin.sym} 540 1400 0 1 {name=l242 lab=VDD}
T {bit 4 switch: matched to NP18} 500 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 1400 0 0 {name=NP34 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1430 0 1 {name=l245 lab=C4B}
C {lab_pin.sym} 760 1400 0 0 {name=l246 lab=C4}
C {lab_pin.sym} 800 1370 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 800 1400 0 1 {name=l248 lab=VDD}
T {static inverter: 1 fin} 760 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1400 0 0 {name=N34 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1370 0 1 {name=l251 lab=C4B}
C {lab_pin.sym} 1020 1400 0 0 {name=l252 lab=C4}
C {lab_pin.sym} 1060 1430 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1060 1400 0 1 {name=l254 lab=VSS}
T {static inverter: 1 fin} 1020 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1400 0 0 {name=N20 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1320 1370 0 1 {name=l257 lab=SIDE}
C {lab_pin.sym} 1280 1400 0 0 {name=l258 lab=MIRROR}
C {lab_pin.sym} 1320 1430 0 1 {name=l259 lab=UA5}
C {lab_pin.sym} 1320 1400 0 1 {name=l260 lab=VSS}
T {bit 5 half: 32 fins, 32 half LSBs of 78 nA on NB_DAC} 1280 1440 0 0 0.18 0.18 {}
C {res.sym} 0 1600 0 0 {name=R20 value='40k*rfac' m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l263 lab=UA5}
C {lab_pin.sym} 0 1630 0 0 {name=l264 lab=VSS}
T {bit 5 degeneration: 32x the LSB conductance} 10 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1600 0 0 {name=N21 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 280 1570 0 1 {name=l267 lab=B5}
C {lab_pin.sym} 240 1600 0 0 {name=l268 lab=MIRROR}
C {lab_pin.sym} 280 1630 0 1 {name=l269 lab=UB5}
C {lab_pin.sym} 280 1600 0 1 {name=l270 lab=VSS}
T {bit 5 half: 32 fins, matched to N20} 240 1640 0 0 0.18 0.18 {}
C {res.sym} 520 1600 0 0 {name=R21 value='40k*rfac' m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l273 lab=UB5}
C {lab_pin.sym} 520 1630 0 0 {name=l274 lab=VSS}
T {bit 5 degeneration: matched to R20} 530 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 1600 0 0 {name=NP20 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1630 0 1 {name=l277 lab=B5}
C {lab_pin.sym} 760 1600 0 0 {name=l278 lab=C5B}
C {lab_pin.sym} 800 1570 0 1 {name=l279 lab=SIDE}
C {lab_pin.sym} 800 1600 0 1 {name=l280 lab=VDD}
T {bit 5 switch: 2 fins, low drop at the error step} 760 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1600 0 0 {name=NP21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1630 0 1 {name=l283 lab=B5}
C {lab_pin.sym} 1020 1600 0 0 {name=l284 lab=C5}
C {lab_pin.sym} 1060 1570 0 1 {name=l285 lab=OPPOSITE}
C {lab_pin.sym} 1060 1600 0 1 {name=l286 lab=VDD}
T {bit 5 switch: matched to NP20} 1020 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1600 0 0 {name=NP35 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1630 0 1 {name=l289 lab=C5B}
C {lab_pin.sym} 1280 1600 0 0 {name=l290 lab=C5}
C {lab_pin.sym} 1320 1570 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 1320 1600 0 1 {name=l292 lab=VDD}
T {static inverter: 1 fin} 1280 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N35 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1770 0 1 {name=l295 lab=C5B}
C {lab_pin.sym} -20 1800 0 0 {name=l296 lab=C5}
C {lab_pin.sym} 20 1830 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l298 lab=VSS}
T {static inverter: 1 fin} -20 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1800 0 0 {name=NP36 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1830 0 1 {name=l301 lab=C6B}
C {lab_pin.sym} 240 1800 0 0 {name=l302 lab=C6}
C {lab_pin.sym} 280 1770 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 280 1800 0 1 {name=l304 lab=VDD}
T {static inverter: 1 fin} 240 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1800 0 0 {name=N36 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1770 0 1 {name=l307 lab=C6B}
C {lab_pin.sym} 500 1800 0 0 {name=l308 lab=C6}
C {lab_pin.sym} 540 1830 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 540 1800 0 1 {name=l310 lab=VSS}
T {static inverter: 1 fin} 500 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 1800 0 0 {name=NP2 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 1830 0 1 {name=l313 lab=SIDE}
C {lab_pin.sym} 760 1800 0 0 {name=l314 lab=C6}
C {lab_pin.sym} 800 1770 0 1 {name=l315 lab=TRP}
C {lab_pin.sym} 800 1800 0 1 {name=l316 lab=VDD}
T {sign swap: 4 fins, small drop at the full NB_ERR current} 760 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1800 0 0 {name=NP3 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 1830 0 1 {name=l319 lab=OPPOSITE}
C {lab_pin.sym} 1020 1800 0 0 {name=l320 lab=C6}
C {lab_pin.sym} 1060 1770 0 1 {name=l321 lab=TRN}
C {lab_pin.sym} 1060 1800 0 1 {name=l322 lab=VDD}
T {sign swap: matched to NP2} 1020 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1800 0 0 {name=NP4 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 1830 0 1 {name=l325 lab=SIDE}
C {lab_pin.sym} 1280 1800 0 0 {name=l326 lab=C6B}
C {lab_pin.sym} 1320 1770 0 1 {name=l327 lab=TRN}
C {lab_pin.sym} 1320 1800 0 1 {name=l328 lab=VDD}
T {sign swap: matched to NP2} 1280 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 2000 0 0 {name=NP5 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 2030 0 1 {name=l331 lab=OPPOSITE}
C {lab_pin.sym} -20 2000 0 0 {name=l332 lab=C6B}
C {lab_pin.sym} 20 1970 0 1 {name=l333 lab=TRP}
C {lab_pin.sym} 20 2000 0 1 {name=l334 lab=VDD}
T {sign swap: matched to NP2} -20 2040 0 0 0.18 0.18 {}
C {res.sym} 260 2000 0 0 {name=R2 value='5k*rfac' m=1}
C {lab_pin.sym} 260 1970 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 260 2030 0 0 {name=l338 lab=TRP}
T {load: 0.9 mV per LSB at tt, 1.5 mV at the slicer input} 270 2040 0 0 0.18 0.18 {}
C {res.sym} 520 2000 0 0 {name=R3 value='5k*rfac' m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 520 2030 0 0 {name=l342 lab=TRN}
T {load: matched to R2} 530 2040 0 0 0.18 0.18 {}
C {capa.sym} 780 2000 0 0 {name=C2 value='40f*cfac' m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l345 lab=TRP}
C {lab_pin.sym} 780 2030 0 0 {name=l346 lab=VDD}
T {decap: holds the line against the slicer's kickback} 790 2040 0 0 0.18 0.18 {}
C {capa.sym} 1040 2000 0 0 {name=C3 value='40f*cfac' m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l349 lab=TRN}
C {lab_pin.sym} 1040 2030 0 0 {name=l350 lab=VDD}
T {decap: matched to C2} 1050 2040 0 0 0.18 0.18 {}
C {capa.sym} 1300 2000 0 0 {name=Cw_PMIR value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l353 lab=PMIR}
C {lab_pin.sym} 1300 2030 0 0 {name=l354 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=Cw_NB value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l356 lab=NB}
C {lab_pin.sym} 0 2230 0 0 {name=l357 lab=VSS}
C {capa.sym} 260 2200 0 0 {name=Cw_MIRROR value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l359 lab=MIRROR}
C {lab_pin.sym} 260 2230 0 0 {name=l360 lab=VSS}
C {capa.sym} 520 2200 0 0 {name=Cw_MIRROR_S value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l362 lab=MIRROR_S}
C {lab_pin.sym} 520 2230 0 0 {name=l363 lab=VSS}
C {capa.sym} 780 2200 0 0 {name=Cw_SIDE value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 2170 0 0 {name=l365 lab=SIDE}
C {lab_pin.sym} 780 2230 0 0 {name=l366 lab=VSS}
C {capa.sym} 1040 2200 0 0 {name=Cw_UA0 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l368 lab=UA0}
C {lab_pin.sym} 1040 2230 0 0 {name=l369 lab=VSS}
C {capa.sym} 1300 2200 0 0 {name=Cw_B0 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l371 lab=B0}
C {lab_pin.sym} 1300 2230 0 0 {name=l372 lab=VSS}
C {capa.sym} 0 2400 0 0 {name=Cw_UB0 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l374 lab=UB0}
C {lab_pin.sym} 0 2430 0 0 {name=l375 lab=VSS}
C {capa.sym} 260 2400 0 0 {name=Cw_C0B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 2370 0 0 {name=l377 lab=C0B}
C {lab_pin.sym} 260 2430 0 0 {name=l378 lab=VSS}
C {capa.sym} 520 2400 0 0 {name=Cw_C0 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 2370 0 0 {name=l380 lab=C0}
C {lab_pin.sym} 520 2430 0 0 {name=l381 lab=VSS}
C {capa.sym} 780 2400 0 0 {name=Cw_OPPOSITE value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 2370 0 0 {name=l383 lab=OPPOSITE}
C {lab_pin.sym} 780 2430 0 0 {name=l384 lab=VSS}
C {capa.sym} 1040 2400 0 0 {name=Cw_UA1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 2370 0 0 {name=l386 lab=UA1}
C {lab_pin.sym} 1040 2430 0 0 {name=l387 lab=VSS}
C {capa.sym} 1300 2400 0 0 {name=Cw_B1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 2370 0 0 {name=l389 lab=B1}
C {lab_pin.sym} 1300 2430 0 0 {name=l390 lab=VSS}
C {capa.sym} 0 2600 0 0 {name=Cw_UB1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l392 lab=UB1}
C {lab_pin.sym} 0 2630 0 0 {name=l393 lab=VSS}
C {capa.sym} 260 2600 0 0 {name=Cw_C1B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 2570 0 0 {name=l395 lab=C1B}
C {lab_pin.sym} 260 2630 0 0 {name=l396 lab=VSS}
C {capa.sym} 520 2600 0 0 {name=Cw_C1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 2570 0 0 {name=l398 lab=C1}
C {lab_pin.sym} 520 2630 0 0 {name=l399 lab=VSS}
C {capa.sym} 780 2600 0 0 {name=Cw_UA2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 2570 0 0 {name=l401 lab=UA2}
C {lab_pin.sym} 780 2630 0 0 {name=l402 lab=VSS}
C {capa.sym} 1040 2600 0 0 {name=Cw_B2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 2570 0 0 {name=l404 lab=B2}
C {lab_pin.sym} 1040 2630 0 0 {name=l405 lab=VSS}
C {capa.sym} 1300 2600 0 0 {name=Cw_UB2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 2570 0 0 {name=l407 lab=UB2}
C {lab_pin.sym} 1300 2630 0 0 {name=l408 lab=VSS}
C {capa.sym} 0 2800 0 0 {name=Cw_C2B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l410 lab=C2B}
C {lab_pin.sym} 0 2830 0 0 {name=l411 lab=VSS}
C {capa.sym} 260 2800 0 0 {name=Cw_C2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 2770 0 0 {name=l413 lab=C2}
C {lab_pin.sym} 260 2830 0 0 {name=l414 lab=VSS}
C {capa.sym} 520 2800 0 0 {name=Cw_UA3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 2770 0 0 {name=l416 lab=UA3}
C {lab_pin.sym} 520 2830 0 0 {name=l417 lab=VSS}
C {capa.sym} 780 2800 0 0 {name=Cw_B3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 2770 0 0 {name=l419 lab=B3}
C {lab_pin.sym} 780 2830 0 0 {name=l420 lab=VSS}
C {capa.sym} 1040 2800 0 0 {name=Cw_UB3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 2770 0 0 {name=l422 lab=UB3}
C {lab_pin.sym} 1040 2830 0 0 {name=l423 lab=VSS}
C {capa.sym} 1300 2800 0 0 {name=Cw_C3B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 2770 0 0 {name=l425 lab=C3B}
C {lab_pin.sym} 1300 2830 0 0 {name=l426 lab=VSS}
C {capa.sym} 0 3000 0 0 {name=Cw_C3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l428 lab=C3}
C {lab_pin.sym} 0 3030 0 0 {name=l429 lab=VSS}
C {capa.sym} 260 3000 0 0 {name=Cw_UA4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 2970 0 0 {name=l431 lab=UA4}
C {lab_pin.sym} 260 3030 0 0 {name=l432 lab=VSS}
C {capa.sym} 520 3000 0 0 {name=Cw_B4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 2970 0 0 {name=l434 lab=B4}
C {lab_pin.sym} 520 3030 0 0 {name=l435 lab=VSS}
C {capa.sym} 780 3000 0 0 {name=Cw_UB4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 2970 0 0 {name=l437 lab=UB4}
C {lab_pin.sym} 780 3030 0 0 {name=l438 lab=VSS}
C {capa.sym} 1040 3000 0 0 {name=Cw_C4B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 2970 0 0 {name=l440 lab=C4B}
C {lab_pin.sym} 1040 3030 0 0 {name=l441 lab=VSS}
C {capa.sym} 1300 3000 0 0 {name=Cw_C4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l443 lab=C4}
C {lab_pin.sym} 1300 3030 0 0 {name=l444 lab=VSS}
C {capa.sym} 0 3200 0 0 {name=Cw_UA5 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l446 lab=UA5}
C {lab_pin.sym} 0 3230 0 0 {name=l447 lab=VSS}
C {capa.sym} 260 3200 0 0 {name=Cw_B5 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 3170 0 0 {name=l449 lab=B5}
C {lab_pin.sym} 260 3230 0 0 {name=l450 lab=VSS}
C {capa.sym} 520 3200 0 0 {name=Cw_UB5 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 3170 0 0 {name=l452 lab=UB5}
C {lab_pin.sym} 520 3230 0 0 {name=l453 lab=VSS}
C {capa.sym} 780 3200 0 0 {name=Cw_C5B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 3170 0 0 {name=l455 lab=C5B}
C {lab_pin.sym} 780 3230 0 0 {name=l456 lab=VSS}
C {capa.sym} 1040 3200 0 0 {name=Cw_C5 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 3170 0 0 {name=l458 lab=C5}
C {lab_pin.sym} 1040 3230 0 0 {name=l459 lab=VSS}
C {capa.sym} 1300 3200 0 0 {name=Cw_C6B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 3170 0 0 {name=l461 lab=C6B}
C {lab_pin.sym} 1300 3230 0 0 {name=l462 lab=VSS}
C {capa.sym} 0 3400 0 0 {name=Cw_C6 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l464 lab=C6}
C {lab_pin.sym} 0 3430 0 0 {name=l465 lab=VSS}
C {capa.sym} 260 3400 0 0 {name=Cw_TRP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 3370 0 0 {name=l467 lab=TRP}
C {lab_pin.sym} 260 3430 0 0 {name=l468 lab=VSS}
C {capa.sym} 520 3400 0 0 {name=Cw_TRN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 3370 0 0 {name=l470 lab=TRN}
C {lab_pin.sym} 520 3430 0 0 {name=l471 lab=VSS}
