* prim_pfet_01v8_lvt with a milliohm on drain and source, so its currents are the bare device's
.subckt prim_pfet_01v8_lvt D G S B
XM1 D__a G S__a B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
XM2 D__a G S__a B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
XM3 D__a G S__a B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
XM4 D__a G S__a B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
XM5 B B B B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
XM6 B B B B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
Rw0 D D__a 1m
Rw1 S S__a 1m
.ends prim_pfet_01v8_lvt
Rsubstrate untied_substrate 0 1m
