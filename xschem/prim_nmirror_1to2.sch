v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8_lvt 1:2 mirror, one instance a finger: A (MA, diode on IN) 2 fingers, B (MB, OUT) 4 fingers, dummies MD, W 2 L 1 each} 0 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 40 -270 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MA1
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -100 0 0 {name=MA2
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l5 lab=IN}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -100 0 0 {name=MB1
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l12 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -100 0 0 {name=MB2
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l14 lab=IN}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l15 lab=S}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l16 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -100 0 0 {name=MB3
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l19 lab=S}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l20 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MB4
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l22 lab=IN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l23 lab=S}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l24 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -100 0 0 {name=MD1
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -130 0 1 {name=l25 lab=B}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l27 lab=B}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l28 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -100 0 0 {name=MD2
L=1
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l29 lab=B}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l31 lab=B}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l32 lab=B}
