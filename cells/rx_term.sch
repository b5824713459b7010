v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rx_term.sch   termination, pad load and VCM divider
------------------------------------------------------------} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=RXP}
C {iopin.sym} -300 30 0 0 {name=p1 lab=RXN}
C {opin.sym} -300 60 0 0 {name=p2 lab=VCM}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 value='50*rfac' m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RXP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCM}
T {termination: 50 ohm per leg} 10 40 0 0 0.18 0.18 {}
C {res.sym} 260 0 0 0 {name=R2 value='50*rfac' m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=RXN}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VCM}
T {termination: 50 ohm per leg} 270 40 0 0 0.18 0.18 {}
C {capa.sym} 520 0 0 0 {name=C1 value='200f*cfac' m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=RXP}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=VSS}
T {pad and ESD load of RXP} 530 40 0 0 0.18 0.18 {}
C {capa.sym} 780 0 0 0 {name=C2 value='200f*cfac' m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=RXN}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=VSS}
T {pad and ESD load of RXN} 790 40 0 0 0.18 0.18 {}
C {res.sym} 1040 0 0 0 {name=R3 value='2.8k*rfac' m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=VCM}
T {divider top: 0.28 of 10k, 70 uA} 1050 40 0 0 0.18 0.18 {}
C {res.sym} 1300 0 0 0 {name=R4 value='7.2k*rfac' m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=VSS}
T {divider bottom: VCM at 0.72 VDD} 1310 40 0 0 0.18 0.18 {}
C {capa.sym} 0 200 0 0 {name=C3 value='2p*cfac' m=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=VCM}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=VSS}
T {VCM decap: 40 MHz corner on the 2k divider} 10 240 0 0 0.18 0.18 {}
C {capa.sym} 260 200 0 0 {name=Cw_RXP value='cwire*cfac' m=1}
C {lab_pin.sym} 260 170 0 0 {name=l29 lab=RXP}
C {lab_pin.sym} 260 230 0 0 {name=l30 lab=VSS}
C {capa.sym} 520 200 0 0 {name=Cw_VCM value='cwire*cfac' m=1}
C {lab_pin.sym} 520 170 0 0 {name=l32 lab=VCM}
C {lab_pin.sym} 520 230 0 0 {name=l33 lab=VSS}
C {capa.sym} 780 200 0 0 {name=Cw_RXN value='cwire*cfac' m=1}
C {lab_pin.sym} 780 170 0 0 {name=l35 lab=RXN}
C {lab_pin.sym} 780 230 0 0 {name=l36 lab=VSS}
