v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
L 7 -120 -40 -100 -40 {}
T {vdd} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 7 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=dp dir=inout}
L 7 -120 0 -100 0 {}
T {dp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=dn dir=inout}
L 7 -120 20 -100 20 {}
T {dn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibsq dir=inout}
L 7 -120 40 -100 40 {}
T {ibsq} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=clk dir=inout}
L 7 100 -40 120 -40 {}
T {clk} 95 -46 0 1 0.2 0.2 {}
