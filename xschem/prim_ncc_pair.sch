v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8_lvt common-centroid pair, one instance a finger: A (MA) and B (MB) 8 fingers each, dummies MD, W 1 L 1 each} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=DA}
C {devices/ipin.sym} 40 -270 0 0 {name=p2 lab=GA}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=DB}
C {devices/ipin.sym} 40 -210 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 40 -150 0 0 {name=p6 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MA1
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=DA}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -100 0 0 {name=MA2
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l5 lab=DA}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 lab=GA}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -100 0 0 {name=MA3
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l9 lab=DA}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l10 lab=GA}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l12 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -100 0 0 {name=MA4
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l13 lab=DA}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l14 lab=GA}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l15 lab=S}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l16 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -100 0 0 {name=MA5
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l17 lab=DA}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l18 lab=GA}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l19 lab=S}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l20 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MA6
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l21 lab=DA}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l22 lab=GA}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l23 lab=S}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l24 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -100 0 0 {name=MA7
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -130 0 1 {name=l25 lab=DA}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l26 lab=GA}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l27 lab=S}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l28 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -100 0 0 {name=MA8
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l29 lab=DA}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l30 lab=GA}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l31 lab=S}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l32 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MB1
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l33 lab=DB}
C {devices/lab_pin.sym} 180 60 0 0 {name=l34 lab=GB}
C {devices/lab_pin.sym} 220 90 0 1 {name=l35 lab=S}
C {devices/lab_pin.sym} 220 60 0 1 {name=l36 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 60 0 0 {name=MB2
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 30 0 1 {name=l37 lab=DB}
C {devices/lab_pin.sym} 340 60 0 0 {name=l38 lab=GB}
C {devices/lab_pin.sym} 380 90 0 1 {name=l39 lab=S}
C {devices/lab_pin.sym} 380 60 0 1 {name=l40 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 60 0 0 {name=MB3
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 1 {name=l41 lab=DB}
C {devices/lab_pin.sym} 500 60 0 0 {name=l42 lab=GB}
C {devices/lab_pin.sym} 540 90 0 1 {name=l43 lab=S}
C {devices/lab_pin.sym} 540 60 0 1 {name=l44 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 60 0 0 {name=MB4
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 30 0 1 {name=l45 lab=DB}
C {devices/lab_pin.sym} 660 60 0 0 {name=l46 lab=GB}
C {devices/lab_pin.sym} 700 90 0 1 {name=l47 lab=S}
C {devices/lab_pin.sym} 700 60 0 1 {name=l48 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 60 0 0 {name=MB5
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 1 {name=l49 lab=DB}
C {devices/lab_pin.sym} 820 60 0 0 {name=l50 lab=GB}
C {devices/lab_pin.sym} 860 90 0 1 {name=l51 lab=S}
C {devices/lab_pin.sym} 860 60 0 1 {name=l52 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=MB6
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l53 lab=DB}
C {devices/lab_pin.sym} 980 60 0 0 {name=l54 lab=GB}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l55 lab=S}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l56 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 60 0 0 {name=MB7
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l57 lab=DB}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l58 lab=GB}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l59 lab=S}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l60 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 60 0 0 {name=MB8
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l61 lab=DB}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l62 lab=GB}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l63 lab=S}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l64 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 220 0 0 {name=MD1
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 190 0 1 {name=l65 lab=B}
C {devices/lab_pin.sym} 180 220 0 0 {name=l66 lab=B}
C {devices/lab_pin.sym} 220 250 0 1 {name=l67 lab=B}
C {devices/lab_pin.sym} 220 220 0 1 {name=l68 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 220 0 0 {name=MD2
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 190 0 1 {name=l69 lab=B}
C {devices/lab_pin.sym} 340 220 0 0 {name=l70 lab=B}
C {devices/lab_pin.sym} 380 250 0 1 {name=l71 lab=B}
C {devices/lab_pin.sym} 380 220 0 1 {name=l72 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=MD3
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 190 0 1 {name=l73 lab=B}
C {devices/lab_pin.sym} 500 220 0 0 {name=l74 lab=B}
C {devices/lab_pin.sym} 540 250 0 1 {name=l75 lab=B}
C {devices/lab_pin.sym} 540 220 0 1 {name=l76 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 220 0 0 {name=MD4
L=1
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 190 0 1 {name=l77 lab=B}
C {devices/lab_pin.sym} 660 220 0 0 {name=l78 lab=B}
C {devices/lab_pin.sym} 700 250 0 1 {name=l79 lab=B}
C {devices/lab_pin.sym} 700 220 0 1 {name=l80 lab=B}
