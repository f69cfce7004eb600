v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -220 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 40 -190 0 0 {name=p2 lab=BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C1
model=cap_mim_m3_1
W=10
L=15
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l2 lab=BOTTOM}
