* prim_nfet_01v8_lvt as an rc extraction would give it, with wiring of known resistance
* drain: 10 ohm to a split feeding two pairs of fingers through 20 ohm each, 20 ohm in all
* source: 30 ohm to every finger
.subckt prim_nfet_01v8_lvt D G S B
XM1 D__a G S__a B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM2 D__a G S__a B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM3 D__b G S__a B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM4 D__b G S__a B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM5 B B B B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM6 B B B B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
Rw0 D D__n 10
Rw1 D__n D__a 20
Rw2 D__n D__b 20
Rw3 S S__a 30
Rw4 G G__a 100
Cw0 D B 1f
.ends prim_nfet_01v8_lvt
