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
2026-12-24 22:55 UTC at 68e4400 wrote ``design/readout.toml``. The chain study's behavioural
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
     - 0.663519 V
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

``javrin.top.check_signals`` refuses any point with a node of the signal plan outside a
wide window, or with an op-amp's inputs more than 5 mV apart, so a false point fails a run.
With the clamps, one operating point at each code and temperature converged at tt, ff, sf
and fs, and at ss the point at -40 C was still refused. A point costs about 3 s, so the
trim bench (33 points at 27 C and 34 over temperature) takes about 3.5 minutes a run.
No top-level bench is in ``signoff/tsens.toml`` yet (``unbuilt:cell:tsens``).
