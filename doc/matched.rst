Matched groups: the mirror and the common-centroid pair
=======================================================

Devices that must match are drawn as groups of one-finger devices interleaved on shared
rows. ``javrin.composites.mirror.mirror`` draws a current mirror, whose groups share gate
and source and each have their own drain. ``javrin.composites.pair.pair`` draws two
devices A and B with their own gates and drains and a common source, placed on a common
centroid. Both draw their rows with ``javrin.devices.mos.mos_row`` and stack them with
``javrin.composites.matched.draw_rows``.

Rows and patterns
-----------------

A row is one diffusion island with the source regions shared by every group. The unit of
placement is the drain column, the two fingers on either side of one drain region,
because those two fingers share that drain and therefore belong to one group. Source
regions lie between columns, so columns of different groups abut without a break in the
diffusion. A pattern gives one letter a column and separates rows with ``/``. A group of
n fingers takes n / 2 letters, and a mirror's ratio is the ratio of its letter counts
(``BAB`` is a 1:2 mirror with 2 fingers in A and 4 in B).

Every gate net has its own level of poly straps above the island, 0.55 um apart, with a
met1 bus across the row. One npc opening covers all levels, because separate openings of
two levels would sit closer than npc.2. Every drain net has its own met2 track across
the drain stripes, 0.40 um apart from the top of the stripe down, so the finger width
limits the number of drain nets (W 0.97 um holds two). A mirror's diode group has no
track, because its drain stripes run up in met1 into the gate bus. The sources drop to
a met1 rail below the island, and each end of a row carries one-finger dummies on their
own islands, tied with the body tap strip below the row.

Stacked rows are joined by one vertical met3 strap a net, beside the rows, with each bus
extended to its strap and raised to met3 by a via stack. Drain and gate nets of the same
layer go to opposite sides, so that no wire passes another net's via stack on its own
layer, and a stack therefore joins at most two drains and two gates. A pfet stack gets
one n-well over all rows, because the rows' own wells would sit closer than nwell.2a.

The pair refuses a pattern whose A and B centroids differ over columns and rows (``AABB``
and ``ABAB`` are refused, ``ABBA``, ``AB/BA`` and ``ABBA/BAAB`` are accepted). The mirror
takes any pattern. Both refuse an empty pattern or row, rows of unequal length, a letter
that is no group, a group without a column, and a finger count other than twice the
group's letters.

Groups from the schematic
-------------------------

A test cell's schematic draws every finger as its own one-finger instance.
``read_groups`` assigns each instance to a group by its nets (drain and source as a pair,
because Magic extracts every second finger swapped), counts the instances with all four
terminals on the body as dummies, and refuses an instance on other nets. Devices that must
track share finger W and L, so a group whose fingers differ in W or L is refused, and so
are groups, or dummies, that differ from each other.

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups (nets D G S B)
     - Fingers, W/L (um)
     - Pattern
     - Ports
   * - ``prim_nmirror_1to2``
     - A (IN IN S B), B (OUT IN S B)
     - 2 and 4, 2/1, 2 dummies
     - ``BAB``, one row
     - IN, S, B (met1), OUT (met2)
   * - ``prim_ncc_pair``
     - A (DA GA S B), B (DB GB S B)
     - 8 and 8, 1/1, 4 dummies
     - ``ABBA/BAAB``
     - DA, GA, DB, GB, S, B (met3 straps)

Benches
-------

``benches/mirror.py CELL IIN_UA VOUT`` drives IN with a current source, holds OUT at a
fixed voltage, with S and B at ground, and runs the extracted netlist and the schematic
(``netlists/CELL.spice``). The ratio is the output current over the input current. The
bench also steps the input by 1 % each way in the same run and prints gm/I of the output,
the change of the output's log current over the change of V(IN). The row runs it at
10 uA and 0.6 V.

``benches/pair_offset.py CELL VGATE VDRAIN`` holds GA and both drains, with S and B at
ground, and a behavioural source drives GB until both drains carry the same current. The
offset is V(GB) minus V(GA). The row runs it at 0.6 V on GA and the drains, where each
side carries 14.8 uA at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``mirror.ratio``, ``mirror.ratio_schematic``
     - output over input current, extracted and schematic
   * - ``mirror.ratio_error_pct``
     - extracted ratio against the schematic's, printed at corners only
   * - ``mirror.gm_over_id``, ``mirror.sigma_hand``
     - gm/I of the extracted output, and the hand sigma of the ratio below
   * - ``pair_offset.offset_mv``, ``pair_offset.offset_schematic_mv``
     - input offset, extracted and schematic
   * - ``pair_offset.id_ua``, ``pair_offset.sigma_hand_mv``
     - drain current of A, and the hand sigma of the offset below

Each bench exits 2 on a missing environment, argument or netlist, on ports other than
the cell's, and on a schematic whose groups do not track, and exits 1 when a simulation
fails, the output carries no current or the pair's loop leaves the drain currents more
than 1e-4 apart.

Hand calculations
-----------------

The kit's ``_mm`` sections shift each instance's threshold by
``sw_mm_vth0`` / sqrt(W L), with W and L in um, and by nothing else. For nfet_01v8_lvt
the constant is A = 5.456 mV um (``models_global.spice``, held by
``test_mismatch_constant_is_the_kit``). A group of n fingers therefore has
sigma_Vth = A / sqrt(W L n).

Mirror. A threshold shift of the input moves the gate by the same amount, and the output
current follows by gm of the output, so the ratio's relative error is (gm/I) times the
difference of the two groups' shifts.

   sigma_Vth(A) = 5.456 / sqrt(2 x 1 x 2) = 2.728 mV, sigma_Vth(B) = 5.456 / sqrt(2 x 1 x 4) = 1.929 mV

   sigma(ratio) = ratio x (gm/I) x sqrt(2.728^2 + 1.929^2) mV = 1.9945 x 12.53 /V x 3.341 mV = 0.0835

gm/I is the bench's own, from the extracted view at tt.

Pair. At equal currents the offset is the difference of the two devices' thresholds.

   sigma(offset) = sqrt(2) x 5.456 / sqrt(1 x 1 x 8) = 2.728 mV

The sigma rows hold each view within 0.7 to 1.4 times the hand value, so a factor of 2
either way fails, while the spread of a sigma estimated from 40 samples (about 11 %) fits.
The mean rows hold each view within three standard errors of its expected mean,
3 sigma / sqrt(40): 0.0396 about the typical ratio of 1.9945, and 1.29 mV about zero
offset.

Results
-------

``signoff run -j 3 signoff/primitives.toml`` on 2026-12-24, ending 05:00 UTC, on commit
6bcdb34 with the composites not yet committed, gave SIGNOFF PASS with the rows below. The
corners are tt, ss, ff, sf and fs. The samples are 40 at tt with signoff's fixed seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - Hand
   * - ``mirror_ratio_error``
     - -1 to 1 %
     - -0.072 to -0.076 % (ratio 1.9847 at fs to 2.0045 at sf)
     -
   * - ``mirror_ratio_sigma``
     - 0.0585 to 0.1169
     - 0.0781
     - 0.0835
   * - ``mirror_ratio_sigma_schematic``
     - 0.0585 to 0.1169
     - 0.0895
     - 0.0835
   * - ``mirror_ratio_mean``
     - 1.955 to 2.034
     - 2.0124
     - 1.9945
   * - ``mirror_ratio_mean_schematic``
     - 1.955 to 2.034
     - 2.0016
     - 1.9945
   * - ``pair_offset``
     - -0.05 to 0.05 mV
     - 2.2e-6 to 5.9e-6 mV
     - 0
   * - ``pair_offset_sigma``
     - 1.91 to 3.82 mV
     - 2.832 mV
     - 2.728 mV
   * - ``pair_offset_sigma_schematic``
     - 1.91 to 3.82 mV
     - 2.467 mV
     - 2.728 mV
   * - ``pair_offset_mean``
     - -1.29 to 1.29 mV
     - -0.217 mV
     - 0
   * - ``pair_offset_mean_schematic``
     - -1.29 to 1.29 mV
     - 0.491 mV
     - 0

The extracted mirror's ratio sits 0.07 % below the schematic's at every corner, which is
what its wiring resistance leaves. The pair's systematic offset is a few nanovolts, so the
wiring of its two halves is balanced.

Schematic and extracted views over mismatch
-------------------------------------------

Every instance draws its mismatch in netlist order, and Magic's extraction lists the
fingers in another order than the schematic, so one seed gives two different dies. The
benches therefore print the schematic against the extracted view only at corners
(``ratio_error_pct``), and over samples each view is judged by its own mean and sigma
against the same hand-derived band. No row takes the difference of the two views within
a sample.
