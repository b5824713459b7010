v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ctle.sch   source-degenerated CTLE, split tails
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=INN}
C {opin.sym} -300 60 0 0 {name=p2 lab=OUTP}
C {opin.sym} -300 90 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NB}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=240 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input: 240 fins at 4.2 uA per fin, gm 15.6 mS} -20 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 0 0 0 {name=N2 model=nmos_lvt nfin=240 l=20n}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=INN}
C {lab_pin.sym} 280 30 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VSS}
T {input: 240 fins at 4.2 uA per fin, gm 15.6 mS} 240 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N3 model=nmos_lvt nfin=217 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=SP}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VSS}
T {split tail: 217 fins for 1.0 mA at its 0.18 V drain} 500 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 780 0 0 0 {name=N4 model=nmos_lvt nfin=217 l=20n}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=VSS}
T {split tail: 217 fins for 1.0 mA at its 0.18 V drain} 760 40 0 0 0.18 0.18 {}
C {res.sym} 1040 0 0 0 {name=R1 value='135*rfac' m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1040 30 0 0 {name=l26 lab=OUTP}
T {load: CM 0.52 V at ss} 1050 40 0 0 0.18 0.18 {}
C {res.sym} 1300 0 0 0 {name=R2 value='135*rfac' m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1300 30 0 0 {name=l30 lab=OUTN}
T {load: CM 0.52 V at ss} 1310 40 0 0 0.18 0.18 {}
C {res.sym} 0 200 0 0 {name=R3 value='470*rfac' m=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=SN}
T {degeneration: 1 + gm Rs/2 = 4.7} 10 240 0 0 0.18 0.18 {}
C {capa.sym} 260 200 0 0 {name=C1 value='220f*cfac' m=1}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=SP}
C {lab_pin.sym} 260 230 0 0 {name=l38 lab=SN}
T {zero: 1.5 GHz with Rs, 8 dB peaking at 7 GHz} 270 240 0 0 0.18 0.18 {}
C {capa.sym} 520 200 0 0 {name=Cw_OUTN value='cwire*cfac' m=1}
C {lab_pin.sym} 520 170 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 520 230 0 0 {name=l42 lab=VSS}
C {capa.sym} 780 200 0 0 {name=Cw_INP value='cwire*cfac' m=1}
C {lab_pin.sym} 780 170 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 780 230 0 0 {name=l45 lab=VSS}
C {capa.sym} 1040 200 0 0 {name=Cw_SP value='cwire*cfac' m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l47 lab=SP}
C {lab_pin.sym} 1040 230 0 0 {name=l48 lab=VSS}
C {capa.sym} 1300 200 0 0 {name=Cw_OUTP value='cwire*cfac' m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=VSS}
C {capa.sym} 0 400 0 0 {name=Cw_INN value='cwire*cfac' m=1}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=INN}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=VSS}
C {capa.sym} 260 400 0 0 {name=Cw_SN value='cwire*cfac' m=1}
C {lab_pin.sym} 260 370 0 0 {name=l56 lab=SN}
C {lab_pin.sym} 260 430 0 0 {name=l57 lab=VSS}
C {capa.sym} 520 400 0 0 {name=Cw_NB value='cwire*cfac' m=1}
C {lab_pin.sym} 520 370 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 520 430 0 0 {name=l60 lab=VSS}
