v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=nmos
format="@name @pinlist @model nfin=@nfin l=@l asej='918e-18*@nfin ' adej='918e-18*@nfin ' psej='68e-9+54e-9*@nfin ' pdej='68e-9+54e-9*@nfin '"
template="name=N1 model=nmos_lvt nfin=1 l=20n"
}
V {}
S {}
E {}
L 4 -20 0 -6 0 {}
L 4 -6 -16 -6 16 {}
L 4 4 -20 4 20 {}
L 4 4 -20 20 -20 {}
L 4 4 20 20 20 {}
L 4 20 -30 20 -20 {}
L 4 20 20 20 30 {}
L 4 4 0 20 0 {}
L 4 10 20 20 20 {}
L 4 14 16 20 20 {}
L 4 14 24 20 20 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 24 6 0 0 0.2 0.2 {}
T {@model nfin=@nfin} 24 -16 0 0 0.2 0.2 {}
T {S/D junction per side: nfin x 27 nm fin pitch by 34 nm (54 nm gate pitch less 20 nm gate)} 24 36 0 0 0.15 0.15 {}
