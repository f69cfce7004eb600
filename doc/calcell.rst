Layout of the calibrated cells
==============================

``javrin/cells/calcell.py`` draws ``tsens_calcell_a`` and ``tsens_calcell_b`` from their
netlists (``netlists/tsens_calcell_*.spice``), so the sizes have one source,
``design/sizing.toml`` through the schematics. ``python -m javrin.cells.build build/gds``
writes both GDS files, and ``make gds`` runs it.

Floorplan
---------

The nfets sit in rows from the bottom (MN4, MN5, MN3), each drawn by
``javrin.devices.mos`` with its fingers in one row, a dummy at each end and its own body
tie. MP3 and MP4 are one mirror (``javrin.composites.mirror``) of shared-diffusion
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
vertical met3 trunk right of the rows, inside both rings. Each device port runs right on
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
The chain study resized the mirrors (``doc/sizing.rst``, resized by the chain study). In
the run of ``signoff run -j 8 signoff/tsens.toml`` that ended on 2026-12-24 at 10:26 UTC, on commit
a2ccda7 with the resized cells not yet committed:

.. list-table::
   :header-rows: 1

   * - Row
     - tsens_calcell_a
     - tsens_calcell_b
   * - slope over the five corners
     - -1.459 to -1.383 mV/C
     - -1.166 to -1.076 mV/C
   * - OUT over corners and temperatures
     - 0.613 to 0.901 V
     - 0.756 to 0.985 V
   * - V_SD of MP4 at -40 C, least
     - 0.298 V
     - 0.215 V
   * - sigma of OUT at 27 C, 40 samples
     - 1.25 mV (limit 1.32, met)
     - 1.48 mV (limit 0.97, unmet)
   * - area with rings
     - 3859 um2
     - 4567 um2

The slopes, windows and V_SD on the extracted view agree with the schematic's within
0.02 %, because the cells carry microamps. The extracted and schematic views draw
mismatch in different instance orders, so their sigma is compared as a whole and never
sample by sample. Cell B's sigma row is unmet and stands on the pending list. The plan's
budget now gives each cell about 4700 um2 as laid out, which both meet.

The fault broken_guard_ring
---------------------------

``tests/faults/broken_guard_ring_calcell.patch`` (a deliberate test bug, applied by
signoff to a copy) cuts a 1 um gap through the tap, psdm, licon, li1, mcon and met1 of
the top side of cell A's p-tap ring. Extraction and LVS cannot see it. The ``[[fault]]``
entry of ``signoff/tsens.toml`` rebuilds cell A and runs ringcheck, which prints ``open``
with the gap at (37.295, 29.515) and exits 1, so the fault is caught.
