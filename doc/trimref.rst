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
     - 4 x 2.85 / 50.26
     - VCM, tap 0
   * - trim units
     - 31 x 5.73 / 0.86
     - tap k, tap k + 1
   * - top
     - 2 x 1.41 / 32.695
     - tap 31, VDD

The string takes 2.4 uA. VCM sits at 0.500 of VDD and taps 0 and 31 at 0.7868 and
0.8075, a step of 0.80 mV at 1.2 V, which the canceler turns into 1.92 mV at VOUT, the
design LSB of 0.48 C at 4.05 mV/C.

Mux
---

A binary tree of 62 pfet switches (W 0.42, L 1.0 um, body on VDD) joins pairs of taps
level by level, bit 0 nearest the taps, so that the output ``sel`` is tap number T4..T0.
A pfet conducts with its gate low: the switch to the lower child has its gate on T<bit>
and the one to the upper child on its inverse from a bit inverter (pfet W 0.84, nfet
W 0.42 um). The taps sit near 0.95 V, where an nfet switch with its gate at VDD would barely
conduct. ``sel`` drives only the driver's input gates, so the mux carries no current. With
L 0.35 um the off switches' leakage at 125 C moved ``sel`` by up to 0.33 mV at fs on the
schematic, four tenths of a step; at L 1.0 um it is 7 uV.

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
res_xhigh_po units (W 1.41, L 15.2 um, about 136 kOhm) set ``n V_T ln 8 / R``, about
0.49 uA at tt and 27 C, mirrored by pfets (W 2, L 10 um) into IB1 to IB4. The current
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
