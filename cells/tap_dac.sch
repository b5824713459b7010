v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tap_dac.sch   sign-magnitude tap DAC, constant common mode
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {opin.sym} -300 0 0 0 {name=p0 lab=OUTP}
C {opin.sym} -300 30 0 0 {name=p1 lab=OUTN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=D}
C {ipin.sym} -300 90 0 0 {name=p3 lab=DB}
C {ipin.sym} -300 120 0 0 {name=p4 lab=S5}
C {ipin.sym} -300 150 0 0 {name=p5 lab=S4}
C {ipin.sym} -300 180 0 0 {name=p6 lab=S3}
C {ipin.sym} -300 210 0 0 {name=p7 lab=S2}
C {ipin.sym} -300 240 0 0 {name=p8 lab=S1}
C {ipin.sym} -300 270 0 0 {name=p9 lab=S0}
C {ipin.sym} -300 300 0 0 {name=p10 lab=NB}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p12 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N01 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=S0B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {static inverter} -20 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 0 0 0 {name=N02 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=S0B}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=S0}
C {lab_pin.sym} 280 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VDD}
T {static inverter} 240 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=S1B}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VSS}
T {static inverter} 500 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 0 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 30 0 1 {name=l19 lab=S1B}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=S1}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VDD}
T {static inverter} 760 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 0 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=S2B}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=S2}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VSS}
T {static inverter} 1020 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 0 0 0 {name=N22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=S2B}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=S2}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=VDD}
T {static inverter} 1280 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N31 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=S3B}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=S3}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=VSS}
T {static inverter} -20 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 200 0 0 {name=N32 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 230 0 1 {name=l43 lab=S3B}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=S3}
C {lab_pin.sym} 280 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 280 200 0 1 {name=l46 lab=VDD}
T {static inverter} 240 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 200 0 0 {name=N41 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 170 0 1 {name=l49 lab=S4B}
C {lab_pin.sym} 500 200 0 0 {name=l50 lab=S4}
C {lab_pin.sym} 540 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l52 lab=VSS}
T {static inverter} 500 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 200 0 0 {name=N42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 230 0 1 {name=l55 lab=S4B}
C {lab_pin.sym} 760 200 0 0 {name=l56 lab=S4}
C {lab_pin.sym} 800 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 800 200 0 1 {name=l58 lab=VDD}
T {static inverter} 760 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 200 0 0 {name=N51 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 170 0 1 {name=l61 lab=S5B}
C {lab_pin.sym} 1020 200 0 0 {name=l62 lab=S5}
C {lab_pin.sym} 1060 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l64 lab=VSS}
T {static inverter} 1020 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 200 0 0 {name=N52 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 230 0 1 {name=l67 lab=S5B}
C {lab_pin.sym} 1280 200 0 0 {name=l68 lab=S5}
C {lab_pin.sym} 1320 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1320 200 0 1 {name=l70 lab=VDD}
T {static inverter} 1280 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NGPA1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l73 lab=GPAP}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=S5}
C {lab_pin.sym} 20 370 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l76 lab=VDD}
T {select enable: 24 fins, static, twice the drive device so the stack stays fast} -20 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 400 0 0 {name=NGPA2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 280 430 0 1 {name=l79 lab=GP}
C {lab_pin.sym} 240 400 0 0 {name=l80 lab=DB}
C {lab_pin.sym} 280 370 0 1 {name=l81 lab=GPAP}
C {lab_pin.sym} 280 400 0 1 {name=l82 lab=VDD}
T {switch drive: 12 fins into the 32-fin switch gate} 240 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 400 0 0 {name=NGPA3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 370 0 1 {name=l85 lab=GP}
C {lab_pin.sym} 500 400 0 0 {name=l86 lab=DB}
C {lab_pin.sym} 540 430 0 1 {name=l87 lab=GPAN}
C {lab_pin.sym} 540 400 0 1 {name=l88 lab=VSS}
T {switch drive: 8 fins, the mux's D and DB order keeps one switch on} 500 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 400 0 0 {name=NGPA4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 800 370 0 1 {name=l91 lab=GPAN}
C {lab_pin.sym} 760 400 0 0 {name=l92 lab=S5B}
C {lab_pin.sym} 800 430 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l94 lab=VSS}
T {select enable: 16 fins, static, twice the drive device} 760 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 400 0 0 {name=NGPB1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1060 430 0 1 {name=l97 lab=GPBP}
C {lab_pin.sym} 1020 400 0 0 {name=l98 lab=S5B}
C {lab_pin.sym} 1060 370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l100 lab=VDD}
T {select enable: 24 fins, static, twice the drive device so the stack stays fast} 1020 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 400 0 0 {name=NGPB2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1320 430 0 1 {name=l103 lab=GP}
C {lab_pin.sym} 1280 400 0 0 {name=l104 lab=D}
C {lab_pin.sym} 1320 370 0 1 {name=l105 lab=GPBP}
C {lab_pin.sym} 1320 400 0 1 {name=l106 lab=VDD}
T {switch drive: 12 fins into the 32-fin switch gate} 1280 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 600 0 0 {name=NGPB3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 570 0 1 {name=l109 lab=GP}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=D}
C {lab_pin.sym} 20 630 0 1 {name=l111 lab=GPBN}
C {lab_pin.sym} 20 600 0 1 {name=l112 lab=VSS}
T {switch drive: 8 fins, the mux's D and DB order keeps one switch on} -20 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 600 0 0 {name=NGPB4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 280 570 0 1 {name=l115 lab=GPBN}
C {lab_pin.sym} 240 600 0 0 {name=l116 lab=S5}
C {lab_pin.sym} 280 630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l118 lab=VSS}
T {select enable: 16 fins, static, twice the drive device} 240 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 600 0 0 {name=NGNA1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 540 630 0 1 {name=l121 lab=GNAP}
C {lab_pin.sym} 500 600 0 0 {name=l122 lab=S5}
C {lab_pin.sym} 540 570 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 540 600 0 1 {name=l124 lab=VDD}
T {select enable: 24 fins, static, twice the drive device so the stack stays fast} 500 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 600 0 0 {name=NGNA2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 800 630 0 1 {name=l127 lab=GN}
C {lab_pin.sym} 760 600 0 0 {name=l128 lab=D}
C {lab_pin.sym} 800 570 0 1 {name=l129 lab=GNAP}
C {lab_pin.sym} 800 600 0 1 {name=l130 lab=VDD}
T {switch drive: 12 fins into the 32-fin switch gate} 760 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 600 0 0 {name=NGNA3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 570 0 1 {name=l133 lab=GN}
C {lab_pin.sym} 1020 600 0 0 {name=l134 lab=D}
C {lab_pin.sym} 1060 630 0 1 {name=l135 lab=GNAN}
C {lab_pin.sym} 1060 600 0 1 {name=l136 lab=VSS}
T {switch drive: 8 fins, the mux's D and DB order keeps one switch on} 1020 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 600 0 0 {name=NGNA4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1320 570 0 1 {name=l139 lab=GNAN}
C {lab_pin.sym} 1280 600 0 0 {name=l140 lab=S5B}
C {lab_pin.sym} 1320 630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l142 lab=VSS}
T {select enable: 16 fins, static, twice the drive device} 1280 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 800 0 0 {name=NGNB1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 830 0 1 {name=l145 lab=GNBP}
C {lab_pin.sym} -20 800 0 0 {name=l146 lab=S5B}
C {lab_pin.sym} 20 770 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l148 lab=VDD}
T {select enable: 24 fins, static, twice the drive device so the stack stays fast} -20 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 800 0 0 {name=NGNB2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 280 830 0 1 {name=l151 lab=GN}
C {lab_pin.sym} 240 800 0 0 {name=l152 lab=DB}
C {lab_pin.sym} 280 770 0 1 {name=l153 lab=GNBP}
C {lab_pin.sym} 280 800 0 1 {name=l154 lab=VDD}
T {switch drive: 12 fins into the 32-fin switch gate} 240 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 800 0 0 {name=NGNB3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 770 0 1 {name=l157 lab=GN}
C {lab_pin.sym} 500 800 0 0 {name=l158 lab=DB}
C {lab_pin.sym} 540 830 0 1 {name=l159 lab=GNBN}
C {lab_pin.sym} 540 800 0 1 {name=l160 lab=VSS}
T {switch drive: 8 fins, the mux's D and DB order keeps one switch on} 500 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 800 0 0 {name=NGNB4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 800 770 0 1 {name=l163 lab=GNBN}
C {lab_pin.sym} 760 800 0 0 {name=l164 lab=S5}
C {lab_pin.sym} 800 830 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l166 lab=VSS}
T {select enable: 16 fins, static, twice the drive device} 760 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 800 0 0 {name=NKGP model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l169 lab=GP}
C {lab_pin.sym} 1020 800 0 0 {name=l170 lab=GN}
C {lab_pin.sym} 1060 770 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l172 lab=VDD}
T {keeper: 3 fins, lifts a gate once the other has fallen} 1020 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 800 0 0 {name=NKGN model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1320 830 0 1 {name=l175 lab=GN}
C {lab_pin.sym} 1280 800 0 0 {name=l176 lab=GP}
C {lab_pin.sym} 1320 770 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1320 800 0 1 {name=l178 lab=VDD}
T {keeper: 3 fins, lifts a gate once the other has fallen} 1280 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1000 0 0 {name=NS1 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=l181 lab=OUTP}
C {lab_pin.sym} -20 1000 0 0 {name=l182 lab=GP}
C {lab_pin.sym} 20 1030 0 1 {name=l183 lab=T}
C {lab_pin.sym} 20 1000 0 1 {name=l184 lab=VSS}
T {data switch: 32 fins, 7.5 uA per fin at full scale} -20 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1000 0 0 {name=NS2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 280 970 0 1 {name=l187 lab=OUTN}
C {lab_pin.sym} 240 1000 0 0 {name=l188 lab=GN}
C {lab_pin.sym} 280 1030 0 1 {name=l189 lab=T}
C {lab_pin.sym} 280 1000 0 1 {name=l190 lab=VSS}
T {data switch: 32 fins, 7.5 uA per fin at full scale} 240 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1000 0 0 {name=NR0A model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 970 0 1 {name=l193 lab=T}
C {lab_pin.sym} 500 1000 0 0 {name=l194 lab=S0}
C {lab_pin.sym} 540 1030 0 1 {name=l195 lab=H0A}
C {lab_pin.sym} 540 1000 0 1 {name=l196 lab=VSS}
T {route switch: 1 fins, triode} 500 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1000 0 0 {name=NP0A model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 970 0 1 {name=l199 lab=OUTP}
C {lab_pin.sym} 760 1000 0 0 {name=l200 lab=S0B}
C {lab_pin.sym} 800 1030 0 1 {name=l201 lab=H0A}
C {lab_pin.sym} 800 1000 0 1 {name=l202 lab=VSS}
T {park switch: 1 fins, same density as the route} 760 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1000 0 0 {name=NT0A1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 970 0 1 {name=l205 lab=H0A}
C {lab_pin.sym} 1020 1000 0 0 {name=l206 lab=NB}
C {lab_pin.sym} 1060 1030 0 1 {name=l207 lab=H0A_1}
C {lab_pin.sym} 1060 1000 0 1 {name=l208 lab=VSS}
T {half of bit 0: 5 in series, 4 fins, 1 units of 3.8 uA} 1020 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1000 0 0 {name=NT0A2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 970 0 1 {name=l211 lab=H0A_1}
C {lab_pin.sym} 1280 1000 0 0 {name=l212 lab=NB}
C {lab_pin.sym} 1320 1030 0 1 {name=l213 lab=H0A_2}
C {lab_pin.sym} 1320 1000 0 1 {name=l214 lab=VSS}
T {series device 2 of 5, bit 0} 1280 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1200 0 0 {name=NT0A3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=l217 lab=H0A_2}
C {lab_pin.sym} -20 1200 0 0 {name=l218 lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l219 lab=H0A_3}
C {lab_pin.sym} 20 1200 0 1 {name=l220 lab=VSS}
T {series device 3 of 5, bit 0} -20 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1200 0 0 {name=NT0A4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 1170 0 1 {name=l223 lab=H0A_3}
C {lab_pin.sym} 240 1200 0 0 {name=l224 lab=NB}
C {lab_pin.sym} 280 1230 0 1 {name=l225 lab=H0A_4}
C {lab_pin.sym} 280 1200 0 1 {name=l226 lab=VSS}
T {series device 4 of 5, bit 0} 240 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1200 0 0 {name=NT0A5 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 1170 0 1 {name=l229 lab=H0A_4}
C {lab_pin.sym} 500 1200 0 0 {name=l230 lab=NB}
C {lab_pin.sym} 540 1230 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=l232 lab=VSS}
T {series device 5 of 5, bit 0} 500 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1200 0 0 {name=NR0B model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1170 0 1 {name=l235 lab=T}
C {lab_pin.sym} 760 1200 0 0 {name=l236 lab=S0}
C {lab_pin.sym} 800 1230 0 1 {name=l237 lab=H0B}
C {lab_pin.sym} 800 1200 0 1 {name=l238 lab=VSS}
T {route switch: 1 fins, triode} 760 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1200 0 0 {name=NP0B model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1170 0 1 {name=l241 lab=OUTN}
C {lab_pin.sym} 1020 1200 0 0 {name=l242 lab=S0B}
C {lab_pin.sym} 1060 1230 0 1 {name=l243 lab=H0B}
C {lab_pin.sym} 1060 1200 0 1 {name=l244 lab=VSS}
T {park switch: 1 fins, same density as the route} 1020 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1200 0 0 {name=NT0B1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1320 1170 0 1 {name=l247 lab=H0B}
C {lab_pin.sym} 1280 1200 0 0 {name=l248 lab=NB}
C {lab_pin.sym} 1320 1230 0 1 {name=l249 lab=H0B_1}
C {lab_pin.sym} 1320 1200 0 1 {name=l250 lab=VSS}
T {half of bit 0: 5 in series, 4 fins, 1 units of 3.8 uA} 1280 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1400 0 0 {name=NT0B2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l253 lab=H0B_1}
C {lab_pin.sym} -20 1400 0 0 {name=l254 lab=NB}
C {lab_pin.sym} 20 1430 0 1 {name=l255 lab=H0B_2}
C {lab_pin.sym} 20 1400 0 1 {name=l256 lab=VSS}
T {series device 2 of 5, bit 0} -20 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1400 0 0 {name=NT0B3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 1370 0 1 {name=l259 lab=H0B_2}
C {lab_pin.sym} 240 1400 0 0 {name=l260 lab=NB}
C {lab_pin.sym} 280 1430 0 1 {name=l261 lab=H0B_3}
C {lab_pin.sym} 280 1400 0 1 {name=l262 lab=VSS}
T {series device 3 of 5, bit 0} 240 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1400 0 0 {name=NT0B4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 1370 0 1 {name=l265 lab=H0B_3}
C {lab_pin.sym} 500 1400 0 0 {name=l266 lab=NB}
C {lab_pin.sym} 540 1430 0 1 {name=l267 lab=H0B_4}
C {lab_pin.sym} 540 1400 0 1 {name=l268 lab=VSS}
T {series device 4 of 5, bit 0} 500 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1400 0 0 {name=NT0B5 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 1370 0 1 {name=l271 lab=H0B_4}
C {lab_pin.sym} 760 1400 0 0 {name=l272 lab=NB}
C {lab_pin.sym} 800 1430 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l274 lab=VSS}
T {series device 5 of 5, bit 0} 760 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1400 0 0 {name=NR1A model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1370 0 1 {name=l277 lab=T}
C {lab_pin.sym} 1020 1400 0 0 {name=l278 lab=S1}
C {lab_pin.sym} 1060 1430 0 1 {name=l279 lab=H1A}
C {lab_pin.sym} 1060 1400 0 1 {name=l280 lab=VSS}
T {route switch: 1 fins, triode} 1020 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1400 0 0 {name=NP1A model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1370 0 1 {name=l283 lab=OUTP}
C {lab_pin.sym} 1280 1400 0 0 {name=l284 lab=S1B}
C {lab_pin.sym} 1320 1430 0 1 {name=l285 lab=H1A}
C {lab_pin.sym} 1320 1400 0 1 {name=l286 lab=VSS}
T {park switch: 1 fins, same density as the route} 1280 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=NT1A1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l289 lab=H1A}
C {lab_pin.sym} -20 1600 0 0 {name=l290 lab=NB}
C {lab_pin.sym} 20 1630 0 1 {name=l291 lab=H1A_1}
C {lab_pin.sym} 20 1600 0 1 {name=l292 lab=VSS}
T {half of bit 1: 5 in series, 8 fins, 2 units of 3.8 uA} -20 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1600 0 0 {name=NT1A2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 280 1570 0 1 {name=l295 lab=H1A_1}
C {lab_pin.sym} 240 1600 0 0 {name=l296 lab=NB}
C {lab_pin.sym} 280 1630 0 1 {name=l297 lab=H1A_2}
C {lab_pin.sym} 280 1600 0 1 {name=l298 lab=VSS}
T {series device 2 of 5, bit 1} 240 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1600 0 0 {name=NT1A3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 1570 0 1 {name=l301 lab=H1A_2}
C {lab_pin.sym} 500 1600 0 0 {name=l302 lab=NB}
C {lab_pin.sym} 540 1630 0 1 {name=l303 lab=H1A_3}
C {lab_pin.sym} 540 1600 0 1 {name=l304 lab=VSS}
T {series device 3 of 5, bit 1} 500 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1600 0 0 {name=NT1A4 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 1570 0 1 {name=l307 lab=H1A_3}
C {lab_pin.sym} 760 1600 0 0 {name=l308 lab=NB}
C {lab_pin.sym} 800 1630 0 1 {name=l309 lab=H1A_4}
C {lab_pin.sym} 800 1600 0 1 {name=l310 lab=VSS}
T {series device 4 of 5, bit 1} 760 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1600 0 0 {name=NT1A5 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 1570 0 1 {name=l313 lab=H1A_4}
C {lab_pin.sym} 1020 1600 0 0 {name=l314 lab=NB}
C {lab_pin.sym} 1060 1630 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l316 lab=VSS}
T {series device 5 of 5, bit 1} 1020 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1600 0 0 {name=NR1B model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1570 0 1 {name=l319 lab=T}
C {lab_pin.sym} 1280 1600 0 0 {name=l320 lab=S1}
C {lab_pin.sym} 1320 1630 0 1 {name=l321 lab=H1B}
C {lab_pin.sym} 1320 1600 0 1 {name=l322 lab=VSS}
T {route switch: 1 fins, triode} 1280 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=NP1B model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1770 0 1 {name=l325 lab=OUTN}
C {lab_pin.sym} -20 1800 0 0 {name=l326 lab=S1B}
C {lab_pin.sym} 20 1830 0 1 {name=l327 lab=H1B}
C {lab_pin.sym} 20 1800 0 1 {name=l328 lab=VSS}
T {park switch: 1 fins, same density as the route} -20 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1800 0 0 {name=NT1B1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 280 1770 0 1 {name=l331 lab=H1B}
C {lab_pin.sym} 240 1800 0 0 {name=l332 lab=NB}
C {lab_pin.sym} 280 1830 0 1 {name=l333 lab=H1B_1}
C {lab_pin.sym} 280 1800 0 1 {name=l334 lab=VSS}
T {half of bit 1: 5 in series, 8 fins, 2 units of 3.8 uA} 240 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1800 0 0 {name=NT1B2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 1770 0 1 {name=l337 lab=H1B_1}
C {lab_pin.sym} 500 1800 0 0 {name=l338 lab=NB}
C {lab_pin.sym} 540 1830 0 1 {name=l339 lab=H1B_2}
C {lab_pin.sym} 540 1800 0 1 {name=l340 lab=VSS}
T {series device 2 of 5, bit 1} 500 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1800 0 0 {name=NT1B3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 1770 0 1 {name=l343 lab=H1B_2}
C {lab_pin.sym} 760 1800 0 0 {name=l344 lab=NB}
C {lab_pin.sym} 800 1830 0 1 {name=l345 lab=H1B_3}
C {lab_pin.sym} 800 1800 0 1 {name=l346 lab=VSS}
T {series device 3 of 5, bit 1} 760 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 1800 0 0 {name=NT1B4 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 1770 0 1 {name=l349 lab=H1B_3}
C {lab_pin.sym} 1020 1800 0 0 {name=l350 lab=NB}
C {lab_pin.sym} 1060 1830 0 1 {name=l351 lab=H1B_4}
C {lab_pin.sym} 1060 1800 0 1 {name=l352 lab=VSS}
T {series device 4 of 5, bit 1} 1020 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1800 0 0 {name=NT1B5 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 1770 0 1 {name=l355 lab=H1B_4}
C {lab_pin.sym} 1280 1800 0 0 {name=l356 lab=NB}
C {lab_pin.sym} 1320 1830 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 1320 1800 0 1 {name=l358 lab=VSS}
T {series device 5 of 5, bit 1} 1280 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 2000 0 0 {name=NR2A model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1970 0 1 {name=l361 lab=T}
C {lab_pin.sym} -20 2000 0 0 {name=l362 lab=S2}
C {lab_pin.sym} 20 2030 0 1 {name=l363 lab=H2A}
C {lab_pin.sym} 20 2000 0 1 {name=l364 lab=VSS}
T {route switch: 2 fins, triode} -20 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2000 0 0 {name=NP2A model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 1970 0 1 {name=l367 lab=OUTP}
C {lab_pin.sym} 240 2000 0 0 {name=l368 lab=S2B}
C {lab_pin.sym} 280 2030 0 1 {name=l369 lab=H2A}
C {lab_pin.sym} 280 2000 0 1 {name=l370 lab=VSS}
T {park switch: 2 fins, same density as the route} 240 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 2000 0 0 {name=NT2A1 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 540 1970 0 1 {name=l373 lab=H2A}
C {lab_pin.sym} 500 2000 0 0 {name=l374 lab=NB}
C {lab_pin.sym} 540 2030 0 1 {name=l375 lab=H2A_1}
C {lab_pin.sym} 540 2000 0 1 {name=l376 lab=VSS}
T {half of bit 2: 5 in series, 16 fins, 4 units of 3.8 uA} 500 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2000 0 0 {name=NT2A2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 800 1970 0 1 {name=l379 lab=H2A_1}
C {lab_pin.sym} 760 2000 0 0 {name=l380 lab=NB}
C {lab_pin.sym} 800 2030 0 1 {name=l381 lab=H2A_2}
C {lab_pin.sym} 800 2000 0 1 {name=l382 lab=VSS}
T {series device 2 of 5, bit 2} 760 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2000 0 0 {name=NT2A3 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 1970 0 1 {name=l385 lab=H2A_2}
C {lab_pin.sym} 1020 2000 0 0 {name=l386 lab=NB}
C {lab_pin.sym} 1060 2030 0 1 {name=l387 lab=H2A_3}
C {lab_pin.sym} 1060 2000 0 1 {name=l388 lab=VSS}
T {series device 3 of 5, bit 2} 1020 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2000 0 0 {name=NT2A4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1320 1970 0 1 {name=l391 lab=H2A_3}
C {lab_pin.sym} 1280 2000 0 0 {name=l392 lab=NB}
C {lab_pin.sym} 1320 2030 0 1 {name=l393 lab=H2A_4}
C {lab_pin.sym} 1320 2000 0 1 {name=l394 lab=VSS}
T {series device 4 of 5, bit 2} 1280 2040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 2200 0 0 {name=NT2A5 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 2170 0 1 {name=l397 lab=H2A_4}
C {lab_pin.sym} -20 2200 0 0 {name=l398 lab=NB}
C {lab_pin.sym} 20 2230 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l400 lab=VSS}
T {series device 5 of 5, bit 2} -20 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2200 0 0 {name=NR2B model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 2170 0 1 {name=l403 lab=T}
C {lab_pin.sym} 240 2200 0 0 {name=l404 lab=S2}
C {lab_pin.sym} 280 2230 0 1 {name=l405 lab=H2B}
C {lab_pin.sym} 280 2200 0 1 {name=l406 lab=VSS}
T {route switch: 2 fins, triode} 240 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 2200 0 0 {name=NP2B model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2170 0 1 {name=l409 lab=OUTN}
C {lab_pin.sym} 500 2200 0 0 {name=l410 lab=S2B}
C {lab_pin.sym} 540 2230 0 1 {name=l411 lab=H2B}
C {lab_pin.sym} 540 2200 0 1 {name=l412 lab=VSS}
T {park switch: 2 fins, same density as the route} 500 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2200 0 0 {name=NT2B1 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 800 2170 0 1 {name=l415 lab=H2B}
C {lab_pin.sym} 760 2200 0 0 {name=l416 lab=NB}
C {lab_pin.sym} 800 2230 0 1 {name=l417 lab=H2B_1}
C {lab_pin.sym} 800 2200 0 1 {name=l418 lab=VSS}
T {half of bit 2: 5 in series, 16 fins, 4 units of 3.8 uA} 760 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2200 0 0 {name=NT2B2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1060 2170 0 1 {name=l421 lab=H2B_1}
C {lab_pin.sym} 1020 2200 0 0 {name=l422 lab=NB}
C {lab_pin.sym} 1060 2230 0 1 {name=l423 lab=H2B_2}
C {lab_pin.sym} 1060 2200 0 1 {name=l424 lab=VSS}
T {series device 2 of 5, bit 2} 1020 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2200 0 0 {name=NT2B3 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1320 2170 0 1 {name=l427 lab=H2B_2}
C {lab_pin.sym} 1280 2200 0 0 {name=l428 lab=NB}
C {lab_pin.sym} 1320 2230 0 1 {name=l429 lab=H2B_3}
C {lab_pin.sym} 1320 2200 0 1 {name=l430 lab=VSS}
T {series device 3 of 5, bit 2} 1280 2240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 2400 0 0 {name=NT2B4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 2370 0 1 {name=l433 lab=H2B_3}
C {lab_pin.sym} -20 2400 0 0 {name=l434 lab=NB}
C {lab_pin.sym} 20 2430 0 1 {name=l435 lab=H2B_4}
C {lab_pin.sym} 20 2400 0 1 {name=l436 lab=VSS}
T {series device 4 of 5, bit 2} -20 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2400 0 0 {name=NT2B5 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 280 2370 0 1 {name=l439 lab=H2B_4}
C {lab_pin.sym} 240 2400 0 0 {name=l440 lab=NB}
C {lab_pin.sym} 280 2430 0 1 {name=l441 lab=VSS}
C {lab_pin.sym} 280 2400 0 1 {name=l442 lab=VSS}
T {series device 5 of 5, bit 2} 240 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 2400 0 0 {name=NR3A model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 2370 0 1 {name=l445 lab=T}
C {lab_pin.sym} 500 2400 0 0 {name=l446 lab=S3}
C {lab_pin.sym} 540 2430 0 1 {name=l447 lab=H3A}
C {lab_pin.sym} 540 2400 0 1 {name=l448 lab=VSS}
T {route switch: 4 fins, triode} 500 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2400 0 0 {name=NP3A model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 2370 0 1 {name=l451 lab=OUTP}
C {lab_pin.sym} 760 2400 0 0 {name=l452 lab=S3B}
C {lab_pin.sym} 800 2430 0 1 {name=l453 lab=H3A}
C {lab_pin.sym} 800 2400 0 1 {name=l454 lab=VSS}
T {park switch: 4 fins, same density as the route} 760 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2400 0 0 {name=NT3A1 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1060 2370 0 1 {name=l457 lab=H3A}
C {lab_pin.sym} 1020 2400 0 0 {name=l458 lab=NB}
C {lab_pin.sym} 1060 2430 0 1 {name=l459 lab=H3A_1}
C {lab_pin.sym} 1060 2400 0 1 {name=l460 lab=VSS}
T {half of bit 3: 5 in series, 32 fins, 8 units of 3.8 uA} 1020 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2400 0 0 {name=NT3A2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1320 2370 0 1 {name=l463 lab=H3A_1}
C {lab_pin.sym} 1280 2400 0 0 {name=l464 lab=NB}
C {lab_pin.sym} 1320 2430 0 1 {name=l465 lab=H3A_2}
C {lab_pin.sym} 1320 2400 0 1 {name=l466 lab=VSS}
T {series device 2 of 5, bit 3} 1280 2440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 2600 0 0 {name=NT3A3 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 2570 0 1 {name=l469 lab=H3A_2}
C {lab_pin.sym} -20 2600 0 0 {name=l470 lab=NB}
C {lab_pin.sym} 20 2630 0 1 {name=l471 lab=H3A_3}
C {lab_pin.sym} 20 2600 0 1 {name=l472 lab=VSS}
T {series device 3 of 5, bit 3} -20 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2600 0 0 {name=NT3A4 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 280 2570 0 1 {name=l475 lab=H3A_3}
C {lab_pin.sym} 240 2600 0 0 {name=l476 lab=NB}
C {lab_pin.sym} 280 2630 0 1 {name=l477 lab=H3A_4}
C {lab_pin.sym} 280 2600 0 1 {name=l478 lab=VSS}
T {series device 4 of 5, bit 3} 240 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 2600 0 0 {name=NT3A5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 540 2570 0 1 {name=l481 lab=H3A_4}
C {lab_pin.sym} 500 2600 0 0 {name=l482 lab=NB}
C {lab_pin.sym} 540 2630 0 1 {name=l483 lab=VSS}
C {lab_pin.sym} 540 2600 0 1 {name=l484 lab=VSS}
T {series device 5 of 5, bit 3} 500 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2600 0 0 {name=NR3B model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 2570 0 1 {name=l487 lab=T}
C {lab_pin.sym} 760 2600 0 0 {name=l488 lab=S3}
C {lab_pin.sym} 800 2630 0 1 {name=l489 lab=H3B}
C {lab_pin.sym} 800 2600 0 1 {name=l490 lab=VSS}
T {route switch: 4 fins, triode} 760 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2600 0 0 {name=NP3B model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 2570 0 1 {name=l493 lab=OUTN}
C {lab_pin.sym} 1020 2600 0 0 {name=l494 lab=S3B}
C {lab_pin.sym} 1060 2630 0 1 {name=l495 lab=H3B}
C {lab_pin.sym} 1060 2600 0 1 {name=l496 lab=VSS}
T {park switch: 4 fins, same density as the route} 1020 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2600 0 0 {name=NT3B1 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1320 2570 0 1 {name=l499 lab=H3B}
C {lab_pin.sym} 1280 2600 0 0 {name=l500 lab=NB}
C {lab_pin.sym} 1320 2630 0 1 {name=l501 lab=H3B_1}
C {lab_pin.sym} 1320 2600 0 1 {name=l502 lab=VSS}
T {half of bit 3: 5 in series, 32 fins, 8 units of 3.8 uA} 1280 2640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 2800 0 0 {name=NT3B2 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 2770 0 1 {name=l505 lab=H3B_1}
C {lab_pin.sym} -20 2800 0 0 {name=l506 lab=NB}
C {lab_pin.sym} 20 2830 0 1 {name=l507 lab=H3B_2}
C {lab_pin.sym} 20 2800 0 1 {name=l508 lab=VSS}
T {series device 2 of 5, bit 3} -20 2840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 2800 0 0 {name=NT3B3 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 280 2770 0 1 {name=l511 lab=H3B_2}
C {lab_pin.sym} 240 2800 0 0 {name=l512 lab=NB}
C {lab_pin.sym} 280 2830 0 1 {name=l513 lab=H3B_3}
C {lab_pin.sym} 280 2800 0 1 {name=l514 lab=VSS}
T {series device 3 of 5, bit 3} 240 2840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 2800 0 0 {name=NT3B4 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 540 2770 0 1 {name=l517 lab=H3B_3}
C {lab_pin.sym} 500 2800 0 0 {name=l518 lab=NB}
C {lab_pin.sym} 540 2830 0 1 {name=l519 lab=H3B_4}
C {lab_pin.sym} 540 2800 0 1 {name=l520 lab=VSS}
T {series device 4 of 5, bit 3} 500 2840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 2800 0 0 {name=NT3B5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 800 2770 0 1 {name=l523 lab=H3B_4}
C {lab_pin.sym} 760 2800 0 0 {name=l524 lab=NB}
C {lab_pin.sym} 800 2830 0 1 {name=l525 lab=VSS}
C {lab_pin.sym} 800 2800 0 1 {name=l526 lab=VSS}
T {series device 5 of 5, bit 3} 760 2840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 2800 0 0 {name=NR4A model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 2770 0 1 {name=l529 lab=T}
C {lab_pin.sym} 1020 2800 0 0 {name=l530 lab=S4}
C {lab_pin.sym} 1060 2830 0 1 {name=l531 lab=H4A}
C {lab_pin.sym} 1060 2800 0 1 {name=l532 lab=VSS}
T {route switch: 8 fins, triode} 1020 2840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 2800 0 0 {name=NP4A model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 2770 0 1 {name=l535 lab=OUTP}
C {lab_pin.sym} 1280 2800 0 0 {name=l536 lab=S4B}
C {lab_pin.sym} 1320 2830 0 1 {name=l537 lab=H4A}
C {lab_pin.sym} 1320 2800 0 1 {name=l538 lab=VSS}
T {park switch: 8 fins, same density as the route} 1280 2840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 3000 0 0 {name=NT4A1 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 20 2970 0 1 {name=l541 lab=H4A}
C {lab_pin.sym} -20 3000 0 0 {name=l542 lab=NB}
C {lab_pin.sym} 20 3030 0 1 {name=l543 lab=H4A_1}
C {lab_pin.sym} 20 3000 0 1 {name=l544 lab=VSS}
T {half of bit 4: 5 in series, 64 fins, 16 units of 3.8 uA} -20 3040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 3000 0 0 {name=NT4A2 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 280 2970 0 1 {name=l547 lab=H4A_1}
C {lab_pin.sym} 240 3000 0 0 {name=l548 lab=NB}
C {lab_pin.sym} 280 3030 0 1 {name=l549 lab=H4A_2}
C {lab_pin.sym} 280 3000 0 1 {name=l550 lab=VSS}
T {series device 2 of 5, bit 4} 240 3040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 3000 0 0 {name=NT4A3 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 540 2970 0 1 {name=l553 lab=H4A_2}
C {lab_pin.sym} 500 3000 0 0 {name=l554 lab=NB}
C {lab_pin.sym} 540 3030 0 1 {name=l555 lab=H4A_3}
C {lab_pin.sym} 540 3000 0 1 {name=l556 lab=VSS}
T {series device 3 of 5, bit 4} 500 3040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 3000 0 0 {name=NT4A4 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 800 2970 0 1 {name=l559 lab=H4A_3}
C {lab_pin.sym} 760 3000 0 0 {name=l560 lab=NB}
C {lab_pin.sym} 800 3030 0 1 {name=l561 lab=H4A_4}
C {lab_pin.sym} 800 3000 0 1 {name=l562 lab=VSS}
T {series device 4 of 5, bit 4} 760 3040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 3000 0 0 {name=NT4A5 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1060 2970 0 1 {name=l565 lab=H4A_4}
C {lab_pin.sym} 1020 3000 0 0 {name=l566 lab=NB}
C {lab_pin.sym} 1060 3030 0 1 {name=l567 lab=VSS}
C {lab_pin.sym} 1060 3000 0 1 {name=l568 lab=VSS}
T {series device 5 of 5, bit 4} 1020 3040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 3000 0 0 {name=NR4B model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 2970 0 1 {name=l571 lab=T}
C {lab_pin.sym} 1280 3000 0 0 {name=l572 lab=S4}
C {lab_pin.sym} 1320 3030 0 1 {name=l573 lab=H4B}
C {lab_pin.sym} 1320 3000 0 1 {name=l574 lab=VSS}
T {route switch: 8 fins, triode} 1280 3040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 3200 0 0 {name=NP4B model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 3170 0 1 {name=l577 lab=OUTN}
C {lab_pin.sym} -20 3200 0 0 {name=l578 lab=S4B}
C {lab_pin.sym} 20 3230 0 1 {name=l579 lab=H4B}
C {lab_pin.sym} 20 3200 0 1 {name=l580 lab=VSS}
T {park switch: 8 fins, same density as the route} -20 3240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 3200 0 0 {name=NT4B1 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 280 3170 0 1 {name=l583 lab=H4B}
C {lab_pin.sym} 240 3200 0 0 {name=l584 lab=NB}
C {lab_pin.sym} 280 3230 0 1 {name=l585 lab=H4B_1}
C {lab_pin.sym} 280 3200 0 1 {name=l586 lab=VSS}
T {half of bit 4: 5 in series, 64 fins, 16 units of 3.8 uA} 240 3240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 3200 0 0 {name=NT4B2 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 540 3170 0 1 {name=l589 lab=H4B_1}
C {lab_pin.sym} 500 3200 0 0 {name=l590 lab=NB}
C {lab_pin.sym} 540 3230 0 1 {name=l591 lab=H4B_2}
C {lab_pin.sym} 540 3200 0 1 {name=l592 lab=VSS}
T {series device 2 of 5, bit 4} 500 3240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 3200 0 0 {name=NT4B3 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 800 3170 0 1 {name=l595 lab=H4B_2}
C {lab_pin.sym} 760 3200 0 0 {name=l596 lab=NB}
C {lab_pin.sym} 800 3230 0 1 {name=l597 lab=H4B_3}
C {lab_pin.sym} 800 3200 0 1 {name=l598 lab=VSS}
T {series device 3 of 5, bit 4} 760 3240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 3200 0 0 {name=NT4B4 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1060 3170 0 1 {name=l601 lab=H4B_3}
C {lab_pin.sym} 1020 3200 0 0 {name=l602 lab=NB}
C {lab_pin.sym} 1060 3230 0 1 {name=l603 lab=H4B_4}
C {lab_pin.sym} 1060 3200 0 1 {name=l604 lab=VSS}
T {series device 4 of 5, bit 4} 1020 3240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 3200 0 0 {name=NT4B5 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1320 3170 0 1 {name=l607 lab=H4B_4}
C {lab_pin.sym} 1280 3200 0 0 {name=l608 lab=NB}
C {lab_pin.sym} 1320 3230 0 1 {name=l609 lab=VSS}
C {lab_pin.sym} 1320 3200 0 1 {name=l610 lab=VSS}
T {series device 5 of 5, bit 4} 1280 3240 0 0 0.18 0.18 {}
C {capa.sym} 0 3400 0 0 {name=Cw_S0B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l613 lab=S0B}
C {lab_pin.sym} 0 3430 0 0 {name=l614 lab=VSS}
C {capa.sym} 260 3400 0 0 {name=Cw_S0 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 3370 0 0 {name=l616 lab=S0}
C {lab_pin.sym} 260 3430 0 0 {name=l617 lab=VSS}
C {capa.sym} 520 3400 0 0 {name=Cw_S1B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 3370 0 0 {name=l619 lab=S1B}
C {lab_pin.sym} 520 3430 0 0 {name=l620 lab=VSS}
C {capa.sym} 780 3400 0 0 {name=Cw_S1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 3370 0 0 {name=l622 lab=S1}
C {lab_pin.sym} 780 3430 0 0 {name=l623 lab=VSS}
C {capa.sym} 1040 3400 0 0 {name=Cw_S2B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 3370 0 0 {name=l625 lab=S2B}
C {lab_pin.sym} 1040 3430 0 0 {name=l626 lab=VSS}
C {capa.sym} 1300 3400 0 0 {name=Cw_S2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 3370 0 0 {name=l628 lab=S2}
C {lab_pin.sym} 1300 3430 0 0 {name=l629 lab=VSS}
C {capa.sym} 0 3600 0 0 {name=Cw_S3B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l631 lab=S3B}
C {lab_pin.sym} 0 3630 0 0 {name=l632 lab=VSS}
C {capa.sym} 260 3600 0 0 {name=Cw_S3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 3570 0 0 {name=l634 lab=S3}
C {lab_pin.sym} 260 3630 0 0 {name=l635 lab=VSS}
C {capa.sym} 520 3600 0 0 {name=Cw_S4B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 3570 0 0 {name=l637 lab=S4B}
C {lab_pin.sym} 520 3630 0 0 {name=l638 lab=VSS}
C {capa.sym} 780 3600 0 0 {name=Cw_S4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 3570 0 0 {name=l640 lab=S4}
C {lab_pin.sym} 780 3630 0 0 {name=l641 lab=VSS}
C {capa.sym} 1040 3600 0 0 {name=Cw_S5B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 3570 0 0 {name=l643 lab=S5B}
C {lab_pin.sym} 1040 3630 0 0 {name=l644 lab=VSS}
C {capa.sym} 1300 3600 0 0 {name=Cw_S5 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 3570 0 0 {name=l646 lab=S5}
C {lab_pin.sym} 1300 3630 0 0 {name=l647 lab=VSS}
C {capa.sym} 0 3800 0 0 {name=Cw_GPAP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l649 lab=GPAP}
C {lab_pin.sym} 0 3830 0 0 {name=l650 lab=VSS}
C {capa.sym} 260 3800 0 0 {name=Cw_GP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 3770 0 0 {name=l652 lab=GP}
C {lab_pin.sym} 260 3830 0 0 {name=l653 lab=VSS}
C {capa.sym} 520 3800 0 0 {name=Cw_DB value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 3770 0 0 {name=l655 lab=DB}
C {lab_pin.sym} 520 3830 0 0 {name=l656 lab=VSS}
C {capa.sym} 780 3800 0 0 {name=Cw_GPAN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 3770 0 0 {name=l658 lab=GPAN}
C {lab_pin.sym} 780 3830 0 0 {name=l659 lab=VSS}
C {capa.sym} 1040 3800 0 0 {name=Cw_GPBP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 3770 0 0 {name=l661 lab=GPBP}
C {lab_pin.sym} 1040 3830 0 0 {name=l662 lab=VSS}
C {capa.sym} 1300 3800 0 0 {name=Cw_D value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 3770 0 0 {name=l664 lab=D}
C {lab_pin.sym} 1300 3830 0 0 {name=l665 lab=VSS}
C {capa.sym} 0 4000 0 0 {name=Cw_GPBN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l667 lab=GPBN}
C {lab_pin.sym} 0 4030 0 0 {name=l668 lab=VSS}
C {capa.sym} 260 4000 0 0 {name=Cw_GNAP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 3970 0 0 {name=l670 lab=GNAP}
C {lab_pin.sym} 260 4030 0 0 {name=l671 lab=VSS}
C {capa.sym} 520 4000 0 0 {name=Cw_GN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 3970 0 0 {name=l673 lab=GN}
C {lab_pin.sym} 520 4030 0 0 {name=l674 lab=VSS}
C {capa.sym} 780 4000 0 0 {name=Cw_GNAN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 3970 0 0 {name=l676 lab=GNAN}
C {lab_pin.sym} 780 4030 0 0 {name=l677 lab=VSS}
C {capa.sym} 1040 4000 0 0 {name=Cw_GNBP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 3970 0 0 {name=l679 lab=GNBP}
C {lab_pin.sym} 1040 4030 0 0 {name=l680 lab=VSS}
C {capa.sym} 1300 4000 0 0 {name=Cw_GNBN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 3970 0 0 {name=l682 lab=GNBN}
C {lab_pin.sym} 1300 4030 0 0 {name=l683 lab=VSS}
C {capa.sym} 0 4200 0 0 {name=Cw_OUTP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l685 lab=OUTP}
C {lab_pin.sym} 0 4230 0 0 {name=l686 lab=VSS}
C {capa.sym} 260 4200 0 0 {name=Cw_T value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 4170 0 0 {name=l688 lab=T}
C {lab_pin.sym} 260 4230 0 0 {name=l689 lab=VSS}
C {capa.sym} 520 4200 0 0 {name=Cw_OUTN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 4170 0 0 {name=l691 lab=OUTN}
C {lab_pin.sym} 520 4230 0 0 {name=l692 lab=VSS}
C {capa.sym} 780 4200 0 0 {name=Cw_H0A value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 4170 0 0 {name=l694 lab=H0A}
C {lab_pin.sym} 780 4230 0 0 {name=l695 lab=VSS}
C {capa.sym} 1040 4200 0 0 {name=Cw_NB value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 4170 0 0 {name=l697 lab=NB}
C {lab_pin.sym} 1040 4230 0 0 {name=l698 lab=VSS}
C {capa.sym} 1300 4200 0 0 {name=Cw_H0A_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 4170 0 0 {name=l700 lab=H0A_1}
C {lab_pin.sym} 1300 4230 0 0 {name=l701 lab=VSS}
C {capa.sym} 0 4400 0 0 {name=Cw_H0A_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l703 lab=H0A_2}
C {lab_pin.sym} 0 4430 0 0 {name=l704 lab=VSS}
C {capa.sym} 260 4400 0 0 {name=Cw_H0A_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 4370 0 0 {name=l706 lab=H0A_3}
C {lab_pin.sym} 260 4430 0 0 {name=l707 lab=VSS}
C {capa.sym} 520 4400 0 0 {name=Cw_H0A_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 4370 0 0 {name=l709 lab=H0A_4}
C {lab_pin.sym} 520 4430 0 0 {name=l710 lab=VSS}
C {capa.sym} 780 4400 0 0 {name=Cw_H0B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 4370 0 0 {name=l712 lab=H0B}
C {lab_pin.sym} 780 4430 0 0 {name=l713 lab=VSS}
C {capa.sym} 1040 4400 0 0 {name=Cw_H0B_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 4370 0 0 {name=l715 lab=H0B_1}
C {lab_pin.sym} 1040 4430 0 0 {name=l716 lab=VSS}
C {capa.sym} 1300 4400 0 0 {name=Cw_H0B_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 4370 0 0 {name=l718 lab=H0B_2}
C {lab_pin.sym} 1300 4430 0 0 {name=l719 lab=VSS}
C {capa.sym} 0 4600 0 0 {name=Cw_H0B_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 4570 0 0 {name=l721 lab=H0B_3}
C {lab_pin.sym} 0 4630 0 0 {name=l722 lab=VSS}
C {capa.sym} 260 4600 0 0 {name=Cw_H0B_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 4570 0 0 {name=l724 lab=H0B_4}
C {lab_pin.sym} 260 4630 0 0 {name=l725 lab=VSS}
C {capa.sym} 520 4600 0 0 {name=Cw_H1A value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 4570 0 0 {name=l727 lab=H1A}
C {lab_pin.sym} 520 4630 0 0 {name=l728 lab=VSS}
C {capa.sym} 780 4600 0 0 {name=Cw_H1A_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 4570 0 0 {name=l730 lab=H1A_1}
C {lab_pin.sym} 780 4630 0 0 {name=l731 lab=VSS}
C {capa.sym} 1040 4600 0 0 {name=Cw_H1A_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 4570 0 0 {name=l733 lab=H1A_2}
C {lab_pin.sym} 1040 4630 0 0 {name=l734 lab=VSS}
C {capa.sym} 1300 4600 0 0 {name=Cw_H1A_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 4570 0 0 {name=l736 lab=H1A_3}
C {lab_pin.sym} 1300 4630 0 0 {name=l737 lab=VSS}
C {capa.sym} 0 4800 0 0 {name=Cw_H1A_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 4770 0 0 {name=l739 lab=H1A_4}
C {lab_pin.sym} 0 4830 0 0 {name=l740 lab=VSS}
C {capa.sym} 260 4800 0 0 {name=Cw_H1B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 4770 0 0 {name=l742 lab=H1B}
C {lab_pin.sym} 260 4830 0 0 {name=l743 lab=VSS}
C {capa.sym} 520 4800 0 0 {name=Cw_H1B_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 4770 0 0 {name=l745 lab=H1B_1}
C {lab_pin.sym} 520 4830 0 0 {name=l746 lab=VSS}
C {capa.sym} 780 4800 0 0 {name=Cw_H1B_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 4770 0 0 {name=l748 lab=H1B_2}
C {lab_pin.sym} 780 4830 0 0 {name=l749 lab=VSS}
C {capa.sym} 1040 4800 0 0 {name=Cw_H1B_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 4770 0 0 {name=l751 lab=H1B_3}
C {lab_pin.sym} 1040 4830 0 0 {name=l752 lab=VSS}
C {capa.sym} 1300 4800 0 0 {name=Cw_H1B_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 4770 0 0 {name=l754 lab=H1B_4}
C {lab_pin.sym} 1300 4830 0 0 {name=l755 lab=VSS}
C {capa.sym} 0 5000 0 0 {name=Cw_H2A value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 4970 0 0 {name=l757 lab=H2A}
C {lab_pin.sym} 0 5030 0 0 {name=l758 lab=VSS}
C {capa.sym} 260 5000 0 0 {name=Cw_H2A_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 4970 0 0 {name=l760 lab=H2A_1}
C {lab_pin.sym} 260 5030 0 0 {name=l761 lab=VSS}
C {capa.sym} 520 5000 0 0 {name=Cw_H2A_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 4970 0 0 {name=l763 lab=H2A_2}
C {lab_pin.sym} 520 5030 0 0 {name=l764 lab=VSS}
C {capa.sym} 780 5000 0 0 {name=Cw_H2A_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 4970 0 0 {name=l766 lab=H2A_3}
C {lab_pin.sym} 780 5030 0 0 {name=l767 lab=VSS}
C {capa.sym} 1040 5000 0 0 {name=Cw_H2A_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 4970 0 0 {name=l769 lab=H2A_4}
C {lab_pin.sym} 1040 5030 0 0 {name=l770 lab=VSS}
C {capa.sym} 1300 5000 0 0 {name=Cw_H2B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 4970 0 0 {name=l772 lab=H2B}
C {lab_pin.sym} 1300 5030 0 0 {name=l773 lab=VSS}
C {capa.sym} 0 5200 0 0 {name=Cw_H2B_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 5170 0 0 {name=l775 lab=H2B_1}
C {lab_pin.sym} 0 5230 0 0 {name=l776 lab=VSS}
C {capa.sym} 260 5200 0 0 {name=Cw_H2B_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 5170 0 0 {name=l778 lab=H2B_2}
C {lab_pin.sym} 260 5230 0 0 {name=l779 lab=VSS}
C {capa.sym} 520 5200 0 0 {name=Cw_H2B_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 5170 0 0 {name=l781 lab=H2B_3}
C {lab_pin.sym} 520 5230 0 0 {name=l782 lab=VSS}
C {capa.sym} 780 5200 0 0 {name=Cw_H2B_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 5170 0 0 {name=l784 lab=H2B_4}
C {lab_pin.sym} 780 5230 0 0 {name=l785 lab=VSS}
C {capa.sym} 1040 5200 0 0 {name=Cw_H3A value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 5170 0 0 {name=l787 lab=H3A}
C {lab_pin.sym} 1040 5230 0 0 {name=l788 lab=VSS}
C {capa.sym} 1300 5200 0 0 {name=Cw_H3A_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 5170 0 0 {name=l790 lab=H3A_1}
C {lab_pin.sym} 1300 5230 0 0 {name=l791 lab=VSS}
C {capa.sym} 0 5400 0 0 {name=Cw_H3A_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 5370 0 0 {name=l793 lab=H3A_2}
C {lab_pin.sym} 0 5430 0 0 {name=l794 lab=VSS}
C {capa.sym} 260 5400 0 0 {name=Cw_H3A_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 5370 0 0 {name=l796 lab=H3A_3}
C {lab_pin.sym} 260 5430 0 0 {name=l797 lab=VSS}
C {capa.sym} 520 5400 0 0 {name=Cw_H3A_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 5370 0 0 {name=l799 lab=H3A_4}
C {lab_pin.sym} 520 5430 0 0 {name=l800 lab=VSS}
C {capa.sym} 780 5400 0 0 {name=Cw_H3B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 5370 0 0 {name=l802 lab=H3B}
C {lab_pin.sym} 780 5430 0 0 {name=l803 lab=VSS}
C {capa.sym} 1040 5400 0 0 {name=Cw_H3B_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 5370 0 0 {name=l805 lab=H3B_1}
C {lab_pin.sym} 1040 5430 0 0 {name=l806 lab=VSS}
C {capa.sym} 1300 5400 0 0 {name=Cw_H3B_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 5370 0 0 {name=l808 lab=H3B_2}
C {lab_pin.sym} 1300 5430 0 0 {name=l809 lab=VSS}
C {capa.sym} 0 5600 0 0 {name=Cw_H3B_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 5570 0 0 {name=l811 lab=H3B_3}
C {lab_pin.sym} 0 5630 0 0 {name=l812 lab=VSS}
C {capa.sym} 260 5600 0 0 {name=Cw_H3B_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 5570 0 0 {name=l814 lab=H3B_4}
C {lab_pin.sym} 260 5630 0 0 {name=l815 lab=VSS}
C {capa.sym} 520 5600 0 0 {name=Cw_H4A value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 5570 0 0 {name=l817 lab=H4A}
C {lab_pin.sym} 520 5630 0 0 {name=l818 lab=VSS}
C {capa.sym} 780 5600 0 0 {name=Cw_H4A_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 5570 0 0 {name=l820 lab=H4A_1}
C {lab_pin.sym} 780 5630 0 0 {name=l821 lab=VSS}
C {capa.sym} 1040 5600 0 0 {name=Cw_H4A_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 5570 0 0 {name=l823 lab=H4A_2}
C {lab_pin.sym} 1040 5630 0 0 {name=l824 lab=VSS}
C {capa.sym} 1300 5600 0 0 {name=Cw_H4A_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 5570 0 0 {name=l826 lab=H4A_3}
C {lab_pin.sym} 1300 5630 0 0 {name=l827 lab=VSS}
C {capa.sym} 0 5800 0 0 {name=Cw_H4A_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 5770 0 0 {name=l829 lab=H4A_4}
C {lab_pin.sym} 0 5830 0 0 {name=l830 lab=VSS}
C {capa.sym} 260 5800 0 0 {name=Cw_H4B value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 5770 0 0 {name=l832 lab=H4B}
C {lab_pin.sym} 260 5830 0 0 {name=l833 lab=VSS}
C {capa.sym} 520 5800 0 0 {name=Cw_H4B_1 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 5770 0 0 {name=l835 lab=H4B_1}
C {lab_pin.sym} 520 5830 0 0 {name=l836 lab=VSS}
C {capa.sym} 780 5800 0 0 {name=Cw_H4B_2 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 5770 0 0 {name=l838 lab=H4B_2}
C {lab_pin.sym} 780 5830 0 0 {name=l839 lab=VSS}
C {capa.sym} 1040 5800 0 0 {name=Cw_H4B_3 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 5770 0 0 {name=l841 lab=H4B_3}
C {lab_pin.sym} 1040 5830 0 0 {name=l842 lab=VSS}
C {capa.sym} 1300 5800 0 0 {name=Cw_H4B_4 value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 5770 0 0 {name=l844 lab=H4B_4}
C {lab_pin.sym} 1300 5830 0 0 {name=l845 lab=VSS}
