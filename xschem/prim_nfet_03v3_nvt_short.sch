v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {native nfet at its shortest legal L: four fingers of W 2 um, a dummy at each end on B} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -270 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=B}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -100 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=D}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 360 -100 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l5 lab=D}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l8 lab=B}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 -100 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l9 lab=D}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l12 lab=B}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 680 -100 0 0 {name=M4
L=0.5
W=2
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l15 lab=S}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l16 lab=B}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 840 -100 0 0 {name=M5
L=0.5
W=2
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l20 lab=B}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -100 0 0 {name=M6
L=0.5
W=2
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l23 lab=B}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l24 lab=B}
