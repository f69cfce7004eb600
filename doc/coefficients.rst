Temperature coefficients
========================

``javrin/coefficients.py`` measures the two temperature terms that the sensor's
equations take from the devices: alpha of equation (3), the fall of the threshold voltage
with temperature, for nfet_01v8_lvt and pfet_01v8_lvt, and v and v' of equation (12), the
drift of a poly resistor, for res_xhigh_po. Both equations are those of *Analysis of
Calibrated On-Chip Temperature Sensor With Process Compensation for HV Chips* (Section
II). Every figure comes from ngspice 45 with the kit's models, one run for each
temperature and at most three runs at once. The sizing study calls
``alpha(model, w, l, section="tt", method="current")``, which returns alpha in mV/C at
27 C. ``python -m javrin.coefficients`` prints every table below.

All tables on this page were made by one run::

   build/venv/bin/python -m javrin.coefficients --folder build/coefficients

on 2026-12-24 at 04:00 UTC, on commit 6dc7020 with ``javrin/coefficients.py`` not yet
committed. It took 51 s. The tables give this as "the run above".

Threshold voltage
-----------------

Each device has one finger, its source and body at the rail (V_SB = 0), and V_DS of
0.6 V. The pfet's source sits at 1.2 V and its drain at 0.6 V. Two extraction methods are
used:

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Method
     - Threshold
   * - ``current``
     - V_GS at which the drain current is 100 nA times W/L. V_GS is swept from 0 to
       1.2 V in 1 mV steps and the crossing is interpolated on the logarithm of the
       current. The current is read in the source lead with the body on its own rail, so
       the drain junction's leakage is not counted. A sweep that does not cross the
       target exactly once is an error.
   * - ``bsim``
     - The model's own ``vth`` at the operating point V_GS = V_DS = 0.6 V, read as
       ``@m.xNAME.msky130_fd_pr__nfet_01v8_lvt[vth]`` (magnitude for the pfet).

The magnitude of the threshold at the 34 temperatures from -40 to 125 C is fitted by
least squares to Vth(T) = Vth27 - alpha (T - 27) + beta (T - 27)^2, so alpha is the slope
at 27 C and is positive when the magnitude falls as the device warms. The residual
column is the largest residual, with its sign, of a straight line fitted to the same
points. It shows the curvature that equation (3) leaves out.

Alpha at tt (alpha in mV/C, Vth27 in V, beta in uV/C^2, residual in mV; the run above):

=============  ===  ===  ========  ==========  ========  ==========  =======  =========  ========  ==========
Model          W    L    alpha cc  alpha bsim  Vth27 cc  Vth27 bsim  beta cc  beta bsim  resid cc  resid bsim
=============  ===  ===  ========  ==========  ========  ==========  =======  =========  ========  ==========
nfet_01v8_lvt  1    0.5  0.7930    0.8926      0.4767    0.5313      0.315    0.000      +1.776    +0.001
nfet_01v8_lvt  1    1    0.7816    0.8889      0.4452    0.4941      0.265    -0.000     +1.517    -0.000
nfet_01v8_lvt  1    2    0.8221    0.8856      0.4188    0.4662      0.367    -0.000     +2.048    -0.000
nfet_01v8_lvt  1    4    0.7403    0.8498      0.4092    0.4451      0.266    -0.000     +1.535    -0.000
nfet_01v8_lvt  1    8    0.7395    0.8498      0.4027    0.4380      0.266    -0.000     +1.539    -0.000
nfet_01v8_lvt  2    0.5  0.7398    0.8619      0.4722    0.5215      0.242    0.000      +1.337    +0.000
nfet_01v8_lvt  2    1    0.7682    0.8781      0.4379    0.4888      0.278    -0.000     +1.580    -0.001
nfet_01v8_lvt  2    2    0.7809    0.8481      0.4152    0.4640      0.388    -0.000     +2.143    -0.000
nfet_01v8_lvt  2    4    0.7584    0.8452      0.4030    0.4462      0.332    -0.000     +1.867    -0.000
nfet_01v8_lvt  2    8    0.7577    0.8452      0.3968    0.4394      0.332    -0.000     +1.870    -0.000
nfet_01v8_lvt  4    0.5  0.7474    0.8669      0.4671    0.5180      0.233    -0.000     +1.317    -0.000
nfet_01v8_lvt  4    1    0.7704    0.8730      0.4323    0.4845      0.291    -0.000     +1.646    -0.001
nfet_01v8_lvt  4    2    0.7634    0.8590      0.4127    0.4591      0.330    -0.000     +1.841    -0.001
nfet_01v8_lvt  4    4    0.7699    0.8401      0.3968    0.4443      0.396    -0.000     +2.191    -0.000
nfet_01v8_lvt  4    8    0.7693    0.8401      0.3915    0.4384      0.396    -0.000     +2.193    -0.000
pfet_01v8_lvt  1    0.5  1.9932    2.1032      0.3386    0.3348      0.736    0.003      +3.326    +0.016
pfet_01v8_lvt  1    1    1.9589    2.0351      0.4023    0.3806      0.718    0.003      +3.086    +0.013
pfet_01v8_lvt  1    2    1.8805    1.9502      0.4364    0.4109      0.697    0.001      +3.016    +0.007
pfet_01v8_lvt  1    4    1.8714    1.9505      0.4402    0.4073      0.658    0.001      +2.883    +0.003
pfet_01v8_lvt  1    8    1.9370    2.0495      0.4554    0.4219      0.683    0.000      +2.965    +0.002
pfet_01v8_lvt  2    0.5  1.9507    2.1530      0.3641    0.3741      0.844    0.003      +4.217    +0.019
pfet_01v8_lvt  2    1    1.8905    2.0454      0.4315    0.4241      0.901    0.003      +4.338    +0.013
pfet_01v8_lvt  2    2    1.8780    1.9503      0.4451    0.4175      0.678    0.001      +2.949    +0.006
pfet_01v8_lvt  2    4    1.8716    1.9505      0.4546    0.4214      0.654    0.001      +2.866    +0.003
pfet_01v8_lvt  2    8    1.8966    2.0000      0.4694    0.4390      0.692    0.000      +2.995    +0.002
pfet_01v8_lvt  4    0.5  1.9706    2.1283      0.3863    0.4005      0.844    0.004      +4.094    +0.020
pfet_01v8_lvt  4    1    1.8962    2.0076      0.4481    0.4419      0.854    0.003      +3.949    +0.013
pfet_01v8_lvt  4    2    1.8665    1.9503      0.4579    0.4300      0.666    0.001      +2.900    +0.006
pfet_01v8_lvt  4    4    1.8656    1.9505      0.4662    0.4339      0.647    0.001      +2.836    +0.003
pfet_01v8_lvt  4    8    1.8775    1.9836      0.4777    0.4462      0.671    0.000      +2.915    +0.001
=============  ===  ===  ========  ==========  ========  ==========  =======  =========  ========  ==========

Alpha over the corners at W 2 um, L 2 um (the run above):

=============  ======  ========  ==========  ========  ==========
Model          Corner  alpha cc  alpha bsim  Vth27 cc  Vth27 bsim
=============  ======  ========  ==========  ========  ==========
nfet_01v8_lvt  tt      0.7809    0.8481      0.4152    0.4640
nfet_01v8_lvt  ss      0.7784    0.8489      0.4375    0.4851
nfet_01v8_lvt  ff      0.7833    0.8473      0.3930    0.4429
nfet_01v8_lvt  sf      0.7820    0.8481      0.3852    0.4339
nfet_01v8_lvt  fs      0.7798    0.8481      0.4453    0.4941
pfet_01v8_lvt  tt      1.8780    1.9503      0.4451    0.4175
pfet_01v8_lvt  ss      1.8748    1.9505      0.5318    0.5113
pfet_01v8_lvt  ff      1.8818    1.9501      0.3587    0.3237
pfet_01v8_lvt  sf      1.8789    1.9505      0.5861    0.5729
pfet_01v8_lvt  fs      1.8786    1.9501      0.2993    0.2558
=============  ======  ========  ==========  ========  ==========

Every alpha lies inside the 0.5 to 3.0 mV/C that the paper quotes under equation (3).
The nfet's alpha is 0.74 to 0.82 mV/C by current and 0.84 to 0.89 mV/C by the model's
vth, and the pfet's is 1.87 to 1.99 and 1.95 to 2.15 mV/C, so the pfet's threshold moves
about 2.3 times as fast. The constant-current alpha is 7 to 14 % below the model's for
the nfet and 4 to 9 % below for the pfet, because the current method also depends on
the mobility and the subthreshold slope, which change with temperature too. The model's
vth is a straight line in temperature (residual at most 0.02 mV), while the constant-current threshold bends by 1.3 to 4.3 mV.
Alpha moves by less than 0.7 % over the corners, which shift Vth27 instead. Note that
equation (3) takes T0 near 25 C, and this page uses 27 C.

The finger sizes of the two calibrated cells in ``design/sizing.toml`` were added to the
table by a second run of the same code::

   build/venv/bin/python -m javrin.coefficients --design design/sizing.toml --folder build/coefficients

on 2026-12-24 at 04:27 UTC, on commit 6dc7020 with the study's files not yet committed.
Its rows for the sizes above repeat the first run's to the last digit. The sizing study
takes the constant-current alpha of these rows (alpha in mV/C, Vth27 in V):

=============  ====  ===  ========  ==========  ========  ==========  ================
model          W     L    alpha cc  alpha bsim  Vth27 cc  Vth27 bsim  used as
=============  ====  ===  ========  ==========  ========  ==========  ================
nfet_01v8_lvt  0.42  8    0.7326    0.8498      0.4123    0.4446      MN3 of A and B
nfet_01v8_lvt  10    4    0.7761    0.8366      0.3892    0.4336      MN5, MN4 of A
nfet_01v8_lvt  10    8    0.7755    0.8367      0.3835    0.4273      MN5, MN4 of B
pfet_01v8_lvt  4     8    1.8775    1.9836      0.4777    0.4462      MP3, MP4 of A
pfet_01v8_lvt  10    8    1.8722    1.9836      0.4892    0.4596      MP3, MP4 of B
=============  ====  ===  ========  ==========  ========  ==========  ================


Resistor model card
-------------------

The kit declares the body's coefficients in
``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice``, line 195::

   .model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25

The sheet resistance ``sw_sky130_fd_pr__res_xhigh_po_rs`` is 2000 ohm in
``parameters_res_nom.spice``, which all five corner sections include, so tc1 is
-2.47e-3/C at every corner. The first term alone (-1.47e-3), which the architecture
quotes, leaves out the sheet-resistance term. The two heads take line 197,
``.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25``. The study reads these lines
from the kit and has ngspice evaluate them in the tt section. Restated about 27 C,
v = (tc1 + 2 tc2 dT) / (1 + tc1 dT + tc2 dT^2) and v' = tc2 / (1 + tc1 dT + tc2 dT^2)
with dT = 2 C.

.. list-table::
   :header-rows: 1

   * - Card
     - tc1 (1/C)
     - tc2 (1/C^2)
     - tnom (C)
     - v about 27 C
     - v' about 27 C
   * - resbody (line 195)
     - -2.4700e-3
     - 2.7000e-6
     - 25
     - -2.4714e-3
     - 2.7134e-6
   * - reshead (line 197)
     - -4.3000e-4
     - -1.3000e-5
     - 25
     - -4.8244e-4
     - -1.3012e-5

Resistor in ngspice
-------------------

Each resistance of Table I is drawn at W 0.35 um (the narrowest) and W 1.41 um (the
planned unit width). Its length is put on the 5 nm grid to give the target at 27 C,
from the straight line through L 10 um and L 100 um at that width. The resistance is the
small-signal resistance at 1 Hz about a DC bias of 10 mV, with the far end and the
substrate at 0 V, where the card's voltage and substrate factors are one. R(T) =
R27 [1 + v (T - 27) + v' (T - 27)^2] is fitted over the 34 temperatures. The paper's
Table I is printed beside it and is never used in a calculation.

res_xhigh_po at tt (L in um, R27 in ohm; the run above):

=====  ====  ======  ========  ===========  ===========  ===========  ==========  ===========  ==========
R      W     L       R27       v ngspice    v' ngspice   v Table I    v' Table I  v card       v' card
=====  ====  ======  ========  ===========  ===========  ===========  ==========  ===========  ==========
5k     0.35  0.705   4987.1    -2.1640e-05  -5.8364e-07  -1.7920e-04  1.9910e-06  -2.4714e-03  2.7134e-06
5k     1.41  3.35    4996.9    -1.3136e-05  -3.5429e-07  -1.7920e-04  1.9910e-06  -2.4714e-03  2.7134e-06
25k    0.35  3.42    25012.7   -4.3145e-06  -1.1637e-07  -1.9130e-04  1.9930e-06  -2.4714e-03  2.7134e-06
25k    1.41  16.89   24996.9   -2.6259e-06  -7.0822e-08  -1.9130e-04  1.9930e-06  -2.4714e-03  2.7134e-06
125k   0.35  16.975  124993.6  -8.6338e-07  -2.3286e-08  -1.9050e-04  2.0530e-06  -2.4714e-03  2.7134e-06
125k   1.41  84.59   124996.9  -5.2512e-07  -1.4163e-08  -1.9050e-04  2.0530e-06  -2.4714e-03  2.7134e-06
625k   0.35  84.765  625008.3  -1.7266e-07  -4.6569e-09  -1.9090e-04  2.0730e-06  -2.4714e-03  2.7134e-06
625k   1.41  423.09  624996.9  -1.0502e-07  -2.8325e-09  -1.9090e-04  2.0730e-06  -2.4714e-03  2.7134e-06
=====  ====  ======  ========  ===========  ===========  ===========  ==========  ===========  ==========

The three sources disagree. Table I gives v of -1.8e-4 to -1.9e-4 and v' of 2.0e-6 to
2.1e-6 for the paper's own HV process. The kit's card gives a v about 13 times as large
and a v' 1.3 to 1.4 times as large. ngspice, as the kit is written, gives a v of -2.2e-5 to -1.1e-7,
which shrinks as the resistor grows.

ngspice ignores the body's coefficients
---------------------------------------

ngspice 45 applies no tc1 or tc2 to the kit's res_xhigh_po body, because the body is an
``R`` whose value depends on node voltages. It does apply them to the heads, which are
plain resistors. The run reads the body alone across the inner nodes ``t1`` and ``t2``
of each instance. The body is constant to within 3e-8 of its value, and the whole drift is the heads'
share of the resistance at 27 C times the reshead card's v and v', which matches the
fitted v and v' above to four digits.

Measured resistance in ohm, whole device and body alone (the run above):

=====  ====  ======  =========  =========  =========  =========  =========  =========  ========  ===========  ===========
R      W     L       R -40      R 27       R 125      body -40   body 27    body 125   body v    v heads      v' heads
=====  ====  ======  =========  =========  =========  =========  =========  =========  ========  ===========  ===========
5k     0.35  0.705   4981.22    4987.05    4948.52    4763.36    4763.36    4763.36    -1.5e-10  -2.1639e-05  -5.8364e-07
5k     1.41  3.35    4993.35    4996.90    4973.47    4860.85    4860.85    4860.85    -5.7e-11  -1.3136e-05  -3.5429e-07
25k    0.35  3.42    25006.89   25012.73   24974.20   24789.04   24789.04   24789.04   -4.2e-12  -4.3145e-06  -1.1637e-07
25k    1.41  16.89   24993.36   24996.91   24973.47   24860.85   24860.85   24860.85   -6.1e-13  -2.6259e-06  -7.0822e-08
125k   0.35  16.975  124987.72  124993.56  124955.03  124769.87  124769.87  124769.87  -8.8e-14  -8.6338e-07  -2.3286e-08
125k   1.41  84.59   124993.36  124996.91  124973.48  124860.86  124860.86  124860.86  6.2e-18   -5.2512e-07  -1.4163e-08
625k   0.35  84.765  625002.48  625008.31  624969.78  624784.62  624784.62  624784.62  2.5e-18   -1.7266e-07  -4.6569e-09
625k   1.41  423.09  624993.36  624996.91  624973.48  624860.86  624860.86  624860.86  5.0e-18   -1.0502e-07  -2.8325e-09
=====  ====  ======  =========  =========  =========  =========  =========  =========  ========  ===========  ===========

The earlier probe measured 73.52 kOhm at -40 C and 73.49 kOhm at 125 C at W 0.35 um,
L 10 um. The same size reads as follows (the run above):

=====================  ========  ========  ========
Bias                   -40 C     27 C      125 C
=====================  ========  ========  ========
small-signal at 10 mV  73540.56  73546.40  73507.87
chord V/I at 1 V       73518.93  73524.77  73486.22
=====================  ========  ========  ========

The 1 V chord reproduces the probe's figures. The 22 ohm between the two rows is the
card's voltage factor ``1 + bp2 (sqrt(1 + (bq2 V Efac)^2) - 1)``, which
``test_chord_and_voltage_coefficient`` holds to a hand calculation within 10 %. The
probe's bias was not recorded, so 1 V is inferred from this match.

Side study with the card's coefficients
---------------------------------------

``tc_fragment()`` returns the text of a subcircuit ``res_xhigh_po_tc`` that applies the
card's coefficients to the body. It is the kit's own ``sky130_fd_pr__res_xhigh_po``,
read from ``models_resistors.spice``, with the body's expression multiplied by
``1 + tc1 (temper - 25) + tc2 (temper - 25)^2``. tc1, tc2 and tnom are the card's own
expressions, so tnom is the card's 25 C and tc1 follows the section's sheet resistance.
The ``resbody`` model is dropped from the body line, so that a later ngspice that
honours it cannot apply the coefficients twice. Ports and parameters are the kit's. A
study includes the text and names ``res_xhigh_po_tc`` in place of the kit's subcircuit.
It is a study of what the design does if the silicon drifts as the card says, and not a
sign-off bench.

The same lengths are fitted the same way. The body alone is fitted about tnom and the
whole device about 27 C (R in ohm; the run above):

=====  ====  ======  ===========  ==========  ========  ===========  ==========  =========  =========
R      W     L       body tc1     body tc2    R27       v            v'          R -40      R 125
=====  ====  ======  ===========  ==========  ========  ===========  ==========  =========  =========
5k     0.35  0.705   -2.4700e-03  2.7000e-06  4963.6    -2.3817e-03  2.0047e-06  5800.31    3900.58
5k     1.41  3.35    -2.4700e-03  2.7000e-06  4972.9    -2.4170e-03  2.2831e-06  5829.21    3904.08
25k    0.35  3.42    -2.4700e-03  2.7000e-06  24890.5   -2.4535e-03  2.5721e-06  29269.55   19520.61
25k    1.41  16.89   -2.4700e-03  2.7000e-06  24874.4   -2.4605e-03  2.6274e-06  29268.37   19504.09
125k   0.35  16.975  -2.4700e-03  2.7000e-06  124378.5  -2.4678e-03  2.6851e-06  146442.83  97505.66
125k   1.41  84.59   -2.4700e-03  2.7000e-06  124381.4  -2.4692e-03  2.6962e-06  146464.12  97504.09
625k   0.35  84.765  -2.4700e-03  2.7000e-06  621928.6  -2.4707e-03  2.7077e-06  732438.88  487517.16
625k   1.41  423.09  -2.4700e-03  2.7000e-06  621916.8  -2.4709e-03  2.7099e-06  732442.87  487504.09
=====  ====  ======  ===========  ==========  ========  ===========  ==========  =========  =========

The fragment's body gives the card's tc1 and tc2 to five digits. The whole device
approaches the card's v of -2.4714e-3 as the heads' share falls, and the 5k resistors are
diluted to -2.38e-3 and -2.42e-3. At 27 C the fragment reads 0.47 to 0.49 % below the
kit's device, because the card's tnom is 25 C. Under the card a resistor falls by 21 to
22 % from 27 to 125 C and rises by 17 to 18 % at -40 C. The ratio of the 5k to the 625k
resistor at W 0.35 um moves by +0.25 % at 125 C and -0.77 % at -40 C, from the heads'
different share.

Tests
-----

``tests/test_coefficients.py`` runs in about 5 s. It holds the fits to synthetic data
with known v, v' and alpha, the straight line's largest residual to a hand calculation
in both signs and both orders, and the two extraction methods to each other (alpha
within 20 % at W 2 um, L 2 um, both positive). It also checks the card's tc1 against
-1.47e-3 - 5e-7 times 2000 ohm, the fragment's tc1 against the card within 5 %, the
kit's body against no drift and the whole device against its heads, the chosen length
against its target within 1 % at 27 C, and the chord against the card's voltage factor.
A wrong model, corner or method (``nokit``), a garbled or missing sweep or value, a
sweep that does not cross the target once and a fit with fewer than three temperatures
are refused with an error.

What was not done
-----------------

* Only one-finger devices with V_SB = 0 were measured. Body effect, which the stacked
  MN5 of the cell sees, was not.
* Alpha over the corners was run at W 2 um, L 2 um only. No mismatch section was run.
* The resistor was run at tt only. The five corners include the same nominal resistor
  parameters, so the others would repeat it. The kit's high and low resistor sections
  (hh, ll) are outside ``javrin.spice``.
* Widths of 0.69, 2.85 and 5.73 um, and bias on the substrate, were not studied. The
  length of 0.705 um (5k at W 0.35 um) was not checked against the layout rules.
* No silicon data was available, so which of the card and the ngspice result is nearer
  the silicon is not known. The fragment is not wired into any bench, and its effect on
  the sensor's error was not computed.
