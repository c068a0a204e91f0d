v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSP
l=20u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 30 20 50 {lab=vs}
C {devices/lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=vs}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} -30 85 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MSU
l=1u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 490 20 470 {lab=vbp}
C {devices/lab_pin.sym} 20 470 3 0 {name=l5 sig_type=std_logic lab=vbp}
N -20 520 -40 520 {lab=vs}
C {devices/lab_pin.sym} -40 520 0 0 {name=l6 sig_type=std_logic lab=vs}
N 20 550 20 570 {lab=vbn}
C {devices/lab_pin.sym} 20 570 1 0 {name=l7 sig_type=std_logic lab=vbn}
N 20 520 40 520 {lab=vss}
C {devices/lab_pin.sym} 40 520 2 0 {name=l8 sig_type=std_logic lab=vss}
T {kicks both mirrors, off once running} -30 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MSN
l=0.45u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 750 20 730 {lab=vs}
C {devices/lab_pin.sym} 20 730 3 0 {name=l9 sig_type=std_logic lab=vs}
N -20 780 -40 780 {lab=vbn}
C {devices/lab_pin.sym} -40 780 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 20 810 20 830 {lab=vss}
C {devices/lab_pin.sym} 20 830 1 0 {name=l11 sig_type=std_logic lab=vss}
N 20 780 40 780 {lab=vss}
C {devices/lab_pin.sym} 40 780 2 0 {name=l12 sig_type=std_logic lab=vss}
T {pulls vs low when running} -30 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MP1
l=2u
w=40u
ng=10
m=1
as=8.8p
ad=7.6p
ps=52.4u
pd=43.8u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 340 30 340 50 {lab=p1}
C {devices/lab_pin.sym} 340 50 1 0 {name=l13 sig_type=std_logic lab=p1}
N 300 0 280 0 {lab=vbp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 340 -30 340 -50 {lab=vdd}
C {devices/lab_pin.sym} 340 -50 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 340 0 360 0 {lab=vdd}
C {devices/lab_pin.sym} 360 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {4u fingers, L 2u for matching} 290 85 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MPC1
l=1u
w=40u
ng=10
m=1
as=8.8p
ad=7.6p
ps=52.4u
pd=43.8u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 340 290 340 310 {lab=va}
C {devices/lab_pin.sym} 340 310 1 0 {name=l17 sig_type=std_logic lab=va}
N 300 260 280 260 {lab=vpc}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 sig_type=std_logic lab=vpc}
N 340 230 340 210 {lab=p1}
C {devices/lab_pin.sym} 340 210 3 0 {name=l19 sig_type=std_logic lab=p1}
N 340 260 360 260 {lab=vdd}
C {devices/lab_pin.sym} 360 260 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MNC1
l=1u
w=9u
ng=1
m=1
as=3.06p
ad=3.06p
ps=18.68u
pd=18.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 340 490 340 470 {lab=va}
C {devices/lab_pin.sym} 340 470 3 0 {name=l21 sig_type=std_logic lab=va}
N 300 520 280 520 {lab=va}
C {devices/lab_pin.sym} 280 520 0 0 {name=l22 sig_type=std_logic lab=va}
N 340 550 340 570 {lab=vbn}
C {devices/lab_pin.sym} 340 570 1 0 {name=l23 sig_type=std_logic lab=vbn}
N 340 520 360 520 {lab=vss}
C {devices/lab_pin.sym} 360 520 2 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode gate for MNC2} 290 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=MN1
l=0.45u
w=9u
ng=1
m=1
as=3.06p
ad=3.06p
ps=18.68u
pd=18.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 340 750 340 730 {lab=vbn}
C {devices/lab_pin.sym} 340 730 3 0 {name=l25 sig_type=std_logic lab=vbn}
N 300 780 280 780 {lab=vbn}
C {devices/lab_pin.sym} 280 780 0 0 {name=l26 sig_type=std_logic lab=vbn}
N 340 810 340 830 {lab=vss}
C {devices/lab_pin.sym} 340 830 1 0 {name=l27 sig_type=std_logic lab=vss}
N 340 780 360 780 {lab=vss}
C {devices/lab_pin.sym} 360 780 2 0 {name=l28 sig_type=std_logic lab=vss}
T {unit: 1.875 uA/um at L 0.45u, as the pair} 290 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MP2
l=2u
w=40u
ng=10
m=1
as=8.8p
ad=7.6p
ps=52.4u
pd=43.8u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 660 30 660 50 {lab=p2}
C {devices/lab_pin.sym} 660 50 1 0 {name=l29 sig_type=std_logic lab=p2}
N 620 0 600 0 {lab=vbp}
C {devices/lab_pin.sym} 600 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
N 660 -30 660 -50 {lab=vdd}
C {devices/lab_pin.sym} 660 -50 3 0 {name=l31 sig_type=std_logic lab=vdd}
N 660 0 680 0 {lab=vdd}
C {devices/lab_pin.sym} 680 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=MPC2
l=1u
w=40u
ng=10
m=1
as=8.8p
ad=7.6p
ps=52.4u
pd=43.8u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 660 290 660 310 {lab=vbp}
C {devices/lab_pin.sym} 660 310 1 0 {name=l33 sig_type=std_logic lab=vbp}
N 620 260 600 260 {lab=vpc}
C {devices/lab_pin.sym} 600 260 0 0 {name=l34 sig_type=std_logic lab=vpc}
N 660 230 660 210 {lab=p2}
C {devices/lab_pin.sym} 660 210 3 0 {name=l35 sig_type=std_logic lab=p2}
N 660 260 680 260 {lab=vdd}
C {devices/lab_pin.sym} 680 260 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MNC2
l=1u
w=9u
ng=1
m=1
as=3.06p
ad=3.06p
ps=18.68u
pd=18.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 660 490 660 470 {lab=vbp}
C {devices/lab_pin.sym} 660 470 3 0 {name=l37 sig_type=std_logic lab=vbp}
N 620 520 600 520 {lab=va}
C {devices/lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=va}
N 660 550 660 570 {lab=n2}
C {devices/lab_pin.sym} 660 570 1 0 {name=l39 sig_type=std_logic lab=n2}
N 660 520 680 520 {lab=vss}
C {devices/lab_pin.sym} 680 520 2 0 {name=l40 sig_type=std_logic lab=vss}
T {holds MN2 Vds against vdd} 610 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MN2
l=0.45u
w=36u
ng=4
m=1
as=9.54p
ad=6.84p
ps=56.12u
pd=37.52u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 660 750 660 730 {lab=n2}
C {devices/lab_pin.sym} 660 730 3 0 {name=l41 sig_type=std_logic lab=n2}
N 620 780 600 780 {lab=vbn}
C {devices/lab_pin.sym} 600 780 0 0 {name=l42 sig_type=std_logic lab=vbn}
N 660 810 660 830 {lab=r2}
C {devices/lab_pin.sym} 660 830 1 0 {name=l43 sig_type=std_logic lab=r2}
N 660 780 680 780 {lab=vss}
C {devices/lab_pin.sym} 680 780 2 0 {name=l44 sig_type=std_logic lab=vss}
T {K = 4} 610 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=R1
w=2u
l=29.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 640 1010 640 990 {lab=r2}
C {devices/lab_pin.sym} 640 990 3 0 {name=l45 sig_type=std_logic lab=r2}
N 640 1070 640 1090 {lab=vss}
C {devices/lab_pin.sym} 640 1090 1 0 {name=l46 sig_type=std_logic lab=vss}
T {gm = 1/R, same rppd as the pair loads} 610 1125 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPB
l=2u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 30 980 50 {lab=vpc}
C {devices/lab_pin.sym} 980 50 1 0 {name=l47 sig_type=std_logic lab=vpc}
N 940 0 920 0 {lab=vpc}
C {devices/lab_pin.sym} 920 0 0 0 {name=l48 sig_type=std_logic lab=vpc}
N 980 -30 980 -50 {lab=vdd}
C {devices/lab_pin.sym} 980 -50 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 980 0 1000 0 {lab=vdd}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {mirror Vsd near 0.4 V} 930 85 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=MNB
l=0.45u
w=2.25u
ng=1
m=1
as=0.765p
ad=0.765p
ps=5.18u
pd=5.18u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 750 980 730 {lab=vpc}
C {devices/lab_pin.sym} 980 730 3 0 {name=l51 sig_type=std_logic lab=vpc}
N 940 780 920 780 {lab=vbn}
C {devices/lab_pin.sym} 920 780 0 0 {name=l52 sig_type=std_logic lab=vbn}
N 980 810 980 830 {lab=vss}
C {devices/lab_pin.sym} 980 830 1 0 {name=l53 sig_type=std_logic lab=vss}
N 980 780 1000 780 {lab=vss}
C {devices/lab_pin.sym} 1000 780 2 0 {name=l54 sig_type=std_logic lab=vss}
T {Iref / 4} 930 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MP3
l=2u
w=92u
ng=23
m=1
as=18.08p
ad=18.08p
ps=105u
pd=105u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1300 30 1300 50 {lab=p3}
C {devices/lab_pin.sym} 1300 50 1 0 {name=l55 sig_type=std_logic lab=p3}
N 1260 0 1240 0 {lab=vbp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l56 sig_type=std_logic lab=vbp}
N 1300 -30 1300 -50 {lab=vdd}
C {devices/lab_pin.sym} 1300 -50 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 1300 0 1320 0 {lab=vdd}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {2.3 x Iref, 1.5 to 2.1 x the regulated tail} 1250 85 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=MPC3
l=1u
w=92u
ng=23
m=1
as=18.08p
ad=18.08p
ps=105u
pd=105u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1300 290 1300 310 {lab=iclamp}
C {devices/lab_pin.sym} 1300 310 1 0 {name=l59 sig_type=std_logic lab=iclamp}
N 1260 260 1240 260 {lab=vpc}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l60 sig_type=std_logic lab=vpc}
N 1300 230 1300 210 {lab=p3}
C {devices/lab_pin.sym} 1300 210 3 0 {name=l61 sig_type=std_logic lab=p3}
N 1300 260 1320 260 {lab=vdd}
C {devices/lab_pin.sym} 1320 260 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP4
l=2u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 30 1620 50 {lab=p4}
C {devices/lab_pin.sym} 1620 50 1 0 {name=l63 sig_type=std_logic lab=p4}
N 1580 0 1560 0 {lab=vbp}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l64 sig_type=std_logic lab=vbp}
N 1620 -30 1620 -50 {lab=vdd}
C {devices/lab_pin.sym} 1620 -50 3 0 {name=l65 sig_type=std_logic lab=vdd}
N 1620 0 1640 0 {lab=vdd}
C {devices/lab_pin.sym} 1640 0 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {0.6 x Iref} 1570 85 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MPC4
l=1u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 290 1620 310 {lab=ibset}
C {devices/lab_pin.sym} 1620 310 1 0 {name=l67 sig_type=std_logic lab=ibset}
N 1580 260 1560 260 {lab=vpc}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l68 sig_type=std_logic lab=vpc}
N 1620 230 1620 210 {lab=p4}
C {devices/lab_pin.sym} 1620 210 3 0 {name=l69 sig_type=std_logic lab=p4}
N 1620 260 1640 260 {lab=vdd}
C {devices/lab_pin.sym} 1640 260 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MP5
l=2u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1940 30 1940 50 {lab=p5}
C {devices/lab_pin.sym} 1940 50 1 0 {name=l71 sig_type=std_logic lab=p5}
N 1900 0 1880 0 {lab=vbp}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l72 sig_type=std_logic lab=vbp}
N 1940 -30 1940 -50 {lab=vdd}
C {devices/lab_pin.sym} 1940 -50 3 0 {name=l73 sig_type=std_logic lab=vdd}
N 1940 0 1960 0 {lab=vdd}
C {devices/lab_pin.sym} 1960 0 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 260 0 0 {name=MPC5
l=1u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1940 290 1940 310 {lab=ibsq}
C {devices/lab_pin.sym} 1940 310 1 0 {name=l75 sig_type=std_logic lab=ibsq}
N 1900 260 1880 260 {lab=vpc}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l76 sig_type=std_logic lab=vpc}
N 1940 230 1940 210 {lab=p5}
C {devices/lab_pin.sym} 1940 210 3 0 {name=l77 sig_type=std_logic lab=p5}
N 1940 260 1960 260 {lab=vdd}
C {devices/lab_pin.sym} 1960 260 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MP6
l=2u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 30 2260 50 {lab=p6}
C {devices/lab_pin.sym} 2260 50 1 0 {name=l79 sig_type=std_logic lab=p6}
N 2220 0 2200 0 {lab=vbp}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l80 sig_type=std_logic lab=vbp}
N 2260 -30 2260 -50 {lab=vdd}
C {devices/lab_pin.sym} 2260 -50 3 0 {name=l81 sig_type=std_logic lab=vdd}
N 2260 0 2280 0 {lab=vdd}
C {devices/lab_pin.sym} 2280 0 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 260 0 0 {name=MPC6
l=1u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 290 2260 310 {lab=ibota}
C {devices/lab_pin.sym} 2260 310 1 0 {name=l83 sig_type=std_logic lab=ibota}
N 2220 260 2200 260 {lab=vpc}
C {devices/lab_pin.sym} 2200 260 0 0 {name=l84 sig_type=std_logic lab=vpc}
N 2260 230 2260 210 {lab=p6}
C {devices/lab_pin.sym} 2260 210 3 0 {name=l85 sig_type=std_logic lab=p6}
N 2260 260 2280 260 {lab=vdd}
C {devices/lab_pin.sym} 2280 260 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 0 0 0 {name=MP7
l=2u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2580 30 2580 50 {lab=p7}
C {devices/lab_pin.sym} 2580 50 1 0 {name=l87 sig_type=std_logic lab=p7}
N 2540 0 2520 0 {lab=vbp}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l88 sig_type=std_logic lab=vbp}
N 2580 -30 2580 -50 {lab=vdd}
C {devices/lab_pin.sym} 2580 -50 3 0 {name=l89 sig_type=std_logic lab=vdd}
N 2580 0 2600 0 {lab=vdd}
C {devices/lab_pin.sym} 2600 0 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 260 0 0 {name=MPC7
l=1u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2580 290 2580 310 {lab=ibdet}
C {devices/lab_pin.sym} 2580 310 1 0 {name=l91 sig_type=std_logic lab=ibdet}
N 2540 260 2520 260 {lab=vpc}
C {devices/lab_pin.sym} 2520 260 0 0 {name=l92 sig_type=std_logic lab=vpc}
N 2580 230 2580 210 {lab=p7}
C {devices/lab_pin.sym} 2580 210 3 0 {name=l93 sig_type=std_logic lab=p7}
N 2580 260 2600 260 {lab=vdd}
C {devices/lab_pin.sym} 2600 260 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=MPG
l=2u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 30 2900 50 {lab=gx}
C {devices/lab_pin.sym} 2900 50 1 0 {name=l95 sig_type=std_logic lab=gx}
N 2860 0 2840 0 {lab=gx}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l96 sig_type=std_logic lab=gx}
N 2900 -30 2900 -50 {lab=vdd}
C {devices/lab_pin.sym} 2900 -50 3 0 {name=l97 sig_type=std_logic lab=vdd}
N 2900 0 2920 0 {lab=vdd}
C {devices/lab_pin.sym} 2920 0 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2880 260 0 0 {name=RG
w=1u
l=91.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2880 230 2880 210 {lab=gx}
C {devices/lab_pin.sym} 2880 210 3 0 {name=l99 sig_type=std_logic lab=gx}
N 2880 290 2880 310 {lab=vgb}
C {devices/lab_pin.sym} 2880 310 1 0 {name=l100 sig_type=std_logic lab=vgb}
T {IR rises with T as Vsg falls;
23.7k leaves the sinks out of triode
at 3.0 V, 125 C and rppd bcs} 2850 345 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 520 0 0 {name=MNGC
l=1u
w=4.5u
ng=1
m=1
as=1.53p
ad=1.53p
ps=9.68u
pd=9.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 490 2900 470 {lab=vgb}
C {devices/lab_pin.sym} 2900 470 3 0 {name=l101 sig_type=std_logic lab=vgb}
N 2860 520 2840 520 {lab=va}
C {devices/lab_pin.sym} 2840 520 0 0 {name=l102 sig_type=std_logic lab=va}
N 2900 550 2900 570 {lab=ng}
C {devices/lab_pin.sym} 2900 570 1 0 {name=l103 sig_type=std_logic lab=ng}
N 2900 520 2920 520 {lab=vss}
C {devices/lab_pin.sym} 2920 520 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 780 0 0 {name=MNG
l=0.45u
w=4.5u
ng=1
m=1
as=1.53p
ad=1.53p
ps=9.68u
pd=9.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 750 2900 730 {lab=ng}
C {devices/lab_pin.sym} 2900 730 3 0 {name=l105 sig_type=std_logic lab=ng}
N 2860 780 2840 780 {lab=vbn}
C {devices/lab_pin.sym} 2840 780 0 0 {name=l106 sig_type=std_logic lab=vbn}
N 2900 810 2900 830 {lab=vss}
C {devices/lab_pin.sym} 2900 830 1 0 {name=l107 sig_type=std_logic lab=vss}
N 2900 780 2920 780 {lab=vss}
C {devices/lab_pin.sym} 2920 780 2 0 {name=l108 sig_type=std_logic lab=vss}
T {Iref / 2} 2850 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3200 260 0 0 {name=CG model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
N 3200 230 3200 210 {lab=vdd}
C {devices/lab_pin.sym} 3200 210 3 0 {name=l109 sig_type=std_logic lab=vdd}
N 3200 290 3200 310 {lab=vgb}
C {devices/lab_pin.sym} 3200 310 1 0 {name=l110 sig_type=std_logic lab=vgb}
T {vgb follows vdd} 3170 345 0 0 0.16 0.16 {layer=4}
C {devices/iopin.sym} -640 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -640 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -640 80 0 0 {name=p3 lab=vgb}
C {devices/iopin.sym} -640 120 0 0 {name=p4 lab=iclamp}
C {devices/iopin.sym} -640 160 0 0 {name=p5 lab=ibset}
C {devices/iopin.sym} -640 200 0 0 {name=p6 lab=ibsq}
C {devices/iopin.sym} -640 240 0 0 {name=p7 lab=ibota}
C {devices/iopin.sym} -640 280 0 0 {name=p8 lab=ibdet}
T {START-UP} -60 -140 0 0 0.5 0.5 {}
T {REFERENCE} 260 -140 0 0 0.5 0.5 {}
T {CASCODE BIAS} 900 -140 0 0 0.5 0.5 {}
T {OUTPUTS} 1220 -140 0 0 0.5 0.5 {}
T {GATE BIAS} 2820 -140 0 0 0.5 0.5 {}
