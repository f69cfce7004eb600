v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -220 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -190 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 40 -160 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 -130 0 0 {name=p4 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M1
L=20
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l12 lab=G}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l14 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -100 0 0 {name=M2
L=20
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l16 lab=S}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l18 lab=D}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l19 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -100 0 0 {name=M3
L=20
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l23 lab=B}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l24 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -100 0 0 {name=M4
L=20
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l26 lab=B}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l27 lab=B}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l28 lab=B}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l29 lab=B}
