v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_xhigh_po array ABBA with end dummies, A two units in parallel, B two in series, 1:4; unit W 1.41 L 20} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -100 0 0 {name=RA1
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l1 lab=A1}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l2 lab=A2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 -100 0 0 {name=RA2
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l4 lab=A1}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l5 lab=A2}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 440 -100 0 0 {name=RB1
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l7 lab=B1}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l8 lab=BM}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 560 -100 0 0 {name=RB2
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l10 lab=BM}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l11 lab=B2}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 680 -100 0 0 {name=RD1
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 -100 0 0 {name=RD2
L=20
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 lab=VSS}
