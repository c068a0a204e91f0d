v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {own p-well, body tied to the sources:
VSB holds over supply} -480 -400 0 0 0.2 0.2 {}
T {Magic extracts no isolbox device, so LVS cannot match one.
The isolated p-well is drawn in the layout.} 0 -400 0 0 0.2 0.2 {}
T {COUPLING AND GATE BIAS} -130 104 0 0 0.4 0.4 {}
T {k = Cc/(Cc + Cgate) near 0.85} -130 134 0 0 0.2 0.2 {}
T {PAIR} 540 -90 0 0 0.4 0.4 {}
T {the pair runs near the bias multiplier's density,
so gm tracks 1/R of the rppd reference} 540 -60 0 0 0.2 0.2 {}
T {LOADS} 540 -300 0 0 0.4 0.4 {}
T {same rppd as the bias reference, so gm RL tracks;
RL CL above the multivibrator bound 2 Cp (k RL - 1/gm)} 540 -270 0 0 0.2 0.2 {}
T {TAILS} 540 180 0 0 0.4 0.4 {}
T {x20 of itail each; L 1u, the pair's 1.6 V of Vds pays for degeneration} 540 210 0 0 0.2 0.2 {}
T {600 ohm under each sink, 12k under the master:
gm Rs near 2 cuts the sink noise; more drop leaves
the sinks in triode at ss, 3.0 V, 125 C and spoils pushing} 540 290 0 0 0.2 0.2 {}
T {M1, M2: 360/0.45, 36 fingers; 2.0 uA/um at the start-up tail,
near the multiplier's 1.9, gm 8 to 10 mS} 290 30 0 0 0.16 0.16 {layer=4}
T {R1, R2: 59k rhigh, well to the sources at DC only} 510 70 0 0 0.16 0.16 {layer=4}
T {C1, C2: 2.4 pF; k near 0.85 against the pair's gate} 170 -120 0 0 0.16 0.16 {layer=4}
T {R3, R4: 118k rhigh; Rb Cc corner 0.56 MHz, f0/137} 170 60 0 0 0.16 0.16 {layer=4}
T {R5, R6: RL 795 ohm rppd, as the bias R1} 290 -220 0 0 0.16 0.16 {layer=4}
T {C3, C4: CL 1.54 pF;
RL CL above the bound} 390 -220 0 0 0.16 0.16 {layer=4}
T {M3, M4: 200/1, 20 fingers; x20 of M5} 290 250 0 0 0.16 0.16 {layer=4}
T {R8, R9: 606 ohm rppd, gm Rs near 2} 290 350 0 0 0.16 0.16 {layer=4}
T {M5: 10/1, the sink unit} 20 400 0 0 0.16 0.16 {layer=4}
T {R7: 2.6k rppd} 30 220 0 0 0.16 0.16 {layer=4}
T {C5: 0.6 pF; with the sink gates
keeps the master's noise off 2 f0} 130 220 0 0 0.16 0.16 {layer=4}
T {R10: 12k rppd, 20 x R8} 30 490 0 0 0.16 0.16 {layer=4}
T {the master drop lifts itail about 0.3 V, so vref sits near 1.65 V} 130 455 0 0 0.2 0.2 {}
N -260 0 -480 0 {lab=pw}
N -480 0 -480 20 {lab=pw}
N -480 0 -480 -340 {lab=pw}
N -480 -340 480 -340 {lab=pw}
N 480 -340 480 0 {lab=pw}
N 480 0 260 0 {lab=pw}
N 480 0 480 20 {lab=pw}
N -480 80 -480 100 {lab=xp}
N -480 100 -260 100 {lab=xp}
N 480 80 480 100 {lab=xn}
N 480 100 260 100 {lab=xn}
N -260 30 -260 100 {lab=xp}
N -260 100 -260 140 {lab=xp}
N -260 140 -260 190 {lab=xp}
N 260 30 260 100 {lab=xn}
N 260 100 260 140 {lab=xn}
N 260 140 260 190 {lab=xn}
N -260 140 -220 140 {lab=xp}
N 260 140 220 140 {lab=xn}
N -220 0 -140 0 {lab=g1}
N -140 -40 -140 0 {lab=g1}
N 220 0 140 0 {lab=g2}
N 140 -40 140 0 {lab=g2}
N -140 -100 -140 -140 {lab=dn}
N -140 -140 260 -140 {lab=dn}
N 140 -100 140 -160 {lab=dp}
N 140 -160 -260 -160 {lab=dp}
N -140 60 -140 80 {lab=vgb}
N 140 60 140 80 {lab=vgb}
N -180 80 -140 80 {lab=vgb}
N -140 80 140 80 {lab=vgb}
N -260 -30 -260 -100 {lab=dp}
N -260 -100 -260 -160 {lab=dp}
N -260 -160 -260 -220 {lab=dp}
N -360 -220 -260 -220 {lab=dp}
N -260 -100 -300 -100 {lab=dp}
N 260 -30 260 -100 {lab=dn}
N 260 -100 260 -140 {lab=dn}
N 260 -140 260 -220 {lab=dn}
N 360 -220 260 -220 {lab=dn}
N 260 -100 300 -100 {lab=dn}
N -400 -280 -360 -280 {lab=vdd}
N -360 -280 -260 -280 {lab=vdd}
N -260 -280 260 -280 {lab=vdd}
N 260 -280 360 -280 {lab=vdd}
N -220 220 0 220 {lab=tg}
N 0 220 100 220 {lab=tg}
N 100 220 220 220 {lab=tg}
N -260 250 -260 290 {lab=sinkp}
N 260 250 260 290 {lab=sinkn}
N -260 350 -260 370 {lab=vss}
N 260 350 260 370 {lab=vss}
N -260 220 -340 220 {lab=vss}
N 260 220 340 220 {lab=vss}
N 0 280 0 310 {lab=itail}
N 0 310 0 330 {lab=itail}
N -40 360 -60 360 {lab=itail}
N -60 360 -60 310 {lab=itail}
N -60 310 0 310 {lab=itail}
N -60 310 -100 310 {lab=itail}
N 0 360 80 360 {lab=vss}
N 0 390 0 430 {lab=master}
N 0 490 0 510 {lab=vss}
N 100 280 100 300 {lab=vss}
C {iopin.sym} -800 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 -270 0 1 {name=p2 lab=vss}
C {iopin.sym} -800 -240 0 1 {name=p3 lab=xp}
C {iopin.sym} -800 -210 0 1 {name=p4 lab=xn}
C {opin.sym} -800 -180 0 0 {name=p5 lab=dp}
C {opin.sym} -800 -150 0 0 {name=p6 lab=dn}
C {ipin.sym} -800 -120 0 0 {name=p7 lab=itail}
C {ipin.sym} -800 -90 0 0 {name=p8 lab=vgb}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 0 0 1 {name=M1
l=0.45u
w=360u
ng=36
m=1
model=sg13_hv_nmos
spiceprefix=X
as=71.4p
ad=68.4p
ps=394.28u
pd=373.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2
l=0.45u
w=360u
ng=36
m=1
model=sg13_hv_nmos
spiceprefix=X
as=71.4p
ad=68.4p
ps=394.28u
pd=373.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/rhigh.sym} -480 50 2 0 {name=R1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 480 50 2 1 {name=R2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -140 -70 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 140 -70 0 1 {name=C2
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -140 30 2 1 {name=R3
w=0.5e-6
l=40e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 140 30 2 0 {name=R4
w=0.5e-6
l=40e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -260 -250 0 0 {name=R5
w=4e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -360 -250 0 1 {name=C3
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 260 -250 0 1 {name=R6
w=4e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 360 -250 0 0 {name=C4
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 220 0 1 {name=M3
l=1u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
as=41p
ad=38p
ps=228.2u
pd=207.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 220 0 0 {name=M4
l=1u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
as=41p
ad=38p
ps=228.2u
pd=207.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/rppd.sym} -260 320 0 1 {name=R8
w=4e-6
l=9.07e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 260 320 0 0 {name=R9
w=4e-6
l=9.07e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 360 0 0 {name=M5
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.4p
ad=3.4p
ps=20.68u
pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/rppd.sym} 0 250 2 0 {name=R7
w=1e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=C5
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R10
w=1e-6
l=46.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -220 140 2 0 {name=l1 lab=xp}
C {lab_pin.sym} 220 140 0 0 {name=l2 lab=xn}
C {lab_pin.sym} -180 80 0 0 {name=l3 lab=vgb}
C {lab_pin.sym} -300 -100 0 0 {name=l4 lab=dp}
C {lab_pin.sym} 300 -100 2 0 {name=l5 lab=dn}
C {lab_pin.sym} -400 -280 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -260 370 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 370 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -340 220 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 340 220 2 0 {name=l10 lab=vss}
C {lab_pin.sym} -100 310 0 0 {name=l11 lab=itail}
C {lab_pin.sym} 80 360 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 0 510 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 100 300 2 0 {name=l14 lab=vss}
C {lab_wire.sym} 0 -340 0 0 {name=l15 lab=pw}
C {lab_wire.sym} -180 0 0 0 {name=l16 lab=g1}
C {lab_wire.sym} 180 0 0 1 {name=l17 lab=g2}
C {lab_wire.sym} -100 220 0 0 {name=l18 lab=tg}
C {lab_wire.sym} -260 270 0 1 {name=l19 lab=sinkp}
C {lab_wire.sym} 260 270 0 0 {name=l20 lab=sinkn}
C {lab_wire.sym} 0 410 0 0 {name=l21 lab=master}
