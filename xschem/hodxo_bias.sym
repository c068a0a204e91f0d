v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.25 0.25 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdd dir=inout}
L 7 -120 -50 -100 -50 {}
T {vdd} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vss dir=inout}
L 7 -120 -30 -100 -30 {}
T {vss} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vgb dir=inout}
L 7 100 -50 120 -50 {}
T {vgb} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=iclamp dir=inout}
L 7 100 -30 120 -30 {}
T {iclamp} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=ibset dir=inout}
L 7 100 -10 120 -10 {}
T {ibset} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ibsq dir=inout}
L 7 100 10 120 10 {}
T {ibsq} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ibota dir=inout}
L 7 100 30 120 30 {}
T {ibota} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ibdet dir=inout}
L 7 100 50 120 50 {}
T {ibdet} 95 44 0 1 0.2 0.2 {}
