MIM capacitor
=============

``javrin.devices.capacitor.cap_mim_m3_1`` draws the kit's sky130_fd_pr__cap_mim_m3_1. A
met3 bottom plate lies under a capm rectangle of W across and L up, a via3 array fills the
capm, and a met4 plate covers the array. Magic extracts the capm rectangle as the device,
with its w and l, and the net of the met4 plate as its first terminal. The value does not
depend on bias, so the capacitor suits the op-amps' compensation.

Layout
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Shape
     - Set by
   * - capm (89/44)
     - W by L, its lower left corner at the origin
     - the device's W and L
   * - met3 (70/20)
     - capm and 0.14 um round it, with 0.5 um more on the left for the BOTTOM port
     - capm.3
   * - via3 (70/44)
     - 0.2 um cuts, 0.2 um apart, centred on the grid inside capm less 0.14 um
     - via3.1, via3.2, capm.4
   * - met4 (71/20)
     - the via3 array and 0.065 um round it, so at least 0.075 um inside capm
     - m4.3

The met4 plate stays inside capm, so it overlaps no met3 that capm leaves bare. The kit's
own generator in ``sky130A.tcl`` fills capm with contacts in the same way.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TOP, the instance's first net
     - met4
     - the met4 plate
   * - BOTTOM, the instance's second net
     - met3
     - the 0.5 um strip left of capm's rim

Rules
-----

The rules stand in ``javrin/tech.py`` under the kit's names. The deck is
``libs.tech/klayout/drc/sky130A_mr.drc`` and Magic is the drc section of
``libs.tech/magic/sky130A.tech``. The capm spacings are drawn by no generator yet and wait
for the cells that place capacitors next to other metal.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - What it holds
     - Source
   * - capm.1
     - 1.0
     - capm width
     - deck, Magic
   * - capm.2a
     - 0.84
     - capm to capm
     - deck, Magic
   * - capm.3
     - 0.14
     - met3 round capm
     - deck, Magic
   * - capm.4
     - 0.14
     - capm round via3
     - deck (Magic asks 0.08 round its 0.32 um contact)
   * - capm.5
     - 0.14
     - capm to a via3 outside it
     - deck, Magic
   * - capm.8
     - 0.14
     - capm to via2
     - Magic (0.10 to its grown contact)
   * - capm.11
     - 1.34
     - capm to met3 of another net
     - Magic (the deck asks 0.5, and 1.2 from the bottom plate in capm.2b_a)
   * - via3.1, via3.2
     - 0.20, 0.20
     - via3 size and spacing
     - deck
   * - via3.4, via3.5
     - 0.06, 0.09
     - met3 round via3
     - deck
   * - m4.3
     - 0.065
     - met4 round via3
     - deck

Limits
------

The model card declares no range for W and L, so the generator takes the range of the
kit's own generator, 2 to 30 um for both (``wmin``, ``wmax``, ``lmin`` and ``lmax`` in
``libs.tech/magic/sky130A.tcl``, lines 1939 to 1943). That range holds capm.1. W and L
must also lie on the 0.005 um grid. ``check`` refuses any other size, or a value that is
no number, with a ``SizeError`` before a cell is created. A test cell's netlist must hold
exactly one cap_mim_m3_1 on two port nets, with no ``m``, ``mult`` or ``MF`` other than 1.
DRC and LVS were run clean outside the sign-off configuration at 2 by 2, 2 by 30, 30 by 2,
30 by 30 and 2.005 by 7.135 um.

Capacitance
-----------

The kit simulates the device with ``C = ca (W + dw) (L + dw)`` in
``libs.tech/combined/continuous/models_capacitors.spice`` (lines 101 to 111), where
``sw_cap_mim_ca`` is 2e-15 F/um2 and ``sw_cap_mim_dw`` is 0.15 um
(``continuous/parameters_cap_nom.spice``, lines 20 and 21).

The hand calculation follows the simulation model, ``C = ca (W + dw) (L + dw)``, with the
area capacitance ``ca`` and the growth ``dw`` of the corner's cap setting
(``continuous/parameters_cap_nom.spice``, ``_high`` and ``_low``, lines 20 and 21). The
older card in ``libs.tech/combined/rescap/res_typical__cap_typical__lin.spice`` gives
2.00 fF/um2 of area and 0.19 fF/um of perimeter, 309.5 fF, 0.6 % above the typical model.

.. list-table::
   :header-rows: 1

   * - Cap setting
     - Corners
     - ca (fF/um2)
     - dw (um)
     - W 10 um, L 15 um
   * - typical
     - tt, sf, fs
     - 2.00
     - 0.150
     - 307.55 fF
   * - high
     - ss
     - 2.23
     - 0.245
     - 348.29 fF
   * - low
     - ff
     - 1.78
     - 0.055
     - 269.45 fF

``benches/capacitance.py CELL`` applies 1 V AC at 1 MHz to the cell's first port and holds
the second at 0 V through a source whose current it reads, so the capacitance is the
imaginary part of that current over 2 pi f. Each plate's load to ground stays out of the
figure. It runs the extracted netlist and the schematic and prints ``c_ff``,
``c_schematic_ff`` and ``error_pct``, and ``c_hand_ff`` and ``hand_error_pct`` against
the hand value given for the corner's ``SIGNOFF_CAP``
(``capacitance.py CELL typ=FF high=FF low=FF``). It exits 1 when ngspice fails, when the value is not
positive, or when the in-phase current exceeds 1 % of the capacitive one. It exits 2 on
missing environment, a missing netlist or subcircuit, a cell without exactly two ports,
or hand values that are not three positive numbers for typ, high and low.

Results
-------

``signoff run -j 8 signoff/primitives.toml`` on 2026-12-24 at 07:50 UTC, on commit
ace2849 with the corners' cap settings not yet committed, passed DRC, LVS and extraction
of ``prim_cap_mim``. sf and fs give the tt figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss (cap high)
     - ff (cap low)
   * - ``cap_mim_hand_error``
     - -5 to 5 %
     - +4.28 % (320.73 fF)
     - +3.79 % (361.47 fF)
     - +4.89 % (282.63 fF)
   * - ``cap_mim_error``
     - -2 to 2 %
     - +4.29 %, open
     - +3.78 %, open
     - +4.89 %, open

At ff the hand row has 0.11 % of margin, and the whole of its error is the 13.18 fF that
Magic adds (below), which weighs most against the smallest device value.

``cap_mim_error`` stands on ``signoff/pending``. Magic extracts the device at the
schematic's W and L, and then adds 13.18 fF between the plates, because it counts the
met4 plate as overlap to the met3 below (84.03 aF/um2 and 70.52 aF/um of side overlap,
``sky130A.tech`` lines 5305 and 5306). The tech puts capm on a plane outside the metal
order (its note at line 4897), so capm does not shield in the extraction, although in
silicon met4 sees only capm, its own net. The excess is 13.18 fF at every cap setting,
so it is a fixed capacitance of the drawing and no part of the device. The area term alone gives 140.4 um2 of met4 times
84.03 aF/um2, 11.80 fF, and the fringe to the met3 rim gives the rest. The excess is 4.1 %
at 2 by 2 um and 4.2 % at 30 by 30 um, so every extracted MIM reads about 4 % high, which
makes a Miller capacitor look larger and the loop look more stable than it is by that much.

A trial layout with met4 only over two columns of via3 brought the excess to 4.98 fF
(1.6 %), but it leaves most of capm without a contact and makes the extraction pass by
drawing less of the top plate, so it was not adopted.
