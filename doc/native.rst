Native nfet
===========

The 3.3 V native nfet, ``sky130_fd_pr__nfet_03v3_nvt``, is drawn by the same generator
as the lvt devices (``mos`` and ``mos_row`` in ``javrin/devices/mos.py``), with shared
diffusion, end dummies on the body and a p-tap tie below. Its entry in ``FLAVOURS`` adds
the layers that make Magic read the gates as ``nnfet``. In the cifinput section of
``sky130A.tech``, diffusion under poly is ``nnfet`` where NSDM, LVTN, HVI and LVID all
cover it and PSDM does not. Without LVID the same gate is read as nfet_05v0_nvt, and
LVS fails. The sensor uses the device as the output follower of the VbREF driver, with
its source near VbREF and its body on VSS.

Layers
------

Every marker is one rectangle over all the islands, the dummies included, grown by its
enclosure. The values are those by which Magic grows each layer when it writes GDS
(its cifoutput section).

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Drawn over
     - Enclosure (um)
   * - nsdm
     - 93/44
     - islands
     - 0.125
   * - lvtn
     - 125/44
     - islands
     - 0.18 (lvtn.4b)
   * - lvid
     - 81/60
     - islands
     - 0.10
   * - hvntm
     - 125/20
     - islands
     - 0.185, and 0.185 from the p-tap
   * - hvi
     - 75/20
     - islands and the body tie
     - 0.185

Magic ignores HVNTM on input, so it changes neither DRC in Magic nor LVS. It is drawn
because Magic's own GDS carries it over every MV n-device, and the KLayout deck checks its
width and spacing. The body tie lies inside HVI as well, so it is a thick-oxide p-tap.
An HVI edge across the tie fails Magic's diff/tap.3 (LV to MV diffusion), which is the
trap that signoff's help names.

Rules
-----

The rules are named in ``javrin/tech.py`` with their source: ``deck`` for the kit's
KLayout deck, ``magic`` for the drc section of ``sky130A.tech`` and ``magic out`` for its
GDS output. ``tests/test_rules.py`` holds the generator's constants to them.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Meaning
     - Source
     - Met by
   * - difftap.14
     - 0.29
     - MV diffusion width
     - magic
     - W of at least 0.42
   * - difftap.15a
     - 0.30
     - MV diffusion spacing
     - magic
     - islands 0.30 apart
   * - difftap.15b
     - 0.37
     - MV n-diffusion to MV p-tap
     - magic
     - tie 0.98 below the islands
   * - poly.13
     - 0.50
     - MV gate length
     - magic
     - L of at least 0.5
   * - hvi.1, hvi.2a
     - 0.60, 0.70
     - HVI width and spacing
     - deck
     - one rectangle
   * - hvntm.1, hvntm.2
     - 0.70, 0.70
     - HVNTM width and spacing
     - deck
     - 0.42 + 2 x 0.185 = 0.79
   * - hvi.enclosure
     - 0.185
     - HVI around MV diffusion and tap
     - magic out
     -
   * - hvntm.enclosure
     - 0.185
     - HVNTM around MV n-diffusion, and its space to an MV p-tap
     - magic out
     -
   * - lvid.enclosure
     - 0.10
     - LVID around a native gate
     - magic out
     -

Magic applies poly.7 (0.25), poly.8 (0.13), licon.5a, licon.5c and licon.11 (0.055) to
the native with the same values as to the thin devices, so the generator's constants are
unchanged. Magic applies poly.13 to mvnfet only, and the native's shortest legal L meets
it anyway.

Legal sizes
-----------

``check`` refuses every other size with a ``SizeError`` before anything is drawn or
simulated (``tests/test_native.py``, ``tests/test_spice.py``). One operating point at
each corner of the legal range runs in ``tests/test_spice.py::test_corners_of_legal_range``.

.. list-table::
   :header-rows: 1

   * - Size
     - Legal (um)
     - Kit's bins (um)
     - Refused in the tests (um)
   * - L
     - 0.5 to 0.9
     - 0.5 to 0.6, 0.6 to 0.908
     - 0.495, 0.905, 0.15
   * - W a finger
     - 0.42 to 10
     - 0.42 to 0.7, 0.7 to 1, 1 to 4, 4 to 101
     - 0.415, 10.005

W a finger stops at 10 um for the latch-up distance to the tie, as for the lvt devices.
Both must lie on the 0.005 um grid.

Corner directions
-----------------

The kit's sf section makes the native fast and fs makes it slow, as it does for
nfet_01v8_lvt. The card shifts the threshold by ``delvto = 1.37 sw_vth0 (0.26 / W + 0.974)``
with W in um, where ``sw_vth0`` is +0.02 V at ss, -0.02 V at ff, -0.0426 V at sf and
+0.0426 V at fs. Its mobility shift is commented out in the card. The table gives one
finger of W 4 um at V_GS = 0, V_DS = 0.6 V, source and body at 0 V and 27 C
(``tests/test_fingers.py::test_corner_directions_of_the_native``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Card delvto (mV)
     - Vth shift, L 0.9 (mV)
     - Vth shift, L 0.5 (mV)
     - Current against tt, L 0.9
     - Current against tt, L 0.5
   * - tt
     - 0
     - 0 (Vth 35.8)
     - 0 (Vth -190.2)
     - 1 (1.79 uA)
     - 1 (50.2 uA)
   * - ss
     - +28.5
     - +28.5
     - +46.5
     - 0.522
     - 0.631
   * - ff
     - -28.5
     - -28.5
     - -47.5
     - 1.803
     - 1.496
   * - sf
     - -60.6
     - -60.6
     - -60.6
     - 3.054
     - 1.731
   * - fs
     - +60.6
     - +60.6
     - +60.6
     - 0.249
     - 0.500

At L 0.9 um the threshold moves by the card's delvto within 0.1 mV, and the test holds it
there within 1 mV. At L 0.5 um ss and ff move it further, because those sections also
change the poly CD by 5.5 nm, which the short device feels through its steep roll-off.

The card's delvto has a 0.0058 / W term and its diffusion sheet resistance grows with
nf / W, so an ``nf=4`` instance and four one-finger instances differ even at tt (design
review finding 18). At W 2 um, L 0.9 um and V_GS = 0, the nf=4 instance carries 1.046
(tt), 1.116 (ss), 0.991 (ff), 0.945 (sf) and 1.220 (fs) times the four fingers'
current. The native's schematics therefore also draw one instance a finger
(``test_native_corner_shift_follows_instance_width``).

Test cells
----------

Both cells hold four fingers of W 2 um and one dummy at each end, built from their
schematics in ``xschem/`` through ``javrin/devices/native_cells.py``.

``benches/follower.py CELL VS VGS`` biases a cell as the VbREF follower and prints the
drain current of the extracted and the schematic netlist and their difference. The
source is at 0.45 V, the middle of VbREF's window (0.30 to 0.60 V). The body is at 0 V,
because the native sits in the substrate on VSS, so V_SB is 0.45 V as in the follower.
The drain is at VDD. V_GS is set for each cell so that it carries 1.6 uA at tt, which is
0.2 uA/um, the follower's current density (20 uA in W 100 um, design review finding 15).
This puts the long cell at V_GS = 0.035 V and the short one at -0.225 V, because the
short device's threshold lies near -0.15 V at this V_SB.

The rows below come from ``signoff run -j 3 signoff/primitives.toml`` (signoff 1.6c) on
the working tree over commit 3605696, and hold each error within 2 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - L (um)
     - V_GS (V)
     - tt (%)
     - ss (%)
     - ff (%)
     - sf (%)
     - fs (%)
   * - prim_nfet_03v3_nvt_short
     - 0.5
     - -0.225
     - -0.101
     - -0.029
     - -0.309
     - -0.429
     - -0.019
   * - prim_nfet_03v3_nvt_long
     - 0.9
     - 0.035
     - -0.095
     - -0.047
     - -0.176
     - -0.290
     - -0.021

The schematic currents run from 0.30 uA (fs) to 8.05 uA (sf) in the short cell and from
0.29 to 6.31 uA in the long one. The extracted current is lower by the drop across the
source wiring, which at the follower's density costs a few tenths of a percent. An
``nf=4`` instance of W 8 um in place of the long cell's extraction reads +5.3 % at tt,
-6.4 % at sf and +25.4 % at fs on the same bench, so the rows catch a schematic that
breaks the finger rule.

At V_GS = 0 the short cell carries 85.6 uA at tt (10.7 uA/um, fifty times the follower's
density), and its extracted current is 1.4 % (fs) to 2.9 % (sf) below the schematic's.
A follower biased that hard would need the wiring in its model.

The bench's own check is in ``tests/test_follower.py``. With 1 kOhm put in the source of a
copy of the long cell's schematic, the bench reads -4.21 %. The bare schematic with its
source raised by the same drop and its gate held carries the same current within 0.01 %.
A device in weak inversion with its body held would lose 5.74 %, from I' = I exp(-I' R / UT),
which is the most that such a drop can cost.
