v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 10 60 10 {}
L 4 -60 -90 -60 10 {}
L 4 60 -90 60 10 {}
L 7 -80 -70 -60 -70 {}
T {vdd} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdd dir=inout}
L 7 -80 -50 -60 -50 {}
T {vss} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
L 7 -80 -30 -60 -30 {}
T {dp} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=dp dir=in}
L 7 -80 -10 -60 -10 {}
T {dn} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=dn dir=in}
L 7 60 -70 80 -70 {}
T {ibdet} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ibdet dir=in}
L 7 60 -50 80 -50 {}
T {ibset} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=ibset dir=in}
L 7 60 -30 80 -30 {}
T {vpk} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vpk dir=out}
T {@symname} -50 15 0 0 0.2 0.2 {}
T {@name} -50 -110 0 0 0.2 0.2 {}
