v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_mux   first-tap selection mux with select and hold latches} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=A}
C {ipin.sym} -300 30 0 0 {name=p1 lab=B}
C {ipin.sym} -300 60 0 0 {name=p2 lab=SEL}
C {ipin.sym} -300 90 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 120 0 0 {name=p4 lab=FP}
C {ipin.sym} -300 150 0 0 {name=p5 lab=FM}
C {opin.sym} -300 180 0 0 {name=p6 lab=Y}
C {opin.sym} -300 210 0 0 {name=p7 lab=YB}
C {iopin.sym} -300 240 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 270 0 0 {name=p9 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {clock inverter: 5 fins, CKB within a few ps of CK for the Y fall} -20 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=CKB}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 280 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VSS}
T {clock inverter: 4 fins, CKB within a few ps of CK for the Y fall} 240 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 0 0 0 {name=NP2 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 540 30 0 1 {name=l13 lab=SEL_PU}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VDD}
T {select input: 5 fins, PICK_A settles before the CK fall at ss} 500 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 0 0 0 {name=NP3 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 800 30 0 1 {name=l19 lab=SELECT_B}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=CKB}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=SEL_PU}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VDD}
T {select clock: 5 fins, matched to the select input} 760 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 0 0 0 {name=N3 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=SELECT_B}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=SEL_PD}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VSS}
T {select clock: 5 fins, matched to the select input} 1020 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 0 0 0 {name=N2 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=SEL_PD}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=SEL}
C {lab_pin.sym} 1320 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=VSS}
T {select input: 5 fins, PICK_A settles before the CK fall at ss} 1280 40 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 200 0 0 {name=NP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 230 0 1 {name=l37 lab=SELECT}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=SELECT_B}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=VDD}
T {select latch inverter: 1 fin, drives only the keeper} -20 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 200 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 170 0 1 {name=l43 lab=SELECT}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=SELECT_B}
C {lab_pin.sym} 280 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l46 lab=VSS}
T {select latch inverter: 1 fin, drives only the keeper} 240 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 200 0 0 {name=NP5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 230 0 1 {name=l49 lab=SKEEP_PU}
C {lab_pin.sym} 500 200 0 0 {name=l50 lab=SELECT}
C {lab_pin.sym} 540 170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l52 lab=VDD}
T {select keeper: 1 fin, weaker than the input stage} 500 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 200 0 0 {name=NP6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 230 0 1 {name=l55 lab=SELECT_B}
C {lab_pin.sym} 760 200 0 0 {name=l56 lab=CK}
C {lab_pin.sym} 800 170 0 1 {name=l57 lab=SKEEP_PU}
C {lab_pin.sym} 800 200 0 1 {name=l58 lab=VDD}
T {select keeper: 1 fin} 760 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1040 200 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 170 0 1 {name=l61 lab=SELECT_B}
C {lab_pin.sym} 1020 200 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 1060 230 0 1 {name=l63 lab=SKEEP_PD}
C {lab_pin.sym} 1060 200 0 1 {name=l64 lab=VSS}
T {select keeper: 1 fin} 1020 240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 1300 200 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 170 0 1 {name=l67 lab=SKEEP_PD}
C {lab_pin.sym} 1280 200 0 0 {name=l68 lab=SELECT}
C {lab_pin.sym} 1320 230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l70 lab=VSS}
T {select keeper: 1 fin, weaker than the input stage} 1280 240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 400 0 0 {name=NP7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 430 0 1 {name=l73 lab=FP_B}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=FP}
C {lab_pin.sym} 20 370 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l76 lab=VDD}
T {static inverter: 1 fin} -20 440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 400 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 370 0 1 {name=l79 lab=FP_B}
C {lab_pin.sym} 240 400 0 0 {name=l80 lab=FP}
C {lab_pin.sym} 280 430 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l82 lab=VSS}
T {static inverter: 1 fin} 240 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 400 0 0 {name=NP9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 430 0 1 {name=l355 lab=PICK_A}
C {lab_pin.sym} 1020 400 0 0 {name=l356 lab=FP_B}
C {lab_pin.sym} 1060 370 0 1 {name=l357 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l358 lab=VDD}
T {force A: 2 fins, static} 1020 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 400 0 0 {name=NP10 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1320 430 0 1 {name=l359 lab=PICK_PU}
C {lab_pin.sym} 1280 400 0 0 {name=l360 lab=FM}
C {lab_pin.sym} 1320 370 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 1320 400 0 1 {name=l362 lab=VDD}
T {select pull-up: 8 fins, two in series into four mux gates} 1280 440 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 600 0 0 {name=NP11 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l363 lab=PICK_A}
C {lab_pin.sym} -20 600 0 0 {name=l364 lab=SELECT_B}
C {lab_pin.sym} 20 570 0 1 {name=l365 lab=PICK_PU}
C {lab_pin.sym} 20 600 0 1 {name=l366 lab=VDD}
T {select pull-up: 8 fins, the late input next to PICK_A} -20 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 600 0 0 {name=N9 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 280 570 0 1 {name=l367 lab=PICK_A}
C {lab_pin.sym} 240 600 0 0 {name=l368 lab=SELECT_B}
C {lab_pin.sym} 280 630 0 1 {name=l369 lab=PICK_PD}
C {lab_pin.sym} 280 600 0 1 {name=l370 lab=VSS}
T {select pull-down: 6 fins, two in series into four mux gates} 240 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 600 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 570 0 1 {name=l371 lab=PICK_A}
C {lab_pin.sym} 500 600 0 0 {name=l372 lab=FM}
C {lab_pin.sym} 540 630 0 1 {name=l373 lab=PICK_PD}
C {lab_pin.sym} 540 600 0 1 {name=l374 lab=VSS}
T {force B: 1 fin, static} 500 640 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 600 0 0 {name=N11 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 800 570 0 1 {name=l375 lab=PICK_PD}
C {lab_pin.sym} 760 600 0 0 {name=l376 lab=FP_B}
C {lab_pin.sym} 800 630 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l378 lab=VSS}
T {select pull-down: 6 fins, matched to N9} 760 640 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 0 800 0 0 {name=NP13 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 830 0 1 {name=l145 lab=PICK_B}
C {lab_pin.sym} -20 800 0 0 {name=l146 lab=PICK_A}
C {lab_pin.sym} 20 770 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l148 lab=VDD}
T {select inverter: 4 fins, drives two mux gates} -20 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 800 0 0 {name=N13 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 770 0 1 {name=l151 lab=PICK_B}
C {lab_pin.sym} 240 800 0 0 {name=l152 lab=PICK_A}
C {lab_pin.sym} 280 830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l154 lab=VSS}
T {select inverter: 4 fins, drives two mux gates} 240 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 800 0 0 {name=NP14 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 540 830 0 1 {name=l157 lab=AOI_MID}
C {lab_pin.sym} 500 800 0 0 {name=l158 lab=A}
C {lab_pin.sym} 540 770 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 540 800 0 1 {name=l160 lab=VDD}
T {mux pull-up: 6 fins, two in series} 500 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 780 800 0 0 {name=NP15 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 800 830 0 1 {name=l163 lab=AOI_MID}
C {lab_pin.sym} 760 800 0 0 {name=l164 lab=PICK_A}
C {lab_pin.sym} 800 770 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 800 800 0 1 {name=l166 lab=VDD}
T {mux pull-up: 6 fins} 760 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 800 0 0 {name=NP16 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 830 0 1 {name=l169 lab=MUX_B}
C {lab_pin.sym} 1020 800 0 0 {name=l170 lab=B}
C {lab_pin.sym} 1060 770 0 1 {name=l171 lab=AOI_MID}
C {lab_pin.sym} 1060 800 0 1 {name=l172 lab=VDD}
T {mux pull-up: 6 fins} 1020 840 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 800 0 0 {name=NP17 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1320 830 0 1 {name=l175 lab=MUX_B}
C {lab_pin.sym} 1280 800 0 0 {name=l176 lab=PICK_B}
C {lab_pin.sym} 1320 770 0 1 {name=l177 lab=AOI_MID}
C {lab_pin.sym} 1320 800 0 1 {name=l178 lab=VDD}
T {mux pull-up: 6 fins} 1280 840 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1000 0 0 {name=N14 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=l181 lab=MUX_B}
C {lab_pin.sym} -20 1000 0 0 {name=l182 lab=A}
C {lab_pin.sym} 20 1030 0 1 {name=l183 lab=AOI_A}
C {lab_pin.sym} 20 1000 0 1 {name=l184 lab=VSS}
T {mux pull-down: 4 fins, data gate next to the output} -20 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1000 0 0 {name=N15 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 970 0 1 {name=l187 lab=AOI_A}
C {lab_pin.sym} 240 1000 0 0 {name=l188 lab=PICK_A}
C {lab_pin.sym} 280 1030 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l190 lab=VSS}
T {mux pull-down: 4 fins} 240 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 1000 0 0 {name=N16 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 970 0 1 {name=l193 lab=MUX_B}
C {lab_pin.sym} 500 1000 0 0 {name=l194 lab=B}
C {lab_pin.sym} 540 1030 0 1 {name=l195 lab=AOI_B}
C {lab_pin.sym} 540 1000 0 1 {name=l196 lab=VSS}
T {mux pull-down: 4 fins, data gate next to the output} 500 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1000 0 0 {name=N17 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 970 0 1 {name=l199 lab=AOI_B}
C {lab_pin.sym} 760 1000 0 0 {name=l200 lab=PICK_B}
C {lab_pin.sym} 800 1030 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 800 1000 0 1 {name=l202 lab=VSS}
T {mux pull-down: 4 fins} 760 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1000 0 0 {name=NP18 model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 1060 1030 0 1 {name=l205 lab=OUT_PU}
C {lab_pin.sym} 1020 1000 0 0 {name=l206 lab=MUX_B}
C {lab_pin.sym} 1060 970 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l208 lab=VDD}
T {Y pull-up: 14 fins, two in series into about 2 fF} 1020 1040 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1000 0 0 {name=NP19 model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 1320 1030 0 1 {name=l211 lab=Y}
C {lab_pin.sym} 1280 1000 0 0 {name=l212 lab=CK}
C {lab_pin.sym} 1320 970 0 1 {name=l213 lab=OUT_PU}
C {lab_pin.sym} 1320 1000 0 1 {name=l214 lab=VDD}
T {Y clock: 14 fins, next to Y so Y moves on the CK fall} 1280 1040 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1200 0 0 {name=N19 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=l217 lab=Y}
C {lab_pin.sym} -20 1200 0 0 {name=l218 lab=CKB}
C {lab_pin.sym} 20 1230 0 1 {name=l219 lab=OUT_PD}
C {lab_pin.sym} 20 1200 0 1 {name=l220 lab=VSS}
T {Y clock: 10 fins, next to Y} -20 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1200 0 0 {name=N18 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 280 1170 0 1 {name=l223 lab=OUT_PD}
C {lab_pin.sym} 240 1200 0 0 {name=l224 lab=MUX_B}
C {lab_pin.sym} 280 1230 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 280 1200 0 1 {name=l226 lab=VSS}
T {Y pull-down: 10 fins, two in series into about 2 fF} 240 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 520 1200 0 0 {name=NP20 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 1230 0 1 {name=l229 lab=YB}
C {lab_pin.sym} 500 1200 0 0 {name=l230 lab=Y}
C {lab_pin.sym} 540 1170 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 540 1200 0 1 {name=l232 lab=VDD}
T {YB driver: 3 fins, about 1 fF of DAC load} 500 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 1200 0 0 {name=N20 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 1170 0 1 {name=l235 lab=YB}
C {lab_pin.sym} 760 1200 0 0 {name=l236 lab=Y}
C {lab_pin.sym} 800 1230 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=l238 lab=VSS}
T {YB driver: 3 fins, about 1 fF of DAC load} 760 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1040 1200 0 0 {name=NP21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1060 1230 0 1 {name=l241 lab=OKEEP_PU}
C {lab_pin.sym} 1020 1200 0 0 {name=l242 lab=YB}
C {lab_pin.sym} 1060 1170 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1060 1200 0 1 {name=l244 lab=VDD}
T {hold keeper: 1 fin, Y holds for one CK high} 1020 1240 0 0 0.18 0.18 {}
C {pmos_lvt.sym} 1300 1200 0 0 {name=NP22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 1230 0 1 {name=l247 lab=Y}
C {lab_pin.sym} 1280 1200 0 0 {name=l248 lab=CKB}
C {lab_pin.sym} 1320 1170 0 1 {name=l249 lab=OKEEP_PU}
C {lab_pin.sym} 1320 1200 0 1 {name=l250 lab=VDD}
T {hold keeper: 1 fin} 1280 1240 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 0 1400 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l253 lab=Y}
C {lab_pin.sym} -20 1400 0 0 {name=l254 lab=CK}
C {lab_pin.sym} 20 1430 0 1 {name=l255 lab=OKEEP_PD}
C {lab_pin.sym} 20 1400 0 1 {name=l256 lab=VSS}
T {hold keeper: 1 fin} -20 1440 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 1400 0 0 {name=N21 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1370 0 1 {name=l259 lab=OKEEP_PD}
C {lab_pin.sym} 240 1400 0 0 {name=l260 lab=YB}
C {lab_pin.sym} 280 1430 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l262 lab=VSS}
T {hold keeper: 1 fin, Y holds for one CK high} 240 1440 0 0 0.18 0.18 {}
C {capa.sym} 520 1400 0 0 {name=Cw_CKB value='cwire*cfac' m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l265 lab=CKB}
C {lab_pin.sym} 520 1430 0 0 {name=l266 lab=VSS}
C {capa.sym} 780 1400 0 0 {name=Cw_CK value='cwire*cfac' m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l268 lab=CK}
C {lab_pin.sym} 780 1430 0 0 {name=l269 lab=VSS}
C {capa.sym} 1040 1400 0 0 {name=Cw_SEL_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l271 lab=SEL_PU}
C {lab_pin.sym} 1040 1430 0 0 {name=l272 lab=VSS}
C {capa.sym} 1300 1400 0 0 {name=Cw_SEL value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l274 lab=SEL}
C {lab_pin.sym} 1300 1430 0 0 {name=l275 lab=VSS}
C {capa.sym} 0 1600 0 0 {name=Cw_SELECT_B value='cwire*cfac' m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l277 lab=SELECT_B}
C {lab_pin.sym} 0 1630 0 0 {name=l278 lab=VSS}
C {capa.sym} 260 1600 0 0 {name=Cw_SEL_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l280 lab=SEL_PD}
C {lab_pin.sym} 260 1630 0 0 {name=l281 lab=VSS}
C {capa.sym} 520 1600 0 0 {name=Cw_SELECT value='cwire*cfac' m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l283 lab=SELECT}
C {lab_pin.sym} 520 1630 0 0 {name=l284 lab=VSS}
C {capa.sym} 780 1600 0 0 {name=Cw_SKEEP_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 780 1570 0 0 {name=l286 lab=SKEEP_PU}
C {lab_pin.sym} 780 1630 0 0 {name=l287 lab=VSS}
C {capa.sym} 1040 1600 0 0 {name=Cw_SKEEP_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l289 lab=SKEEP_PD}
C {lab_pin.sym} 1040 1630 0 0 {name=l290 lab=VSS}
C {capa.sym} 1300 1600 0 0 {name=Cw_FP_B value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l292 lab=FP_B}
C {lab_pin.sym} 1300 1630 0 0 {name=l293 lab=VSS}
C {capa.sym} 0 1800 0 0 {name=Cw_FP value='cwire*cfac' m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l295 lab=FP}
C {lab_pin.sym} 0 1830 0 0 {name=l296 lab=VSS}
C {capa.sym} 520 1800 0 0 {name=Cw_FM value='cwire*cfac' m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l301 lab=FM}
C {lab_pin.sym} 520 1830 0 0 {name=l302 lab=VSS}
C {capa.sym} 1300 1800 0 0 {name=Cw_PICK_A value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l310 lab=PICK_A}
C {lab_pin.sym} 1300 1830 0 0 {name=l311 lab=VSS}
C {capa.sym} 260 2000 0 0 {name=Cw_PICK_B value='cwire*cfac' m=1}
C {lab_pin.sym} 260 1970 0 0 {name=l316 lab=PICK_B}
C {lab_pin.sym} 260 2030 0 0 {name=l317 lab=VSS}
C {capa.sym} 520 2000 0 0 {name=Cw_AOI_MID value='cwire*cfac' m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l319 lab=AOI_MID}
C {lab_pin.sym} 520 2030 0 0 {name=l320 lab=VSS}
C {capa.sym} 780 2000 0 0 {name=Cw_A value='cwire*cfac' m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l322 lab=A}
C {lab_pin.sym} 780 2030 0 0 {name=l323 lab=VSS}
C {capa.sym} 1040 2000 0 0 {name=Cw_MUX_B value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l325 lab=MUX_B}
C {lab_pin.sym} 1040 2030 0 0 {name=l326 lab=VSS}
C {capa.sym} 1300 2000 0 0 {name=Cw_B value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l328 lab=B}
C {lab_pin.sym} 1300 2030 0 0 {name=l329 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=Cw_AOI_A value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l331 lab=AOI_A}
C {lab_pin.sym} 0 2230 0 0 {name=l332 lab=VSS}
C {capa.sym} 260 2200 0 0 {name=Cw_AOI_B value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l334 lab=AOI_B}
C {lab_pin.sym} 260 2230 0 0 {name=l335 lab=VSS}
C {capa.sym} 520 2200 0 0 {name=Cw_OUT_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l337 lab=OUT_PU}
C {lab_pin.sym} 520 2230 0 0 {name=l338 lab=VSS}
C {capa.sym} 780 2200 0 0 {name=Cw_Y value='cwire*cfac' m=1}
C {lab_pin.sym} 780 2170 0 0 {name=l340 lab=Y}
C {lab_pin.sym} 780 2230 0 0 {name=l341 lab=VSS}
C {capa.sym} 1040 2200 0 0 {name=Cw_OUT_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l343 lab=OUT_PD}
C {lab_pin.sym} 1040 2230 0 0 {name=l344 lab=VSS}
C {capa.sym} 1300 2200 0 0 {name=Cw_YB value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l346 lab=YB}
C {lab_pin.sym} 1300 2230 0 0 {name=l347 lab=VSS}
C {capa.sym} 0 2400 0 0 {name=Cw_OKEEP_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l349 lab=OKEEP_PU}
C {lab_pin.sym} 0 2430 0 0 {name=l350 lab=VSS}
C {capa.sym} 260 2400 0 0 {name=Cw_OKEEP_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 260 2370 0 0 {name=l352 lab=OKEEP_PD}
C {lab_pin.sym} 260 2430 0 0 {name=l353 lab=VSS}
C {capa.sym} 260 1800 0 0 {name=Cw_PICK_PU value='cwire*cfac' m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l379 lab=PICK_PU}
C {lab_pin.sym} 260 1830 0 0 {name=l380 lab=VSS}
C {capa.sym} 780 1800 0 0 {name=Cw_PICK_PD value='cwire*cfac' m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l381 lab=PICK_PD}
C {lab_pin.sym} 780 1830 0 0 {name=l382 lab=VSS}
