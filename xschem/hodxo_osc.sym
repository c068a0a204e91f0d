v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vdd dir=inout}
L 7 -140 -80 -120 -80 {}
T {vdd} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=vss dir=inout}
L 7 -140 80 -120 80 {}
T {vss} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=xp dir=inout}
L 7 120 -60 140 -60 {}
T {xp} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=xn dir=inout}
L 7 120 -40 140 -40 {}
T {xn} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=dp dir=out}
L 7 120 0 140 0 {}
T {dp} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=dn dir=out}
L 7 120 20 140 20 {}
T {dn} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=itail dir=in}
L 7 -140 20 -120 20 {}
T {itail} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vgb dir=in}
L 7 -140 -20 -120 -20 {}
T {vgb} -115 -26 0 0 0.2 0.2 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
