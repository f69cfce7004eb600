Top level
=========

``tsens`` is the whole sensor on one flat schematic, written with the canceler's schematic
by ``python -m javrin.top schematics`` from ``design/sizing.toml``, ``design/opamp.toml``,
``design/reference.toml`` and ``design/chain.toml``. Every block keeps its own instance
names under a prefix, and every net that is not a port of the block under the same prefix.

.. list-table::
   :header-rows: 1

   * - Block
     - Prefix
     - Ports on the top level's nets
   * - tsens_calcell_a, tsens_calcell_b
     - a, b
     - VCM on ``vcm``, OUT on ``va`` and ``vb``
   * - buffer A, buffer B (``tsens_buffer``)
     - ba, bb
     - IN on ``va`` and ``vb``, OUT on ``vba`` and ``vbb``, IB on ``ib_a`` and ``ib_b``
   * - tsens_canceler
     - c
     - INA on ``vba``, INB on ``vbb``, VBREF on ``vbref``, OUT on VOUT, IB on ``ib_c``
   * - tsens_trimref
     - r
     - T0 to T4, VBREF on ``vbref``, VCM on ``vcm``, IB on ``ib_r``
   * - tsens_bias
     - i
     - IB1 to IB4 on ``ib_a``, ``ib_b``, ``ib_c`` and ``ib_r``

``tsens_canceler`` is the op-amp as the non-inverting summer: Ra (9 units) and Rb
(2 units) from INA and INB into the summing node ``vp``, Rf (12 units) from OUT and Rg
(5 units) to VBREF on the minus input ``fb``, all res_xhigh_po of W 1.41 um and L 15.2 um,
and one unit at each end of the array with every terminal on VSS, as the array primitive
draws its dummies. Its layout comes with the op-amps' redraw.

Readout
-------

``python -m javrin.readout fit`` simulates the typical schematic at 1.2 V at the two codes
round the design code c0 = 18.073, at 27 C and over -40 to 125 C in 5 C steps,
interpolates to c0 and fits ``T = 27 + u + c2 u^2`` with ``u = (V - V27) / S``. The run of
2026-12-24 23:46 UTC at c108426 wrote ``design/readout.toml``. The chain study's behavioural
op-amps gave nearly the same constants, and the difference in V27 is the transistor
op-amps' own offsets at tt.

.. list-table::
   :header-rows: 1

   * - Constant
     - Transistor level (``design/readout.toml``)
     - Chain study, attempt 5 (``design/chain.toml``)
   * - S
     - -4.1438 mV/C
     - -4.1395 mV/C
   * - V27
     - 0.663520 V
     - 0.663948 V
   * - c2
     - 2.563e-4
     - 2.58e-4

``tests/test_readout_refit.py`` fits the committed netlist again and fails when S moves by
more than 0.1 % or V27 by more than 0.2 mV. On a copy with Rf drawn 3 % long it finds S
moved, so a retuned canceler resistor cannot leave the constants stale. The reading, the
trim routine, the error, the slope, the steps and code_ideal are in ``javrin/trim.py``.

Operating points
----------------

An overshooting Newton iteration can put hundreds of volts across the kit's
res_xhigh_po, whose body falls with the voltage across it, ``rbody (1.1228 - 0.1228
sqrt(1 + (1.304 |V| Efac)^2))``, and turns negative above about 100 V on a 15 um unit.
ngspice then settles on a second solution, with the canceler's minus input at hundreds of
volts or its inputs 20 mV apart. Every top-level deck therefore carries two things.

* ``design/tsens_nodeset.spice``, the typical operating point at code 18, written by
  ``python -m javrin.top nodeset``, scaled to the deck's supply.
* Clamp diodes of 1e-30 A from VOUT, the canceler's network and the op-amps' outputs to
  sources at -1 and 2.2 V. They bound those nodes during the iterations. At the sensor's
  point they carry only ngspice's gmin, 38 pA in all, and where the unclamped deck also
  converged VOUT agreed to 10 uV.

* ``.option rshunt=1e13``, 0.1 pS on every node, which settles the mux's off branches, so
  that a dc sweep of the code or of temperature continues from point to point without
  gmin stepping. Against operating points solved one at a time without it, VOUT agreed
  within 2 uV over the 32 codes and 12 uV over the 34 temperatures at tt.

``javrin.top.check_signals`` refuses any point with a node of the signal plan outside a
wide window, or with an op-amp's inputs more than 5 mV apart, so a false point fails a run.
The trim bench solves a refused point of a sweep once more on its own from the nodeset.

Benches
-------

``benches/top.py`` runs on the schematic (``netlists/tsens.spice``) until the top level is
drawn. Every figure below comes from ``signoff run -j 8 signoff/tsens.toml`` of 2026-12-24,
which ended at 23:42 UTC on commit 57132bb with the benches not yet committed and the trim
bench still in the configuration. The spec check took 937 s on 8 cores, most of it the
trim bench's 40 samples.

``op`` runs the trim routine at 27 C (one point at probe code 16) and then one operating
point at the chosen code, at -40, 27 and 125 C and at 1.14 V at -40 and 125 C. Every row of
the signal plan is met at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Window
     - Over five corners and three temperatures
   * - supply current at 27 C
     - 60 uA
     - 34.3 (ss) to 51.6 uA (ff), 41.7 uA at tt
   * - VCM
     - 0.598 to 0.602 V
     - 0.6001 to 0.6005 V
   * - VA, VB
     - 0.45 to 1.00 V
     - 0.613 to 0.902 V, 0.749 to 0.983 V
   * - VbA, VbB, VP
     - 0.20 to 1.00 V
     - up to 0.902, 0.983 and 0.968 V
   * - native gate
     - 0.20 to 1.00 V
     - 0.615 to 0.963 V
   * - VOUT after trim
     - 0.20 to 1.00 V
     - 0.208 (sf, 125 C) to 0.977 V
   * - largest op-amp input difference
     - 1 mV
     - 0.453 mV (fs, 125 C)
   * - VbB minus VbA, across Ra and Rb
     - 0.20 V
     - 0.136 V (sf, 125 C)
   * - highest op-amp output at 1.14 V
     - 1.00 V
     - 0.952 V (fs, -40 C)

``supply`` trims at 1.2 V and reads the shift of the reading at 1.14 and 1.26 V at 27 C:
1.80 to 5.40 C over the corners, -1.03 and +3.54 C at tt, the same as the chain study's
attempt 5. The stretch row covers -40 to 125 C, and the shift grows towards one end of that
range (125 C at tt, ff and sf, -40 C at ss and fs), so its largest value there exceeds the
27 C figure at every corner. This was seen in a sweep of the same deck over the 34
temperatures at the held code, run by hand on 2026-12-25 with the sign-off's corner headers
and not in CI, in which 6 of the 340 points at 1.14 and 1.26 V ended on refused false
points and were left out. In that sweep the error after trim also exceeds the 1.5 C of
trim_error_tight at 1.14 and 1.26 V at every corner. The supply_shift row's 1 C needs a
reference that does not follow VDD.

``trim`` runs the two passes of the specification from one header: the probe and the
32 codes at 27 C, then the probe again and the 34 temperatures at the chosen code, and it
fails the run if the two probes differ by more than 1 uV. It is not in
``signoff/tsens.toml``, because its 40 mismatch samples take about 80 CPU-minutes, which
the CI budget on two cores cannot hold, and because in that run 18 of the 40 samples
ended on refused points, before the second solve of refused points was added. Run again
by hand on sample 10's header, the second solve of its point at -15 C ended on the same
false point (fb at -2.06 V), so the second solve does not cure every sample. Its figures
from the sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - error after trim
     - 0.174 C
     - 1.638 C
     - 1.423 C
     - 14.98 C
     - refused point at code 24
   * - slope
     - 4.114 mV/C
     - 4.084 mV/C
     - 4.132 mV/C
     - 4.240 mV/C
     -
   * - step, step_min
     - 0.486, 0.486 C
     - 0.485, 0.484 C
     - 0.488, 0.488 C
     - 0.486, 0.485 C
     -
   * - code_ideal
     - 18.07
     - 22.16
     - 8.84
     - -24.73
     -

The chain study's attempt 5 gave 0.17, 1.64 and 1.43 C and code_ideal 18.07, 22.15 and 8.86
at tt, ss and ff, so the transistor op-amps move the trimmed figures by less than 0.02 C.
Over the 22 mismatch samples at tt that converged, the error after trim is 0.51 C mean and
1.09 C at mean plus 3 sigma (the row allows 4 C), and code_ideal is 18.13 with a sigma of
2.75 codes (2.65 in the chain study), 9.9 to 26.4 at 3 sigma. A subset of the samples is
not the row's figure, so the rows stay listed (``signoff/pending``).
