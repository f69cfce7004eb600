* prim_cap_mim as an extraction would give it, with plates of known capacitance
* 300 fF between the plates in two pieces behind wiring, and each plate loaded to ground
.subckt prim_cap_mim TOP BOTTOM
C1 TOP__a BOTTOM__a 200f
C2 TOP__a BOTTOM 100f
Rw0 TOP TOP__a 5
Rw1 BOTTOM BOTTOM__a 5
Cw0 TOP 0 40f
Cw1 BOTTOM__a untied_substrate 90f
Rsubstrate untied_substrate 0 1m
.ends prim_cap_mim
