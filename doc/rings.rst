Guard rings
===========

``javrin/composites/rings.py`` draws a p-tap ring (``ptap_ring``) or an n-well ring
(``nwell_ring``) closed around a given box, as a cell of its own. The ring's met1 carries
the port of its net. A cell draws its devices first and then places a ring around their
bounding box. The n-well of an n-well ring covers the ring and everything inside it, so
the p-devices placed inside sit in the ring's own well.

Every layer of the ring is a closed loop centred on the tap, with one row of contacts
along the middle of all four sides.

.. list-table::
   :header-rows: 1

   * - Layer
     - Width (um)
     - Set by
   * - tap
     - 0.41
     - licon with licon.7 (0.12 um) on every side
   * - psdm (p-tap) or nsdm (n-tap)
     - 0.66
     - 0.125 um round the tap, as Magic grows it
   * - licon
     - 0.17 cuts, 0.17 apart
     - licon.1, licon.2
   * - li1
     - 0.33
     - li.5 (0.08 um) round each licon
   * - mcon
     - 0.17 cuts, 0.19 apart
     - ct.1, ct.2
   * - met1
     - 0.29
     - m1.5 (0.06 um) round each mcon
   * - nwell (n-well ring)
     - the ring and its inside
     - difftap.10 (0.18 um) beyond the tap

The tap's inner edge lies 0.505 um outside the box. The ring's implant then keeps psdm.1
and nsdm.1 (0.38 um) from an implant of the same kind at the box's edge, and the tap keeps
difftap.11 (0.13 um) from a well there. The rules are named in ``javrin/tech.py``.

Test cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Ring
   * - prim_nfet_ptap_ring
     - nfet_01v8_lvt, 2 fingers of W 1 um, L 0.5 um, one dummy each end
     - p-tap ring on B
   * - prim_pfet_nwell_ring
     - pfet_01v8_lvt, 2 fingers of W 1 um, L 0.5 um, one dummy each end
     - n-well ring on B

The device keeps its own body tie, which a met1 strap joins to the ring's bottom side.
Both cells are characterised by the wiring bench (``doc/wiring.rst``), because LVS sees
neither the contacts' resistance nor whether the ring is closed. The ring's continuity is
held by the check below.

Continuity check
----------------

``python -m javrin.ringcheck [--rings N] GDS CELL`` flattens the cell and prints one line
for each ring, ordered from the bottom left::

   ring 1 (ptap) closed
   ring 2 (ntap) open: tap gap at (0.935, 2.31), met1 gap at (0.935, 2.31)

With ``--rings N`` the cell must hold exactly N rings. A different count is reported after
the rings, for example ``tsens_calcell_a: found 1 ring, expected 2`` followed, when rings
are missing, by a note that a ring open by more than 2 um in its tap is not found.

.. list-table::
   :header-rows: 1

   * - Exit
     - Meaning
   * - 0
     - every ring is closed, and with ``--rings`` their count is N
   * - 1
     - at least one ring is open, or with ``--rings`` the count is not N
   * - 2
     - the file is missing or cannot be read, the cell is missing, ``--rings`` is not a
       whole number of at least 1, or without ``--rings`` the cell holds no ring

A ring is found from its tap. The tap under psdm and the tap under nsdm are taken apart,
so a p-tap ring next to an n-tap ring stays two rings. A piece of tap is a ring when a
hole in it holds other active area (diffusion or tap), or when it does so once its gaps up
to 2 um wide are closed. Several pieces of tap that hold active area only together, with
their gaps closed, are one ring as well, unless that active area already lies inside a
ring. The MOS generator's body tie is a straight strip with no hole, so it is never taken
for a ring, and a tap loop round nothing is no ring either.

A ring is closed when its tap, its li1 and its met1 each form a loop round the ring's
inside, counting only the li1 and met1 that lie over the ring's tap, its gaps closed. Metal leaving the
ring, such as a strap to a device's tie, is ignored. Each gap is given at its centre, in
um in the cell's coordinates. A gap up to 2 um wide, corners included, is placed where
it is, and a wider one in li1 or met1 by the stretch of tap it leaves uncovered. Closing
also fills an inside narrower than 2 um, so a gap in the li1 or met1 of such a ring is
placed by the stretch of tap it leaves uncovered as well. A stretch of tap under the other
implant (nsdm in a p-tap ring, psdm in an n-tap ring) is a tap gap.
``missing`` stands in place of a place when a layer is absent from the whole ring.

A ring whose tap gap is wider than 2 um, or whose inside is narrower than 2 um and whose
tap is open, is not found. Without ``--rings`` it is then left out, and a cell that holds
no other ring fails with exit 2. ``make ringcheck`` therefore passes the count each cell
must hold (``RING_COUNTS``), and a cell of ``RING_CELLS`` without a count fails. It runs
after the layouts in ``make test``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rings
   * - prim_nfet_ptap_ring
     - 1
   * - prim_pfet_nwell_ring
     - 1
   * - tsens_calcell_a
     - 2
   * - tsens_calcell_b
     - 2

The ``broken_guard_ring`` fault of ``signoff/primitives.toml`` cuts a 1 um gap through the
tap, li1 and met1 of prim_nfet_ptap_ring's ring, which ringcheck must report as open.
