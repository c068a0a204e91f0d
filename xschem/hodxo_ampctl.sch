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
T {A discharged CCOMP holds vctl low and steers all of iclamp into itail.} 0 620 0 0 0.2 0.2 {}
T {The vref gate sits on the ibdet pin, about 1.65 V above vss, over the master drop.} 0 640 0 0 0.2 0.2 {}
T {Typed out by ampctl_sheets.py. Edit the script, not this sheet.} -400 -100 0 0 0.2 0.2 {}
