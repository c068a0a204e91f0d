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
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=iclamp}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=ibset}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=ibota}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=ibdet}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=itail}
T {DETECTOR AND OTA} -400 50 0 0 0.2 0.2 {}
C {hodxo_peakdet.sym} 100 200 0 0 {name=xdetector}
N 20 130 0 130 {lab=vdd}
C {devices/lab_pin.sym} 0 130 0 0 {name=l1 lab=vdd}
N 20 150 0 150 {lab=vss}
C {devices/lab_pin.sym} 0 150 0 0 {name=l2 lab=vss}
N 20 170 0 170 {lab=dp}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=dp}
N 20 190 0 190 {lab=dn}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=dn}
N 180 130 200 130 {lab=ibdet}
C {devices/lab_pin.sym} 200 130 2 0 {name=l5 lab=ibdet}
N 180 150 200 150 {lab=ibset}
C {devices/lab_pin.sym} 200 150 2 0 {name=l6 lab=ibset}
N 180 170 200 170 {lab=vpk}
C {devices/lab_pin.sym} 200 170 2 0 {name=l7 lab=vpk}
C {hodxo_ota.sym} 500 200 0 0 {name=xota}
N 420 140 400 140 {lab=vdd}
C {devices/lab_pin.sym} 400 140 0 0 {name=l8 lab=vdd}
N 420 160 400 160 {lab=vss}
C {devices/lab_pin.sym} 400 160 0 0 {name=l9 lab=vss}
N 420 180 400 180 {lab=vpk}
C {devices/lab_pin.sym} 400 180 0 0 {name=l10 lab=vpk}
N 580 140 600 140 {lab=ibset}
C {devices/lab_pin.sym} 600 140 2 0 {name=l11 lab=ibset}
N 580 160 600 160 {lab=ibota}
C {devices/lab_pin.sym} 600 160 2 0 {name=l12 lab=ibota}
N 580 180 600 180 {lab=vctl}
C {devices/lab_pin.sym} 600 180 2 0 {name=l13 lab=vctl}
T {inn on the set-point level} 440 260 0 0 0.2 0.2 {}
T {STEERING PAIR AND CLAMP} -400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RDEGENCTL
w=1e-6
l=38.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.994k
}
N 0 470 0 450 {lab=iclamp}
C {devices/lab_pin.sym} 0 450 0 0 {name=l14 lab=iclamp}
N 0 530 0 550 {lab=ctlsource}
C {devices/lab_pin.sym} 0 550 0 0 {name=l15 lab=ctlsource}
T {10k, Gm about 24 uS} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=RDEGENREF
w=1e-6
l=38.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.994k
}
N 250 470 250 450 {lab=iclamp}
C {devices/lab_pin.sym} 250 450 0 0 {name=l16 lab=iclamp}
N 250 530 250 550 {lab=refsource}
C {devices/lab_pin.sym} 250 550 0 0 {name=l17 lab=refsource}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MCTL
l=1u
w=40u
ng=1
m=1
as=13.6p ad=13.6p ps=80.68u pd=80.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 470 520 450 {lab=ctlsource}
C {devices/lab_pin.sym} 520 450 0 0 {name=l18 lab=ctlsource}
N 520 530 520 550 {lab=itail}
C {devices/lab_pin.sym} 520 550 0 0 {name=l19 lab=itail}
N 480 500 460 500 {lab=vctl}
C {devices/lab_pin.sym} 460 500 0 0 {name=l20 lab=vctl}
N 520 500 540 500 {lab=iclamp}
C {devices/lab_pin.sym} 540 500 2 0 {name=l21 lab=iclamp}
T {wells on iclamp} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 500 0 0 {name=MREF
l=1u
w=40u
ng=1
m=1
as=13.6p ad=13.6p ps=80.68u pd=80.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 470 770 450 {lab=refsource}
C {devices/lab_pin.sym} 770 450 0 0 {name=l22 lab=refsource}
N 770 530 770 550 {lab=vss}
C {devices/lab_pin.sym} 770 550 0 0 {name=l23 lab=vss}
N 730 500 710 500 {lab=ibdet}
C {devices/lab_pin.sym} 710 500 0 0 {name=l24 lab=ibdet}
N 770 500 790 500 {lab=iclamp}
C {devices/lab_pin.sym} 790 500 2 0 {name=l25 lab=iclamp}
T {gate on vref} 690 580 0 0 0.2 0.2 {}
T {The vref gate sits on the ibdet pin, about 1.65 V above vss, over the master drop.} 0 620 0 0 0.2 0.2 {}
T {REPLICA BIAS} -400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MBIASREP
l=4u
w=12u
ng=6
m=1
as=2.88p ad=2.28p ps=18.88u pd=14.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 770 20 750 {lab=prep}
C {devices/lab_pin.sym} 20 750 0 0 {name=l26 lab=prep}
N 20 830 20 850 {lab=vss}
C {devices/lab_pin.sym} 20 850 0 0 {name=l27 lab=vss}
N -20 800 -40 800 {lab=ibota}
C {devices/lab_pin.sym} -40 800 0 0 {name=l28 lab=ibota}
N 20 800 40 800 {lab=vss}
C {devices/lab_pin.sym} 40 800 2 0 {name=l29 lab=vss}
T {6 OTA units, 3 uA} -60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 800 0 0 {name=MDIODEREP
l=2u
w=4u
ng=2
m=1
as=1.36p ad=0.76p ps=9.36u pd=4.76u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 270 770 270 750 {lab=vdd}
C {devices/lab_pin.sym} 270 750 0 0 {name=l30 lab=vdd}
N 270 830 270 850 {lab=prep}
C {devices/lab_pin.sym} 270 850 0 0 {name=l31 lab=prep}
N 230 800 210 800 {lab=prep}
C {devices/lab_pin.sym} 210 800 0 0 {name=l32 lab=prep}
N 270 800 290 800 {lab=vdd}
C {devices/lab_pin.sym} 290 800 2 0 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=MTAILREP
l=2u
w=10u
ng=5
m=1
as=2.2p ad=2.2p ps=14.2u pd=14.2u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 770 520 750 {lab=vdd}
C {devices/lab_pin.sym} 520 750 0 0 {name=l34 lab=vdd}
N 520 830 520 850 {lab=repsource}
C {devices/lab_pin.sym} 520 850 0 0 {name=l35 lab=repsource}
N 480 800 460 800 {lab=prep}
C {devices/lab_pin.sym} 460 800 0 0 {name=l36 lab=prep}
N 520 800 540 800 {lab=vdd}
C {devices/lab_pin.sym} 540 800 2 0 {name=l37 lab=vdd}
T {7.5 uA, iclamp / 5} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 800 0 0 {name=MPULL
l=8u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 770 770 750 {lab=vdd}
C {devices/lab_pin.sym} 770 750 0 0 {name=l38 lab=vdd}
N 770 830 770 850 {lab=clampgate}
C {devices/lab_pin.sym} 770 850 0 0 {name=l39 lab=clampgate}
N 730 800 710 800 {lab=prep}
C {devices/lab_pin.sym} 710 800 0 0 {name=l40 lab=prep}
N 770 800 790 800 {lab=vdd}
C {devices/lab_pin.sym} 790 800 2 0 {name=l41 lab=vdd}
T {0.37 uA} 690 880 0 0 0.2 0.2 {}
T {STEERING REPLICA AT THE EDGE} -400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RREPCTL
w=1e-6
l=192e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=49.69k
}
N 0 1070 0 1050 {lab=repsource}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l42 lab=repsource}
N 0 1130 0 1150 {lab=repctl}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l43 lab=repctl}
T {50k, 5 x RDEGENCTL} -60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1100 0 0 {name=RREPREF
w=1e-6
l=192e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=49.69k
}
N 250 1070 250 1050 {lab=repsource}
C {devices/lab_pin.sym} 250 1050 0 0 {name=l44 lab=repsource}
N 250 1130 250 1150 {lab=repref}
C {devices/lab_pin.sym} 250 1150 0 0 {name=l45 lab=repref}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1100 0 0 {name=MREPCTL
l=1u
w=8u
ng=1
m=1
as=2.72p ad=2.72p ps=16.68u pd=16.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 1070 520 1050 {lab=repctl}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l46 lab=repctl}
N 520 1130 520 1150 {lab=vss}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l47 lab=vss}
N 480 1100 460 1100 {lab=edge}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l48 lab=edge}
N 520 1100 540 1100 {lab=repsource}
C {devices/lab_pin.sym} 540 1100 2 0 {name=l49 lab=repsource}
T {MCTL / 5} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1100 0 0 {name=MREPREF
l=1u
w=8u
ng=1
m=1
as=2.72p ad=2.72p ps=16.68u pd=16.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 770 1070 770 1050 {lab=repref}
C {devices/lab_pin.sym} 770 1050 0 0 {name=l50 lab=repref}
N 770 1130 770 1150 {lab=refleak}
C {devices/lab_pin.sym} 770 1150 0 0 {name=l51 lab=refleak}
N 730 1100 710 1100 {lab=ibdet}
C {devices/lab_pin.sym} 710 1100 0 0 {name=l52 lab=ibdet}
N 770 1100 790 1100 {lab=repsource}
C {devices/lab_pin.sym} 790 1100 2 0 {name=l53 lab=repsource}
T {MREF / 5} 690 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MLEAK
l=4u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1020 1070 1020 1050 {lab=refleak}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l54 lab=refleak}
N 1020 1130 1020 1150 {lab=vss}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l55 lab=vss}
N 980 1100 960 1100 {lab=refleak}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l56 lab=refleak}
N 1020 1100 1040 1100 {lab=vss}
C {devices/lab_pin.sym} 1040 1100 2 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1100 0 0 {name=MLEAKOUT
l=4u
w=10u
ng=5
m=1
as=2.2p ad=2.2p ps=14.2u pd=14.2u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1270 1070 1270 1050 {lab=clampgate}
C {devices/lab_pin.sym} 1270 1050 0 0 {name=l58 lab=clampgate}
N 1270 1130 1270 1150 {lab=vss}
C {devices/lab_pin.sym} 1270 1150 0 0 {name=l59 lab=vss}
N 1230 1100 1210 1100 {lab=refleak}
C {devices/lab_pin.sym} 1210 1100 0 0 {name=l60 lab=refleak}
N 1270 1100 1290 1100 {lab=vss}
C {devices/lab_pin.sym} 1290 1100 2 0 {name=l61 lab=vss}
T {x5, holds MREPREF at 1% of the tail} 1190 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1100 0 0 {name=CCLAMP
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 1500 1070 1500 1050 {lab=clampgate}
C {devices/lab_pin.sym} 1500 1050 0 0 {name=l62 lab=clampgate}
N 1500 1130 1500 1150 {lab=vss}
C {devices/lab_pin.sym} 1500 1150 0 0 {name=l63 lab=vss}
T {2 pF, servo pole} 1440 1180 0 0 0.2 0.2 {}
T {The servo sets edge where the replica of MREF carries 1% of its tail.} 0 1220 0 0 0.2 0.2 {}
T {CONTROL CLAMP} -400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MFOLLOWEDGE
l=1u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 1370 20 1350 {lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l64 lab=vdd}
N 20 1430 20 1450 {lab=edge}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l65 lab=edge}
N -20 1400 -40 1400 {lab=clampgate}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l66 lab=clampgate}
N 20 1400 40 1400 {lab=vss}
C {devices/lab_pin.sym} 40 1400 2 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1400 0 0 {name=MSINKEDGE
l=4u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 270 1370 270 1350 {lab=edge}
C {devices/lab_pin.sym} 270 1350 0 0 {name=l68 lab=edge}
N 270 1430 270 1450 {lab=vss}
C {devices/lab_pin.sym} 270 1450 0 0 {name=l69 lab=vss}
N 230 1400 210 1400 {lab=ibota}
C {devices/lab_pin.sym} 210 1400 0 0 {name=l70 lab=ibota}
N 270 1400 290 1400 {lab=vss}
C {devices/lab_pin.sym} 290 1400 2 0 {name=l71 lab=vss}
T {0.25 uA, the OTA tail} 190 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1400 0 0 {name=MCLAMP
l=1u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 1370 520 1350 {lab=vdd}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l72 lab=vdd}
N 520 1430 520 1450 {lab=vctl}
C {devices/lab_pin.sym} 520 1450 0 0 {name=l73 lab=vctl}
N 480 1400 460 1400 {lab=clampgate}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l74 lab=clampgate}
N 520 1400 540 1400 {lab=vss}
C {devices/lab_pin.sym} 540 1400 2 0 {name=l75 lab=vss}
T {as MFOLLOWEDGE} 440 1480 0 0 0.2 0.2 {}
T {While the swing is below the set-point the OTA sinks its whole tail, and MCLAMP} 0 1520 0 0 0.2 0.2 {}
T {holds vctl at edge. Above it vctl rises into the steering range and MCLAMP is off.} 0 1540 0 0 0.2 0.2 {}
T {Typed out by ampctl_sheets.py. Edit the script, not this sheet.} -400 -100 0 0 0.2 0.2 {}
