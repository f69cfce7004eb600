Layout of the calibrated cells
==============================

``javrin/cells/calcell.py`` draws ``tsens_calcell_a`` and ``tsens_calcell_b`` from their
netlists (``netlists/tsens_calcell_*.spice``), so the sizes have one source,
``design/sizing.toml`` through the schematics. ``python -m javrin.cells.build build/gds``
writes both GDS files, and ``make gds`` runs it.

Floorplan
---------

The nfets sit in rows from the bottom (MN4, MN5, MN3), each row drawn by
``javrin.devices.mos`` with a dummy at each end and its own body tie. A device whose one
row would be wider than 75 um is folded into the fewest rows of equal fingers. A series
level of an nfet (``XMN3S1_*`` in the netlist, device MN3S1) is a device of its own. Its
drain is the source of the device above it, it repeats that device's W, L and fingers,
and its rows are placed directly below. The rows of a device and its series levels are
0.175 um apart, so the tie above is as far from the poly straps below as from its own
row. Other rows are 1.2 um apart.
In tsens_calcell_b, MN3 and MN3S1 each have 12 fingers of W 0.42 um and L 8 um in two rows
of six, and the cell is drawn 83.65 by 62.37 um inside its slot of 83.65 by 63.35 um.

MP3 and MP4 are one mirror (``javrin.composites.mirror``) of shared-diffusion
fingers, MP3 the diode. Each letter of its pattern is one drain column of two fingers:

.. list-table::
   :header-rows: 1

   * - Cell
     - MP3, MP4
     - Pattern
   * - tsens_calcell_a
     - 4 fingers each, W 4 um, L 8 um
     - ``ABBA`` over ``BAAB``, two rows about one centre
   * - tsens_calcell_b
     - 2 fingers each, W 10 um, L 8 um
     - ``AB``, one row

A p-tap ring on VSS closes around the nfets and an n-well ring on VDD around the mirror
(``javrin.composites.rings``); the n-well ring's well covers the mirror. Every net has a
vertical met3 trunk right of the rows, inside both rings. The net between two series
levels (mn3_s1) has its trunk just right of the stack's rows, left of the others, so it
adds no width where the mirror is the wider row. Each device port runs right on
its own layer (met1 or met2) to its net's trunk and rises to met3 through a via stack.
The mirror's ports are met3 straps beside its rows, and each reaches its trunk on a met4
track of its own. The VSS and VDD trunks meet their rings' met1 where they cross the
rings' bottom sides. VCM, VDD, VSS and OUT are labelled on their trunks.

Sign-off
--------

``signoff run signoff/tsens.toml`` checks both cells with DRC (the kit's KLayout deck and
Magic), LVS (Magic and netgen; the layout's dummies are dropped as shorted devices) and
extraction, and runs the cells' rows on the extracted netlists. ``make ringcheck`` runs
``python -m javrin.ringcheck`` on both, which must print both rings of each cell closed.
The chain study resized the mirrors, and the offset and area plan grew cell B's MN3 to
four times its gate area in two series levels (``doc/sizing.rst``). In the run of
``signoff run -j 8 signoff/tsens.toml`` that ended on 2026-12-24 at 21:01 UTC, on commit
363777f with the series MN3 not yet committed, and in the run of
``signoff run -j 8 signoff/tsens.toml --seed 4242 --only spec`` that ended at 20:56 UTC on
the same tree with the old slope window of cell B:

.. list-table::
   :header-rows: 1

   * - Row
     - tsens_calcell_a
     - tsens_calcell_b
   * - slope over the five corners
     - -1.459 to -1.383 mV/C
     - -1.198 to -1.113 mV/C (limit within 5 % of -1.1623, met)
   * - OUT over corners and temperatures
     - 0.613 to 0.902 V
     - 0.749 to 0.983 V
   * - V_SD of MP4 at -40 C, least
     - 0.298 V
     - 0.217 V
   * - sigma of OUT at 27 C, 40 samples, signoff's seeds
     - 1.249 mV (limit 1.317, met)
     - 1.228 mV (limit 0.965, unmet)
   * - the same at seed 4242
     - 1.576 mV (unmet)
     - 1.219 mV (unmet)
   * - area with rings
     - 3859 um2
     - 5217 um2

The slopes, windows and V_SD on the extracted view agree with the schematic's
(``design/sizing.toml``) within 0.02 %, because the cells carry microamps. The extracted
and schematic views draw mismatch in different instance orders, so their sigma is compared
as a whole and never sample by sample. Cell B's sigma row is unmet on both seed sets and
cell A's misses at seed 4242, so both stand on the pending list with both figures. Cell B
fits its slot of 5300 um2 (``doc/floorplan.rst``).

The fault broken_guard_ring
---------------------------

``tests/faults/broken_guard_ring_calcell.patch`` (a deliberate test bug, applied by
signoff to a copy) cuts a 1 um gap through the tap, psdm, licon, li1, mcon and met1 of
the top side of cell A's p-tap ring. Extraction and LVS cannot see it. The ``[[fault]]``
entry of ``signoff/tsens.toml`` rebuilds cell A and runs ringcheck, which prints ``open``
with the gap at (37.295, 29.515) and exits 1, so the fault is caught.
