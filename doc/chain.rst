Chain study
===========

The chain takes the two calibrated cells through unity buffers into a non-inverting
summer, ``VOUT = (1 + k) VP - k VbREF`` with ``VP = wa VbA + (1 - wa) VbB``, and steps
VbREF along a 5-bit res_xhigh_po string that also gives VCM. ``javrin/chain.py`` holds two
studies. ``python -m javrin.chain run`` searched the topology, weights, slope, design code,
design LSB and string over three attempts. ``python -m javrin.chain again`` runs a later
attempt with the canceler and the string's area as committed: it chooses cell B's MN3 by
the trim-range rule, gives each op-amp its offset target (``javrin.allocation``) and
simulates the whole chain. ``python -m javrin.chain keep`` writes the kept attempt into
``design/chain.toml``, with every attempt's record. The studies run outside CI.

The design below is attempt 5, run as ``python -m javrin.chain again 'attempt 5' --lsb
0.49 --margin 0.65`` (2026-12-24, ended 20:38 UTC, at 363777f with the command and the
resized cell B not yet committed, ``build/chain/again/attempt_5``). It reused the cells'
characterisation, the corner runs and the op-amps' hand constants of attempt 4 (ended
20:36 UTC, same inputs), which it read from the copied cache files, and ran its own
mismatch samples. Attempt 4 ran before the ``--margin`` option existed, at its default of
0.5. The three attempts of the first study come from ``python -m javrin.chain run``
(ended 10:22 UTC, at a2ccda7), whose records ``keep`` carries over.

Model of the chain
------------------

The cells are their transistor netlists (``javrin.sizing.subcircuit``). Ra, Rb, Rf, Rg,
the string and the VCM divider are the kit's res_xhigh_po, one instance a segment, so the
corners' res settings and the body mismatch come from the models. ss runs with resistors
and capacitors high and ff with both low, as signoff does (``javrin.spice.corner_lines``).
The op-amps are behavioural and enter no signed-off cell. Each is
``0.6 + 0.45 tanh(A (v+ - v- + Vos) / 0.45)`` with A = 1e4, so its output stays between
0.15 and 1.05 V. The VbREF driver is such an op-amp in unity gain, because its loop
removes the native follower. The mux is a selection of the tap by a code source, which
carries no current as the tree mux does.

A run sweeps the 32 codes at 27 C, picks the trim code from the probe at code 16, and then
sweeps -40 to 125 C in 5 C steps at the trim code and at the two codes round the design
code. A temperature step costs about 0.5 s with the kit's resistors in the deck, so no
other code is swept over temperature. The readout (``T = 27 + u + c2 u^2``,
``u = (V - V27) / S``) is fitted at tt at the design code c0, which may lie between
codes. code_ideal is read from the code sweep at 27 C without clamping. The design code
is moved until ss and ff sit symmetric about 15.5.

A mismatch sample draws every device and resistor of the chain in one deck, with the
kit's ``_mm`` models and seeds 101 to 140, and each op-amp's offset from its sigma by
NumPy's generator with the same seed. Samples are never paired across decks.

Each op-amp's offset sigma comes from its gate area per matched device, for the folded
op-amp of the plan: the nfet pair at 5.456 mV um, the pfet current sources at
10.89 mV um and the nfet sink mirror at 5.456 mV um, the last two reaching the input at
0.3 times, ``sigma = sqrt(2 (5.456^2 + 3.267^2 + 1.637^2) / A)``, 0.657 mV at 200 um2.

Topology
--------

Both summers were run with the chosen cells, weights and slope (the inverting one with
``ga = Rf / Ra``, ``gb = Rf / Rb`` and VbREF on the plus input; its string needed 1.5 times
the area for a legal trim unit).

.. list-table::
   :header-rows: 1

   * - Figure
     - Non-inverting
     - Inverting
   * - residual at 27 C, ss / ff / sf / fs
     - -1.76 / +4.51 / +21.71 / -18.20 C
     - -1.61 / +4.37 / +21.75 / -18.20 C
   * - slope after trim, tt / ss / ff / sf / fs
     - 4.01 / 3.98 / 4.03 / 4.15 / 3.84 mV/C
     - 4.09 / 4.05 / 4.11 / 4.23 / 3.91 mV/C
   * - VOUT after trim, widest corner
     - 0.215 to 0.902 V (sf), 0.339 to 0.972 V (fs)
     - 0.292 to 0.993 V (sf), 0.221 to 0.865 V (fs)
   * - VOUT before trim, sf
     - 0.181 to 0.867 V
     - 0.328 to 1.027 V
   * - reading shift at 27 C, tt, VDD 1.14 / 1.26 V
     - -0.95 / +3.73 C
     - -15.70 / +18.70 C
   * - canceler's input common mode
     - VP, 0.73 to 0.97 V
     - VbREF, 0.80 V

The residuals and slopes agree within 0.2 C and 2 %. The supply shift decides: with VbREF
and VCM on one string across VDD, the non-inverting summer cancels most of the supply
term, and the inverting one does not. The non-inverting summer is chosen.

The chosen design
-----------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - cells
     - the mirrors MP3, MP4 at 1.5 times (A, 4.9/9.8 x 4) and twice (B, 7.07/11.315 x 4)
       their gate area; MN3 of B at four times, 0.42/8 x 12 in two series levels
       (``doc/sizing.rst``)
   * - Ra, Rb, Rf, Rg
     - 9, 2, 12 and 5 units of W 1.41 um, L 15.2 um, as committed
   * - wa, k, gains
     - 0.182, 2.40, ga 0.618, gb 2.782
   * - slope
     - 4.14 mV/C at tt (S of the readout)
   * - design code c0
     - 18.07
   * - design LSB
     - 0.49 C, -2.03 mV at VOUT
   * - VbREF at c0
     - 0.954 V
   * - string
     - 502 kOhm: bottom 6 x (2.85, 58.415), middle 4 x (2.85, 49.435), 31 units of
       (5.73, 0.905), top 2 x (1.41, 33.32); VCM at 0.5, taps 0 and 31 at 0.7822 and
       0.8038 of VDD
   * - supply shift of the reading at 27 C, tt
     - -1.03 C at 1.14 V, +3.54 C at 1.26 V

The weight on cell A is small, because B's smaller shift with process outweighs the offset
that A would average out. At the LSB of 0.49 C the steps are 0.485 to 0.488 C at the five
corners, inside the 0.1 to 0.5 C of the trim_step and trim_step_min rows. A trim unit of
5.19 um2 of body has a sigma of 2.04 %, so a step of 3 sigma would reach 0.518 C at ff.
The trim_step row judges the corners without mismatch, and the case is listed as
``unbuilt:case:unit_step_mismatch``.

Offset allocation
-----------------

The chain's nominal corners fix how much of the trim range the process takes, and the
rule leaves the rest to mismatch. With the design code centring ss and ff, the worst
corner sits 6.65 codes from 15.5, so 0.65 code of margin leaves 3 sigma of 8.20 codes,
5.55 mV at VOUT. The cells, the string and the resistor ratios are fixed lines (4.53 mV
in quadrature, the cells at their hand values). ``javrin.allocation.allocate`` shares what
they leave, 10.25 mV2, among the op-amps with each sigma squared in inverse proportion to
its gain to VOUT, ``sigma^2 = 10.25 / (9.20 g)`` mV2 for the gains 0.618, 2.782, 3.40 and
2.40, which sum to 9.20. That gives the least total matched area when the op-amps share
one hand constant. Each area is the op-amp's own constant over its sigma squared:
``python -m javrin.opamp hand`` gives 0.468 mV for 868 um2 a side of the canceler's
op-amp (380 mV2 um2) and 0.625 mV for 522 um2 a side of the buffer (408 mV2 um2).

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Gain to VOUT
     - Offset sigma
     - At VOUT
     - Matched gate area
   * - buffer A
     - 0.618
     - 1.343 mV
     - 0.83 mV
     - 226 um2
   * - buffer B
     - 2.782
     - 0.633 mV
     - 1.76 mV
     - 1018 um2
   * - canceler
     - 3.40
     - 0.572 mV
     - 1.95 mV
     - 1159 um2
   * - VbREF driver
     - 2.40
     - 0.681 mV
     - 1.64 mV
     - 818 um2

By hand for the canceler: ``sqrt(10.25 / (9.20 x 3.40)) = 0.572`` mV and
``380 / 0.572^2 = 1161`` um2. The plan's own table (gains as above, fixed lines 0.99,
3.42, 1.86 and 1.29 mV, 5.41 mV allowed, one constant of 390) gives 1.42, 0.67, 0.61 and
0.72 mV and 193, 869, 1064 and 751 um2 through the same code, which
``tests/test_allocation.py`` holds to the plan's rounded figures. The four areas sum to
3222 um2 against the plan's 2880, because cell B's hand value at four times is 1.37 mV
where the plan took 1.23, and because the margin is 0.65 code (see the rule below).

Offset table
------------

Each line is the hand value at VOUT beside the chain's own sigma over 40 samples. The
chain draws the kit's devices and the op-amps' offsets together, so it gives a sum, and
a second set of samples at ss with every op-amp's offset at zero separates the kit's
part.

.. list-table::
   :header-rows: 1

   * - Source
     - Size
     - Gain to VOUT
     - Hand (mV)
   * - cell A at OUT
     - 1.61 mV by hand
     - 0.618
     - 0.99
   * - cell B at OUT
     - 1.37 mV by hand
     - 2.782
     - 3.82
   * - buffer A, B
     - 1.343, 0.633 mV
     - 0.618, 2.782
     - 0.83, 1.76
   * - canceler op-amp
     - 0.572 mV
     - 3.40
     - 1.95
   * - VbREF driver
     - 0.681 mV
     - 2.40
     - 1.64
   * - string, bottom / middle / top / units
     - 999, 564, 94, 161 um2 of body
     - 3.42 V/V on VCM, -2.40 V/V on VbREF
     - 1.07 / 1.46 / 0.22 / 0.16
   * - Rf to Rg, Ra to Rb
     - 600 um2 in all
     -
     - 1.20, 0.37
   * - the kit's devices (cells, string, ratios)
     -
     -
     - 4.53
   * - sum in quadrature
     -
     -
     - 5.55

.. list-table::
   :header-rows: 1

   * - Chain, 40 samples (seeds 101 to 140)
     - tt
     - ss
     - ff
   * - sigma at VOUT
     - 5.37 mV
     - 5.56 mV
     - 5.14 mV
   * - against the hand sum of 5.55 mV
     - -3.3 %
     - +0.2 %
     - -7.4 %
   * - the kit's devices alone
     -
     - 4.42 mV (hand 4.53, -2.5 %)
     -

At ss the op-amps' part of the chain is ``sqrt(5.56^2 - 4.42^2) = 3.37`` mV against
3.20 mV by hand, 5 % above it, which is the draw of 40 normal samples. No line exceeds its
hand value by more than the 11 % that a sigma from 40 samples carries, so none was traced
further. The first study's present cells (attempt 1) read 31 % above their hand sum; that
gap used the cells' 40-sample sigma where this table uses their hand values, and it has
not been traced.

Area
----

The blocks' slots are in ``design/floorplan.toml`` (``doc/floorplan.rst``). The four
op-amp slots follow the matched areas above: each is the plan's slot grown by 2.7 times
its matched area's growth over the plan's, so buffer A 1298, buffer B 3401, the canceler
4068 and the driver 2884 um2. The box is 206 x 144.485 um, 29764 um2, inside the
30000 um2 of the core area row. The first study's estimates (29617 um2 with the op-amps at
3760 um2 each) stand in its records only.

The trim-range rule
-------------------

``javrin.reach.rule`` computes ``|code_ideal(c) - 15.5| + 3 sigma_code(c) <= 15.5`` at tt,
ss and ff from the chain's nominal corners and its 40 samples at each. The plan asks for
0.5 code of margin at each.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_ideal
     - sigma_code
     - Margin (codes)
   * - tt
     - 18.07
     - 2.65
     - +4.99
   * - ss
     - 22.15
     - 2.74
     - +0.64
   * - ff
     - 8.86
     - 2.53
     - +1.26

.. list-table::
   :header-rows: 1

   * - Attempt
     - Hand margin
     - Chain margin (worst corner)
   * - 1, the present cells (wa 0.375, string 1500 um2, LSB 0.47 C)
     - -0.96
     - -4.52
   * - 2, the mirrors at 1.5 and 2 times (wa 0.175, string 1000 um2, LSB 0.47 C)
     - +0.33
     - -0.99
   * - 3, as 2 with an LSB of 0.48 C
     - +0.65
     - -0.64
   * - 4, MN3 of B at four times in series, LSB 0.49 C, op-amps allocated for 0.5 code
     - +0.50
     - +0.44 (ss)
   * - 5, as 4 with the op-amps allocated for 0.65 code
     - +0.65
     - +0.64 (ss)

Attempt 4 met the rule but left 0.44 code at ss, with the chain's sigma at 5.69 mV
against 5.65 mV by hand. Its op-amps' part read 6 % above its hand lines over the 40
draws, so attempt 5 allocates for 0.15 code more. That costs 322 um2 of matched gate over
the four op-amps (2900 to 3222 um2) and leaves 0.64 code at ss. Attempt 5 is kept.

Error after trim and windows
----------------------------

With the readout fitted at tt, the largest error after the one-point trim over -40 to
125 C is 0.17 C at tt, 1.64 C at ss and 1.43 C at ff, inside the plan's 2.5 C line for
the error after trim. sf and fs keep their residuals of +21.0 and -17.8 C, which no code
reaches, and an error of 15 C after trim. The trimmed VOUT stays inside 0.20 to 1.00 V at
every corner (0.209 to 0.911 V at sf and 0.328 to 0.977 V at fs).

Op-amp targets
--------------

``design/chain.toml`` holds, for each op-amp, its offset sigma, matched gate area, gain
to VOUT, hand constant, load and slot, and the span of its plus input and its output over
the five corners at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Offset sigma
     - Input common mode
     - Output
     - Load
     - Slot
   * - buffer A
     - 1.34 mV
     - 0.613 to 0.902 V
     - the same
     - Ra into VP
     - 39.5 x 32.86 um
   * - buffer B
     - 0.63 mV
     - 0.749 to 0.983 V
     - the same
     - Rb into VP
     - 53.675 x 63.36 um
   * - canceler
     - 0.57 mV
     - 0.724 to 0.968 V
     - 0.209 to 0.977 V
     - Rf, and VOUT with 5 pF
     - 64.21 x 63.36 um
   * - VbREF driver
     - 0.68 mV
     - 0.939 to 0.965 V
     - VbREF plus the native's V_GS
     - the native's gate; VbREF carries Rg
     - 44.5 x 64.805 um

Buffer B's input reaches 0.983 V at fs and -40 C, inside the buffers' signed-off 1.00 V,
and the driver's input sits near 0.95 V, higher than the plan's 0.91 V, because k is 2.40.
