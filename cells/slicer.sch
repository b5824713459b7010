v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer   StrongARM slicer with a trim pair} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=INN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=TRP}
C {ipin.sym} -300 90 0 0 {name=p3 lab=TRN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=CK}
C {opin.sym} -300 150 0 0 {name=p5 lab=QP}
C {opin.sym} -300 180 0 0 {name=p6 lab=QN}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p8 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input tail: 4 fins, half the pair: low overdrive, so the pair builds the X difference} -20 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 0 0 0 {name=N2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=XN}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 280 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VSS}
T {input pair: 8 fins, high gm per current, latch n pair counts 1.0x (was 3x)} 240 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VSS}
T {input pair: 8 fins, matched to N2} 500 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 0 0 0 {name=N4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=TRIM_TAIL}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=CK}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VSS}
T {trim tail: 4 fins, a replica of N1, so the trip follows the trim linearly to 185 mV} 760 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 0 0 0 {name=N5 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=TRP}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=TRIM_TAIL}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VSS}
T {trim pair: 8 fins, a replica of N2, 1.0 mV of trip per mV of trim} 1020 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 0 0 0 {name=N6 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=XP}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=TRN}
C {lab_pin.sym} 1320 30 0 1 {name=l33 lab=TRIM_TAIL}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=VSS}
T {trim pair: 8 fins, matched to N5} 1280 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N7 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=XN}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=VSS}
T {latch n: 6 fins, regenerates fast on the wider pair's X nodes} -20 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N8 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l43 lab=OUTP}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=OUTN}
C {lab_pin.sym} 280 230 0 1 {name=l45 lab=XP}
C {lab_pin.sym} 280 200 0 1 {name=l46 lab=VSS}
T {latch n: 6 fins, matched to N7} 240 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 200 0 0 {name=NP1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 230 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 500 200 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 540 170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l52 lab=VDD}
T {latch p: 2 fins, holds the losing output near VDD} 500 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 200 0 0 {name=NP2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 230 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 760 200 0 0 {name=l56 lab=OUTN}
C {lab_pin.sym} 800 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 800 200 0 1 {name=l58 lab=VDD}
T {latch p: 2 fins, matched to NP1} 760 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 200 0 0 {name=NP3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 230 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1020 200 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1060 170 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l64 lab=VDD}
T {output precharge: 2 fins, 1 fin leaves the fallen output short of VDD at ss} 1020 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 200 0 0 {name=NP4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 230 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 1280 200 0 0 {name=l68 lab=CK}
C {lab_pin.sym} 1320 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1320 200 0 1 {name=l70 lab=VDD}
T {output precharge: 2 fins, matched to NP3} 1280 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NP5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l73 lab=XN}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 20 370 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l76 lab=VDD}
T {X-node precharge: 3 fins, clears the last decision at ss with doubled wire load} -20 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 400 0 0 {name=NP6 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 280 430 0 1 {name=l79 lab=XP}
C {lab_pin.sym} 240 400 0 0 {name=l80 lab=CK}
C {lab_pin.sym} 280 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 280 400 0 1 {name=l82 lab=VDD}
T {X-node precharge: 3 fins, matched to NP5} 240 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 400 0 0 {name=NP7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 430 0 1 {name=l85 lab=OUTN_B}
C {lab_pin.sym} 500 400 0 0 {name=l86 lab=OUTN}
C {lab_pin.sym} 540 370 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 540 400 0 1 {name=l88 lab=VDD}
T {buffer: 1 fin, light load on the latch node} 500 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 400 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 370 0 1 {name=l91 lab=OUTN_B}
C {lab_pin.sym} 760 400 0 0 {name=l92 lab=OUTN}
C {lab_pin.sym} 800 430 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l94 lab=VSS}
T {buffer: 1 fin, light load on the latch node} 760 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 400 0 0 {name=NP8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 430 0 1 {name=l97 lab=OUTP_B}
C {lab_pin.sym} 1020 400 0 0 {name=l98 lab=OUTP}
C {lab_pin.sym} 1060 370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l100 lab=VDD}
T {buffer: matched to NP7} 1020 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 370 0 1 {name=l103 lab=OUTP_B}
C {lab_pin.sym} 1280 400 0 0 {name=l104 lab=OUTP}
C {lab_pin.sym} 1320 430 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l106 lab=VSS}
T {buffer: matched to N9} 1280 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 600 0 0 {name=NP9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l109 lab=QN}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=OUTN_B}
C {lab_pin.sym} 20 570 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l112 lab=VDD}
T {driver: 2 fins into the SR latch input} -20 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 600 0 0 {name=N11 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 280 570 0 1 {name=l115 lab=QN}
C {lab_pin.sym} 240 600 0 0 {name=l116 lab=OUTN_B}
C {lab_pin.sym} 280 630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l118 lab=VSS}
T {driver: 3 fins, QN falls on a 1} 240 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 600 0 0 {name=NP10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 630 0 1 {name=l121 lab=QP}
C {lab_pin.sym} 500 600 0 0 {name=l122 lab=OUTP_B}
C {lab_pin.sym} 540 570 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 540 600 0 1 {name=l124 lab=VDD}
T {driver: matched to NP9} 500 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 600 0 0 {name=N12 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 570 0 1 {name=l127 lab=QP}
C {lab_pin.sym} 760 600 0 0 {name=l128 lab=OUTP_B}
C {lab_pin.sym} 800 630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l130 lab=VSS}
T {driver: matched to N11} 760 640 0 0 0.18 0.18 {}
C {capa.sym} 1040 600 0 0 {name=Cw_TAIL value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l133 lab=TAIL}
C {lab_pin.sym} 1040 630 0 0 {name=l134 lab=VSS}
C {capa.sym} 1300 600 0 0 {name=Cw_CK value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l136 lab=CK}
C {lab_pin.sym} 1300 630 0 0 {name=l137 lab=VSS}
C {capa.sym} 0 800 0 0 {name=Cw_XN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 770 0 0 {name=l139 lab=XN}
C {lab_pin.sym} 0 830 0 0 {name=l140 lab=VSS}
C {capa.sym} 260 800 0 0 {name=Cw_INP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 770 0 0 {name=l142 lab=INP}
C {lab_pin.sym} 260 830 0 0 {name=l143 lab=VSS}
C {capa.sym} 520 800 0 0 {name=Cw_XP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 770 0 0 {name=l145 lab=XP}
C {lab_pin.sym} 520 830 0 0 {name=l146 lab=VSS}
C {capa.sym} 780 800 0 0 {name=Cw_INN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 770 0 0 {name=l148 lab=INN}
C {lab_pin.sym} 780 830 0 0 {name=l149 lab=VSS}
C {capa.sym} 1040 800 0 0 {name=Cw_TRIM_TAIL value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l151 lab=TRIM_TAIL}
C {lab_pin.sym} 1040 830 0 0 {name=l152 lab=VSS}
C {capa.sym} 1300 800 0 0 {name=Cw_TRP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l154 lab=TRP}
C {lab_pin.sym} 1300 830 0 0 {name=l155 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=Cw_TRN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 970 0 0 {name=l157 lab=TRN}
C {lab_pin.sym} 0 1030 0 0 {name=l158 lab=VSS}
C {capa.sym} 260 1000 0 0 {name=Cw_OUTN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 970 0 0 {name=l160 lab=OUTN}
C {lab_pin.sym} 260 1030 0 0 {name=l161 lab=VSS}
C {capa.sym} 520 1000 0 0 {name=Cw_OUTP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 970 0 0 {name=l163 lab=OUTP}
C {lab_pin.sym} 520 1030 0 0 {name=l164 lab=VSS}
C {capa.sym} 780 1000 0 0 {name=Cw_OUTN_B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 970 0 0 {name=l166 lab=OUTN_B}
C {lab_pin.sym} 780 1030 0 0 {name=l167 lab=VSS}
C {capa.sym} 1040 1000 0 0 {name=Cw_OUTP_B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l169 lab=OUTP_B}
C {lab_pin.sym} 1040 1030 0 0 {name=l170 lab=VSS}
C {capa.sym} 1300 1000 0 0 {name=Cw_QN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l172 lab=QN}
C {lab_pin.sym} 1300 1030 0 0 {name=l173 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=Cw_QP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l175 lab=QP}
C {lab_pin.sym} 0 1230 0 0 {name=l176 lab=VSS}
