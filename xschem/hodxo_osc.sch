v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAIR} 0 -360 0 0 0.4 0.4 {}
T {1.9 uA/um at start-up, the bias multiplier's density,
so gm tracks 1/R of the rppd reference} -40 -330 0 0 0.2 0.2 {}
T {own p-well, body tied to the sources:
VSB holds over supply} 320 -330 0 0 0.2 0.2 {}
T {COUPLING AND GATE BIAS} 0 -40 0 0 0.4 0.4 {}
T {k = Cc/(Cc + Cgate) near 0.85} 0 -20 0 0 0.2 0.2 {}
T {Rb Cc well below f0/1000} 330 -20 0 0 0.2 0.2 {}
T {LOADS} 0 260 0 0 0.4 0.4 {}
T {same rppd as the bias reference, so gm RL tracks;
RL CL above the multivibrator bound 2 Cp (k RL - 1/gm)} 0 280 0 0 0.2 0.2 {}
T {TAILS} 0 560 0 0 0.4 0.4 {}
T {x20 of itail each; L 1u, the pair's 1.8 V of Vds pays for degeneration} 0 580 0 0 0.2 0.2 {}
T {600 ohm under each sink, 12k under the master:
gm Rs near 2 cuts the sink noise; more drop leaves
the sinks in triode at ss, 3.0 V, 125 C and spoils pushing} 0 780 0 0 0.2 0.2 {}
T {the master drop lifts itail about 0.3 V, so vref sits near 1.65 V} 0 940 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=xp}
C {iopin.sym} -300 -210 0 1 {name=p4 lab=xn}
C {opin.sym} -300 -180 0 0 {name=p5 lab=dp}
C {opin.sym} -300 -150 0 0 {name=p6 lab=dn}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=itail}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=vgb}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -200 0 0 {name=M1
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
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=dp}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 60 -170 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 60 -200 0 1 {name=l4 lab=pw}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2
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
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=pw}
C {sg13g2_pr/isolbox.sym} 360 -200 0 0 {name=D1
model=isolbox
l=60u
w=40u
spiceprefix=X
}
C {lab_pin.sym} 360 -260 0 1 {name=l9 lab=pw}
C {lab_pin.sym} 360 -200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 360 -140 0 1 {name=l11 lab=vss}
C {sg13g2_pr/rhigh.sym} 480 -200 0 0 {name=R1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 -230 0 1 {name=l12 lab=xp}
C {lab_pin.sym} 480 -170 0 1 {name=l13 lab=pw}
C {sg13g2_pr/rhigh.sym} 580 -200 0 0 {name=R2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 580 -230 0 1 {name=l14 lab=xn}
C {lab_pin.sym} 580 -170 0 1 {name=l15 lab=pw}
C {sg13g2_pr/cap_cmim.sym} 40 100 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 70 0 1 {name=l16 lab=dn}
C {lab_pin.sym} 40 130 0 1 {name=l17 lab=g1}
C {sg13g2_pr/cap_cmim.sym} 160 100 0 0 {name=C2
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 160 70 0 1 {name=l18 lab=dp}
C {lab_pin.sym} 160 130 0 1 {name=l19 lab=g2}
C {sg13g2_pr/rhigh.sym} 360 100 0 0 {name=R3
w=0.5e-6
l=40e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 70 0 1 {name=l20 lab=vgb}
C {lab_pin.sym} 360 130 0 1 {name=l21 lab=g1}
C {sg13g2_pr/rhigh.sym} 480 100 0 0 {name=R4
w=0.5e-6
l=40e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 70 0 1 {name=l22 lab=vgb}
C {lab_pin.sym} 480 130 0 1 {name=l23 lab=g2}
C {sg13g2_pr/rppd.sym} 40 400 0 0 {name=R5
w=4e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 370 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 40 430 0 1 {name=l25 lab=dp}
C {sg13g2_pr/rppd.sym} 160 400 0 0 {name=R6
w=4e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 160 370 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 160 430 0 1 {name=l27 lab=dn}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C3
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 370 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 300 430 0 1 {name=l29 lab=dp}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=C4
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=dn}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 700 0 0 {name=M3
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
C {lab_pin.sym} 60 670 0 1 {name=l32 lab=xp}
C {lab_pin.sym} 20 700 0 0 {name=l33 lab=tg}
C {lab_pin.sym} 60 730 0 1 {name=l34 lab=sinkp}
C {lab_pin.sym} 60 700 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=M4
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
C {lab_pin.sym} 220 670 0 1 {name=l36 lab=xn}
C {lab_pin.sym} 180 700 0 0 {name=l37 lab=tg}
C {lab_pin.sym} 220 730 0 1 {name=l38 lab=sinkn}
C {lab_pin.sym} 220 700 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 700 0 0 {name=M5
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
C {lab_pin.sym} 380 670 0 1 {name=l40 lab=itail}
C {lab_pin.sym} 340 700 0 0 {name=l41 lab=itail}
C {lab_pin.sym} 380 730 0 1 {name=l42 lab=master}
C {lab_pin.sym} 380 700 0 1 {name=l43 lab=vss}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=R7
w=1e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 670 0 1 {name=l44 lab=itail}
C {lab_pin.sym} 500 730 0 1 {name=l45 lab=tg}
C {sg13g2_pr/cap_cmim.sym} 620 700 0 0 {name=C5
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 1 {name=l46 lab=tg}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 40 860 0 0 {name=R8
w=4e-6
l=9.07e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 830 0 1 {name=l48 lab=sinkp}
C {lab_pin.sym} 40 890 0 1 {name=l49 lab=vss}
C {sg13g2_pr/rppd.sym} 200 860 0 0 {name=R9
w=4e-6
l=9.07e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 830 0 1 {name=l50 lab=sinkn}
C {lab_pin.sym} 200 890 0 1 {name=l51 lab=vss}
C {sg13g2_pr/rppd.sym} 360 860 0 0 {name=R10
w=1e-6
l=46.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 830 0 1 {name=l52 lab=master}
C {lab_pin.sym} 360 890 0 1 {name=l53 lab=vss}
