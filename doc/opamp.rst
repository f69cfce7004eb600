Op-amp and unity buffer
=======================

``tsens_opamp`` is the two-stage op-amp of the canceler and the VbREF driver, and
``tsens_buffer`` is the same circuit in unity gain for each calibrated cell, with about 0.6
of the matched gate area and a larger Miller capacitor. Both are drawn from ``design/opamp.toml``: ``python -m javrin.opamp
schematics`` writes ``xschem/tsens_opamp.sch`` and ``xschem/tsens_buffer.sch``, the
netlists follow from xschem, and ``javrin/cells/opamp.py`` lays both out from the
netlists.

.. list-table::
   :header-rows: 1

   * - Port
     - tsens_opamp
     - tsens_buffer
   * - VDD, VSS
     - 1.2 V supply
     - 1.2 V supply
   * - INP, INN
     - plus and minus inputs
     - IN is the plus input; the minus input is OUT inside the cell
   * - OUT
     - output
     - output
   * - IB
     - 0.5 uA into the cell, into an nfet diode
     - the same

Circuit
-------

An nfet pair (M1, M2) in weak inversion folds into long, strongly inverted pfet current
sources (MP1, MP2). Pfet cascodes (MC1, MC2) carry the difference down to an nfet mirror
(MN2 the diode, MN1 the output), whose drain y1 is the first stage's output. M5 is the
second stage, loaded by the pfet M6. Four cap_mim_m3_1 capacitors from OUT (their met3
plates) to cz, and RZ, a res_xhigh_po segment from cz to y1, are the Miller capacitor and
its zero-nulling resistor, so that no capacitor sits at OUT, which in the VbREF driver is
the native follower's gate.

IB sets every current through one row of nfets (MB1 the diode): the tail MT, and three
branches into the pfet diodes MP3 (gate of MP1, MP2), MP4 (the cascodes' gate) and MP5
(gate of M6). MP3 and MP1 share W and L, and MP5 and M6 share W and L, so each current
follows IB by a finger count.

MP4 sets the cascodes' gate so that the drains of MP1 and MP2 sit about 0.3 V below VDD,
which keeps the pair's V_DS up to an input of VDD at most corners (the common-mode rows
below). MP1 is long and strongly inverted so that its mismatch reaches the
input at about 0.3 times.

Sizes
-----

W and L in um, fingers as drawn; the buffer differs only where given.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - tsens_opamp
     - tsens_buffer
     - Current at tt, 27 C
   * - MB1
     - IB diode
     - 10 / 2 x 2
     -
     - 0.5 uA
   * - MT
     - tail
     - 10 / 2 x 12
     -
     - 3 uA
   * - MB2, MB3, MB4
     - bias branches
     - 10 / 2 x 2 each
     -
     - 0.5 uA each
   * - M1, M2
     - input pair
     - 10 / 6 x 8 each
     - 6 / 6 x 8 each
     - 1.5 uA each
   * - MP1, MP2
     - folded current sources
     - 1.875 / 20 x 8 each
     - 1.455 / 15.5 x 8 each
     - 2 uA each
   * - MP3
     - diode of MP1, MP2
     - 1.875 / 20 x 2
     - 1.455 / 15.5 x 2
     - 0.5 uA
   * - MC1, MC2
     - cascodes
     - 5 / 2 x 2 each
     -
     - 0.5 uA each
   * - MN1, MN2
     - mirror, MN2 the diode
     - 1.1 / 20 x 4 each
     - 0.855 / 15.5 x 4 each
     - 0.5 uA each
   * - MP4
     - cascode bias diode
     - 1.8 / 20 x 1
     -
     - 0.5 uA
   * - M5
     - second stage
     - 4 / 6 x 4
     -
     - 2 uA
   * - MP5, M6
     - second stage's load, MP5 the diode
     - 5 / 6 x 2, x 8
     -
     - 0.5, 2 uA
   * - RZ
     - zero-nulling resistor, res_xhigh_po
     - 0.69 / 19
     -
     - about 60 kOhm
   * - CC0 to CC3
     - Miller capacitor, cap_mim_m3_1
     - 25 x 25 each, about 5 pF
     - 24.5 x 30 each, about 5.9 pF
     -

Offset by hand
--------------

Each matched device's mismatch reaches the input through its gm over the pair's, so with
the kit's constants (5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt) the
input offset is ``sqrt(2 sum (gm_i / gm_1)^2 A_i^2 / (W L)_i)`` over M1, MP1 and MN1.
``python -m javrin.opamp hand`` reads the gm ratios from one operating point of each
schematic at tt and 27 C in unity gain (0.85 V in for the op-amp, 0.80 V for the buffer);
the table is its output at 15:52 UTC on commit f453627.

.. list-table::
   :header-rows: 1

   * - Device
     - tsens_opamp gm ratio, area, line
     - tsens_buffer gm ratio, area, line
   * - M1
     - 1.000, 480 um2, 0.249 mV
     - 1.000, 288 um2, 0.321 mV
   * - MP1
     - 0.312, 300 um2, 0.196 mV
     - 0.335, 180 um2, 0.271 mV
   * - MN1
     - 0.163, 88 um2, 0.095 mV
     - 0.182, 53 um2, 0.136 mV
   * - input offset sigma
     - 0.468 mV
     - 0.625 mV

The 40 samples of the rows below (signoff's seeds) give 0.392 and 0.568 mV on the
extracted views, 16 and 9 % under the hand values (0.468 and 0.625 mV). Forty samples estimate a sigma within
about 11 % (one standard error), so at the buffer's 0.568 mV the 95 % upper bound is
about 0.70 mV, under its 0.758 mV target. Before the buffer's matched devices grew from
half to about 0.6 of the op-amp's area, 100 samples of seeds 1 to 100 gave 0.633 mV on
the schematic and 0.768 mV on the extracted view, and seeds 101 to 400 gave 0.621 and
0.632 mV: the two views agree, and 40 samples can land 20 % high.

Layout
------

``javrin/cells/opamp.py`` draws both cells in one floorplan. The nfets sit in rows from
the bottom inside a p-tap ring: the bias row (MB1 to MB4 and MT as one row of shared
diffusion), the pair (``ABBA`` over ``BAAB``), the nfet mirror (``AB`` over ``BA``) and
M5. The pfets sit above inside an n-well ring: MP1 and MP2 as one mirror in four rows
(``AB/BA/AB/BA``), MP3, MP4, the cascodes, and MP5 with M6 as one row. RZ stands inside
the p-tap ring, beside the right wiring channel. Met3 channels on both sides carry the
nets, with met4 tracks over the matched groups' straps. The four MIM capacitors form one
row over the upper pfet rows, whose ports are wired in met1 and met2, so met3 and met4
are free under them. Their met3 plates are one plate on OUT, and their met4 plates are
joined into one on cz.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bounding box
     - Gate area
   * - tsens_opamp
     - 144.00 x 78.61 um, 11319 um2
     - 2683 um2
   * - tsens_buffer
     - 139.16 x 78.23 um, 10886 um2
     - 1960 um2

The chain study estimated 3760 um2 for the op-amp and 2320 um2 for each buffer
(``doc/chain.rst``, area). Drawn, the four op-amps take 44410 um2, more than the
sensor's 30000 um2 limit alone. The L 20 and L 15.5 um devices set the cells' width, and
the rows' dummies, the rings and the channels double the gate area. The core area row
(``tsens:spec:core_area``) cannot be met with these cells, and the area budget has to be
set again with the offset budget that chose them.

Rows
----

``signoff/tsens.toml`` runs ``benches/opamp.py`` on the extracted views at tt, ss with
resistors and capacitors high, ff with both low, sf and fs, at 1.2 V. IB is 0.5 uA from
an ideal source (``design/opamp.toml``), drawn from a supply of its own, so the supply
current is the cell's. The figures are those of the run of ``signoff run
signoff/tsens.toml`` that ended on 2026-12-24 at 15:40 UTC, on commit 0678569 with the
op-amp's files not yet committed. The string of the 0.49 C LSB later moved the canceler's
VbREF from 0.959 to 0.954 V and the driver's levels from 0.944 to 0.969 V to 0.939 to
0.965 V. In the run that ended at 21:01 UTC on commit 363777f with that string not yet
committed, the rows that read them give 67.9 degrees and 62.1 dB for the canceler
(ff, 125 C, VOUT 1.00 V) and 74.9 degrees (ff, 125 C) and 88.9 dB (fs, -40 C) for the
driver, at VbREF 0.965 V; the table keeps the first run's figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``opamp_offset_sigma``, unity gain at 0.85 V, 40 samples
     - 0.536 mV, the chain study's target
     - 0.392 mV
     - tt
   * - ``buffer_offset_sigma``, 0.80 V in, 40 samples
     - 0.758 mV, the chain study's target
     - 0.568 mV
     - tt
   * - ``opamp_dc_gain``, 1 Hz, 0.2 pF on OUT
     - 60 dB
     - 96.6 dB
     - fs
   * - ``opamp_ugf``, 0.2 pF on OUT
     - 0.5 MHz
     - 1.23 MHz
     - ff
   * - ``opamp_supply_current``, 27 C
     - 8 uA, the plan's line for one op-amp
     - 7.80 uA
     - ff
   * - ``buffer_supply_current``, 27 C
     - 8 uA
     - 7.81 uA
     - ff
   * - ``opamp_cm_low``, ``opamp_cm_high``
     - 0.730 V and 0.970 V, VP's window
     - 0.565 and 1.035 V
     - fs at -40 C, ff at 125 C
   * - ``buffer_cm_low``, ``buffer_cm_high``
     - 0.613 V and 1.00 V, VA's bottom and the VA and VB window's top
     - 0.585 and 1.055 V
     - fs at -40 C, ff at 125 C
   * - ``buffer_loop_gain``
     - 60 dB
     - 65.7 dB
     - ff, 125 C, 1.00 V
   * - ``canceler_loop_gain``
     - 60 dB
     - 62.1 dB
     - ff, 125 C, VOUT 1.00 V
   * - ``driver_loop_gain``
     - 60 dB, the plan's
     - 88.4 dB
     - fs, -40 C, VbREF 0.969 V
   * - ``buffer_error``, output minus input over 0.613 to 0.985 V
     - 1 mV, the plan's input difference
     - 0.173 mV
     - fs
   * - ``buffer_ripple``, last 20 % of 20 us steps between 0.62 and 0.98 V
     - 0.1 mV
     - 0.24 uV
     - fs

The common-mode rows sweep the input in unity gain as a ramp of 1 V a millisecond, from
0.85 V (the op-amp) or 0.80 V (the buffer) down to 0.30 V, back and up to 1.20 V, and
read each pair and tail finger's V_DS and V_DSAT. The range is the span around the design
input where every one keeps V_DS of its V_DSAT plus 50 mV, so 1.2 V means the whole
sweep.

The 60 dB gain rows follow from the plan's 1 mV input difference at an output of 1 V. The
0.5 MHz unity-gain frequency is the design's own floor, not the specification's. The 8 uA
supply-current line is the plan's budget for one op-amp; the specification's limit is the
sensor's 60 uA.

Phase margin
------------

Each loop is opened at the op-amp's minus input: a 1 GH inductor closes it in DC and a
1 F capacitor feeds the AC test signal. The buffer closes its loop inside the cell, so
the bench reads a copy of the buffer's netlist (extracted or schematic) in which the gates
of M2 move from OUT to a port of their own, and opens the loop there. The loads are those
of each instance in the chain (``design/chain.toml``), with the canceler's resistors as the
kit's res_xhigh_po units (W 1.41, L 15.2 um):

.. list-table::
   :header-rows: 1

   * - Loop
     - Load and feedback
     - Levels
   * - buffer
     - Ra and Rb (11 units) to 0.80 V, the other buffer's output, and 0.2 pF
     - inputs 0.62, 0.80, 1.00 V
   * - canceler
     - Rf (12 units) from OUT to the minus input, Rg (5 units) to VbREF at 0.954 V,
       5 pF on OUT, 0.2 pF on the minus input
     - VOUT 0.20, 0.60, 1.00 V
   * - VbREF driver
     - the native nfet_03v3_nvt follower (three fingers of W 5, L 0.5 um) on OUT, 3 uA
       from its source, Rg (5 units) from VbREF to the summing node at 0.85 V, 0.2 pF
     - VbREF 0.939, 0.954, 0.965 V

A follower's output is its input, so the buffer and the driver run over their own inputs'
windows, and only the canceler over VOUT of 0.20, 0.60 and 1.00 V. The buffer's load has
0.20 V across it at 1.00 V in, more than the 0.144 V the chain puts between the two
buffers' outputs at any corner and temperature, so it sources more current than in the
chain, which costs margin.

The least phase margin in degrees over the three levels, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - buffer -40, 27, 125 C
     - canceler -40, 27, 125 C
     - driver -40, 27, 125 C
   * - tt
     - 91.1, 86.6, 78.2
     - 78.1, 75.8, 73.5
     - 95.6, 92.3, 85.3
   * - ss
     - 82.4, 98.3, 91.7
     - 83.7, 81.3, 78.8
     - 99.6, 99.3, 94.6
   * - ff
     - 75.5, 70.3, 62.8
     - 72.1, 69.9, 68.0
     - 87.6, 82.7, 74.7
   * - sf
     - 85.4, 83.0, 75.6
     - 75.3, 73.9, 72.2
     - 92.6, 90.0, 83.5
   * - fs
     - 95.2, 89.6, 81.0
     - 80.1, 77.2, 74.9
     - 97.3, 94.0, 86.9

The buffer's 62.8 degrees at ff and 125 C with 1.00 V in is the least. Its larger Miller
capacitor (four 24.5 x 30 um units against the op-amp's 25 x 25 um) was chosen for it:
with four 25 x 25 um units the schematic gave 66.1 degrees there, and 58.7 degrees with IB
10 % low. The follower's source pole, its gm over the 0.2 pF on VbREF, is about 60 MHz by hand
(3 uA in weak inversion gives about 80 uS), far above the driver's crossover of 0.66 to
1.40 MHz.

Simulation
----------

The kit's res_xhigh_po is a behavioural resistor whose value follows the voltage across
it. In ngspice's dynamic gmin stepping it overflows on cz, which only RZ holds in DC, and
DC sweeps through a load of kit resistors stepped onto false points (outputs of -0.91 and
2.12 V). The benches therefore set ``.option gminsteps=10`` and a first guess of every
node, sweep the common-mode range as a slow transient, and sweep the buffer's transfer
against an ideal load of the card's nominal value. Any error that ngspice prints still
fails a run.

Crossings
---------

The benches ran once outside CI with ``signoff sim`` on the extracted views at ss and
-40 C, and at ff, 125 C and 1.14 V, from 15:44 to 15:47 UTC on the same tree as the rows above. At
ss and -40 C every row holds. At ff, 125 C and 1.14 V:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``buffer_phase_margin``, ``buffer_loop_gain``, 1.00 V in
     - 58.3 degrees, 58.3 dB
     - 60 degrees, 60 dB
   * - ``canceler_loop_gain``, VOUT 1.00 V
     - 54.4 dB
     - 60 dB
   * - ``buffer_cm_high``
     - 0.985 V
     - 1.00 V
   * - ``buffer_supply_current``, at 125 C against a 27 C row
     - 8.02 uA
     - 8 uA
   * - every other row
     - met (canceler 68.5 degrees, driver 69.5 degrees, op-amp's top of range 0.970 V)
     -

An output of 1.00 V at 1.14 V leaves M6 0.14 V, its V_DSAT in weak inversion at 125 C, so
the second stage's gain falls there. The chain does not put 1.00 V on these outputs at
125 C: the buffers' inputs sit near 0.78 V and VOUT near 0.22 V there. The case stays
listed (``unbuilt:case:crossing_high_output``) until the top level's op bench shows the
outputs' windows at 1.14 V. At fs, -40 C and 1.14 V with VbREF held at 0.969 V the native
gate sits at 1.002 V, above its 1.00 V window; VbREF follows the supply through the
string, so at 1.14 V it sits near 0.92 V. The driver's own rows settle this
(``unbuilt:cell:tsens_refdriver``).
