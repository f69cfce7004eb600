Wiring resistance of the primitive cells
========================================

The primitive cells are extracted with wire resistance (``parasitics = "rc"`` in
``signoff/primitives.toml``), and ``benches/wiring.py`` measures the drain and source
wiring of each cell on its extracted netlist. Device sizes are compared by LVS, so these
rows hold what LVS cannot see: the contacts, vias and straps between each finger and the
port, and the current the device loses through them.

Measurement
-----------

The bench turns the gate fully on (VGS = VDD = 1.2 V) and puts 0.1 V on the drain, which
puts the channel at its least resistance and the most current through the wiring. One
operating point of the extracted netlist gives the voltage of every node of the drain and
source nets. The wiring resistance of a net is the power its resistors dissipate divided
by the square of the port current. For a net that feeds several fingers this is the
resistance that the whole current sees, weighted by how the fingers share it.

The same bias is then applied to the schematic with the hand resistances below in series
with drain and source, and the extracted drain current must lie within 1 % of it
(``*_triode_current``). A second pair of runs does the same at VGS = 0.65 V and
VDS = 0.5 V in saturation (``*_saturation_current``), where the sensor's devices sit.
VGS is not half of VDD, so a pfet gate biased from the wrong rail shows. The bench also
prints ``drop_pct``, the extracted current's shortfall against the bare schematic.

Hand calculation
----------------

The resistances are the kit's, from the extraction section of
``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` (nominal style):

.. list-table::
   :header-rows: 1

   * - Element
     - Resistance
   * - licon on n+ diffusion (ndc)
     - 185 ohm a cut
   * - licon on p+ diffusion (pdc)
     - 585 ohm a cut
   * - mcon, via, via2, via3
     - 9.3, 4.5, 3.41, 3.41 ohm a cut
   * - n+ and p+ diffusion
     - 120 and 197 ohm/sq
   * - met1, met2
     - 0.125 ohm/sq

Every finger carries 1/nf of the current. A source or drain column between two gates
feeds two fingers, a column at the row's end feeds one. For a net with nf fingers of width
W,

   R = r_d / nf + sum over columns of (k / nf)^2 (R_licon / n_licon + R_mcon / n_mcon + R_via / n_via) + R_strap

where k is the number of fingers a column feeds, n counts the cuts of each kind in the
column, and the via term belongs to the drain, whose columns reach the met2 bus through
one via each. The diffusion between a contact column and the gate is r_d = rho (0.145 um) / W,
from the column's centre to the gate edge (SD_WIDTH / 2). Source columns sit on the met1
rail, so they have no via. R_strap is the met1 or met2 run from the columns to the port's
label: along a 10 um column it is a third of the column's resistance (current picked up
evenly), and in the W 10 um cells the source rail runs 20.3 um at 0.3 um width from each
end column to the label at the rail's centre. In the via stack cell the drain adds
5.2 squares of met2 and the via2 and via3 of its stack, and the source adds about 7
squares of met1 rail and the via, via2 and via3 of its stack. In the two ring cells the
source rail runs 0.79 um from each end column to the label, 0.33 ohm a side carrying half
the current. Terms under 0.5 % of a net's total are left out.

The ring cells hold the same device of two fingers, once as an nfet inside a p-tap ring
and once as a pfet inside an n-well ring, with the ring on the body net B. The body
carries no current in the bench, so their rows hold the device's wiring with the ring
drawn around it, and ``python -m javrin.ringcheck`` holds the ring itself (see
``doc/rings.rst``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers, W/L (um)
     - Cuts a column (licon, mcon)
     - Drain (ohm)
     - Source (ohm)
     - Extracted drain, source (ohm)
   * - prim_nfet_01v8_lvt
     - 4, 1/0.15
     - 3, 3
     - 4.35 + 34.64 = 39.0
     - 4.35 + 24.29 + 0.05 = 28.7
     - 39.27, 28.50 to 28.61
   * - prim_nfet_01v8_lvt_min
     - 1, 0.42/0.15
     - 1, 1
     - 41.43 + 198.8 = 240.2
     - 41.43 + 194.3 = 235.7
     - 240.23, 236.00
   * - prim_nfet_01v8_lvt_max
     - 2, 10/20
     - 29, 27
     - 0.87 + 11.22 + 0.39 = 12.5
     - (1.74 + 6.72 + 1.74 + 8.45) / 2 = 9.3
     - 12.66, 9.38
   * - prim_pfet_01v8_lvt
     - 4, 1/0.5
     - 3, 3
     - 7.14 + 101.3 = 108.4
     - 7.14 + 74.29 + 0.08 = 81.5
     - 108.81, 81.25 to 81.37
   * - prim_pfet_01v8_lvt_min
     - 3, 0.42/0.35
     - 1, 1
     - 22.67 + 332.7 = 355.3
     - 22.67 + 330.2 = 352.8
     - 354.16 to 354.71, 351.23 to 351.81
   * - prim_pfet_01v8_lvt_max
     - 2, 10/20
     - 29, 27
     - 1.43 + 25.02 + 0.39 = 26.8
     - (2.86 + 20.52 + 1.74 + 8.45) / 2 = 16.8
     - 27.02, 16.85
   * - prim_via_stack
     - 2, 0.5/0.15
     - 1, 1
     - 17.4 + 198.8 + 0.65 + 6.82 = 223.7
     - 17.4 + 97.7 + 11.32 = 126.4
     - 224.19, 126.91
   * - prim_nfet_ptap_ring
     - 2, 1/0.5
     - 3, 3
     - 8.70 + 69.27 = 78.0
     - 8.70 + 32.38 + 0.16 = 41.2
     - 78.33, 41.54
   * - prim_pfet_nwell_ring
     - 2, 1/0.5
     - 3, 3
     - 14.28 + 202.6 = 216.9
     - 14.28 + 99.05 + 0.16 = 113.5
     - 217.25, 113.79

The extracted column comes from ``signoff run -j 8 signoff/primitives.toml`` on
2026-12-24, 06:25 to 06:27 UTC, on commit 5d08657, over tt, ss, ff, sf and fs. Where the
column gives a range, the corners differ because the fingers share current slightly
differently. The first run with these rows, before the ring cells existed, gave the same
values. Every extracted value lies within 1.3 % of the hand value, and the rows hold
each within 3 %. The triode and saturation currents of the extracted views lie within
0.07 % of the schematic with the hand resistances in series, against drops at tt of
0.2 % (L 20 um) to 17.9 % (the via stack cell) from the bare schematic.

Since the primitives run at the sensor's corners, ss sets the kit's resistors high and ff
sets them low. In ``parameters_res_high.spice`` the metal sheets rise by about 15 % and the
via and contact resistances by up to 2.6 times (``sw_rcl1`` from 9.3 to 18.6 Ohm, ``sw_rcvia`` from 4.5 to
11.85 Ohm), and the low file lowers them. Magic writes the wiring as plain resistors at the typical values of
``sky130A.tech``, so the extracted netlist and these rows are the same at every corner. The
hand values above are the typical ones for that reason, and the run on 2026-12-24 at
07:50 UTC, on commit ace2849 with the corners' settings not yet committed, met every wiring
row at the five corners.

What the rows can see
---------------------

A 3 % band on a net is the smallest change the resistance rows catch. The diffusion
contacts dominate every net of the small cells, so a licon missing from a column shows
at once (one of the three in a drain column of prim_nfet_01v8_lvt adds 7.7 ohm, 20 %,
to its 39 ohm drain). In the via stack cell
the one-cut stacks are 6.8 ohm of the 224 ohm drain and 11.3 ohm of the 127 ohm source,
so the source row catches the stack's resistance rising by a third or more, and the drain
row by about its whole value. In the W 10 um, L 20 um cells the wiring is 12 to 27 ohm
against a channel of several kilohms, so their current rows stay near zero whatever the
wiring does, and only their resistance rows measure it.
