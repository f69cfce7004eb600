v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_xhigh_po, the narrowest segment: W 0.35 L 3.5} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=M}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=B}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -100 0 0 {name=R1
L=3.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l1 lab=P}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l2 lab=M}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=B}
