res_xhigh_po resistors
======================

The sensor's resistors are ``sky130_fd_pr__res_xhigh_po``, the kit's 2 kOhm a square
p+ poly resistor. ``javrin/devices/resistor.py`` draws one straight segment and series
chains of segments, and ``javrin/composites/resistor_array.py`` draws the interdigitated
array of equal units in which resistors that must match are placed.
``python -m javrin.reslength`` compares every drawn body with the netlist.

Segments
--------

A segment is a vertical poly body with a head at each end. Magic's cifinput section of
``sky130A.tech`` reads poly under urpm and outside the polyres marker, grown 0.08 um back
into the marker, as a head (``xpc``), and poly under urpm, polyres and npc between the
heads as the body (``uhrpoly``). It extracts the body as ``res_xhigh_po_0pNN`` for the
kit's widths, with L equal to the marker's length. The generator therefore draws L as the
length of the polyres marker and starts each head's licon slots at the marker's edges.
Every other shape is what Magic itself writes for such a device.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Drawn
   * - poly
     - 66/20
     - W wide, L plus a 2.08 um head at each end (Magic's ``extend xpc 2.16`` less its 0.08 um overlap)
   * - polyres
     - 66/13
     - the body, W by L
   * - licon
     - 66/44
     - slots 0.19 by 2.0 um in each head, 0.08 um in from the head's sides and end, 0.52 um apart
   * - li1
     - 67/20
     - each head, 0.08 um round the slots
   * - urpm
     - 79/20
     - 0.20 um round the poly, at least 1.27 um wide (urpm.1a)
   * - npc, psdm
     - 95/20, 94/20
     - 0.095 and 0.11 um round the poly

W must be one of the kit's widths, 0.35, 0.69, 1.41, 2.85 and 5.73 um, the five
subcircuits of the combined models. L must be on the 5 nm grid and at least 0.66 um,
the kit's PCell's smallest body of 0.5 um plus Magic's 0.16 um. Below 0.51 um Magic's
body breaks P+ poly.1a. Anything else is refused with ``SizeError`` before a shape is
drawn. ``segment`` puts an mcon array and met1 on both heads (ports P and M). ``chain``
sets segments side by side, at least 0.21 um apart, and joins the tops of the first
two, the bottoms of the next two and so on, across the whole head in li1 or in met1.
Its ports are P on the first segment's bottom head and M on the last segment's free head.

The schematics use the xschem symbols ``res_xhigh_po_0pNN.sym``, which carry W in their
model name. Magic extracts those names, and netgen's setup lists them and the generic
model alike. In the combined models, which signoff and ``javrin.spice`` read, each
``_0pNN`` subcircuit is the generic model at its W. The older cards under
``libs.tech/ngspice`` give less, 57.7 against 73.5 kOhm at W 0.35 um and L 10 um.

Arrays
------

``resistor_array`` places equal units side by side in rows, and a pattern assigns each
unit to a resistor by its letter (``ABBA``, or ``AB/BA`` for two rows, the first row at
the bottom). Every row has dummies at both ends, with both heads on a named net. A
resistor's units are taken in reading order. In series, the first unit's bottom head is
its first end and units join top to top and bottom to bottom in turn. In parallel, every
bottom head is the first end and every top head the second. Each head is joined to its
net's met1 track above or below the row by an mcon, and tracks lie over the heads
(0.46 um apart) and past them on li1 stubs when there are more than four. Tracks share a
level where their spans keep met1 spacing. A net in more than one channel, such as the
dummies' net or a chain that changes rows, gets a met2 spine right of the array, with
the dummies' spine rightmost. urpm, npc and psdm are single shapes over the whole array.

Test cells
----------

Each cell sits in a p-tap ring on its substrate net, and every port is labelled on met1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segments (W, L in um)
     - Ports
   * - ``prim_res_xhigh_po_min``
     - one, 0.35 by 3.5, the narrowest width
     - P, M, B
   * - ``prim_res_xhigh_po_chain``
     - three in series, 5.73 by 17.19, the widest width, joined in met1
     - P, M, B
   * - ``prim_res_array``
     - ``ABBA`` with one dummy each end, units of 1.41 by 20. A is two units in parallel
       from A1 to A2, B two in series from B1 to B2, so B is four times A. The dummies
       and the ring are on VSS.
     - A1, A2, B1, B2, VSS

The schematics in ``xschem/`` are written from the sizes in
``javrin/composites/resistor_cells.py`` by ``python -m javrin.composites.resistor_cells``,
one instance a segment, and a test holds the committed files to that script.

Hand calculation
----------------

The combined models give a segment, at small bias and 27 C,

``R = 2000 (L - 0.0592) / W_eff + 2 x 188.2 / (W_eff + 1.41) x 0.99909``

with ``W_eff = W - 0.056 - 0.0672 max(0.69 - W, 0)`` in um. The first term is the body,
2000 Ohm a square over the squares left after the edge losses. The second is the two
heads, with the heads' tc1 and tc2 from 25 to 27 C. ngspice applies no tc to the body
(``doc/coefficients.rst``). The body's mismatch is 4.64 % um over ``sqrt(W L)``
(``sw_mm_sky130_fd_pr__res_xhigh_po``). Each head's is 6.3 % over ``sqrt(W)``, below
0.03 % of a unit here, and is left out.

.. list-table::
   :header-rows: 1

   * - Cell
     - Squares after the losses
     - Body (Ohm)
     - Heads (Ohm)
     - Hand (Ohm)
   * - ``prim_res_xhigh_po_min``
     - 3.441 / 0.271 = 12.690
     - 25379.1
     - 2 x 111.8
     - 25602.8
   * - ``prim_res_xhigh_po_chain``
     - 3 x 17.131 / 5.674 = 3 x 3.019
     - 3 x 6038.4
     - 6 x 26.5
     - 18274.3
   * - ``prim_res_array`` unit
     - 19.941 / 1.354 = 14.727
     - 29454.7
     - 2 x 68.0
     - 29590.7

For the array, R_A is half a unit and R_B two units, so the ratio is 4. A parallel pair
and a series pair of equal units each have sigma_u / sqrt(2), so the ratio's relative
sigma is sigma_u = 4.64 / sqrt(1.41 x 20) = 0.874 %, and its sigma is 4 x 0.00874 =
0.0350. ``tests/test_resistor.py`` holds the formula to ngspice within 1e-6 at W 0.35,
0.69 and 5.73 um and L 0.66 and 100 um.

Benches and rows
----------------

``benches/resistance.py value CELL typ=OHMS high=OHMS low=OHMS`` holds P at 1 mV with M
and B at 0 V and prints the resistance of the extracted netlist and of the schematic,
their difference and the difference from the hand calculation at the corner's res
setting, which signoff gives in ``SIGNOFF_RES``. ``benches/resistance.py ratio CELL``
drives A1 and B1 at 1 mV with everything else at 0 V and prints R_A, R_B, B over A for
both views and ``sigma_hand``, the ratio times the kit's sigma of each resistor's units
in quadrature. The units of a resistor are the res_xhigh_po met in the schematic on the
way from its first port to its second, never past the second. They must all be of one
size, and the bench exits 2 when they differ or when no path of them reaches the second
port. At 1 mV the kit's voltage and substrate coefficients move R by parts in a
million. Under mismatch the views draw their numbers in different orders, so the
comparison of the views is printed only at corners.

The primitives run at the sensor's corners, so ss reads ``parameters_res_high.spice`` and
ff ``parameters_res_low.spice``. There the sheet is 2300 and 1700 Ohm a square and the
heads are 1.125 and 0.875 times their typical value, and the hand calculation above
gives these values. The fet corners also move ``sw_polycd`` by 5.5e-9, which the card
adds to W in um, so it changes nothing here.

.. list-table::
   :header-rows: 1

   * - Cell
     - Typical (tt, sf, fs)
     - High (ss)
     - Low (ff)
   * - ``prim_res_xhigh_po_min``
     - 25602.8 Ohm
     - 29437.6 Ohm
     - 21768.0 Ohm
   * - ``prim_res_xhigh_po_chain``
     - 18274.3 Ohm
     - 21011.5 Ohm
     - 15537.1 Ohm

``signoff run -j 8 signoff/primitives.toml`` on 2026-12-24 at 07:50 UTC, on commit
ace2849 with this change not yet committed, passed DRC, LVS and extraction of the three
cells, the fault below and these rows. It ended SIGNOFF OPEN on the MIM capacitor's row
``cap_mim_error``, which stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``res_min_error``
     - within 1 %
     - +0.130 %
     - +0.113 %
     - +0.153 %
   * - ``res_min_hand_error``
     - within 1 %
     - +0.130 % (25636.1 Ohm)
     - +0.113 % (29470.9 Ohm)
     - +0.153 % (21801.3 Ohm)
   * - ``res_chain_error``
     - within 1 %
     - +0.050 %
     - +0.043 %
     - +0.059 %
   * - ``res_chain_hand_error``
     - within 1 %
     - +0.050 % (18283.4 Ohm)
     - +0.043 % (21020.6 Ohm)
     - +0.059 % (15546.2 Ohm)
   * - ``res_array_ratio_error``
     - within 0.5 %
     - -0.051 %
     - -0.044 %
     - -0.060 %
   * - ``res_array_ratio_sigma``
     - 0.02447 to 0.04893, 40 samples at tt
     - 0.0379 (hand 0.0350)
     -
     -
   * - ``res_array_ratio_sigma_schematic``
     - 0.02447 to 0.04893, 40 samples at tt
     - 0.0385 (hand 0.0350)
     -
     -

sf and fs give the tt values. The wiring adds the same ohms at every corner, because
Magic's extraction holds the typical sheet resistances, so the relative error is largest
at ff, where the body is lowest.

The extracted views are higher by their wiring. At W 0.35 um each head adds about 17 Ohm
of li1, contact and mcon. The chain's joins were first drawn in li1, where Magic puts
48 Ohm across each 5.73 um head and the chain read 0.54 % high, so the test cell joins
in met1 (3 Ohm). The sampled sigmas sit 8 and 10 % above the hand calculation, inside
the 11 % standard error of 40 samples.

Checking drawn lengths
----------------------

Signoff's LVS matches resistor sizes within 1 % after series resistors are merged, so a
body drawn 0.5 % long passes it. ``python -m javrin.reslength GDS NETLIST CELL`` reads
every body (poly under polyres and urpm) of the flattened cell, with L along the two
heads and W across, and every res_xhigh_po of the netlist with its subcircuits
flattened. It prints one line a resistor with its drawn and netlist L and W, and a last
line with the count. It exits 1 when any L or W differs by more than 0.01 um, and 2 on a
missing or unreadable file, a missing cell or subcircuit, a subcircuit instance whose
nets do not match its ports in number, a bent body or one without two opposite heads, two
labels on one net, no resistor at all, or a resistor it cannot pair. ``make reslength``
runs it on every test cell that holds res_xhigh_po, and ``make test`` runs that as its
own stage after the layouts.

Poly under polyres without urpm is no res_xhigh_po and is not read as a body. In the
netlist, a res_xhigh_po is an instance of ``sky130_fd_pr__res_xhigh_po`` or of one of its
``_0pNN`` subcircuits. A model name without the kit's prefix is some other device, so a
body drawn for it cannot be paired. A W given on a ``_0pNN`` instance must equal the
subcircuit's width, and m and mult, where given, must be exactly 1, so that an array is
drawn and listed one instance a segment. An instance that breaks either rule ends the
check with exit 2.

Bodies and netlist resistors are paired by the nets of their ends. A net of the layout
takes the name of a label on it, in the top cell only. Bodies and resistors whose two
ends are named nets are paired within each pair of nets, shortest with shortest, and
their counts must agree. Where a named net has exactly one unnamed net beyond it in the
layout and exactly one not yet placed net beyond it in the netlist, the two are taken as
one net. This repeats until nothing changes, so a chain is followed inwards from its
labelled ends. A chain must therefore be drawn in the schematic's order, and parallel
resistors whose ends are the same nets may be drawn in any order.

The fault ``long_array_unit`` (``tests/faults/long_array_unit.patch``) draws the first
unit of B in ``prim_res_array`` 0.15 um longer, downwards, in the layout only. LVS still
matches (B's merged L is 40.15 against 40 um), and reslength fails on it
(``XRB1 ... differs by +0.15 in L``). The extracted ratio rises by 0.34 %, inside the
0.5 % of ``res_array_ratio_error``, so that row does not fail.
