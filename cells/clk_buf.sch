v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf   AC-coupled self-biased 7 GHz clock buffer} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CKP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=CKN}
C {opin.sym} -300 60 0 0 {name=p2 lab=CK0}
C {opin.sym} -300 90 0 0 {name=p3 lab=CK180}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSS}
C {capa.sym} 0 0 0 0 {name=C1 value='20f*cfac' m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CKP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=P_BIAS}
T {coupling: 20f against 0.5 fF of gate and wire, 2% loss} 10 40 0 0 0.18 0.18 {}
C {res.sym} 260 0 0 0 {name=R1 value='50k*rfac' m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=P_FIRST}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=P_BIAS}
T {self-bias: 50k with the coupling C gives 1 ns, settled in 5 ns} 270 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 0 0 0 {name=NP1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=P_FIRST}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=P_BIAS}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {self-biased stage: 3 fins, input 0.35 fF beside the coupling C} 500 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 0 0 0 {name=N1 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=P_FIRST}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=P_BIAS}
C {lab_pin.sym} 800 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l18 lab=VSS}
T {self-biased stage: 3 fins, input 0.35 fF beside the coupling C} 760 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 0 0 0 {name=NP2 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1060 30 0 1 {name=l21 lab=P_SECOND}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=P_FIRST}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l24 lab=VDD}
T {second stage: 8/6 fins, strong p-channel so that the chain rests high at the operating point} 1020 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 0 0 0 {name=N2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 lab=P_SECOND}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=P_FIRST}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=VSS}
T {second stage: 8/6 fins, strong p-channel so that the chain rests high at the operating point} 1280 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 200 0 0 {name=NP3 model=pmos_lvt nfin=15 l=20n}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=P_THIRD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=P_SECOND}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
T {third stage: 15/9 fins, p-channel heavy like the second, so rise and fall delays match} -20 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N3 model=nmos_lvt nfin=9 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l39 lab=P_THIRD}
C {lab_pin.sym} 240 200 0 0 {name=l40 lab=P_SECOND}
C {lab_pin.sym} 280 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l42 lab=VSS}
T {third stage: 15/9 fins, p-channel heavy like the second, so rise and fall delays match} 240 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 200 0 0 {name=NP4 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 540 230 0 1 {name=l45 lab=CK0}
C {lab_pin.sym} 500 200 0 0 {name=l46 lab=P_THIRD}
C {lab_pin.sym} 540 170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l48 lab=VDD}
T {output: 24 fins for 7 fF of slicer, mux and divider clocks} 500 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 200 0 0 {name=N4 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 800 170 0 1 {name=l51 lab=CK0}
C {lab_pin.sym} 760 200 0 0 {name=l52 lab=P_THIRD}
C {lab_pin.sym} 800 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l54 lab=VSS}
T {output: 24 fins for 7 fF of slicer, mux and divider clocks} 760 240 0 0 0.18 0.18 {}
C {capa.sym} 1040 200 0 0 {name=C2 value='20f*cfac' m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l57 lab=CKN}
C {lab_pin.sym} 1040 230 0 0 {name=l58 lab=N_BIAS}
T {coupling: 20f against 0.5 fF of gate and wire, 2% loss} 1050 240 0 0 0.18 0.18 {}
C {res.sym} 1300 200 0 0 {name=R2 value='50k*rfac' m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l61 lab=N_FIRST}
C {lab_pin.sym} 1300 230 0 0 {name=l62 lab=N_BIAS}
T {self-bias: 50k with the coupling C gives 1 ns, settled in 5 ns} 1310 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NP5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=N_FIRST}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=N_BIAS}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
T {self-biased stage: 3 fins, input 0.35 fF beside the coupling C} -20 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 400 0 0 {name=N5 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 280 370 0 1 {name=l71 lab=N_FIRST}
C {lab_pin.sym} 240 400 0 0 {name=l72 lab=N_BIAS}
C {lab_pin.sym} 280 430 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l74 lab=VSS}
T {self-biased stage: 3 fins, input 0.35 fF beside the coupling C} 240 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 400 0 0 {name=NP6 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 430 0 1 {name=l77 lab=N_SECOND}
C {lab_pin.sym} 500 400 0 0 {name=l78 lab=N_FIRST}
C {lab_pin.sym} 540 370 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 540 400 0 1 {name=l80 lab=VDD}
T {second stage: 8/6 fins, strong p-channel so that the chain rests high at the operating point} 500 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 400 0 0 {name=N6 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 800 370 0 1 {name=l83 lab=N_SECOND}
C {lab_pin.sym} 760 400 0 0 {name=l84 lab=N_FIRST}
C {lab_pin.sym} 800 430 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l86 lab=VSS}
T {second stage: 8/6 fins, strong p-channel so that the chain rests high at the operating point} 760 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 400 0 0 {name=NP7 model=pmos_lvt nfin=15 l=20n}
C {lab_pin.sym} 1060 430 0 1 {name=l89 lab=N_THIRD}
C {lab_pin.sym} 1020 400 0 0 {name=l90 lab=N_SECOND}
C {lab_pin.sym} 1060 370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l92 lab=VDD}
T {third stage: 15/9 fins, p-channel heavy like the second, so rise and fall delays match} 1020 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 400 0 0 {name=N7 model=nmos_lvt nfin=9 l=20n}
C {lab_pin.sym} 1320 370 0 1 {name=l95 lab=N_THIRD}
C {lab_pin.sym} 1280 400 0 0 {name=l96 lab=N_SECOND}
C {lab_pin.sym} 1320 430 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l98 lab=VSS}
T {third stage: 15/9 fins, p-channel heavy like the second, so rise and fall delays match} 1280 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 600 0 0 {name=NP8 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l101 lab=CK180}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=N_THIRD}
C {lab_pin.sym} 20 570 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=VDD}
T {output: 24 fins for 7 fF of slicer, mux and divider clocks} -20 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 600 0 0 {name=N8 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 280 570 0 1 {name=l107 lab=CK180}
C {lab_pin.sym} 240 600 0 0 {name=l108 lab=N_THIRD}
C {lab_pin.sym} 280 630 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l110 lab=VSS}
T {output: 24 fins for 7 fF of slicer, mux and divider clocks} 240 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 600 0 0 {name=N9 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 540 570 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l114 lab=CK180}
C {lab_pin.sym} 540 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l116 lab=VSS}
T {dummy: n-channel clock load of clk_div on CK0} 500 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 600 0 0 {name=NP9 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 630 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 760 600 0 0 {name=l120 lab=CK180}
C {lab_pin.sym} 800 570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 800 600 0 1 {name=l122 lab=VDD}
T {dummy: p-channel clock load of clk_div on CK0} 760 640 0 0 0.18 0.18 {}
C {capa.sym} 1040 600 0 0 {name=Cw_CKP value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l125 lab=CKP}
C {lab_pin.sym} 1040 630 0 0 {name=l126 lab=VSS}
C {capa.sym} 1300 600 0 0 {name=Cw_P_BIAS value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l128 lab=P_BIAS}
C {lab_pin.sym} 1300 630 0 0 {name=l129 lab=VSS}
C {capa.sym} 0 800 0 0 {name=Cw_P_FIRST value='cwire*cfac' m=1}
C {lab_pin.sym} 0 770 0 0 {name=l131 lab=P_FIRST}
C {lab_pin.sym} 0 830 0 0 {name=l132 lab=VSS}
C {capa.sym} 260 800 0 0 {name=Cw_P_SECOND value='cwire*cfac' m=1}
C {lab_pin.sym} 260 770 0 0 {name=l134 lab=P_SECOND}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=VSS}
C {capa.sym} 520 800 0 0 {name=Cw_P_THIRD value='cwire*cfac' m=1}
C {lab_pin.sym} 520 770 0 0 {name=l137 lab=P_THIRD}
C {lab_pin.sym} 520 830 0 0 {name=l138 lab=VSS}
C {capa.sym} 780 800 0 0 {name=Cw_CK0 value='cwire*cfac' m=1}
C {lab_pin.sym} 780 770 0 0 {name=l140 lab=CK0}
C {lab_pin.sym} 780 830 0 0 {name=l141 lab=VSS}
C {capa.sym} 1040 800 0 0 {name=Cw_CKN value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l143 lab=CKN}
C {lab_pin.sym} 1040 830 0 0 {name=l144 lab=VSS}
C {capa.sym} 1300 800 0 0 {name=Cw_N_BIAS value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l146 lab=N_BIAS}
C {lab_pin.sym} 1300 830 0 0 {name=l147 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=Cw_N_FIRST value='cwire*cfac' m=1}
C {lab_pin.sym} 0 970 0 0 {name=l149 lab=N_FIRST}
C {lab_pin.sym} 0 1030 0 0 {name=l150 lab=VSS}
C {capa.sym} 260 1000 0 0 {name=Cw_N_SECOND value='cwire*cfac' m=1}
C {lab_pin.sym} 260 970 0 0 {name=l152 lab=N_SECOND}
C {lab_pin.sym} 260 1030 0 0 {name=l153 lab=VSS}
C {capa.sym} 520 1000 0 0 {name=Cw_N_THIRD value='cwire*cfac' m=1}
C {lab_pin.sym} 520 970 0 0 {name=l155 lab=N_THIRD}
C {lab_pin.sym} 520 1030 0 0 {name=l156 lab=VSS}
C {capa.sym} 780 1000 0 0 {name=Cw_CK180 value='cwire*cfac' m=1}
C {lab_pin.sym} 780 970 0 0 {name=l158 lab=CK180}
C {lab_pin.sym} 780 1030 0 0 {name=l159 lab=VSS}
