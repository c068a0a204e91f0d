v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CC1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 0 230 0 210 {lab=dp}
C {devices/lab_pin.sym} 0 210 3 0 {name=l1 sig_type=std_logic lab=dp}
N 0 290 0 310 {lab=ga}
C {devices/lab_pin.sym} 0 310 1 0 {name=l2 sig_type=std_logic lab=ga}
T {36 fF load on each drain} -30 345 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=CC2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 320 230 320 210 {lab=dn}
C {devices/lab_pin.sym} 320 210 3 0 {name=l3 sig_type=std_logic lab=dn}
N 320 290 320 310 {lab=gb}
C {devices/lab_pin.sym} 320 310 1 0 {name=l4 sig_type=std_logic lab=gb}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RB1
w=0.5u
l=50u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 0 490 0 470 {lab=ibsq}
C {devices/lab_pin.sym} 0 470 3 0 {name=l5 sig_type=std_logic lab=ibsq}
N 0 550 0 570 {lab=ga}
C {devices/lab_pin.sym} 0 570 1 0 {name=l6 sig_type=std_logic lab=ga}
T {148k, high-pass near 4 MHz} -30 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/rhigh.sym} 320 520 0 0 {name=RB2
w=0.5u
l=50u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
N 320 490 320 470 {lab=ibsq}
C {devices/lab_pin.sym} 320 470 3 0 {name=l7 sig_type=std_logic lab=ibsq}
N 320 550 320 570 {lab=gb}
C {devices/lab_pin.sym} 320 570 1 0 {name=l8 sig_type=std_logic lab=gb}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RCM
w=1u
l=230u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 640 230 640 210 {lab=ibsq}
C {devices/lab_pin.sym} 640 210 3 0 {name=l9 sig_type=std_logic lab=ibsq}
N 640 290 640 310 {lab=vbn}
C {devices/lab_pin.sym} 640 310 1 0 {name=l10 sig_type=std_logic lab=vbn}
T {input common mode near 1.5 V} 610 345 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MT0
l=1u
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
N 660 750 660 730 {lab=vbn}
C {devices/lab_pin.sym} 660 730 3 0 {name=l11 sig_type=std_logic lab=vbn}
N 620 780 600 780 {lab=vbn}
C {devices/lab_pin.sym} 600 780 0 0 {name=l12 sig_type=std_logic lab=vbn}
N 660 810 660 830 {lab=vss}
C {devices/lab_pin.sym} 660 830 1 0 {name=l13 sig_type=std_logic lab=vss}
N 660 780 680 780 {lab=vss}
C {devices/lab_pin.sym} 680 780 2 0 {name=l14 sig_type=std_logic lab=vss}
T {takes ibsq, 10 uA per tail finger} 610 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RC1
w=2u
l=100u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 -30 960 -50 {lab=vdd}
C {devices/lab_pin.sym} 960 -50 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 960 30 960 50 {lab=top1}
C {devices/lab_pin.sym} 960 50 1 0 {name=l16 sig_type=std_logic lab=top1}
T {common-mode shift for the converters} 930 85 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=RL1A
w=1u
l=75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 230 960 210 {lab=top1}
C {devices/lab_pin.sym} 960 210 3 0 {name=l17 sig_type=std_logic lab=top1}
N 960 290 960 310 {lab=o1n}
C {devices/lab_pin.sym} 960 310 1 0 {name=l18 sig_type=std_logic lab=o1n}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=RL1B
w=1u
l=75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1280 230 1280 210 {lab=top1}
C {devices/lab_pin.sym} 1280 210 3 0 {name=l19 sig_type=std_logic lab=top1}
N 1280 290 1280 310 {lab=o1p}
C {devices/lab_pin.sym} 1280 310 1 0 {name=l20 sig_type=std_logic lab=o1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=MA1
l=0.9u
w=16u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 490 980 470 {lab=o1n}
C {devices/lab_pin.sym} 980 470 3 0 {name=l21 sig_type=std_logic lab=o1n}
N 940 520 920 520 {lab=ga}
C {devices/lab_pin.sym} 920 520 0 0 {name=l22 sig_type=std_logic lab=ga}
N 980 550 980 570 {lab=t1}
C {devices/lab_pin.sym} 980 570 1 0 {name=l23 sig_type=std_logic lab=t1}
N 980 520 1000 520 {lab=vss}
C {devices/lab_pin.sym} 1000 520 2 0 {name=l24 sig_type=std_logic lab=vss}
T {14 um2 each, offset sigma near 2.6 mV} 930 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MA2
l=0.9u
w=16u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1300 490 1300 470 {lab=o1p}
C {devices/lab_pin.sym} 1300 470 3 0 {name=l25 sig_type=std_logic lab=o1p}
N 1260 520 1240 520 {lab=gb}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l26 sig_type=std_logic lab=gb}
N 1300 550 1300 570 {lab=t1}
C {devices/lab_pin.sym} 1300 570 1 0 {name=l27 sig_type=std_logic lab=t1}
N 1300 520 1320 520 {lab=vss}
C {devices/lab_pin.sym} 1320 520 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=MT1
l=1u
w=8u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 750 980 730 {lab=t1}
C {devices/lab_pin.sym} 980 730 3 0 {name=l29 sig_type=std_logic lab=t1}
N 940 780 920 780 {lab=vbn}
C {devices/lab_pin.sym} 920 780 0 0 {name=l30 sig_type=std_logic lab=vbn}
N 980 810 980 830 {lab=vss}
C {devices/lab_pin.sym} 980 830 1 0 {name=l31 sig_type=std_logic lab=vss}
N 980 780 1000 780 {lab=vss}
C {devices/lab_pin.sym} 1000 780 2 0 {name=l32 sig_type=std_logic lab=vss}
T {40 uA} 930 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MDA1
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 30 1620 50 {lab=ma1}
C {devices/lab_pin.sym} 1620 50 1 0 {name=l33 sig_type=std_logic lab=ma1}
N 1580 0 1560 0 {lab=ma1}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l34 sig_type=std_logic lab=ma1}
N 1620 -30 1620 -50 {lab=vdd}
C {devices/lab_pin.sym} 1620 -50 3 0 {name=l35 sig_type=std_logic lab=vdd}
N 1620 0 1640 0 {lab=vdd}
C {devices/lab_pin.sym} 1640 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MDA2
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1940 30 1940 50 {lab=ma2}
C {devices/lab_pin.sym} 1940 50 1 0 {name=l37 sig_type=std_logic lab=ma2}
N 1900 0 1880 0 {lab=ma2}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l38 sig_type=std_logic lab=ma2}
N 1940 -30 1940 -50 {lab=vdd}
C {devices/lab_pin.sym} 1940 -50 3 0 {name=l39 sig_type=std_logic lab=vdd}
N 1940 0 1960 0 {lab=vdd}
C {devices/lab_pin.sym} 1960 0 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MDA3
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 30 2260 50 {lab=ca}
C {devices/lab_pin.sym} 2260 50 1 0 {name=l41 sig_type=std_logic lab=ca}
N 2220 0 2200 0 {lab=ma2}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l42 sig_type=std_logic lab=ma2}
N 2260 -30 2260 -50 {lab=vdd}
C {devices/lab_pin.sym} 2260 -50 3 0 {name=l43 sig_type=std_logic lab=vdd}
N 2260 0 2280 0 {lab=vdd}
C {devices/lab_pin.sym} 2280 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 0 0 0 {name=MDA4
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2580 30 2580 50 {lab=ka}
C {devices/lab_pin.sym} 2580 50 1 0 {name=l45 sig_type=std_logic lab=ka}
N 2540 0 2520 0 {lab=ma1}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l46 sig_type=std_logic lab=ma1}
N 2580 -30 2580 -50 {lab=vdd}
C {devices/lab_pin.sym} 2580 -50 3 0 {name=l47 sig_type=std_logic lab=vdd}
N 2580 0 2600 0 {lab=vdd}
C {devices/lab_pin.sym} 2600 0 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MCA1
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 490 1620 470 {lab=ma1}
C {devices/lab_pin.sym} 1620 470 3 0 {name=l49 sig_type=std_logic lab=ma1}
N 1580 520 1560 520 {lab=o1n}
C {devices/lab_pin.sym} 1560 520 0 0 {name=l50 sig_type=std_logic lab=o1n}
N 1620 550 1620 570 {lab=ta}
C {devices/lab_pin.sym} 1620 570 1 0 {name=l51 sig_type=std_logic lab=ta}
N 1620 520 1640 520 {lab=vss}
C {devices/lab_pin.sym} 1640 520 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=MCA2
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1940 490 1940 470 {lab=ma2}
C {devices/lab_pin.sym} 1940 470 3 0 {name=l53 sig_type=std_logic lab=ma2}
N 1900 520 1880 520 {lab=o1p}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l54 sig_type=std_logic lab=o1p}
N 1940 550 1940 570 {lab=ta}
C {devices/lab_pin.sym} 1940 570 1 0 {name=l55 sig_type=std_logic lab=ta}
N 1940 520 1960 520 {lab=vss}
C {devices/lab_pin.sym} 1960 520 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=MTA
l=1u
w=4u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 750 1620 730 {lab=ta}
C {devices/lab_pin.sym} 1620 730 3 0 {name=l57 sig_type=std_logic lab=ta}
N 1580 780 1560 780 {lab=vbn}
C {devices/lab_pin.sym} 1560 780 0 0 {name=l58 sig_type=std_logic lab=vbn}
N 1620 810 1620 830 {lab=vss}
C {devices/lab_pin.sym} 1620 830 1 0 {name=l59 sig_type=std_logic lab=vss}
N 1620 780 1640 780 {lab=vss}
C {devices/lab_pin.sym} 1640 780 2 0 {name=l60 sig_type=std_logic lab=vss}
T {20 uA} 1570 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=MKA2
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
N 2260 490 2260 470 {lab=ca}
C {devices/lab_pin.sym} 2260 470 3 0 {name=l61 sig_type=std_logic lab=ca}
N 2220 520 2200 520 {lab=ka}
C {devices/lab_pin.sym} 2200 520 0 0 {name=l62 sig_type=std_logic lab=ka}
N 2260 550 2260 570 {lab=vss}
C {devices/lab_pin.sym} 2260 570 1 0 {name=l63 sig_type=std_logic lab=vss}
N 2260 520 2280 520 {lab=vss}
C {devices/lab_pin.sym} 2280 520 2 0 {name=l64 sig_type=std_logic lab=vss}
T {rail-to-rail output} 2210 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 520 0 0 {name=MKA1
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
N 2580 490 2580 470 {lab=ka}
C {devices/lab_pin.sym} 2580 470 3 0 {name=l65 sig_type=std_logic lab=ka}
N 2540 520 2520 520 {lab=ka}
C {devices/lab_pin.sym} 2520 520 0 0 {name=l66 sig_type=std_logic lab=ka}
N 2580 550 2580 570 {lab=vss}
C {devices/lab_pin.sym} 2580 570 1 0 {name=l67 sig_type=std_logic lab=vss}
N 2580 520 2600 520 {lab=vss}
C {devices/lab_pin.sym} 2600 520 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=MDB1
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 30 2900 50 {lab=mb1}
C {devices/lab_pin.sym} 2900 50 1 0 {name=l69 sig_type=std_logic lab=mb1}
N 2860 0 2840 0 {lab=mb1}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l70 sig_type=std_logic lab=mb1}
N 2900 -30 2900 -50 {lab=vdd}
C {devices/lab_pin.sym} 2900 -50 3 0 {name=l71 sig_type=std_logic lab=vdd}
N 2900 0 2920 0 {lab=vdd}
C {devices/lab_pin.sym} 2920 0 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MDB2
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3220 30 3220 50 {lab=mb2}
C {devices/lab_pin.sym} 3220 50 1 0 {name=l73 sig_type=std_logic lab=mb2}
N 3180 0 3160 0 {lab=mb2}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l74 sig_type=std_logic lab=mb2}
N 3220 -30 3220 -50 {lab=vdd}
C {devices/lab_pin.sym} 3220 -50 3 0 {name=l75 sig_type=std_logic lab=vdd}
N 3220 0 3240 0 {lab=vdd}
C {devices/lab_pin.sym} 3240 0 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 0 0 0 {name=MDB3
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3540 30 3540 50 {lab=cb}
C {devices/lab_pin.sym} 3540 50 1 0 {name=l77 sig_type=std_logic lab=cb}
N 3500 0 3480 0 {lab=mb2}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l78 sig_type=std_logic lab=mb2}
N 3540 -30 3540 -50 {lab=vdd}
C {devices/lab_pin.sym} 3540 -50 3 0 {name=l79 sig_type=std_logic lab=vdd}
N 3540 0 3560 0 {lab=vdd}
C {devices/lab_pin.sym} 3560 0 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 0 0 0 {name=MDB4
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3860 30 3860 50 {lab=kb}
C {devices/lab_pin.sym} 3860 50 1 0 {name=l81 sig_type=std_logic lab=kb}
N 3820 0 3800 0 {lab=mb1}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l82 sig_type=std_logic lab=mb1}
N 3860 -30 3860 -50 {lab=vdd}
C {devices/lab_pin.sym} 3860 -50 3 0 {name=l83 sig_type=std_logic lab=vdd}
N 3860 0 3880 0 {lab=vdd}
C {devices/lab_pin.sym} 3880 0 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 520 0 0 {name=MCB1
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 490 2900 470 {lab=mb1}
C {devices/lab_pin.sym} 2900 470 3 0 {name=l85 sig_type=std_logic lab=mb1}
N 2860 520 2840 520 {lab=o1p}
C {devices/lab_pin.sym} 2840 520 0 0 {name=l86 sig_type=std_logic lab=o1p}
N 2900 550 2900 570 {lab=tb}
C {devices/lab_pin.sym} 2900 570 1 0 {name=l87 sig_type=std_logic lab=tb}
N 2900 520 2920 520 {lab=vss}
C {devices/lab_pin.sym} 2920 520 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 520 0 0 {name=MCB2
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3220 490 3220 470 {lab=mb2}
C {devices/lab_pin.sym} 3220 470 3 0 {name=l89 sig_type=std_logic lab=mb2}
N 3180 520 3160 520 {lab=o1n}
C {devices/lab_pin.sym} 3160 520 0 0 {name=l90 sig_type=std_logic lab=o1n}
N 3220 550 3220 570 {lab=tb}
C {devices/lab_pin.sym} 3220 570 1 0 {name=l91 sig_type=std_logic lab=tb}
N 3220 520 3240 520 {lab=vss}
C {devices/lab_pin.sym} 3240 520 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 780 0 0 {name=MTB
l=1u
w=4u
ng=2
m=1
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 750 2900 730 {lab=tb}
C {devices/lab_pin.sym} 2900 730 3 0 {name=l93 sig_type=std_logic lab=tb}
N 2860 780 2840 780 {lab=vbn}
C {devices/lab_pin.sym} 2840 780 0 0 {name=l94 sig_type=std_logic lab=vbn}
N 2900 810 2900 830 {lab=vss}
C {devices/lab_pin.sym} 2900 830 1 0 {name=l95 sig_type=std_logic lab=vss}
N 2900 780 2920 780 {lab=vss}
C {devices/lab_pin.sym} 2920 780 2 0 {name=l96 sig_type=std_logic lab=vss}
T {inputs swapped} 2850 865 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 520 0 0 {name=MKB2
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
N 3540 490 3540 470 {lab=cb}
C {devices/lab_pin.sym} 3540 470 3 0 {name=l97 sig_type=std_logic lab=cb}
N 3500 520 3480 520 {lab=kb}
C {devices/lab_pin.sym} 3480 520 0 0 {name=l98 sig_type=std_logic lab=kb}
N 3540 550 3540 570 {lab=vss}
C {devices/lab_pin.sym} 3540 570 1 0 {name=l99 sig_type=std_logic lab=vss}
N 3540 520 3560 520 {lab=vss}
C {devices/lab_pin.sym} 3560 520 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 520 0 0 {name=MKB1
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
N 3860 490 3860 470 {lab=kb}
C {devices/lab_pin.sym} 3860 470 3 0 {name=l101 sig_type=std_logic lab=kb}
N 3820 520 3800 520 {lab=kb}
C {devices/lab_pin.sym} 3800 520 0 0 {name=l102 sig_type=std_logic lab=kb}
N 3860 550 3860 570 {lab=vss}
C {devices/lab_pin.sym} 3860 570 1 0 {name=l103 sig_type=std_logic lab=vss}
N 3860 520 3880 520 {lab=vss}
C {devices/lab_pin.sym} 3880 520 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 520 0 0 {name=MP1A
l=0.45u
w=1.2u
ng=1
m=1
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4180 550 4180 570 {lab=ya}
C {devices/lab_pin.sym} 4180 570 1 0 {name=l105 sig_type=std_logic lab=ya}
N 4140 520 4120 520 {lab=ca}
C {devices/lab_pin.sym} 4120 520 0 0 {name=l106 sig_type=std_logic lab=ca}
N 4180 490 4180 470 {lab=vdd}
C {devices/lab_pin.sym} 4180 470 3 0 {name=l107 sig_type=std_logic lab=vdd}
N 4180 520 4200 520 {lab=vdd}
C {devices/lab_pin.sym} 4200 520 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 780 0 0 {name=MN1A
l=0.45u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4180 750 4180 730 {lab=ya}
C {devices/lab_pin.sym} 4180 730 3 0 {name=l109 sig_type=std_logic lab=ya}
N 4140 780 4120 780 {lab=ca}
C {devices/lab_pin.sym} 4120 780 0 0 {name=l110 sig_type=std_logic lab=ca}
N 4180 810 4180 830 {lab=vss}
C {devices/lab_pin.sym} 4180 830 1 0 {name=l111 sig_type=std_logic lab=vss}
N 4180 780 4200 780 {lab=vss}
C {devices/lab_pin.sym} 4200 780 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 520 0 0 {name=MP1B
l=0.45u
w=1.2u
ng=1
m=1
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4500 550 4500 570 {lab=yb}
C {devices/lab_pin.sym} 4500 570 1 0 {name=l113 sig_type=std_logic lab=yb}
N 4460 520 4440 520 {lab=cb}
C {devices/lab_pin.sym} 4440 520 0 0 {name=l114 sig_type=std_logic lab=cb}
N 4500 490 4500 470 {lab=vdd}
C {devices/lab_pin.sym} 4500 470 3 0 {name=l115 sig_type=std_logic lab=vdd}
N 4500 520 4520 520 {lab=vdd}
C {devices/lab_pin.sym} 4520 520 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 780 0 0 {name=MN1B
l=0.45u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4500 750 4500 730 {lab=yb}
C {devices/lab_pin.sym} 4500 730 3 0 {name=l117 sig_type=std_logic lab=yb}
N 4460 780 4440 780 {lab=cb}
C {devices/lab_pin.sym} 4440 780 0 0 {name=l118 sig_type=std_logic lab=cb}
N 4500 810 4500 830 {lab=vss}
C {devices/lab_pin.sym} 4500 830 1 0 {name=l119 sig_type=std_logic lab=vss}
N 4500 780 4520 780 {lab=vss}
C {devices/lab_pin.sym} 4520 780 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 520 0 0 {name=MPXA
l=0.45u
w=0.8u
ng=1
m=1
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4820 550 4820 570 {lab=yb}
C {devices/lab_pin.sym} 4820 570 1 0 {name=l121 sig_type=std_logic lab=yb}
N 4780 520 4760 520 {lab=ya}
C {devices/lab_pin.sym} 4760 520 0 0 {name=l122 sig_type=std_logic lab=ya}
N 4820 490 4820 470 {lab=vdd}
C {devices/lab_pin.sym} 4820 470 3 0 {name=l123 sig_type=std_logic lab=vdd}
N 4820 520 4840 520 {lab=vdd}
C {devices/lab_pin.sym} 4840 520 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {weak latch averages A and B edges} 4770 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 780 0 0 {name=MNXA
l=0.45u
w=0.4u
ng=1
m=1
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4820 750 4820 730 {lab=yb}
C {devices/lab_pin.sym} 4820 730 3 0 {name=l125 sig_type=std_logic lab=yb}
N 4780 780 4760 780 {lab=ya}
C {devices/lab_pin.sym} 4760 780 0 0 {name=l126 sig_type=std_logic lab=ya}
N 4820 810 4820 830 {lab=vss}
C {devices/lab_pin.sym} 4820 830 1 0 {name=l127 sig_type=std_logic lab=vss}
N 4820 780 4840 780 {lab=vss}
C {devices/lab_pin.sym} 4840 780 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 520 0 0 {name=MPXB
l=0.45u
w=0.8u
ng=1
m=1
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5140 550 5140 570 {lab=ya}
C {devices/lab_pin.sym} 5140 570 1 0 {name=l129 sig_type=std_logic lab=ya}
N 5100 520 5080 520 {lab=yb}
C {devices/lab_pin.sym} 5080 520 0 0 {name=l130 sig_type=std_logic lab=yb}
N 5140 490 5140 470 {lab=vdd}
C {devices/lab_pin.sym} 5140 470 3 0 {name=l131 sig_type=std_logic lab=vdd}
N 5140 520 5160 520 {lab=vdd}
C {devices/lab_pin.sym} 5160 520 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 780 0 0 {name=MNXB
l=0.45u
w=0.4u
ng=1
m=1
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5140 750 5140 730 {lab=ya}
C {devices/lab_pin.sym} 5140 730 3 0 {name=l133 sig_type=std_logic lab=ya}
N 5100 780 5080 780 {lab=yb}
C {devices/lab_pin.sym} 5080 780 0 0 {name=l134 sig_type=std_logic lab=yb}
N 5140 810 5140 830 {lab=vss}
C {devices/lab_pin.sym} 5140 830 1 0 {name=l135 sig_type=std_logic lab=vss}
N 5140 780 5160 780 {lab=vss}
C {devices/lab_pin.sym} 5160 780 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 520 0 0 {name=MP2A
l=0.45u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5460 550 5460 570 {lab=za}
C {devices/lab_pin.sym} 5460 570 1 0 {name=l137 sig_type=std_logic lab=za}
N 5420 520 5400 520 {lab=ya}
C {devices/lab_pin.sym} 5400 520 0 0 {name=l138 sig_type=std_logic lab=ya}
N 5460 490 5460 470 {lab=vdd}
C {devices/lab_pin.sym} 5460 470 3 0 {name=l139 sig_type=std_logic lab=vdd}
N 5460 520 5480 520 {lab=vdd}
C {devices/lab_pin.sym} 5480 520 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 780 0 0 {name=MN2A
l=0.45u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5460 750 5460 730 {lab=za}
C {devices/lab_pin.sym} 5460 730 3 0 {name=l141 sig_type=std_logic lab=za}
N 5420 780 5400 780 {lab=ya}
C {devices/lab_pin.sym} 5400 780 0 0 {name=l142 sig_type=std_logic lab=ya}
N 5460 810 5460 830 {lab=vss}
C {devices/lab_pin.sym} 5460 830 1 0 {name=l143 sig_type=std_logic lab=vss}
N 5460 780 5480 780 {lab=vss}
C {devices/lab_pin.sym} 5480 780 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5760 520 0 0 {name=MP2B
l=0.45u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5780 550 5780 570 {lab=zb}
C {devices/lab_pin.sym} 5780 570 1 0 {name=l145 sig_type=std_logic lab=zb}
N 5740 520 5720 520 {lab=yb}
C {devices/lab_pin.sym} 5720 520 0 0 {name=l146 sig_type=std_logic lab=yb}
N 5780 490 5780 470 {lab=vdd}
C {devices/lab_pin.sym} 5780 470 3 0 {name=l147 sig_type=std_logic lab=vdd}
N 5780 520 5800 520 {lab=vdd}
C {devices/lab_pin.sym} 5800 520 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {dummy, matches the load on ya} 5730 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 5760 780 0 0 {name=MN2B
l=0.45u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5780 750 5780 730 {lab=zb}
C {devices/lab_pin.sym} 5780 730 3 0 {name=l149 sig_type=std_logic lab=zb}
N 5740 780 5720 780 {lab=yb}
C {devices/lab_pin.sym} 5720 780 0 0 {name=l150 sig_type=std_logic lab=yb}
N 5780 810 5780 830 {lab=vss}
C {devices/lab_pin.sym} 5780 830 1 0 {name=l151 sig_type=std_logic lab=vss}
N 5780 780 5800 780 {lab=vss}
C {devices/lab_pin.sym} 5800 780 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6080 520 0 0 {name=MP3
l=0.45u
w=10u
ng=2
m=1
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 6100 550 6100 570 {lab=clk}
C {devices/lab_pin.sym} 6100 570 1 0 {name=l153 sig_type=std_logic lab=clk}
N 6060 520 6040 520 {lab=za}
C {devices/lab_pin.sym} 6040 520 0 0 {name=l154 sig_type=std_logic lab=za}
N 6100 490 6100 470 {lab=vdd}
C {devices/lab_pin.sym} 6100 470 3 0 {name=l155 sig_type=std_logic lab=vdd}
N 6100 520 6120 520 {lab=vdd}
C {devices/lab_pin.sym} 6120 520 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {drives 100 ohm and 150 fF} 6050 605 0 0 0.16 0.16 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6080 780 0 0 {name=MN3
l=0.45u
w=5u
ng=1
m=1
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 6100 750 6100 730 {lab=clk}
C {devices/lab_pin.sym} 6100 730 3 0 {name=l157 sig_type=std_logic lab=clk}
N 6060 780 6040 780 {lab=za}
C {devices/lab_pin.sym} 6040 780 0 0 {name=l158 sig_type=std_logic lab=za}
N 6100 810 6100 830 {lab=vss}
C {devices/lab_pin.sym} 6100 830 1 0 {name=l159 sig_type=std_logic lab=vss}
N 6100 780 6120 780 {lab=vss}
C {devices/lab_pin.sym} 6120 780 2 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -640 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -640 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -640 80 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} -640 120 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -640 160 0 0 {name=p5 lab=ibsq}
C {devices/iopin.sym} -640 200 0 0 {name=p6 lab=clk}
T {INPUT COUPLING} -60 -140 0 0 0.5 0.5 {}
T {BIAS} 580 -140 0 0 0.5 0.5 {}
T {GAIN STAGE} 900 -140 0 0 0.5 0.5 {}
T {CONVERTERS} 1540 -140 0 0 0.5 0.5 {}
T {DRIVER} 4100 -140 0 0 0.5 0.5 {}
