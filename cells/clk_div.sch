v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_div   divide-by-2 and divide-by-4 of CK0} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CK}
C {opin.sym} -300 30 0 0 {name=p1 lab=CK2}
C {opin.sym} -300 60 0 0 {name=p2 lab=CK2B}
C {opin.sym} -300 90 0 0 {name=p3 lab=CK4}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {local CK inverter: 2 fins for the divide-by-2 flop} -20 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 0 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=CKB}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 280 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VSS}
T {local CK inverter: 2 fins for the divide-by-2 flop} 240 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 0 0 0 {name=NP2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=DIV2_M}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=DIV2_MIN_PU}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VDD}
T {divide-by-2 master input: 1 fin} 500 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 0 0 0 {name=NP3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 30 0 1 {name=l19 lab=DIV2_MIN_PU}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=DIV2_SB}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VDD}
T {divide-by-2 master input: 1 fin} 760 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 0 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=DIV2_M}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=DIV2_MIN_PD}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VSS}
T {divide-by-2 master input: 1 fin} 1020 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 0 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=DIV2_MIN_PD}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=DIV2_SB}
C {lab_pin.sym} 1320 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=VSS}
T {divide-by-2 master input: 1 fin} 1280 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 200 0 0 {name=NP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 230 0 1 {name=l37 lab=DIV2_MB}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=DIV2_M}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=VDD}
T {master inverter: minimum, drives only the master feedback} -20 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l43 lab=DIV2_MB}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=DIV2_M}
C {lab_pin.sym} 280 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l46 lab=VSS}
T {master inverter: minimum, drives only the master feedback} 240 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 200 0 0 {name=NP5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 230 0 1 {name=l49 lab=DIV2_M}
C {lab_pin.sym} 500 200 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 540 170 0 1 {name=l51 lab=DIV2_MFB_PU}
C {lab_pin.sym} 540 200 0 1 {name=l52 lab=VDD}
T {master feedback, on while ck high: minimum} 500 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 200 0 0 {name=NP6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 230 0 1 {name=l55 lab=DIV2_MFB_PU}
C {lab_pin.sym} 760 200 0 0 {name=l56 lab=DIV2_MB}
C {lab_pin.sym} 800 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 800 200 0 1 {name=l58 lab=VDD}
T {master feedback, on while ck high: minimum} 760 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 200 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 170 0 1 {name=l61 lab=DIV2_M}
C {lab_pin.sym} 1020 200 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1060 230 0 1 {name=l63 lab=DIV2_MFB_PD}
C {lab_pin.sym} 1060 200 0 1 {name=l64 lab=VSS}
T {master feedback, on while ck high: minimum} 1020 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 200 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 170 0 1 {name=l67 lab=DIV2_MFB_PD}
C {lab_pin.sym} 1280 200 0 0 {name=l68 lab=DIV2_MB}
C {lab_pin.sym} 1320 230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l70 lab=VSS}
T {master feedback, on while ck high: minimum} 1280 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NP7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l73 lab=DIV2_S}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=CKB}
C {lab_pin.sym} 20 370 0 1 {name=l75 lab=DIV2_SIN_PU}
C {lab_pin.sym} 20 400 0 1 {name=l76 lab=VDD}
T {slave input: 2 fins, sets the clock-to-output delay} -20 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 400 0 0 {name=NP8 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 430 0 1 {name=l79 lab=DIV2_SIN_PU}
C {lab_pin.sym} 240 400 0 0 {name=l80 lab=DIV2_M}
C {lab_pin.sym} 280 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 280 400 0 1 {name=l82 lab=VDD}
T {slave input: 2 fins, sets the clock-to-output delay} 240 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 400 0 0 {name=N7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 370 0 1 {name=l85 lab=DIV2_S}
C {lab_pin.sym} 500 400 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 540 430 0 1 {name=l87 lab=DIV2_SIN_PD}
C {lab_pin.sym} 540 400 0 1 {name=l88 lab=VSS}
T {slave input: 2 fins, sets the clock-to-output delay} 500 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 400 0 0 {name=N8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 370 0 1 {name=l91 lab=DIV2_SIN_PD}
C {lab_pin.sym} 760 400 0 0 {name=l92 lab=DIV2_M}
C {lab_pin.sym} 800 430 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l94 lab=VSS}
T {slave input: 2 fins, sets the clock-to-output delay} 760 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 400 0 0 {name=NP9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 430 0 1 {name=l97 lab=DIV2_SB}
C {lab_pin.sym} 1020 400 0 0 {name=l98 lab=DIV2_S}
C {lab_pin.sym} 1060 370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l100 lab=VDD}
T {slave inverter: 2 fins, drives the slave feedback} 1020 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 370 0 1 {name=l103 lab=DIV2_SB}
C {lab_pin.sym} 1280 400 0 0 {name=l104 lab=DIV2_S}
C {lab_pin.sym} 1320 430 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l106 lab=VSS}
T {slave inverter: 2 fins, drives the slave feedback} 1280 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 600 0 0 {name=NP10 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l109 lab=DIV2_S}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=CK}
C {lab_pin.sym} 20 570 0 1 {name=l111 lab=DIV2_SFB_PU}
C {lab_pin.sym} 20 600 0 1 {name=l112 lab=VDD}
T {slave feedback, on while ck low: minimum} -20 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 600 0 0 {name=NP11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 630 0 1 {name=l115 lab=DIV2_SFB_PU}
C {lab_pin.sym} 240 600 0 0 {name=l116 lab=DIV2_SB}
C {lab_pin.sym} 280 570 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 280 600 0 1 {name=l118 lab=VDD}
T {slave feedback, on while ck low: minimum} 240 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 600 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 570 0 1 {name=l121 lab=DIV2_S}
C {lab_pin.sym} 500 600 0 0 {name=l122 lab=CKB}
C {lab_pin.sym} 540 630 0 1 {name=l123 lab=DIV2_SFB_PD}
C {lab_pin.sym} 540 600 0 1 {name=l124 lab=VSS}
T {slave feedback, on while ck low: minimum} 500 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 600 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 570 0 1 {name=l127 lab=DIV2_SFB_PD}
C {lab_pin.sym} 760 600 0 0 {name=l128 lab=DIV2_SB}
C {lab_pin.sym} 800 630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l130 lab=VSS}
T {slave feedback, on while ck low: minimum} 760 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 600 0 0 {name=NP12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 630 0 1 {name=l133 lab=CK2_DELAY1}
C {lab_pin.sym} 1020 600 0 0 {name=l134 lab=DIV2_S}
C {lab_pin.sym} 1060 570 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l136 lab=VDD}
T {CK2 delay: 1 fin, centres the demux capture in the decision window} 1020 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 600 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 570 0 1 {name=l139 lab=CK2_DELAY1}
C {lab_pin.sym} 1280 600 0 0 {name=l140 lab=DIV2_S}
C {lab_pin.sym} 1320 630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l142 lab=VSS}
T {CK2 delay: 1 fin, centres the demux capture in the decision window} 1280 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 800 0 0 {name=NP13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 830 0 1 {name=l145 lab=CK2_DELAY2}
C {lab_pin.sym} -20 800 0 0 {name=l146 lab=CK2_DELAY1}
C {lab_pin.sym} 20 770 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l148 lab=VDD}
T {CK2 delay: 1 fin, minimum} -20 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 800 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 770 0 1 {name=l151 lab=CK2_DELAY2}
C {lab_pin.sym} 240 800 0 0 {name=l152 lab=CK2_DELAY1}
C {lab_pin.sym} 280 830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l154 lab=VSS}
T {CK2 delay: 1 fin, minimum} 240 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=NP16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1030 0 1 {name=l181 lab=CK2_DELAY3}
C {lab_pin.sym} -20 1000 0 0 {name=l182 lab=CK2_DELAY2}
C {lab_pin.sym} 20 970 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l184 lab=VDD}
T {CK2 delay: 1 fin, minimum} -20 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1000 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 970 0 1 {name=l187 lab=CK2_DELAY3}
C {lab_pin.sym} 240 1000 0 0 {name=l188 lab=CK2_DELAY2}
C {lab_pin.sym} 280 1030 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l190 lab=VSS}
T {CK2 delay: 1 fin, minimum} 240 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1000 0 0 {name=NP17 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 1030 0 1 {name=l193 lab=CK2}
C {lab_pin.sym} 500 1000 0 0 {name=l194 lab=CK2_DELAY3}
C {lab_pin.sym} 540 970 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 540 1000 0 1 {name=l196 lab=VDD}
T {CK2 driver: 3 fins for four demux4 and the divide-by-4 flop} 500 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1000 0 0 {name=N17 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 970 0 1 {name=l199 lab=CK2}
C {lab_pin.sym} 760 1000 0 0 {name=l200 lab=CK2_DELAY3}
C {lab_pin.sym} 800 1030 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 800 1000 0 1 {name=l202 lab=VSS}
T {CK2 driver: 3 fins for four demux4 and the divide-by-4 flop} 760 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1000 0 0 {name=NP18 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1030 0 1 {name=l205 lab=CK2B}
C {lab_pin.sym} 1020 1000 0 0 {name=l206 lab=CK2}
C {lab_pin.sym} 1060 970 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l208 lab=VDD}
T {CK2B driver: 2 fins, complement of CK2 one stage later for the divide-by-4 flop} 1020 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1000 0 0 {name=N18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 970 0 1 {name=l211 lab=CK2B}
C {lab_pin.sym} 1280 1000 0 0 {name=l212 lab=CK2}
C {lab_pin.sym} 1320 1030 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l214 lab=VSS}
T {CK2B driver: 2 fins, complement of CK2 one stage later for the divide-by-4 flop} 1280 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1200 0 0 {name=NP19 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1230 0 1 {name=l217 lab=DIV4_M}
C {lab_pin.sym} -20 1200 0 0 {name=l218 lab=CK2}
C {lab_pin.sym} 20 1170 0 1 {name=l219 lab=DIV4_MIN_PU}
C {lab_pin.sym} 20 1200 0 1 {name=l220 lab=VDD}
T {divide-by-4 master input: 1 fin} -20 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1200 0 0 {name=NP20 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1230 0 1 {name=l223 lab=DIV4_MIN_PU}
C {lab_pin.sym} 240 1200 0 0 {name=l224 lab=DIV4_SB}
C {lab_pin.sym} 280 1170 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 280 1200 0 1 {name=l226 lab=VDD}
T {divide-by-4 master input: 1 fin} 240 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1200 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1170 0 1 {name=l229 lab=DIV4_M}
C {lab_pin.sym} 500 1200 0 0 {name=l230 lab=CK2B}
C {lab_pin.sym} 540 1230 0 1 {name=l231 lab=DIV4_MIN_PD}
C {lab_pin.sym} 540 1200 0 1 {name=l232 lab=VSS}
T {divide-by-4 master input: 1 fin} 500 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1200 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1170 0 1 {name=l235 lab=DIV4_MIN_PD}
C {lab_pin.sym} 760 1200 0 0 {name=l236 lab=DIV4_SB}
C {lab_pin.sym} 800 1230 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=l238 lab=VSS}
T {divide-by-4 master input: 1 fin} 760 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1200 0 0 {name=NP21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1230 0 1 {name=l241 lab=DIV4_MB}
C {lab_pin.sym} 1020 1200 0 0 {name=l242 lab=DIV4_M}
C {lab_pin.sym} 1060 1170 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1060 1200 0 1 {name=l244 lab=VDD}
T {master inverter: minimum, drives only the master feedback} 1020 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 1200 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1170 0 1 {name=l247 lab=DIV4_MB}
C {lab_pin.sym} 1280 1200 0 0 {name=l248 lab=DIV4_M}
C {lab_pin.sym} 1320 1230 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=l250 lab=VSS}
T {master inverter: minimum, drives only the master feedback} 1280 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=NP22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1430 0 1 {name=l253 lab=DIV4_M}
C {lab_pin.sym} -20 1400 0 0 {name=l254 lab=CK2B}
C {lab_pin.sym} 20 1370 0 1 {name=l255 lab=DIV4_MFB_PU}
C {lab_pin.sym} 20 1400 0 1 {name=l256 lab=VDD}
T {master feedback, on while ck high: minimum} -20 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 260 1400 0 0 {name=NP23 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1430 0 1 {name=l259 lab=DIV4_MFB_PU}
C {lab_pin.sym} 240 1400 0 0 {name=l260 lab=DIV4_MB}
C {lab_pin.sym} 280 1370 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 280 1400 0 1 {name=l262 lab=VDD}
T {master feedback, on while ck high: minimum} 240 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1400 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 1370 0 1 {name=l265 lab=DIV4_M}
C {lab_pin.sym} 500 1400 0 0 {name=l266 lab=CK2}
C {lab_pin.sym} 540 1430 0 1 {name=l267 lab=DIV4_MFB_PD}
C {lab_pin.sym} 540 1400 0 1 {name=l268 lab=VSS}
T {master feedback, on while ck high: minimum} 500 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1400 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 1370 0 1 {name=l271 lab=DIV4_MFB_PD}
C {lab_pin.sym} 760 1400 0 0 {name=l272 lab=DIV4_MB}
C {lab_pin.sym} 800 1430 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l274 lab=VSS}
T {master feedback, on while ck high: minimum} 760 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1400 0 0 {name=NP24 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1430 0 1 {name=l277 lab=DIV4_S}
C {lab_pin.sym} 1020 1400 0 0 {name=l278 lab=CK2B}
C {lab_pin.sym} 1060 1370 0 1 {name=l279 lab=DIV4_SIN_PU}
C {lab_pin.sym} 1060 1400 0 1 {name=l280 lab=VDD}
T {slave input: 2 fins, sets the clock-to-output delay} 1020 1440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1400 0 0 {name=NP25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1430 0 1 {name=l283 lab=DIV4_SIN_PU}
C {lab_pin.sym} 1280 1400 0 0 {name=l284 lab=DIV4_M}
C {lab_pin.sym} 1320 1370 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1320 1400 0 1 {name=l286 lab=VDD}
T {slave input: 2 fins, sets the clock-to-output delay} 1280 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1600 0 0 {name=N24 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l289 lab=DIV4_S}
C {lab_pin.sym} -20 1600 0 0 {name=l290 lab=CK2}
C {lab_pin.sym} 20 1630 0 1 {name=l291 lab=DIV4_SIN_PD}
C {lab_pin.sym} 20 1600 0 1 {name=l292 lab=VSS}
T {slave input: 2 fins, sets the clock-to-output delay} -20 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1600 0 0 {name=N25 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 1570 0 1 {name=l295 lab=DIV4_SIN_PD}
C {lab_pin.sym} 240 1600 0 0 {name=l296 lab=DIV4_M}
C {lab_pin.sym} 280 1630 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 280 1600 0 1 {name=l298 lab=VSS}
T {slave input: 2 fins, sets the clock-to-output delay} 240 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1600 0 0 {name=NP26 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1630 0 1 {name=l301 lab=DIV4_SB}
C {lab_pin.sym} 500 1600 0 0 {name=l302 lab=DIV4_S}
C {lab_pin.sym} 540 1570 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 540 1600 0 1 {name=l304 lab=VDD}
T {slave inverter: 2 fins, drives the slave feedback} 500 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1600 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1570 0 1 {name=l307 lab=DIV4_SB}
C {lab_pin.sym} 760 1600 0 0 {name=l308 lab=DIV4_S}
C {lab_pin.sym} 800 1630 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 800 1600 0 1 {name=l310 lab=VSS}
T {slave inverter: 2 fins, drives the slave feedback} 760 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1600 0 0 {name=NP27 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1630 0 1 {name=l313 lab=DIV4_S}
C {lab_pin.sym} 1020 1600 0 0 {name=l314 lab=CK2}
C {lab_pin.sym} 1060 1570 0 1 {name=l315 lab=DIV4_SFB_PU}
C {lab_pin.sym} 1060 1600 0 1 {name=l316 lab=VDD}
T {slave feedback, on while ck low: minimum} 1020 1640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1600 0 0 {name=NP28 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1630 0 1 {name=l319 lab=DIV4_SFB_PU}
C {lab_pin.sym} 1280 1600 0 0 {name=l320 lab=DIV4_SB}
C {lab_pin.sym} 1320 1570 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 1320 1600 0 1 {name=l322 lab=VDD}
T {slave feedback, on while ck low: minimum} 1280 1640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1800 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1770 0 1 {name=l325 lab=DIV4_S}
C {lab_pin.sym} -20 1800 0 0 {name=l326 lab=CK2B}
C {lab_pin.sym} 20 1830 0 1 {name=l327 lab=DIV4_SFB_PD}
C {lab_pin.sym} 20 1800 0 1 {name=l328 lab=VSS}
T {slave feedback, on while ck low: minimum} -20 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1800 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1770 0 1 {name=l331 lab=DIV4_SFB_PD}
C {lab_pin.sym} 240 1800 0 0 {name=l332 lab=DIV4_SB}
C {lab_pin.sym} 280 1830 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 280 1800 0 1 {name=l334 lab=VSS}
T {slave feedback, on while ck low: minimum} 240 1840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1800 0 0 {name=NP29 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 1830 0 1 {name=l337 lab=CK4}
C {lab_pin.sym} 500 1800 0 0 {name=l338 lab=DIV4_S}
C {lab_pin.sym} 540 1770 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 540 1800 0 1 {name=l340 lab=VDD}
T {CK4 driver: 8 fins for 8 fF of demux and logic clock} 500 1840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1800 0 0 {name=N29 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 1770 0 1 {name=l343 lab=CK4}
C {lab_pin.sym} 760 1800 0 0 {name=l344 lab=DIV4_S}
C {lab_pin.sym} 800 1830 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 800 1800 0 1 {name=l346 lab=VSS}
T {CK4 driver: 8 fins for 8 fF of demux and logic clock} 760 1840 0 0 0.18 0.18 {}
C {capa.sym} 1040 1800 0 0 {name=Cw_CKB value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l349 lab=CKB}
C {lab_pin.sym} 1040 1830 0 0 {name=l350 lab=VSS}
C {capa.sym} 1300 1800 0 0 {name=Cw_CK value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l352 lab=CK}
C {lab_pin.sym} 1300 1830 0 0 {name=l353 lab=VSS}
C {capa.sym} 0 2000 0 0 {name=Cw_DIV2_M value='cwire*cfac' m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l355 lab=DIV2_M}
C {lab_pin.sym} 0 2030 0 0 {name=l356 lab=VSS}
C {capa.sym} 260 2000 0 0 {name=Cw_DIV2_MIN_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 260 1970 0 0 {name=l358 lab=DIV2_MIN_PU}
C {lab_pin.sym} 260 2030 0 0 {name=l359 lab=VSS}
C {capa.sym} 520 2000 0 0 {name=Cw_DIV2_SB value='cwire*cfac' m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l361 lab=DIV2_SB}
C {lab_pin.sym} 520 2030 0 0 {name=l362 lab=VSS}
C {capa.sym} 780 2000 0 0 {name=Cw_DIV2_MIN_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l364 lab=DIV2_MIN_PD}
C {lab_pin.sym} 780 2030 0 0 {name=l365 lab=VSS}
C {capa.sym} 1040 2000 0 0 {name=Cw_DIV2_MB value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l367 lab=DIV2_MB}
C {lab_pin.sym} 1040 2030 0 0 {name=l368 lab=VSS}
C {capa.sym} 1300 2000 0 0 {name=Cw_DIV2_MFB_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l370 lab=DIV2_MFB_PU}
C {lab_pin.sym} 1300 2030 0 0 {name=l371 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=Cw_DIV2_MFB_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l373 lab=DIV2_MFB_PD}
C {lab_pin.sym} 0 2230 0 0 {name=l374 lab=VSS}
C {capa.sym} 260 2200 0 0 {name=Cw_DIV2_S value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l376 lab=DIV2_S}
C {lab_pin.sym} 260 2230 0 0 {name=l377 lab=VSS}
C {capa.sym} 520 2200 0 0 {name=Cw_DIV2_SIN_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l379 lab=DIV2_SIN_PU}
C {lab_pin.sym} 520 2230 0 0 {name=l380 lab=VSS}
C {capa.sym} 780 2200 0 0 {name=Cw_DIV2_SIN_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 780 2170 0 0 {name=l382 lab=DIV2_SIN_PD}
C {lab_pin.sym} 780 2230 0 0 {name=l383 lab=VSS}
C {capa.sym} 1040 2200 0 0 {name=Cw_DIV2_SFB_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l385 lab=DIV2_SFB_PU}
C {lab_pin.sym} 1040 2230 0 0 {name=l386 lab=VSS}
C {capa.sym} 1300 2200 0 0 {name=Cw_DIV2_SFB_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l388 lab=DIV2_SFB_PD}
C {lab_pin.sym} 1300 2230 0 0 {name=l389 lab=VSS}
C {capa.sym} 0 2400 0 0 {name=Cw_CK2_DELAY1 value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l391 lab=CK2_DELAY1}
C {lab_pin.sym} 0 2430 0 0 {name=l392 lab=VSS}
C {capa.sym} 260 2400 0 0 {name=Cw_CK2_DELAY2 value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2370 0 0 {name=l394 lab=CK2_DELAY2}
C {lab_pin.sym} 260 2430 0 0 {name=l395 lab=VSS}
C {capa.sym} 1040 2400 0 0 {name=Cw_CK2_DELAY3 value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 2370 0 0 {name=l403 lab=CK2_DELAY3}
C {lab_pin.sym} 1040 2430 0 0 {name=l404 lab=VSS}
C {capa.sym} 1300 2400 0 0 {name=Cw_CK2 value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 2370 0 0 {name=l406 lab=CK2}
C {lab_pin.sym} 1300 2430 0 0 {name=l407 lab=VSS}
C {capa.sym} 0 2600 0 0 {name=Cw_CK2B value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l409 lab=CK2B}
C {lab_pin.sym} 0 2630 0 0 {name=l410 lab=VSS}
C {capa.sym} 260 2600 0 0 {name=Cw_DIV4_M value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2570 0 0 {name=l412 lab=DIV4_M}
C {lab_pin.sym} 260 2630 0 0 {name=l413 lab=VSS}
C {capa.sym} 520 2600 0 0 {name=Cw_DIV4_MIN_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 520 2570 0 0 {name=l415 lab=DIV4_MIN_PU}
C {lab_pin.sym} 520 2630 0 0 {name=l416 lab=VSS}
C {capa.sym} 780 2600 0 0 {name=Cw_DIV4_SB value='cwire*cfac' m=1}
C {lab_pin.sym} 780 2570 0 0 {name=l418 lab=DIV4_SB}
C {lab_pin.sym} 780 2630 0 0 {name=l419 lab=VSS}
C {capa.sym} 1040 2600 0 0 {name=Cw_DIV4_MIN_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 2570 0 0 {name=l421 lab=DIV4_MIN_PD}
C {lab_pin.sym} 1040 2630 0 0 {name=l422 lab=VSS}
C {capa.sym} 1300 2600 0 0 {name=Cw_DIV4_MB value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 2570 0 0 {name=l424 lab=DIV4_MB}
C {lab_pin.sym} 1300 2630 0 0 {name=l425 lab=VSS}
C {capa.sym} 0 2800 0 0 {name=Cw_DIV4_MFB_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l427 lab=DIV4_MFB_PU}
C {lab_pin.sym} 0 2830 0 0 {name=l428 lab=VSS}
C {capa.sym} 260 2800 0 0 {name=Cw_DIV4_MFB_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2770 0 0 {name=l430 lab=DIV4_MFB_PD}
C {lab_pin.sym} 260 2830 0 0 {name=l431 lab=VSS}
C {capa.sym} 520 2800 0 0 {name=Cw_DIV4_S value='cwire*cfac' m=1}
C {lab_pin.sym} 520 2770 0 0 {name=l433 lab=DIV4_S}
C {lab_pin.sym} 520 2830 0 0 {name=l434 lab=VSS}
C {capa.sym} 780 2800 0 0 {name=Cw_DIV4_SIN_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 780 2770 0 0 {name=l436 lab=DIV4_SIN_PU}
C {lab_pin.sym} 780 2830 0 0 {name=l437 lab=VSS}
C {capa.sym} 1040 2800 0 0 {name=Cw_DIV4_SIN_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 2770 0 0 {name=l439 lab=DIV4_SIN_PD}
C {lab_pin.sym} 1040 2830 0 0 {name=l440 lab=VSS}
C {capa.sym} 1300 2800 0 0 {name=Cw_DIV4_SFB_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 2770 0 0 {name=l442 lab=DIV4_SFB_PU}
C {lab_pin.sym} 1300 2830 0 0 {name=l443 lab=VSS}
C {capa.sym} 0 3000 0 0 {name=Cw_DIV4_SFB_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l445 lab=DIV4_SFB_PD}
C {lab_pin.sym} 0 3030 0 0 {name=l446 lab=VSS}
C {capa.sym} 260 3000 0 0 {name=Cw_CK4 value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2970 0 0 {name=l448 lab=CK4}
C {lab_pin.sym} 260 3030 0 0 {name=l449 lab=VSS}
