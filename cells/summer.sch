v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
summer.sch   DFE summer, resistor loads
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=INN}
C {opin.sym} -300 60 0 0 {name=p2 lab=OUTP}
C {opin.sym} -300 90 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NB}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input: 160 fins at 3.1 uA per fin for gain 1.6 at ss} -20 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 260 0 0 0 {name=N2 model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=INN}
C {lab_pin.sym} 280 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VSS}
T {input: 160 fins at 3.1 uA per fin for gain 1.6 at ss} 240 40 0 0 0.18 0.18 {}
C {nmos_lvt.sym} 520 0 0 0 {name=N3 model=nmos_lvt nfin=208 l=20n}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=VSS}
T {tail: 208 fins for 1.0 mA at its 0.26 V drain} 500 40 0 0 0.18 0.18 {}
C {res.sym} 780 0 0 0 {name=R1 value='214*rfac' m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 780 30 0 0 {name=l20 lab=OUTP}
T {load: CM 0.458 V at ss with every DAC current} 790 40 0 0 0.18 0.18 {}
C {res.sym} 1040 0 0 0 {name=R2 value='214*rfac' m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1040 30 0 0 {name=l24 lab=OUTN}
T {load: CM 0.458 V at ss with every DAC current} 1050 40 0 0 0.18 0.18 {}
C {capa.sym} 1300 0 0 0 {name=Cw_OUTN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 1300 30 0 0 {name=l28 lab=VSS}
C {capa.sym} 0 200 0 0 {name=Cw_INP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 0 170 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 0 230 0 0 {name=l31 lab=VSS}
C {capa.sym} 260 200 0 0 {name=Cw_TAIL value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 260 170 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 260 230 0 0 {name=l34 lab=VSS}
C {capa.sym} 520 200 0 0 {name=Cw_OUTP value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 520 170 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} 520 230 0 0 {name=l37 lab=VSS}
C {capa.sym} 780 200 0 0 {name=Cw_INN value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 780 170 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 780 230 0 0 {name=l40 lab=VSS}
C {capa.sym} 1040 200 0 0 {name=Cw_NB value='cwire*cfac*wload' m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1040 230 0 0 {name=l43 lab=VSS}
