Chain study
===========

The chain takes the two calibrated cells through unity buffers into a non-inverting
summer, ``VOUT = (1 + k) VP - k VbREF`` with ``VP = wa VbA + (1 - wa) VbB``, and steps
VbREF along a 5-bit res_xhigh_po string that also gives VCM. ``python -m javrin.chain run``
(``javrin/chain.py``) decides its topology, weights, slope, design code, design LSB and
string, and sets each op-amp's targets. ``python -m javrin.chain write`` puts the result in
``design/chain.toml``. The study runs outside CI.

Every figure below comes from the run ``python -m javrin.chain run`` of 2026-12-24, ended
10:22 UTC, at commit a2ccda7 with the study not yet committed (``build/chain/study.json``).
The cells' characterisation and the three attempts were made by an earlier invocation of
the same command, 09:45 to 10:13 UTC, which stopped at the string runs. The last one read
them back from ``build/chain`` and added the inverting summer and the string runs. Between
the two only the inverting summer's string sizing changed, which the attempts do not use.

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
     - MN3 as before; the mirror MP3, MP4 at 1.5 times (A, 4.9/9.8 x 4) and twice (B,
       7.07/11.315 x 4) its gate area (``doc/sizing.rst``)
   * - Ra, Rb, Rf, Rg
     - 9, 2, 12 and 5 units of W 1.41 um, L 15.2 um
   * - wa, k, gains
     - 0.182, 2.40, ga 0.618, gb 2.782
   * - slope
     - 4.05 mV/C at tt (S of the readout)
   * - design code c0
     - 18.35
   * - design LSB
     - 0.48 C, -1.94 mV at VOUT
   * - VbREF at c0
     - 0.959 V
   * - string
     - 502 kOhm: bottom 6 x (2.85, 58.415), middle 4 x (2.85, 50.26), 31 units of
       (5.73, 0.86), top 2 x (1.41, 32.695); VCM at 0.5, taps 0 and 31 at 0.7868 and
       0.8075 of VDD

The weight on cell A is small, because the search found that B's smaller shift with
process outweighs the offset that A would average out. The LSB of 0.48 C gives steps of
0.473 to 0.477 C at the five corners. A unit of 4.9 um2 has a body sigma of 2.1 %, so a
step of 3 sigma would reach 0.507 C. The trim_step row judges the corners without
mismatch.

Offset table
------------

Each line is the hand value at VOUT, as the search used it, against the plan's. The search
takes wa as 0.175 and the gains as continuous, and the chain rounds them to whole units
(0.618, 2.782, k 2.40).

.. list-table::
   :header-rows: 1

   * - Source
     - Size
     - Gain to VOUT (search)
     - Chain study (mV)
     - Plan (mV)
   * - cell A at OUT
     - 1.42 mV (40 samples of the cell alone)
     - 0.593
     - 0.84
     - 4.8 for both as sized, 3.5 at twice the gate area
   * - cell B at OUT
     - 1.36 mV
     - 2.797
     - 3.79
     -
   * - buffer A, B
     - 150 um2 a device, 0.758 mV
     - 0.593, 2.797
     - 0.45, 2.12
     - op-amp sigma times 2.57
   * - canceler op-amp
     - 300 um2, 0.536 mV
     - 3.39
     - 1.82
     - times 3.59
   * - VbREF driver
     - 300 um2, 0.536 mV
     - 2.39
     - 1.28
     - times 2.59
   * - string, bottom / middle / top / units
     - 1000, 573, 92, 153 um2 of body
     - 3.42 V/V on VCM, -2.39 V/V on VbREF
     - 1.09 / 1.46 / 0.22 / 0.16
     - 1.2 for 3000 um2
   * - Rf to Rg, Ra to Rb
     - 600 um2 in all
     - 
     - 1.24, 0.37
     - small
   * - sum in quadrature
     -
     -
     - 5.46
     - 4.99

The chain's own sigma over 40 samples is 5.79, 6.12 and 5.51 mV at tt, ss and ff, 6 to
12 % above the hand sum. For the present cells (attempt 1) the chain gave 6.98 mV against
a hand sum of 5.35 mV, 31 % above it. Both are well inside a factor of 2, but the second
is more than the 11 % standard error of a sigma from 40 samples, and its cause has not
been traced.

The string's own runs (the string alone in the deck, 40 samples, its tap read at c0 and
weighed by the chain's gains) show the W1 case. One shared string of 2453 um2 drawn gives
1.50 mV at VOUT (0.80 mV on VCM, 0.91 mV on VbREF), against 1.84 mV by hand. Separate
strings of 3797 um2 in all, with the same units and a VCM divider of two halves of
500 um2, give 3.33 mV. The piece between the VCM tap and tap 0 moves the two taps apart,
so its line (1.46 mV) is the largest of the string, but sharing still halves the string's
sigma.

Area
----

The cells' areas are their drawn layouts with rings (``javrin.cells.calcell``). The
op-amps are estimated as 880 um2 and 1.6 times the six matched devices, the resistors as
their body area times 1.35, until each block is drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - um2
   * - calibrated cells A, B
     - 3859, 4567
   * - buffers A, B
     - 2320 each
   * - canceler op-amp, VbREF driver
     - 3760 each
   * - string
     - 2457
   * - canceler resistors
     - 810
   * - mux, native follower, bias
     - 800, 300, 800
   * - wiring and spacing, 15 %
     - 3863
   * - total
     - 29617 of 30000

Drawn, the op-amp takes 11319 um2 and each buffer 10886 um2 (``doc/opamp.rst``, layout),
44410 um2 for the four against the 15040 um2 above, so the sensor cannot meet its
30000 um2 with them.

The trim-range rule
-------------------

``javrin.reach.rule`` computes ``|code_ideal(c) - 15.5| + 3 sigma_code(c) <= 15.5`` at tt,
ss and ff from the chain's nominal corners and its 40 samples at each.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_ideal
     - sigma_code
     - Margin (codes)
   * - tt
     - 18.35
     - 3.01
     - +3.62
   * - ss
     - 22.08
     - 3.19
     - -0.64
   * - ff
     - 8.92
     - 2.87
     - +0.31

The rule is not met. Three attempts were simulated whole, each the search's best inside
30000 um2 under its condition:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Hand margin
     - Chain margin
   * - 1, the present cells (wa 0.375, string 1500 um2, LSB 0.47 C)
     - -0.96
     - -4.52
   * - 2, the mirrors at 1.5 and 2 times (wa 0.175, string 1000 um2, LSB 0.47 C)
     - +0.33
     - -0.99
   * - 3, as 2 with an LSB of 0.48 C
     - +0.65
     - -0.64

The third is kept. To close the rule at ss, sigma at VOUT must fall from 6.12 to 5.71 mV.
The largest line is cell B's (3.79 mV). With the rest unchanged it must fall to about
3.1 mV, which needs B's sigma at OUT near 1.1 mV. The variant with MN3 of B at twice its
gate area and the mirror at twice gives 1.04 mV, but its single-row MN3 adds about
1100 um2 of drawn area, which the search could not afford. MN3 folded into two rows would
keep that area and is the next step. The search (1102248 options, ``build/chain/study.json``)
took the cells' sigma from 40 samples of each cell alone, which the chain's own samples
exceed by 6 to 12 %, so its hand margins read about one code high.

Error after trim and windows
----------------------------

With the readout fitted at tt, the largest error after the one-point trim over -40 to
125 C is 0.31 C at tt, 1.92 C at ss and 1.64 C at ff, inside the plan's 2.5 C line for the
error after trim. sf and fs keep their residuals of +21.7 and -18.2 C, which no code
reaches, and an error of 16 C after trim. At 4.05 mV/C their trimmed VOUT stays inside
0.20 to 1.00 V (0.215 to 0.902 V and 0.339 to 0.972 V).

Op-amp targets
--------------

``design/chain.toml`` holds, for each op-amp, its offset sigma and gate area, and the span
of its plus input and its output over the five corners at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Offset sigma
     - Input common mode
     - Output
     - Load
   * - buffer A
     - 0.76 mV
     - 0.613 to 0.902 V
     - the same
     - Ra into VP
   * - buffer B
     - 0.76 mV
     - 0.756 to 0.985 V
     - the same
     - Rb into VP
   * - canceler
     - 0.54 mV
     - 0.730 to 0.970 V
     - 0.216 to 0.972 V
     - Rf, and VOUT with 5 pF
   * - VbREF driver
     - 0.54 mV
     - 0.944 to 0.969 V
     - VbREF plus the native's V_GS
     - the native's gate; VbREF carries Rg

Buffer B's input reaches 0.985 V at fs and -40 C, above the 0.97 V that the plan names,
and the driver's input sits near 0.96 V, higher than the plan's 0.91 V, because k is 2.40.
Both go to the op-amp's common-mode rows.
