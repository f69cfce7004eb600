Trim reference, VbREF driver and bias
=====================================

``tsens_trimref`` makes VbREF and VCM from one res_xhigh_po string across the supply, picks
VbREF's tap with a 5-bit tree of pfet switches and buffers it with ``tsens_refdriver``.
``tsens_bias`` gives the four op-amps their IB. ``python -m javrin.trimref schematics``
writes the three schematics from ``design/reference.toml``, with the string from
``design/chain.toml`` and the driver's op-amp from ``design/opamp.toml``; the layouts are
drawn from the netlists by ``javrin/cells/trimref.py``, ``refdriver.py`` and ``bias.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - tsens_trimref
     - VDD, VSS, T0 to T4 (the code, T0 its least bit), VBREF, VCM, IB (0.5 uA in)
   * - tsens_refdriver
     - VDD, VSS, IN (the selected tap), OUT (VbREF), IB
   * - tsens_bias
     - VDD, VSS, IB1 to IB4 (0.5 uA out of each, into an op-amp's IB diode)

VCM is a tap of the trim string, as the chain study chose (a shared string), so
``tsens_trimref`` carries a VCM port that the plan's port table does not list, and
``tsens_bias`` has none.

String
------

From VSS up (``design/chain.toml``, string), every segment res_xhigh_po with its body on
VSS:

.. list-table::
   :header-rows: 1

   * - Piece
     - Segments, W / L in um
     - From, to
   * - bottom
     - 6 x 2.85 / 58.415
     - VSS, VCM
   * - middle
     - 4 x 2.85 / 49.435
     - VCM, tap 0
   * - trim units
     - 31 x 5.73 / 0.905
     - tap k, tap k + 1
   * - top
     - 2 x 1.41 / 33.32
     - tap 31, VDD

By the card the string takes 2.4 uA. VCM sits at 0.500 of VDD and taps 0 and 31 at 0.7822
and 0.8038, a step of 0.84 mV at 1.2 V, which the canceler turns into 2.01 mV at VOUT, the
design LSB of 0.49 C at 4.14 mV/C.

Mux
---

A binary tree of 62 pfet switches (W 0.42, L 1.0 um, body on VDD) joins pairs of taps
level by level, bit 0 nearest the taps, so that the output ``sel`` is tap number T4..T0.
A pfet conducts with its gate low: the switch to the lower child has its gate on T<bit>
and the one to the upper child on its inverse from a bit inverter (pfet W 0.84, nfet
W 0.42 um). The taps sit near 0.95 V, where an nfet switch with its gate at VDD would barely
conduct. ``sel`` drives only the driver's input gates, so the mux carries no current. With
L 0.35 um the off switches' leakage at 125 C moved ``sel`` by up to 0.33 mV at fs on the
schematic (``signoff sim signoff/tsens.toml trimref_codes --schematic``, run on
2026-12-24 before the switches were made longer), four tenths of a step; at L 1.0 um the extracted rows below read 7.5 uV.

VbREF driver
------------

``tsens_opamp`` (``doc/opamp.rst``) drives the gate ``ng`` of the native nfet_03v3_nvt
follower (three fingers of W 5, L 0.5 um), whose source is VbREF, fed back to the op-amp's
minus input. An nfet sink of 2 uA from IB (8 fingers of W 10, L 2 um) keeps the follower
on, and Rg carries the rest of its current into the canceler's summing node. The minus
input's gates (W 10, L 6 um, eight fingers) put about 2 pF on VbREF, so the follower needs
that current for its source pole to stay three times above the loop's crossover. Nothing is
added at the native gate, so the op-amp's output pole stays where its own rows put it.
The loop removes the follower's V_GS, its corner shift and its drift, and leaves the
op-amp's offset.

Bias
----

A beta multiplier in weak inversion: MN1 (W 10, L 2 um) and eight such fingers MN2 over six
res_xhigh_po units (W 1.41, L 15.2 um, about 136 kOhm) set ``n V_T ln 8 / R``, 0.487
uA at tt and 27 C in the run of the rows below, mirrored by pfets (W 2, L 10 um) into IB1 to IB4. The current
rises with temperature, which keeps the op-amps' weak-inversion gm nearly constant. A
start-up pfet (W 0.42, L 20 um, gate on VSS) lifts node ``su`` while MN1 carries no
current, and ``su`` pulls the pfets' gate down through MSK. Once MN1 conducts, MSN (two
fingers of MN1's size) sinks twice its current against the start-up pfet's 0.3 uA and holds
``su`` near VSS, so MSK lets go.

Layout
------

``javrin/cells/refdriver.py`` places the signed-off ``tsens_opamp`` cell as an instance
and draws the follower and the sink in a p-tap ring of their own to its right; the native
gate is a short met3 wire from the op-amp's output onto the follower's gate, and VbREF
returns to the minus input on met4 over the op-amp's ring. ``javrin/cells/bias.py`` draws
the resistor as one chain of segments, the nfets in one row beside it inside a p-tap ring,
and the pfets in two rows inside an n-well ring. The six mirror pfets are single fingers
without end dummies (each dummy would be another gate of L 10 um); their diffusion ends are
alike, so they track each other. ``javrin/cells/fingers.py`` joins each device's one-finger
instances for both.

``javrin/cells/trimref.py`` places ``tsens_refdriver`` as an instance and, right of it and
turned half round, a block with the string, the mux and the bit inverters. Every segment
stands upright in one row: the bottom, middle and top pieces, then the trim units in a grid
of three columns, joined head to head in li1, with each tap's met2 line dropping from the
mux onto a met1 track over its heads. The units have no dummies, so those at the grid's
edges see other neighbours than those inside. The mux lies in an n-well ring above the
units; each pair of switches is one diffusion under two gate lines, one for each polarity of
its bit. ``sel`` reaches the driver's IN on met4 in about 22 um and touches nothing else.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bounding box
     - Rings
   * - tsens_trimref
     - 226.41 x 79.37 um, 17969 um2 (the string, mux and inverters take 4280 um2 of it)
     - 5
   * - tsens_refdriver
     - 171.97 x 78.61 um, 13518 um2
     - 3
   * - tsens_bias
     - 58.47 x 33.15 um, 1938 um2
     - 2

Rows
----

``signoff/tsens.toml`` runs ``benches/trimref.py`` on the extracted views at tt, ss with
resistors and capacitors high, ff with both low, sf and fs, at 1.2 V. The figures are those
of the run of ``signoff run -j 8 signoff/tsens.toml`` that ended on 2026-12-24 at 21:01 UTC
on commit 363777f with the string at the 0.49 C LSB not yet committed.

The trim reference's bench sets the code with ideal bit sources, feeds IB 0.5 uA from an
ideal source and loads VbREF with Rg into the summing node at 0.85 V and 0.2 pF. Rg is one
ideal resistor of the card's nominal value for five units, because through the kit's
res_xhigh_po model the operating points stepped onto false points. The step limits are the
specification's 0.5 C and 0.1 C at VOUT, through the first study's design slope of
4.047 mV/C and the chain's 2.39 V/V from VbREF to VOUT. At the present 4.14 mV/C the same
0.5 C is 0.866 mV, so the step row is the tighter of the two.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figures
   * - ``trimref_step_max``, ``trimref_step_min``
     - 0.8466 mV, 0.1693 mV
     - 0.8363 to 0.8426 mV
   * - ``trimref_monotonic``
     - every step rises
     - met at every corner
   * - ``trimref_error_code0``, ``16``, ``31``, VbREF minus the ideal tap
     - within 1 mV, the plan's op-amp input difference
     - -0.114 to +0.059 mV
   * - ``trimref_mux_leakage``, at 125 C
     - 0.08 mV, a tenth of a step
     - 7.5 uV at most (fs)
   * - ``trimref_vcm``
     - 0.600 V within 2 mV
     - 0.6001 to 0.6002 V
   * - ``trimref_string_sigma``, 40 samples
     - 1.84 mV, the chain study's lines for the string's pieces
     - 1.715 mV
   * - ``trimref_supply_current``, less Rg's
     - 13.4 uA, the plan's op-amp, follower and string
     - 11.77 to 12.99 uA
   * - ``refdriver_loop_gain``, -40, 27, 125 C, taps 0, 16, 31
     - 60 dB
     - 90.1 to 98.2 dB
   * - ``refdriver_phase_margin``
     - 60 degrees
     - 69.6 (ff, 125 C, tap 31) to 92.3 degrees
   * - ``refdriver_pole_ratio``, source pole over crossover
     - 3
     - 3.76 (ss, -40 C, tap 0) to 8.20
   * - ``refdriver_gate_low``, ``refdriver_gate_high``
     - 0.20 to 1.00 V
     - 0.604 (sf, 125 C) to 0.971 V (fs, -40 C)
   * - ``refdriver_gate_low_supply``, fs, -40 C, 1.14 V
     - 1.00 V
     - 0.914 V
   * - ``refdriver_supply_current``, less Rg's
     - 11 uA, the plan's op-amp and follower
     - 9.69 to 10.14 uA
   * - ``bias_start``, -40 C, 50 us after a 10 us ramp
     - 0.25 uA
     - 0.341 (ss) to 0.488 uA
   * - ``bias_ripple``, ``bias_startup_released``
     - 5 nA, 0.1 V
     - 3.6 fA at most, ``su`` 0.006 to 0.017 V
   * - ``bias_current_low``, ``bias_current_high``, 27 C
     - 0.35 to 0.65 uA
     - 0.415 (ss) to 0.585 uA (ff)
   * - ``bias_supply_current``, less the outputs'
     - 2 uA, the plan's
     - 1.04 to 1.57 uA

The driver's loop is opened in a copy of its netlist in which the op-amp's minus-input
gates move to a port of their own. Their capacitance at the operating point, about 2 pF,
is put back on VbREF before the AC run, so the follower's source pole sees it. The summing
node follows VP, from 0.95 V at -40 C to 0.75 V at 125 C; behind it the canceler's loop is a
voltage source here. The follower's source pole is its gm over that capacitance and the
0.2 pF of wiring, and the row holds it at least 3.76 times above the crossover.

Mismatch
--------

From the same run's 40 samples at tt, against the hand values of ``javrin.trimref``'s
``hand_sigmas`` (the kit's 4.64 % um on each segment's body, with each segment's share of
the tap's ratio):

.. list-table::
   :header-rows: 1

   * - Figure
     - 40 samples, extracted
     - By hand
   * - sigma of tap 16's ratio to VDD
     - 0.0679 %
     - 0.0770 %
   * - sigma of VCM
     - 0.709 mV
     - 0.789 mV
   * - sigma at VOUT, 3.42 VCM - 2.39 tap 16
     - 1.715 mV
     - 1.828 mV

The hand value leaves out the contact heads, whose mismatch the kit does not model. A
review ran 600 samples of the schematic and read 1.861 mV at VOUT, at the 1.84 mV line
(``doc/design_review.rst``, R8), so this row may miss on other seeds.

Crossings
---------

The three benches ran once outside CI with ``signoff sim`` on the extracted views at ss
and -40 C, and at ff, 125 C and 1.14 V, from 17:05 to 17:07 UTC, with the string of the
0.48 C LSB (trim units of L 0.86 um); they were not run again on the present string. At ss and -40 C every row
holds once the codes bench draws Rg ideal: the first run, with Rg as kit units, stepped onto
a false operating point and was refused. At ff, 125 C and 1.14 V every row of the driver
and the string's steps, errors and leakage hold; VCM reads 0.570 V, half of the 1.14 V
supply as designed, against a window stated at 1.2 V; the trim reference draws 13.61 uA and
the bias gives 0.746 uA at 125 C, against rows stated at 27 C. At ss and -40 C the bias
gives 0.341 uA, under the 27 C row's 0.35 uA. The bias's current rises with temperature by
design (its gm stays about constant), so the 27 C rows are not expected to hold there.
