Sizing of the calibrated cells
==============================

The sensor's two calibrated cells, ``tsens_calcell_a`` and ``tsens_calcell_b``, are the
cell of Fig. 3 of *Analysis of Calibrated On-Chip Temperature Sensor With Process
Compensation for HV Chips* (Section II-A) in one topology with two sizings. MN3 takes VCM
on its gate and sets a current, which MP3 and MP4 mirror into the diode stack of MN5 and
MN4, so OUT is V_GS(MN5) + V_GS(MN4) (equation (5)). MN5's body sits at VSS.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Body
   * - MN3 (nfet_01v8_lvt)
     - n1
     - VCM
     - VSS
     - VSS
   * - MP3 (pfet_01v8_lvt)
     - n1
     - n1
     - VDD
     - VDD
   * - MP4 (pfet_01v8_lvt)
     - OUT
     - n1
     - VDD
     - VDD
   * - MN5 (nfet_01v8_lvt)
     - OUT
     - OUT
     - n2
     - VSS
   * - MN4 (nfet_01v8_lvt)
     - n2
     - n2
     - VSS
     - VSS

``javrin/sizing.py`` evaluates candidate sizings on the schematic with ngspice at VDD = 1.2 V and
VCM = 0.6 V, over tt, ss, ff, sf and fs and at the 34 temperatures from -40 to 125 C
and 27 C, and writes the chosen pair with its figures to ``design/sizing.toml``.
``python -m javrin.sizing schematics`` draws both xschem schematics and symbols from that
file, one instance a finger, and ``tests/test_sizing.py`` fails when the netlists and the
file disagree. All figures on this page come from ``design/sizing.toml`` as written by::

   build/venv/bin/python -m javrin.sizing search --workers 5 --output build/sizing/search4.json
   build/venv/bin/python -m javrin.sizing choose build/sizing/search4.json

on 2026-12-24 (search 04:19 to 04:25 UTC on commit 6dc7020 with the study's files not yet
committed, choose again at 04:43 UTC on commit 89e4266 with the corrected score not yet
committed; the choice did not change), unless a section names another run.

Chosen sizes
------------

The chain study (``doc/chain.rst``) later scaled the mirror MP3, MP4 of each cell in gate
area with W / L kept, by 1.5 in cell A and 2 in cell B, through
``python -m javrin.sizing resize --mirror tsens_calcell_a=1.5 --mirror tsens_calcell_b=2``
(2026-12-24 10:04 UTC, at a2ccda7 with the command not yet committed), which evaluates the
new cells and writes ``design/sizing.toml`` again. The tables below give the sizes of the
sizing study's choice; the resized cells follow them.

.. list-table::
   :header-rows: 1

   * - Figure at tt, resized
     - tsens_calcell_a
     - tsens_calcell_b
   * - MP3 and MP4, W / L x fingers (um)
     - 4.9 / 9.8 x 4
     - 7.07 / 11.315 x 4
   * - slope of OUT
     - -1.426 mV/C
     - -1.127 mV/C
   * - sigma of OUT at 27 C, 40 samples (seeds 1 to 40)
     - 1.25 mV (hand 1.61 mV)
     - 1.32 mV (hand 1.67 mV)
   * - gate area, devices as drawn
     - 1044 um2, 2125 um2
     - 1300 um2, 2728 um2

The slopes moved by less than 0.1 % and the process shifts at 27 C by less than 0.1 mV,
yet the sizing study's least-squares weights in the canceler table of
``design/sizing.toml`` moved from -1.52 and -2.07 to -1.73 and -1.80, because that fit of
four corners is poorly conditioned. The chain chooses its own weights by the trim-range
rule, and those of ``design/chain.toml`` are the design's. The fault
ptat_narrow_mp4 now tries 4, 32 and 128 fingers for MP4 of B.

Cell B's MN3 in series
----------------------

MN3 of cell B was then grown to four times its gate area by
``python -m javrin.sizing resize --mn3 tsens_calcell_b=4`` (2026-12-24 20:20 UTC, at 363777f
with the command not yet committed). ``resize`` grows a device only by more instances of its
own W and L. W / L is kept, so the fingers and the levels of a series stack grow by one
whole ratio and the gate area by its square. A factor of 4 gives twelve fingers in each of
two series levels, MN3 (drain n1) over MN3S1 (source VSS), which meet at the net mn3_s1,
so the twelve series pairs share their middle node. A factor that is not a square, or any
resize that would change an instance's W or L, is refused. The kit scales each instance's
corner shift with its W, and MN3's narrow instances cancel most of the other devices'
shifts, so a wider MN3 at four times the area (0.84 / 16) had spread ss and ff by 95 mV at
VOUT in the review's probe.

.. list-table::
   :header-rows: 1

   * - tsens_calcell_b at tt
     - MN3 0.42 / 8 x 6
     - MN3 0.42 / 8 x 12, two in series
   * - slope of OUT
     - -1.127 mV/C
     - -1.162 mV/C
   * - OUT at 27 C
     - 0.891 V
     - 0.887 V
   * - shift at 27 C, ss / ff
     - +1.13 / -4.36 mV
     - +1.50 / -4.50 mV
   * - OUT over all corners and temperatures
     - 0.756 to 0.985 V
     - 0.749 to 0.983 V
   * - sigma of OUT at 27 C, by hand
     - 1.67 mV
     - 1.37 mV
   * - sigma, 40 samples (seeds 1 to 40)
     - 1.32 mV
     - 1.34 mV
   * - sigma, 200 samples (seeds 1 to 200)
     - 1.56 mV
     - 1.16 mV
   * - gate area
     - 1300 um2
     - 1361 um2

The 200-sample figures come from a probe outside the project's commands
(``javrin.sizing.sweep`` at tt_mm, one operating point a seed, 2026-12-24 20:18 UTC); the
other columns are ``design/sizing.toml``. Forty samples cannot resolve the change, whose
hand value falls by 18 %. The hand value overstates the stack, because it applies the top
level's gm / I to the gate area of both levels, and the lower level, near the linear
region, moves the current less. The same probe drew twelve single instances of 0.42 / 16
(the same area, W kept, L doubled), whose shifts at ss and ff are +1.92 and -5.03 mV, so
the series stack keeps the cell's process shifts nearer to the drawn cell's.

The factor was chosen on the chain, by the trim-range rule at ss and ff, with the plan's
four op-amp sigmas and the cells at their hand values (``design/chain.toml``, tables
``cell_b_candidate``): a margin of -0.28 codes at one times and +0.61 at four times. At
both, B's output (0.749 to 0.983 V at four times) stays inside the buffers' signed-off
common-mode range of 0.613 to 1.00 V at every corner and temperature, which a cell whose
level moved upward would leave at fs and -40 C. Nine times, three in series, is beyond
the plan's four times and B's slot.

Every finger is one instance in the schematic. The mirror ratio is 1 in both cells.

.. list-table::
   :header-rows: 1

   * - Device
     - tsens_calcell_a, W / L x fingers (um)
     - tsens_calcell_b, W / L x fingers (um)
   * - MN3
     - 0.42 / 8 x 6
     - 0.42 / 8 x 6
   * - MP3
     - 4 / 8 x 4
     - 10 / 8 x 2
   * - MP4
     - 4 / 8 x 4
     - 10 / 8 x 2
   * - MN5
     - 10 / 4 x 8
     - 10 / 8 x 4
   * - MN4
     - 10 / 4 x 8
     - 10 / 8 x 4

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - tsens_calcell_a
     - tsens_calcell_b
   * - slope of OUT, -40 to 125 C
     - -1.425 mV/C
     - -1.127 mV/C
   * - OUT at 27 C
     - 0.783 V
     - 0.891 V
   * - OUT over all corners and temperatures
     - 0.613 to 0.901 V
     - 0.756 to 0.985 V
   * - V_SD of MP4 at -40 C, least over corners
     - 0.299 V
     - 0.215 V
   * - supply current at 27 C
     - 1.72 uA
     - 1.72 uA
   * - zeta from sizes, equations (6) and (7)
     - 0.251
     - 0.502
   * - zeta as dOUT/dVCM, equation (8)
     - 0.916
     - 1.029
   * - gate area, and devices as drawn by the generator
     - 916 um2, 1878 um2
     - 980 um2, 2256 um2

The least saturation margin (V_DS minus V_DSAT from the model's operating point) of each
device over the five corners at -40, 27 and 125 C is in ``design/sizing.toml``. It is
positive for all five devices of both cells. The smallest are MP3 of B at fs and 125 C
(0.120 V) and MP4 of B at ff and -40 C (0.124 V).

Headroom: zeta above 2 at 1.2 V
-------------------------------

In square law, equation (8) at VCM = V_GS(MN3) gives OUT = zeta VCM - (zeta - 2) Vth.
zeta = 2 is the point where MN5 and MN4 run at the current density of MN3, so each has
V_GS = VCM and OUT = 2 VCM = VDD, because VCM is half the supply. A slope above zero
(equation (9)) needs zeta above 2, which puts OUT above VDD and leaves MP4 no V_SD. The
argument does not use square law: at one temperature V_GS rises with current density,
so a stack above MN3's density sits above 2 VCM. MN5's body at VSS raises OUT further.
So no sizing of this cell has zeta above 2 with MP4 saturated at VDD = 1.2 V and
VCM = VDD / 2.

The four searches below simulated 1740 candidates. None had a positive slope at tt. The
largest slope of a candidate with all five devices saturated at every corner and
temperature was -0.72 mV/C (OUT 1.04 V at 27 C, outside the VA window), and the largest
of any candidate, with MP4 in its linear region, -0.23 mV/C. The paper's PTAT copy is
therefore the copy with the larger zeta and the less negative slope, tsens_calcell_b.
Its slope is negative too.

Equations (4) to (9) against simulation
---------------------------------------

Equation (9) gives the slope as (zeta - 2) alpha. With zeta from the sizes and the
constant-current alpha of the stack devices (``doc/coefficients.rst``: 0.7761 mV/C for
W 10, L 4 and 0.7755 mV/C for W 10, L 8), it gives -1.357 mV/C for A and -1.162 mV/C for
B, against -1.425 and -1.127 mV/C simulated (5 % and 3 %). Equation (8) with the stack's
Vth27 (0.3892 and 0.3835 V) gives OUT at 27 C of 0.831 and 0.876 V, against 0.783 and
0.891 V. The zeta that equation (8) defines, dOUT/dVCM, is 0.92 and 1.03, about twice
the zeta from sizes, because MN3 and the stack run near weak inversion, where square
law does not hold. With that zeta, equation (9) would give -0.84 and -0.75 mV/C, which
the simulation does not bear out, so the study takes every figure from simulation and
uses the equations as a check.

Corner directions
-----------------

In the kit's models the sf section makes nfet_01v8_lvt fast and pfet_01v8_lvt slow, and
fs the reverse, opposite to the library header's naming. At W 2 um, L 2 um the
constant-current Vth27 of the nfet is 0.385 V at sf and 0.445 V at fs against 0.415 V at
tt, and of the pfet 0.586 V at sf and 0.299 V at fs against 0.445 V
(``doc/coefficients.rst``, alpha over corners). OUT is set by nfets, so both cells read
low at sf and high at fs.

The search
----------

A candidate is usable when, at all five corners and all three temperatures, OUT stays
within the VA and VB window of 0.45 to 1.00 V, every device has a positive saturation
margin, MP4 keeps V_SD of at least 0.15 V at -40 C, the supply current at tt and 27 C is
at most 3 uA, and its devices as the generator draws them take at most 2500 um2, the
plan's line for one cell. Each pair of usable cells gets the signed weights below and a
score in C: the larger of the residual shifts at ss and ff, plus 3 sigma of the two
cells' mismatch at VOUT (``sigma_hand`` of each cell times its gain, added in quadrature,
over the target slope). The pair with the least score is chosen. V27 is fitted on the
typical schematic at code 16, so the typical code cannot be moved and the larger
residual counts whole. Search 4 was first scored by half the span of the tt, ss and ff
residuals, as if VbREF could centre the typical code. A review showed that the shared
definitions do not allow that (``doc/design_review.rst``), and the corrected score picks
the same pair.

.. list-table::
   :header-rows: 1

   * - Search
     - Candidates (usable)
     - What changed
     - Best pair
   * - 1
     - 288 (68)
     - MN3 W 2 to 4, L 8 to 20. Stacks W 4 and 10, L 0.5 to 8. Gate area and drawn area
       not limited.
     - 20.6 C, with gains -2.4 and -1.4 and 16 C of residual. The pairs with residuals
       under 1 C at every corner had gains of 15 to 24 and 3 sigma of 26 to 46 C.
   * - 2
     - 588 (165)
     - MN3 of narrow fingers (W 0.42), whose threshold moves more with process for each
       degree of drift than a wide one's.
     - 8.3 C, gains -2.1 and -1.5.
   * - 3
     - 288 (232)
     - Longer pfets and MN3 with more fingers, for mismatch. Later limited to 1500 um2 of
       gate a cell.
     - 7.3 C, gains 1.1 and -5.4. The gate limit proved loose: the cells it let through
       draw up to 2780 and 3510 um2.
   * - 4
     - 576 (136)
     - Drawn area at most 2500 um2 a cell.
     - 8.46 C, gains -1.5 and -2.1, chosen.

The candidates of search 4 are the lists ``MN3``, ``MP3``, ``MIRROR`` and ``STACK`` in
``javrin/sizing.py``. The earlier lists are recorded in the table only.

Signed weights of the canceler
------------------------------

VOUT = g_a OUT_a + g_b OUT_b plus a constant from VbREF. The gains minimise the summed
squared shift of VOUT at ss, ff, sf and fs against tt at 27 C, subject to a slope of
4.5 mV/C, from each cell's simulated slope and shifts:

.. list-table::
   :header-rows: 1

   * - Figure
     - tsens_calcell_a
     - tsens_calcell_b
   * - shift at 27 C, ss / ff / sf / fs
     - +6.2 / -9.6 / -29.9 / +26.1 mV
     - +1.1 / -4.4 / -24.7 / +20.8 mV
   * - gain
     - -1.518
     - -2.072

Both gains come out negative, so the canceler needs no inverting buffer. Review
finding 1 expected opposite signs from the probe's cells, and the signs in
``design/sizing.toml`` are the ones the canceler will use.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual shift of VOUT
     - Slope of VOUT
     - VOUT over -40 to 125 C
   * - tt
     - 0
     - 4.500 mV/C
     - 0.221 to 0.965 V
   * - ss
     - -2.62 C
     - 4.468 mV/C
     - 0.218 to 0.956 V
   * - ff
     - +5.24 C
     - 4.518 mV/C
     - 0.238 to 0.986 V
   * - sf
     - +21.49 C
     - 4.629 mV/C
     - 0.303 to 1.070 V
   * - fs
     - -18.39 C
     - 4.326 mV/C
     - 0.157 to 0.870 V

The constant centres VOUT at 0.6 V at 42.5 C at tt. The process null holds at ss and ff,
the corners where the specification gates trim error and reach, but not at sf and fs:
both cells move with the nfet there, by ratios to their slopes that two weights cannot
null together with ss and ff. At sf and fs VOUT leaves its 0.20 to 1.00 V window by up to
70 and 43 mV before trim, and the 15.5 C trim range cannot bring it back. This is an open
finding for the canceler and the top level (``doc/design_review.rst``).

With VCM at VDD / 2, a supply of 1.14 V moves the reading by +25.4 C and 1.26 V by
-22.8 C (cells alone, at tt and 27 C, from the same run). This is the supply
sensitivity that the plan's supply analysis predicts, and the supply_shift stretch row
stays unmet.

Mismatch
--------

Each cell's output at 27 C was simulated over 40 mismatch samples at tt (the kit's
``tt_mm`` section, seeds 1 to 40). The hand calculation takes each device's threshold
sigma from the kit's constants (5.456 mV um for nfet_01v8_lvt, 10.89 mV um for
pfet_01v8_lvt) over the square root of its whole gate area, multiplies it by dOUT/dVth
of that device from the operating point, and adds the terms in quadrature. dOUT/dVth is
1 for MN5, 1 + gmbs/gm of MN5 for MN4, and (gm/I of the device) times
I ((1 + gmbs5/gm5) / gm4 + 1 / gm5) for MN3, MP3 and MP4.

.. list-table::
   :header-rows: 1

   * - Device
     - A: sigma Vth, dOUT/dVth, at OUT
     - B: sigma Vth, dOUT/dVth, at OUT
   * - MN3
     - 1.215 mV, 0.934, 1.135 mV
     - 1.215 mV, 1.049, 1.274 mV
   * - MP3
     - 0.963 mV, 0.934, 0.899 mV
     - 0.861 mV, 1.133, 0.975 mV
   * - MP4
     - 0.963 mV, 0.934, 0.899 mV
     - 0.861 mV, 1.134, 0.976 mV
   * - MN5
     - 0.305 mV, 1.000, 0.305 mV
     - 0.305 mV, 1.000, 0.305 mV
   * - MN4
     - 0.305 mV, 1.177, 0.359 mV
     - 0.305 mV, 1.172, 0.357 mV
   * - cell, by hand
     - 1.77 mV
     - 1.94 mV
   * - cell, 40 samples
     - 1.37 mV
     - 1.84 mV

The hand calculation lies 29 % and 5 % above the samples, inside a factor of 2 each way.
signoff's own 40 samples of the rows ``calcell_a_sigma`` and ``calcell_b_sigma`` on the
schematic, in a run of ``signoff run signoff/tsens.toml`` at 04:26 UTC before the layouts
existed, gave the same 1.368 and 1.842 mV. The extracted views give 1.72 and 1.91 mV
(``doc/calcell.rst``), from other draws, since their instances come in another order.

The cells' lines of the plan's offset table become:

.. list-table::
   :header-rows: 1

   * - Offset source (sigma at VOUT)
     - Plan
     - Sized
   * - tsens_calcell_a, times its gain of 1.518
     - about 2 mV
     - 2.1 mV (samples), 2.7 mV (hand)
   * - tsens_calcell_b, times its gain of 2.072
     - about 2 mV
     - 3.8 mV (samples), 4.0 mV (hand)

Both lines exceed the plan's 2 mV, B by nearly twice. MN3 of 0.42 / 8 x 6 (20 um2 of gate)
gives the largest term in both cells. A longer MN3 with more fingers (0.42 / 20 x 15, as
in search 3) cuts its term by 2.5, but its drawn row of 347 um by 2.4 um takes a third of
the cell's area line. The rows ``calcell_a_sigma`` and ``calcell_b_sigma`` hold the cells
to 2 mV at VOUT over their gains and stand on ``signoff/pending`` as unmet. With the
residual at ff, the cells alone use 8.46 C (by the hand sigma) of the 7.75 C that the
trim-range rule leaves each side of the typical code, before the op-amps, VbREF and the
resistors add theirs. The trim-range rule is therefore not met by the cells alone
(``doc/design_review.rst``, review of the sizing study).

Area
----

The devices as ``javrin.devices.mos`` draws them, one row each with a dummy at each end,
take 1878 um2 (A) and 2256 um2 (B), inside the plan's 2500 um2 a cell before guard rings
and wiring. MN3's narrow fingers make a long thin row (6 fingers of L 8 um), which the
layout may fold into two rows.

Crossings
---------

The schematic bench of each cell (``benches/calcell.py``) was run once outside CI with
``signoff sim signoff/tsens.toml calcell_a|calcell_b --schematic --samples 0`` at
``--corner ss`` (whose sweep includes -40 C) and at ``--corner ff --at vdd=1.14`` (whose
sweep includes 125 C), on 2026-12-24 at 04:27 UTC:

.. list-table::
   :header-rows: 1

   * - Run
     - Slope
     - OUT over -40 to 125 C
     - V_SD of MP4 at -40 C
   * - A, ss
     - -1.421 mV/C
     - 0.650 to 0.884 V
     - 0.316 V
   * - A, ff at 1.14 V
     - -1.400 mV/C
     - 0.610 to 0.842 V
     - 0.298 V
   * - B, ss
     - -1.116 mV/C
     - 0.784 to 0.968 V
     - 0.232 V
   * - B, ff at 1.14 V
     - -1.099 mV/C
     - 0.751 to 0.932 V
     - 0.208 V

Every row of both cells holds there. The cells hold no resistor, so the crossings of
resistors against transistors (ss with resistors low, ff with resistors high) are the
ss and ff runs above. They were not run apart, and they come back with the canceler.

The fault ptat_narrow_mp4
-------------------------

The specification's fault narrows MP4 of the PTAT copy until zeta2 nears 2, so that the
output slope fails ``spec:slope``. Here zeta of copy B is 0.50 from sizes, below 2, and
narrowing MP4 lowers it further: at one finger B's slope is -1.279 mV/C and VOUT's rises
to 4.81 mV/C, which no slope row catches. The fault is therefore built as MP4 of tsens_calcell_b widened, which moves its
zeta towards 2 and beyond:

.. list-table::
   :header-rows: 1

   * - MP4 of B
     - zeta from sizes
     - slope of B
     - slope of VOUT
   * - 2 fingers (design)
     - 0.502
     - -1.127 mV/C
     - 4.50 mV/C
   * - 16 fingers
     - 1.420
     - -0.466 mV/C
     - 3.13 mV/C
   * - 64 fingers
     - 2.840
     - -0.132 mV/C
     - 2.44 mV/C

The patch widens MP4 of B to 64 fingers in the schematic, and therefore in the layout,
and records zeta before and after. VOUT's slope then falls to 2.44 mV/C at tt with the
design's gains, below the 3 mV/C of ``spec:slope``. At 16 fingers it would still pass.
The fault is built with the trim bench, which it needs. A review of this study found that
at 64 fingers MP4 leaves saturation and OUT_B sits at 1.16 to 1.18 V, so the chain would
clip and the fall of VOUT's slope is a sum that no circuit outputs. The fault may instead
be carried by the canceler's feedback resistor, and the choice is made with the trim
bench (``doc/design_review.rst``, review of the sizing study).

Not done
--------

- The weights are for the cells alone. The buffers, the canceler's resistors and VbREF's
  driver are not in the solve, and the supply shift and VOUT window are the cells'.
- The sf and fs residuals (21 and 18 C) are not nulled. The spec gates trim error and
  reach at tt, ss and ff only, but VOUT's window and the trim steps hold at all five.
- The mismatch at corners other than tt, and the curvature of VOUT against the readout's
  second-order fit, were not studied.
- Mismatch sigma was drawn with 40 samples, so each sigma carries about 11 % of
  sampling error.
