v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_xhigh_po, 3 segments in series, one instance a segment: W 5.73 L 17.19 each} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=M}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=B}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 -100 0 0 {name=R1
L=17.19
model=res_xhigh_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l1 lab=P}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l2 lab=N1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=B}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 -100 0 0 {name=R2
L=17.19
model=res_xhigh_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l4 lab=N1}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l5 lab=N2}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l6 lab=B}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 440 -100 0 0 {name=R3
L=17.19
model=res_xhigh_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l7 lab=N2}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l8 lab=M}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l9 lab=B}
