v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=dp}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=ibdet}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=ibset}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=vpk}
T {DETECTOR} -400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MFOLLOWP
l=1u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 170 20 150 {lab=vdd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1 lab=vdd}
N 20 230 20 250 {lab=vpk}
C {devices/lab_pin.sym} 20 250 0 0 {name=l2 lab=vpk}
N -20 200 -40 200 {lab=dp}
C {devices/lab_pin.sym} -40 200 0 0 {name=l3 lab=dp}
N 20 200 40 200 {lab=vss}
C {devices/lab_pin.sym} 40 200 2 0 {name=l4 lab=vss}
T {0.5 uA/um average} -60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=MFOLLOWN
l=1u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 270 170 270 150 {lab=vdd}
C {devices/lab_pin.sym} 270 150 0 0 {name=l5 lab=vdd}
N 270 230 270 250 {lab=vpk}
C {devices/lab_pin.sym} 270 250 0 0 {name=l6 lab=vpk}
N 230 200 210 200 {lab=dn}
C {devices/lab_pin.sym} 210 200 0 0 {name=l7 lab=dn}
N 270 200 290 200 {lab=vss}
C {devices/lab_pin.sym} 290 200 2 0 {name=l8 lab=vss}
T {0.5 uA/um average} 190 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CHOLD
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 500 170 500 150 {lab=vpk}
C {devices/lab_pin.sym} 500 150 0 0 {name=l9 lab=vpk}
N 500 230 500 250 {lab=vss}
C {devices/lab_pin.sym} 500 250 0 0 {name=l10 lab=vss}
T {2 pF, 13 mV ripple} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=MHOLD
l=4u
w=2u
ng=1
m=2
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 170 770 150 {lab=vpk}
C {devices/lab_pin.sym} 770 150 0 0 {name=l11 lab=vpk}
N 770 230 770 250 {lab=vss}
C {devices/lab_pin.sym} 770 250 0 0 {name=l12 lab=vss}
N 730 200 710 200 {lab=bias}
C {devices/lab_pin.sym} 710 200 0 0 {name=l13 lab=bias}
N 770 200 790 200 {lab=vss}
C {devices/lab_pin.sym} 790 200 2 0 {name=l14 lab=vss}
T {4 uA hold discharge} 690 280 0 0 0.2 0.2 {}
T {REPLICA AND SET-POINT} -400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=RSENSEP
w=0.5e-6
l=50.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=149.9k
}
N 0 470 0 450 {lab=dp}
C {devices/lab_pin.sym} 0 450 0 0 {name=l15 lab=dp}
N 0 530 0 550 {lab=vcm}
C {devices/lab_pin.sym} 0 550 0 0 {name=l16 lab=vcm}
T {150k each} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 250 500 0 0 {name=RSENSEN
w=0.5e-6
l=50.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=149.9k
}
N 250 470 250 450 {lab=dn}
C {devices/lab_pin.sym} 250 450 0 0 {name=l17 lab=dn}
N 250 530 250 550 {lab=vcm}
C {devices/lab_pin.sym} 250 550 0 0 {name=l18 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CSENSE
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 500 470 500 450 {lab=vcm}
C {devices/lab_pin.sym} 500 450 0 0 {name=l19 lab=vcm}
N 500 530 500 550 {lab=vss}
C {devices/lab_pin.sym} 500 550 0 0 {name=l20 lab=vss}
T {2 pF, 1 MHz pole} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 500 0 0 {name=MREPLICA
l=1u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 470 770 450 {lab=vdd}
C {devices/lab_pin.sym} 770 450 0 0 {name=l21 lab=vdd}
N 770 530 770 550 {lab=replica}
C {devices/lab_pin.sym} 770 550 0 0 {name=l22 lab=replica}
N 730 500 710 500 {lab=vcm}
C {devices/lab_pin.sym} 710 500 0 0 {name=l23 lab=vcm}
N 770 500 790 500 {lab=vss}
C {devices/lab_pin.sym} 790 500 2 0 {name=l24 lab=vss}
T {1 uA/um, one conducting follower} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RSET
w=1e-6
l=78.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=20.36k
}
N 1000 470 1000 450 {lab=ibset}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l25 lab=ibset}
N 1000 530 1000 550 {lab=replica}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l26 lab=replica}
T {20.4k rppd, like the loads and the bias} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 500 0 0 {name=MSINK
l=4u
w=2u
ng=1
m=7
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1270 470 1270 450 {lab=replica}
C {devices/lab_pin.sym} 1270 450 0 0 {name=l27 lab=replica}
N 1270 530 1270 550 {lab=vss}
C {devices/lab_pin.sym} 1270 550 0 0 {name=l28 lab=vss}
N 1230 500 1210 500 {lab=bias}
C {devices/lab_pin.sym} 1210 500 0 0 {name=l29 lab=bias}
N 1270 500 1290 500 {lab=vss}
C {devices/lab_pin.sym} 1290 500 2 0 {name=l30 lab=vss}
T {14 uA, replica plus ibset} 1190 580 0 0 0.2 0.2 {}
T {The set-point level sits on the ibset pin, so only gates may load it.} 0 620 0 0 0.2 0.2 {}
T {BIAS} -400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RLIFT
w=1e-6
l=300e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=77.6k
}
N 0 770 0 750 {lab=ibdet}
C {devices/lab_pin.sym} 0 750 0 0 {name=l31 lab=ibdet}
N 0 830 0 850 {lab=bias}
C {devices/lab_pin.sym} 0 850 0 0 {name=l32 lab=bias}
T {77.6k lifts vref to about 1.65 V} -60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 800 0 0 {name=MDIODE
l=4u
w=2u
ng=1
m=5
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 270 770 270 750 {lab=bias}
C {devices/lab_pin.sym} 270 750 0 0 {name=l33 lab=bias}
N 270 830 270 850 {lab=vss}
C {devices/lab_pin.sym} 270 850 0 0 {name=l34 lab=vss}
N 230 800 210 800 {lab=bias}
C {devices/lab_pin.sym} 210 800 0 0 {name=l35 lab=bias}
N 270 800 290 800 {lab=vss}
C {devices/lab_pin.sym} 290 800 2 0 {name=l36 lab=vss}
T {2 uA per unit} 190 880 0 0 0.2 0.2 {}
T {Typed out by ampctl_sheets.py. Edit the script, not this sheet.} -400 -100 0 0 0.2 0.2 {}
