v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=ibota}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=out}
T {BIAS} -400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MBIAS
l=4u
w=2u
ng=1
m=10
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 170 20 150 {lab=ibota}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1 lab=ibota}
N 20 230 20 250 {lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l2 lab=vss}
N -20 200 -40 200 {lab=ibota}
C {devices/lab_pin.sym} -40 200 0 0 {name=l3 lab=ibota}
N 20 200 40 200 {lab=vss}
C {devices/lab_pin.sym} 40 200 2 0 {name=l4 lab=vss}
T {0.5 uA per unit} -60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=MTURN
l=4u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 270 170 270 150 {lab=pbias}
C {devices/lab_pin.sym} 270 150 0 0 {name=l5 lab=pbias}
N 270 230 270 250 {lab=vss}
C {devices/lab_pin.sym} 270 250 0 0 {name=l6 lab=vss}
N 230 200 210 200 {lab=ibota}
C {devices/lab_pin.sym} 210 200 0 0 {name=l7 lab=ibota}
N 270 200 290 200 {lab=vss}
C {devices/lab_pin.sym} 290 200 2 0 {name=l8 lab=vss}
T {ibota / 20} 190 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPBIAS
l=4u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 170 520 150 {lab=vdd}
C {devices/lab_pin.sym} 520 150 0 0 {name=l9 lab=vdd}
N 520 230 520 250 {lab=pbias}
C {devices/lab_pin.sym} 520 250 0 0 {name=l10 lab=pbias}
N 480 200 460 200 {lab=pbias}
C {devices/lab_pin.sym} 460 200 0 0 {name=l11 lab=pbias}
N 520 200 540 200 {lab=vdd}
C {devices/lab_pin.sym} 540 200 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 200 0 0 {name=MTAIL
l=4u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 170 770 150 {lab=vdd}
C {devices/lab_pin.sym} 770 150 0 0 {name=l13 lab=vdd}
N 770 230 770 250 {lab=tail}
C {devices/lab_pin.sym} 770 250 0 0 {name=l14 lab=tail}
N 730 200 710 200 {lab=pbias}
C {devices/lab_pin.sym} 710 200 0 0 {name=l15 lab=pbias}
N 770 200 790 200 {lab=vdd}
C {devices/lab_pin.sym} 790 200 2 0 {name=l16 lab=vdd}
T {0.25 uA tail} 690 280 0 0 0.2 0.2 {}
T {INPUT PAIR} -400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RDEGENP
w=0.5e-6
l=291.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=150k
}
N 0 470 0 450 {lab=tail}
C {devices/lab_pin.sym} 0 450 0 0 {name=l17 lab=tail}
N 0 530 0 550 {lab=sourcep}
C {devices/lab_pin.sym} 0 550 0 0 {name=l18 lab=sourcep}
T {150k rppd, Gm about 2.1 uS} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=RDEGENN
w=0.5e-6
l=291.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=150k
}
N 250 470 250 450 {lab=tail}
C {devices/lab_pin.sym} 250 450 0 0 {name=l19 lab=tail}
N 250 530 250 550 {lab=sourcen}
C {devices/lab_pin.sym} 250 550 0 0 {name=l20 lab=sourcen}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MINP
l=1u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 470 520 450 {lab=sourcep}
C {devices/lab_pin.sym} 520 450 0 0 {name=l21 lab=sourcep}
N 520 530 520 550 {lab=mirror}
C {devices/lab_pin.sym} 520 550 0 0 {name=l22 lab=mirror}
N 480 500 460 500 {lab=inp}
C {devices/lab_pin.sym} 460 500 0 0 {name=l23 lab=inp}
N 520 500 540 500 {lab=sourcep}
C {devices/lab_pin.sym} 540 500 2 0 {name=l24 lab=sourcep}
T {well on source} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 500 0 0 {name=MINN
l=1u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 470 770 450 {lab=sourcen}
C {devices/lab_pin.sym} 770 450 0 0 {name=l25 lab=sourcen}
N 770 530 770 550 {lab=out}
C {devices/lab_pin.sym} 770 550 0 0 {name=l26 lab=out}
N 730 500 710 500 {lab=inn}
C {devices/lab_pin.sym} 710 500 0 0 {name=l27 lab=inn}
N 770 500 790 500 {lab=sourcen}
C {devices/lab_pin.sym} 790 500 2 0 {name=l28 lab=sourcen}
T {well on source} 690 580 0 0 0.2 0.2 {}
T {Gm over CCOMP sets the loop crossover, 3.7 to 6.5 kHz, well under the 19.2 kHz envelope pole.} 0 620 0 0 0.2 0.2 {}
T {LOAD AND COMPENSATION} -400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MLOADP
l=10u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 770 520 750 {lab=mirror}
C {devices/lab_pin.sym} 520 750 0 0 {name=l29 lab=mirror}
N 520 830 520 850 {lab=vss}
C {devices/lab_pin.sym} 520 850 0 0 {name=l30 lab=vss}
N 480 800 460 800 {lab=mirror}
C {devices/lab_pin.sym} 460 800 0 0 {name=l31 lab=mirror}
N 520 800 540 800 {lab=vss}
C {devices/lab_pin.sym} 540 800 2 0 {name=l32 lab=vss}
T {long for gain} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 800 0 0 {name=MLOADN
l=10u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 770 770 750 {lab=out}
C {devices/lab_pin.sym} 770 750 0 0 {name=l33 lab=out}
N 770 830 770 850 {lab=vss}
C {devices/lab_pin.sym} 770 850 0 0 {name=l34 lab=vss}
N 730 800 710 800 {lab=mirror}
C {devices/lab_pin.sym} 710 800 0 0 {name=l35 lab=mirror}
N 770 800 790 800 {lab=vss}
C {devices/lab_pin.sym} 790 800 2 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CCOMP
model=cap_cmim
w=115.5e-6
l=115.5e-6
m=1
spiceprefix=X
}
N 1000 770 1000 750 {lab=out}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l37 lab=out}
N 1000 830 1000 850 {lab=vss}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l38 lab=vss}
T {20 pF, dominant pole} 940 880 0 0 0.2 0.2 {}
T {Typed out by ampctl_sheets.py. Edit the script, not this sheet.} -400 -100 0 0 0.2 0.2 {}
