Design review
=============

The first table lists the findings of the design review of the plan, with the fix the
plan took and the test or run that covers each. A row is closed when the named test or
run exists and passes in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 7 32 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The canceler summed VbA and VbB with the same sign, while the process-nulling
       solve needs weights of opposite sign. With the probe's two copies (12 C and 34 C of
       ss to ff shift per unit slope), a same-sign sum leaves 17.7 C of shift, more than
       the 15.5 C trim range.
     - The weights are signed. The canceler is a difference stage, or one buffer
       inverts, and the sizing script writes signed gains.
     - The sizing study solves the signed gains by least squares and writes them to
       ``design/sizing.toml`` (``tests/test_sizing.py`` holds the solve to hand cases,
       and refuses copies whose shifts are proportional to their slopes). For the
       chosen cells both gains are negative (``doc/sizing.rst``). The canceler's chain
       test, which checks ``dVOUT/dVA`` and ``dVOUT/dVB`` of the schematic against
       ``design/sizing.toml`` in sign and magnitude, is not built yet and comes with the
       canceler.
   * - 2
     - high
     - The Vth of the native follower moves 28.5 mV at ss and ff and 60.6 mV at sf and
       fs (W 4 um), and its mismatch sigma is 5.5 mV at W 4 um, L 0.6 um. Open loop,
       either one fills the trim range once multiplied by the canceler's gain on VbREF,
       and its V_GS drifts by about -0.85 mV/C.
     - The bottom of the string sits on a diode-connected native replica of the same
       size, fed by a matched current. Follower and replica are sized from the mismatch
       table, and a closed loop is the fallback.
     - The trimref bench, which prints VbREF minus the ideal tap at every corner and over
       40 mismatch samples, compared by hand with the model's ``delvto``. It is not built
       yet and comes with the trim reference.
   * - 3
     - high
     - Buffers referenced to VCM could have no gain, because VA and VB sit near 0.9 V at
       27 C and the outputs must stay below 1.0 V. Their resistors also drew current from
       the VCM divider and moved VCM by about 150 mV at the budgeted current.
     - VCM is an unloaded gate bias and every resistor returns into a driven node. A
       signal plan gives a window for every node and every op-amp input.
     - The ``op`` bench at the five corners and at -40, 27 and 125 C, with a test that
       holds every node in its window and every op-amp input difference below 1 mV. It
       is not built yet and comes with the op bench on the top-level schematic.
   * - 4
     - high
     - The offset budget assumed 0.3 mV from 100 um2 of input pair. The kit's constants
       (5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt) give 0.77 and
       1.54 mV, and MN3 at W/L = 1/2 alone gives about 10 C of 3-sigma offset, beyond the
       trim window.
     - The offset table and the area budget are rebuilt from the kit's constants. Area is
       the binding budget.
     - For the cells: 40-sample runs of each cell's output against a hand calculation
       from the kit's constants (1.37 against 1.77 mV, 1.84 against 1.94 mV,
       ``doc/sizing.rst``), and the rows ``calcell_a_sigma`` and ``calcell_b_sigma`` of
       ``signoff/tsens.toml``, which hold each cell to 2 mV at VOUT and are unmet. For the
       op-amp: not built yet.
   * - 5
     - high
     - Resistor-ratio mismatch moves the slope, which a one-point trim cannot correct.
       With 500 kOhm at W 0.35 um (0.91 % sigma) the slope error sigma is about 1.8 %,
       and the mean plus 3 sigma of the trimmed error reaches about 4.5 C.
     - Unit resistors of about 70 um2 of body (0.55 %) are placed in arrays, and the
       error budget carries a resistor-ratio line.
     - The ratio rows of ``prim_res_array`` in ``signoff/primitives.toml``:
       ``res_array_ratio_sigma`` and its schematic twin hold the sigma of the 1:4 ratio
       over 40 mismatch samples to 0.7 to 1.4 times the hand calculation from the kit's
       4.64 % um (0.0379 extracted and 0.0385 on the schematic against 0.0350,
       ``doc/resistors.rst``). The spread of ``trim.slope_mv_per_c`` against 1.92
       sigma_R is not built yet and comes with the trim bench.
   * - 6
     - high
     - CI was planned for 45 minutes on 8 cores against a 2-hour limit. The
       specification allows 60 minutes, and a 2-core machine would take about 3 hours.
     - CI takes under 25 minutes on 8 cores and under 60 on 2, counted in ngspice runs
       and extractions. Studies stay out of CI.
     - ``.ci/run``, which prints the minutes each stage took. The 60-minute bound is the
       CI's own limit. No timing on 2 cores has been measured yet.
   * - 7
     - medium
     - The readout constants were fitted once and never checked. A canceler resistor
       retuned by 3 % would leave S stale and add about 3 C at 125 C at every corner,
       and a stale design LSB could pass the reach row falsely.
     - A test refits the constants and compares them with ``design/readout.toml``.
       ``code_ideal`` is read from the simulated code sweep, not from the design LSB.
     - The readout refit test, which must fail on a copy with one canceler resistor
       changed by 3 %. It is not built yet and comes with the readout fit.
   * - 8
     - medium
     - A ``carry`` deck that includes the schematic gets the extracted cell instead,
       because signoff replaces a deck's own copies of cells, so the schematic is never
       simulated. Signoff's LVS does not compare resistor bodies either, so a gain
       resistor drawn too long passes LVS.
     - ``carry`` is a command bench with two separate ngspice runs that prints both probe
       voltages. ``javrin.reslength`` compares each drawn res_xhigh_po body with the
       netlist.
     - ``python -m javrin.reslength`` (``make reslength`` and its stage in
       ``make test``), with its tests in ``tests/test_reslength.py``, and the
       ``long_array_unit`` fault of ``signoff/primitives.toml``: one unit of
       ``prim_res_array`` drawn 0.15 um long passes LVS and fails reslength
       (``doc/resistors.rst``). The carry bench, whose two probe voltages must differ
       on a clean copy, and the ``long_gain_resistor`` fault are not built yet and come
       with the canceler and the carry bench.
   * - 9
     - medium
     - A short across one of the 31 string segments leaves the largest step unchanged,
       so ``trim_step`` cannot catch it. A row that checks only the sign of a step sees
       solver noise at a zero step, and a negative S made every step negative, which
       signoff reads as a miss.
     - ``trim.step_min_c`` has a fixed floor of 0.1 C and is locked. Steps use the
       magnitude of S.
     - Tests of the step routine with a zero step, a 1e-9 V step and a negative S, and
       the ``shorted_trim_taps`` fault, which must fail ``spec:trim_step_min``. They are
       not built yet and come with ``javrin/trim.py`` and the trim reference.
   * - 10
     - medium
     - A trim bench that runs ngspice twice could pick the code on one mismatch sample
       and measure another.
     - Both passes use one ``$SIGNOFF_HEADER``. Pass 2 repeats the probe point and fails
       the run if it differs.
     - A test of the trim bench's probe check that feeds it two different probe values.
       It is not built yet and comes with the trim bench.
   * - 11
     - low
     - Three cases.

       a. The project's own ngspice runs would not set ``ngbehavior=hsa``, so
          multi-finger devices would be binned by total W.
       b. xschem writes absolute paths into netlists, which breaks ``[[rebuilt]]`` on
          another checkout.
       c. If zeta2 < 2, the fault that narrows MP4 until zeta2 nears 2 cannot be built
          as worded.
     - a. ``javrin/spice.py`` writes the same ``.spiceinit`` as signoff.
       b. Netlists are normalised.
       c. The sizing study decides how the fault is built and records it.
     - a. ``tests/test_spice.py::test_fingers_bin_by_finger_width``, which compares a
          four-finger device with four one-finger devices at tt (equal within 1 %), and
          runs the same deck without the setting (8.5 % lower).
       b. The ``[[rebuilt]]`` entry in ``signoff/primitives.toml``, which compares the
          committed netlists with a fresh xschem run on the CI's clone in another folder.
       c. ``doc/sizing.rst`` (the fault ptat_narrow_mp4): zeta of copy B is 0.50, so the
          fault widens MP4 of B to 64 fingers, and VOUT's slope falls to 2.44 mV/C.
          The patch comes with the trim bench.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 7 32 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - high
     - The kit scales a corner's threshold shift (``delvto``) by the instance's W,
       which is the total width of all its fingers, while Magic extracts each finger as
       a device of its own. An ``nf=4`` schematic instance of W 1 um a finger, L 0.15 um,
       at 0.6 V gate and drain carries 30 % more current at ss and 19 % less at ff than
       the four fingers of its layout, although the two agree at tt. The
       ``nfet_current`` row of ``signoff/primitives.toml`` failed at 23.7 % (ff) on such
       a schematic.
     - Schematics draw each finger as its own one-finger instance, repeated, and
       ``javrin.primitives.device_params`` joins parallel one-finger instances into the
       fingers of one device and refuses ``nf`` above 1.
     - ``tests/test_fingers.py`` (the kit's behaviour at ss, ff, sf and fs, and
       agreement at tt), the drain-current rows of ``signoff/primitives.toml`` at all
       five corners, and the ``nf`` refusal in ``tests/test_primitives.py``.

Review of the finger rule
-------------------------

Finding 12 changed the plan, so the new rule was given, with the requirements, to a
separate review that tried to break it with ngspice probes (one thread a run, fixed
seeds, W 1 um fingers at 0.6 V gate and drain unless stated). Its cases and what was
done with each are below. The figures are the review's own probe runs.

.. list-table::
   :header-rows: 1
   :widths: 4 7 32 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - The rule's effect is largest at sf and fs. An ``nf=4`` nfet_01v8_lvt instance
       over four one-finger devices reads 0.746 at sf and 1.455 at fs, against 1.298 at
       ss and 0.808 at ff, and the primitives were signed off at tt, ss and ff only. The
       kit's sf section makes the lvt nfet fast and the lvt pfet slow, the reverse of the
       library's header (at 0.6 V, W 1 um: nfet 4.2 times and pfet 0.32 times its tt
       current, from ``tests/test_fingers.py::test_corner_directions_of_the_lvt_devices``).
     - ``signoff/primitives.toml`` runs all five corners, and ``tests/test_fingers.py``
       bands the ratio at each. Which device each section slows is to be written into
       the sizing study before its corner table is read.
     - The wiring rows at sf and fs, the sf, fs and corner-direction cases of
       ``tests/test_fingers.py``, and the corner directions in ``doc/sizing.rst`` and,
       for the native, in ``doc/native.rst``.
   * - 14
     - high
     - Each instance draws its own mismatch numbers in netlist order, so a schematic and
       its extraction with the same seed are two different dies. In 40 samples of
       ``prim_nfet_01v8_lvt`` (tt_mm, seed 7), the two orders gave the same statistics
       (sigma over mean 12.2 % and 13.7 %) but differed by 10 % rms sample by sample.
     - Schematic and extracted views are compared one to one only at corners. Over
       mismatch samples they are compared by mean and sigma.
     - The mirror and pair rows of ``signoff/primitives.toml`` (``doc/matched.rst``):
       one to one at the five corners, and over 40 samples by mean and sigma of each
       view against one hand-derived band. The carry bench, whose rows run at corners,
       and every later bench that puts both views side by side follow the same rule.
   * - 15
     - medium
     - The rule fixes finger W and L within one device only. A native follower of W 100
       um at 20 uA drawn as 100 fingers of 1 um or as 20 of 5 um differs in V_GS by 3.0
       mV at -40 C and 16.5 mV at 125 C (tt). A replica or mirror half with another
       finger width carries that offset.
     - Devices that must track share finger W and L, and the netlist check will refuse
       a named group that does not.
     - ``javrin.composites.matched.read_groups`` and ``shared_size``, with
       ``test_schematic_groups_are_refused`` and
       ``test_groups_that_do_not_track_are_refused`` in ``tests/test_mirror.py``
       and ``test_halves_that_do_not_track_are_refused`` in ``tests/test_pair.py``.
       The native replica is not built yet.
   * - 16
     - medium
     - Joining parallel instances per device cannot express interleaved fingers of two
       devices (ABBA), a mirror sharing one source row, or dummies tied to a row's
       rail. ``device_params`` refuses a 1:2 mirror.
     - The composites will carry a placement pattern per row and count dummies per row.
     - The mirror and pair composites place drain columns by a pattern per row with
       dummies at every row's end (``doc/matched.rst``), checked finger by finger by
       ``test_fingers_follow_the_pattern`` in ``tests/test_mirror.py`` and
       ``tests/test_pair.py``.
   * - 17
     - medium
     - A finger written with drain and source swapped (``S G D B``), as Magic extracts
       every second finger, was refused.
     - Drain and source are compared as a pair.
     - ``tests/test_refusals.py::test_finger_with_drain_and_source_swapped_is_one_device``.
   * - 18
     - medium
     - For the native nfet_03v3_nvt, ``nf=4`` and four fingers differ by 1.4 % even at
       tt, and four fingers have 18 % more mismatch sigma than one ``nf=4`` instance.
     - The native generator is built under the same rule.
     - ``tests/test_fingers.py::test_native_corner_shift_follows_instance_width`` (nf=4
       over four fingers of W 2 um, L 0.9 um, from 0.945 at sf to 1.220 at fs), and the
       follower rows of ``signoff/primitives.toml`` (``doc/native.rst``).
   * - 19
     - low
     - ``mult=4`` alone was accepted and drawn as one finger, halving the simulated
       sigma against four real fingers.
     - ``mult`` other than 1 is refused, as ``m`` is.
     - ``tests/test_refusals.py::test_mult_other_than_one_is_refused``.

The review also tried a W 100 um follower as 100 one-finger instances (3.7 s against
3.4 s for an operating point and a 34-point sweep), xschem's vector instances
(``M1[19:0]`` netlists as 20 one-finger lines, which javrin's parser reads), four
fingers against ``nf=4`` over mismatch (14.4 % against 14.0 % sigma) and a 1:4 mirror at
ss and fs. None of these failed.

Second review
-------------

A second reading of the plan found the cases below. Nothing was simulated for them, and
every part they concern is not built yet. Each case stands in ``signoff/pending`` under
its key until the part that carries its rule is built and the row is closed.

.. list-table::
   :header-rows: 1
   :widths: 34 8 36 22

   * - Case
     - Status
     - Rule for the part
     - Tracked in ``signoff/pending``
   * - Each ``tsens_buffer`` returns a gain resistor to REF, but no cell drives a node
       near its cell's 27 C level (VCM may take no resistor return, and VbREF moves with
       the trim code). The area items come to 29965 um2 with the 30 % added, so one
       more op-amp (5200 um2) breaks the 30000 um2 limit.
     - not built yet
     - Every buffer resistor returns into a node that a named cell drives, and that
       driver fits the area and current budgets. Unity-gain buffers without REF or
       resistors, with all the gain in the canceler, meet this rule. Otherwise the
       reference drivers are added and the area is planned again.
     - ``unbuilt:case:buffer_reference``
   * - With an nfet input pair and pfet loads the second-stage pfet gate sits near 0.7 V,
       so the voltage on a MOS Miller capacitor passes through zero (from about +0.5 to
       -0.3 V) as the output moves from 0.2 to 1.0 V, and an lvt MOS capacitor is in
       depletion there. The phase-margin bench names no output level or temperature and
       VOUT has no stated load, so an oscillating sensor would pass every DC row.
     - not built yet
     - The compensation capacitor is a metal capacitor. Phase margin is gated at outputs
       of 0.20, 0.60 and 1.00 V and at -40, 27 and 125 C, with a stated maximum load on
       VOUT. This gate will be a row of the project's own configuration when the op-amp
       is built.
     - ``unbuilt:case:miller_capacitor``
   * - Process offset and mismatch may each use the whole trim range, but a chip has
       both. At 0.5 C steps and a typical code of 16, an ss chip that needs code 3 and
       carries 3 sigma of mismatch (7.6 codes) needs code -4.6, is clamped at 0 and keeps
       2.3 C of error at 27 C. Mismatch is sampled only at tt, and the crossings run has
       none.
     - not built yet
     - A project check holds ``code_ideal`` at ss and at ff, plus and minus the 3-sigma
       spread of ``trim_reach_mc``, within 0 to 31.
     - ``unbuilt:case:reach_with_mismatch``
   * - At 2 uA each in W 100 um, L 0.9 um, the follower and its diode-connected native
       replica work in weak inversion. At ff and 125 C the follower's V_GS goes negative,
       which a replica with its source at VSS cannot follow, and each 10 mV of lost
       tracking is about 7 C at VOUT.
     - not built yet
     - A closed-loop buffer drives VbREF in place of the follower and replica, and it is
       budgeted in area and current.
     - ``unbuilt:case:native_replica``
   * - VCM and the trim string follow VDD. In square law VOUT = a VDD + b Vth for any
       weights, and with a 4 mV/C slope and Vth drifting about -1 mV/C, a is +2 or -1,
       so 60 mV of supply moves VOUT by 120 or 60 mV (30 or 15 C). This concerns the
       stretch row ``supply_shift``, whose 1 C limit it misses more than ten times over.
     - not built yet
     - VCM and the string are fed from a reference that does not follow VDD, and that
       reference is budgeted in area. The sizing study checks the supply sensitivity.
     - ``unbuilt:case:supply_reference``

Probe of the foundation's tests
-------------------------------

A probe mutated copies of the foundation's code and ran its tests and rows. The table
gives each finding, its fix and the test that now fails on the probe's mutation. Each
of these tests was run against the mutation and failed, and passes on the fixed code.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Fixed
     - Covered by
   * - The primitives' rows were one DC point on a capacitance-only extraction, where
       the views could differ only in what LVS compares (errors of 1.5e-7 to 3e-5 %), and
       ``stack_current`` claimed to measure via stacks that the extraction held no
       resistance for.
     - The cells are extracted with ``parasitics = "rc"``. ``benches/wiring.py`` measures
       the drain and source wiring resistance of the extracted view, held within 3 % of a
       hand calculation from the kit's sheet and cut resistances (``doc/wiring.rst``), and
       the triode and saturation current within 1 % of the schematic with those
       resistances in series. The drain-current bench and its rows are removed.
     - The 28 rows of ``signoff/primitives.toml``, and ``tests/test_wiring.py``
       (a netlist of known wiring measured exactly, 20 and 30 ohm).
   * - The bench took the absolute difference, and its tests fed only an extracted
       current below the schematic's, so a signed difference passed.
     - The errors are signed, with a lower and an upper limit on each row.
     - ``test_error_sign_follows_the_hand_resistance``, with the hand resistance too low
       and too high.
   * - No test ran the pfet branch, and at VDD 1.2 V and VGS 0.6 V a pfet gate biased
       from the wrong rail could not show.
     - The saturation bias is 0.65 V gate and 0.5 V drain, and the triode bias puts
       the gate at the rail.
     - ``test_pfet_biases``, against ``javrin.spice.drain_currents`` at both biases.
   * - The via stack's larger end enclosure could be replaced by either operand.
     - Boxes that hold two cuts a side only at the smaller inset.
     - ``test_stack_keeps_the_larger_end_enclosure`` (mcon, via, via2, via3).
   * - The continuation test accepted any NetlistError.
     - The refusal's message is asserted, and indented continuations must parse.
     - ``test_indented_continuation_is_joined`` and the refusal test in
       ``tests/test_refusals.py``.
   * - A test box was always refused, so its enclosure check never ran; a refused via
       stack left its metals in the cell.
     - ``via_stack`` works out every shape before it draws. Accepted and refused boxes
       are tested apart, and a refusal must leave the cell empty.
     - ``test_smallest_stack`` and the off-grid tests of ``tests/test_refusals.py``.
   * - A MOS instance with five nets or a two-net dummy was accepted, and a three-net
       finger ended in an IndexError.
     - ``device_params`` refuses any MOS instance without four nets, by name and count.
     - ``test_mos_without_four_nets_is_refused`` (3, 5 and 2 nets).
   * - ``tests/stages.sh`` counted a ``SIGNOFF OPEN`` run as passed.
     - The stage reads the verdict from signoff's last line. OPEN is printed and counted
       as open; FAIL, ERROR, PARTIAL and a missing or garbled verdict fail the stage.
     - ``tests/test_stages.py``, with a stand-in ``signoff`` on PATH.

The same reading found ``test_absolute_source_is_not_written`` returning early on the
refusal it always met, so its assertion never ran. It is now two tests, one for the
refusal and one for a relative source that is written.

Found in the coefficient and sizing studies
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - No sizing of the cell has zeta above 2 with MP4 saturated at 1.2 V and VCM at
       half the supply: zeta = 2 puts OUT at 2 VCM = VDD. Of 1740 simulated candidates
       none had a positive slope.
     - Both cells are CTAT. The PTAT copy is the one with the larger zeta, and the fault
       ptat_narrow_mp4 widens its MP4.
     - ``doc/sizing.rst`` (headroom), from the four searches of ``javrin/sizing.py``.
   * - The weights null ss and ff but leave 21 C at sf and -18 C at fs, and VOUT leaves
       its 0.20 to 1.00 V window there by up to 70 mV before trim.
     - The VOUT window of the signal plan cannot hold at sf and fs with these cells and
       two weights.
     - Not covered yet: the ``op`` bench's VOUT window at sf and fs will fail until the
       canceler or the cells change. Listed as ``unbuilt:case:sf_fs_residual``.
   * - The cells inside their 2500 um2 line give 2.1 and 3.8 mV of sigma at VOUT, against
       the plan's 2 mV each. With the ss and ff residual they take 7.15 C of the 7.75 C
       that the trim-range rule leaves each side.
     - The other offset lines (op-amps, VbREF, resistors) have almost no room left.
     - The rows ``calcell_a_sigma`` and ``calcell_b_sigma``, unmet and on the pending
       list.
   * - The card's res_xhigh_po body has tc1 = -1.47e-3 - 5e-7 rs, that is -2.47e-3 at
       the card's 2000 ohm sheet, not the -1.47e-3 the plan quotes. ngspice 45 applies
       neither to the body.
     - A design that relies on matched resistor drift sees none in simulation. The side
       study's subcircuit applies the card's drift.
     - ``doc/coefficients.rst`` and ``tests/test_coefficients.py``.

Review of the sizing study
--------------------------

The changed plan (both cells CTAT, gains of one sign, the sf and fs residual, the cells'
mismatch, the fault by widening) was given, with the requirements, to a separate review,
which ran its own ngspice sweeps of the chosen cells (tt, ss, ff, sf and fs, 40
mismatch samples at tt and ff, seeds 1 to 40) and worked the rest by hand. Its cases,
with what covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Sev.
     - Failing case
     - Fix
     - Covered by
   * - high
     - The trim-range rule fails at ff from the cells alone: code_ideal is 16.00 at tt,
       21.20 at ss and 5.58 at ff (simulated), and 3 sigma of the cells at VOUT
       (4.37 mV from the samples) adds 5.79 codes, 15.71 against 15.5. No split of the
       two gains brings this pair under 15.78 codes.
     - A lower residual at ff, or a lower level constant, from the canceler and the
       cells together. The search's score must include the whole chain.
     - ``unbuilt:case:reach_cells`` on the pending list. The rule itself is checked by
       ``javrin/reach.py`` once the trim bench exists.
   * - high
     - The study's score took half the span of the tt, ss and ff residuals, assuming
       VbREF can centre the typical code, but V27 is fitted at code 16 on the typical
       schematic, so the typical code cannot move (4.96 C, not 3.93 C).
     - The score takes the larger of the ss and ff residuals. The same pair is chosen,
       at 8.46 C.
     - ``javrin/sizing.py`` ``pair_score`` and
       ``tests/test_sizing.py::test_pair_score_takes_the_worse_of_ss_and_ff``.
   * - high
     - Gains of one sign leave a level constant of 3.57 V to be built from VbREF: a
       gain of at least 5.94 on VbREF at 0.6 V, and the canceler's op-amp and the VbREF
       driver each reach 8.6 mV of sigma at VOUT against the plan's 1.7 and 2 mV (hand).
     - With one sign, nothing returns current into VbREF, so a tap can drive the
       canceler directly and the driver and native follower go. The op-amps then need
       about four times the planned area.
     - ``unbuilt:case:level_constant``.
   * - high
     - The string's ratio error reaches VOUT as 3.57 V times the error: 0.147 % for
       1000 um2 of res_xhigh_po gives 5.2 mV at VOUT (hand), against the plan's 1 mV line
       for all resistors.
     - Add the string to the offset table, and prefer cells whose weighted sum needs a
       smaller constant.
     - ``unbuilt:case:string_ratio``.
   * - high
     - A unity buffer with an nfet input (10/20, pfet 10/10 load, 1 uA a side) reaches
       only 0.82 V at ss and -40 C and 0.72 V at sf and -40 C, while cell B's output is
       0.968 and 0.949 V there; at ss and 27 C buffer B is out of range at the trim
       point (simulated).
     - The buffer's top input voltage at every corner and temperature becomes a
       constraint of the search, or the buffers go and the canceler's resistors load
       the cells directly.
     - ``unbuilt:case:buffer_range``, and the op bench's input checks when built.
   * - medium
     - The widened-MP4 fault fails the slope only through clipping: at 64 fingers MP4 is
       out of saturation (margin -0.10 to -0.16 V) and OUT_B sits at 1.16 to 1.18 V, so
       the 2.44 mV/C is a sum no circuit outputs. Through a clipped buffer the read slope
       could be 3.0 mV/C and the fault would escape (simulated and hand).
     - Build the slope fault as the canceler's feedback resistor at 0.6 of its value
       (slope 2.6 to 2.8 mV/C at every corner, by hand), or require the MP4 version to
       fail on the real chain at all five corners.
     - ``unbuilt:fault:ptat_narrow_mp4``, whose reason now names this choice.
   * - medium
     - Curvature that differs between corners leaves 1.76 C at ss and 1.64 C at ff after
       a one-point trim with the readout fitted at tt (simulated), 2.5 times the plan's
       0.7 C line, and trim_error_tight fails at ss and ff from the cells alone.
     - Budget 1.8 C for curvature, and put the error after trim at ss and ff into the
       search's score.
     - ``unbuilt:case:corner_curvature``.
   * - medium
     - At sf and fs the residual (+21.35 and -18.27 C) clamps the code, and VOUT spans
       0.267 to 1.034 V at sf and 0.191 to 0.904 V at fs after trim, outside its window
       (simulated).
     - A target slope of 4.0 mV/C keeps both inside by hand, or a third copy that follows
       the pfet.
     - ``unbuilt:case:sf_fs_residual``.
   * - low
     - The range of 7.75 C each side assumes an LSB of exactly 0.5 C, the trim_step
       limit, so any step error fails the row; at 0.45 C the range falls to 6.98 C.
     - Design the LSB near 0.45 C and budget the range against 6.98 C.
     - ``unbuilt:case:lsb_margin``.

The review also found the supply current (1.10 to 2.54 uA a cell over the corners) and
the cells' drawn area (1878 and 2256 um2) inside their lines, the cells' slope spread
after trim over mismatch small (0.047 C sigma at 125 C), and that samples of A and B run
with the same seed are correlated (0.66), so sigma at VOUT must not be formed by pairing
samples by seed.

Probe of the new checks
-----------------------

A probe made about 62 small mutations of the checks and benches added with the rings,
the matched cells, the passives, the native device and the sizing study, one at a time on
a copy, and ran each one's tests: 21 were killed and 41 survived, about 10 of them
harmless. The survivors that would let a wrong layout, measurement or design pass were
fixed with a test that fails on the mutation (each run against the mutation):

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Survivor
     - Fix
     - Covered by
   * - ringcheck: a stretch of the other implant in a ring's tap, and the 2 um gap limit
       taken from the constant itself.
     - Tests with nsdm in a p-tap ring and psdm in an n-tap ring, and literal 1.99 and
       2.01 um gaps.
     - ``tests/test_ringcheck.py``
   * - ringcheck: a ring cut more than 2 um wide is not found at all, so a cell with one
       closed ring and one cut ring passed (no mutation needed).
     - ``--rings N``: the count each cell must hold, given for every cell by the
       Makefile and by both broken_guard_ring faults; a shortfall prints ``open``.
     - ``tests/test_ringcheck.py``, ``make ringcheck``
   * - ringcheck: the gap fallback for a ring with an inside narrower than 2 um was
       never reached, and placed the gap at the ring's centre.
     - The fallback halves its growth until the gap shows; a test reaches it.
     - ``test_gap_round_a_narrow_inside``
   * - reslength: a body without urpm, a labelled net branching into unlabelled nets, a
       subcircuit instance with the wrong net count.
     - Tests for each (all exit 2).
     - ``tests/test_reslength.py``
   * - resistor: a W below the model's width, m or mult of 0.5 or 0, a model without the
       kit's prefix; resistance bench: units of mixed size, no path to a port.
     - Tests for each.
     - ``tests/test_resistor.py``, ``tests/test_resistance_bench.py``
   * - pair_offset: the loop's balance taken without its sign, the balance limit
       loosened to 1 %, and the device placed by a fixed port order.
     - Tests with the imbalance either way, one within the limit, and an extracted
       netlist whose ports come in another order.
     - ``tests/test_pair_offset.py``
   * - sizing: the saturation margin checked on MP4 only, the two cells' sigma swapped,
       the residual left in mV.
     - A test for every device at every temperature, unequal sigmas in both orders, and
       the residual against a hand value at a target of 4.5 mV/C.
     - ``tests/test_sizing.py``
   * - wiring: no wiring on S accepted, a resistor between D and S counted in a net.
     - Tests for each.
     - ``tests/test_wiring.py``
   * - calcell bench: the slope fitted with the extra point at 27 C.
     - A test with a bowed output.
     - ``tests/test_calcell.py``

Left as listed misses, each harmless today or caught elsewhere: reslength's mirror of the
branch case (the one-row test layout cannot draw it), the mirror bench's swing check,
the follower bench's refusal of a schematic with no current (its figure would be
infinite, not a pass), the capacitance bench's leak limit pinned to 2 %, and the
benches wiring.py, follower.py and capacitance.py, which place the device by the
schematic's port order. signoff's extracted netlists keep the schematic's port order,
so the last cannot bite in a sign-off run.

Found by measuring the landed work
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - A sign-off run typed as the README showed it, without ``build/venv/bin`` on PATH,
       ended SIGNOFF FAIL: every bench stopped with ``No module named 'javrin'``.
     - Every command in the configurations calls ``build/venv/bin/python``, and the
       README gives the exact commands.
     - ``tests/test_commands.py`` runs the first bench of each configuration from the
       root with the venv off PATH, and checks that every Python command names the
       venv's interpreter. Both failed on the old configurations.
   * - ``javrin/primitives.py`` and nine library files imported each other in a circle.
     - The MOS test cells and the reading of a one-device netlist moved to
       ``javrin/devices/mos_cells.py`` and the netlist folder to ``javrin/netlist.py``.
       ``python -m javrin.gdsdiff`` showed all 19 layouts, shapes and labels, unchanged.
     - ``tests/test_imports.py`` walks every import of ``javrin/``, those inside functions
       too, and fails on any group of files that reach each other. It found the circle
       on the old tree.
   * - The primitives ran with resistors and capacitors typical at every corner.
     - ss runs with both high and ff with both low. The resistor and MIM rows compare
       with the hand value of the corner's setting. The MIM's hand row passes at ff by
       0.11 %, all of its error being the 13.18 fF that Magic adds.
     - The rows ``res_min_hand_error``, ``res_chain_hand_error`` and
       ``cap_mim_hand_error``; ``doc/resistors.rst``, ``doc/capacitor.rst``.
   * - Magic writes wire resistance at the typical values whatever the corner, while the
       kit's high setting raises vias and contacts by up to 2.6 times.
     - The wiring rows and every extracted view see typical wiring at ss and ff.
     - Not covered. A tool limit, named in ``doc/wiring.rst``. The sensor's wiring is
       small against its res_xhigh_po, which the models do move.

Third review round
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - #
     - Failing case
     - Covered by
   * - W1
     - After the cells, the rule leaves about 1.6 mV at VOUT. The string's middle piece
       moves VCM and VbREF apart, so sharing one string cancels only its outer pieces.
     - The chain study's string runs (``doc/chain.rst``, offset table): one shared string
       of 2453 um2 gives 1.50 mV at VOUT over 40 samples, separate strings of 3797 um2
       give 3.33 mV, and the middle piece's line (1.46 mV) is the string's largest. The
       rule stays unmet by 0.64 codes, listed as ``unbuilt:case:reach_with_mismatch``.
   * - W2
     - A pfet diode load cannot hold the input pair's drain high enough for the buffers
       at ss and -40 C.
     - The folded op-amp (``doc/opamp.rst``). The rows ``buffer_cm_high`` (at least
       1.00 V, above buffer B's 0.985 V in ``design/chain.toml``) and ``opamp_cm_high``
       (0.97 V) run at every corner and at -40, 27 and 125 C on the extracted views, with
       every pair and tail finger keeping V_DS of its V_DSAT plus 50 mV. The offset rows
       ``buffer_offset_sigma`` and ``opamp_offset_sigma`` hold the chain study's targets.
   * - W3
     - At L 0.9 um the native gate needs 1.05 to 1.18 V, above the op-amp's range.
     - The follower is drawn at L 0.5 um (``doc/trimref.rst``). ``refdriver_gate_low`` and
       ``refdriver_gate_high`` hold the gate inside 0.20 to 1.00 V at every corner and at
       -40, 27 and 125 C with VbREF at taps 0 and 31, and ``refdriver_gate_low_supply``
       at fs, -40 C and 1.14 V with VbREF at tap 31, which follows the supply.
   * - W4
     - The error-after-trim lines summed to 3.52 C against 3 C.
     - The chain study's error after trim with the readout fitted at tt: 1.92 C at ss and
       1.64 C at ff, inside the plan's 2.5 C line (``doc/chain.rst``). The trim bench is
       not built yet.
   * - W5
     - A capacitor at the native gate lowers the op-amp's output pole by about 26 degrees.
     - The op-amp has no capacitor at OUT: its Miller capacitor runs from OUT through RZ to
       the first stage (``doc/opamp.rst``). ``driver_phase_margin`` runs the op-amp with
       the native follower at L 0.5 um on its output, and ``refdriver_phase_margin`` the
       drawn driver with Rg and the wiring on VbREF at -40, 27 and 125 C. The follower's
       source pole lies about 30 times above the crossover (``doc/trimref.rst``).

Found in the chain study
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - Over 1102248 options inside 30000 um2 none closes the trim-range rule on the whole
       chain. The best of three simulated attempts misses it by 0.64 codes at ss.
     - Sigma at VOUT must fall from 6.12 to 5.71 mV; cell B's line (3.79 mV) is the one to
       shrink. It was shrunk with MN3 of B at four times its gate area in two series
       levels, not at twice in a wider row (fourth round, A1).
     - ``design/chain.toml`` (rule, attempts 1 to 5), ``unbuilt:case:reach_with_mismatch``.
   * - The chain's sigma over 40 samples exceeds the hand sum of the offset table by 6 to
       12 % for the chosen design and by 31 % for the present cells.
     - The search's hand margins read about one code high. The 31 % is more than the
       standard error of 40 samples and is not traced.
     - Listed here as a miss of the hand model; ``doc/chain.rst`` (offset table).
   * - The non-inverting summer's supply shift at tt is -0.95 and +3.73 C at 1.14 and
       1.26 V, against -15.7 and +18.7 C for the inverting one, with equal residuals.
     - The non-inverting summer is kept. The stretch row supply_shift (1 C) is still not
       met by it.
     - ``doc/chain.rst`` (topology); ``unbuilt:case:supply_reference``.
   * - At 4.05 mV/C the trimmed VOUT at sf and fs stays within 0.215 to 0.972 V.
     - The sizing study's sf/fs window case is settled; their 21.7 and -18.2 C residuals
       stay, and no specification row trims them.
     - ``doc/chain.rst`` (windows); ``unbuilt:case:sf_fs_residual`` is closed.
   * - With gains of one sign in the non-inverting summer, VbREF's error reaches VOUT at
       2.39 and the canceler's offset at 3.39, not near 6.
     - The level-constant case is settled by the topology.
     - ``unbuilt:case:level_constant`` is closed; the string's own line is measured
       (1.50 mV), which also settles ``unbuilt:case:string_ratio``.
   * - The design LSB of 0.48 C gives steps of 0.473 to 0.477 C at the five corners. A
       unit of 4.9 um2 has 2.1 % of body sigma, so a 3-sigma step reaches 0.507 C.
     - ``unbuilt:case:lsb_margin`` is settled at the corners the trim_step row judges;
       mismatch of a step is not judged by any row.
     - Not covered: named here. The trim reference's step rows (issue of the trim string)
       must report the step's spread.
   * - The cells alone no longer take the trim range: the chain's weights put 6.58 codes
       of residual on each side at ss and ff.
     - ``unbuilt:case:reach_cells`` is closed; the chain carries the rule.
     - ``design/chain.toml`` (rule).
   * - The cells with the resized mirrors draw 3859 and 4567 um2 with their rings, inside
       the plan's new 4700 um2 each.
     - ``unbuilt:case:cell_area`` is closed.
     - ``signoff/tsens.toml`` figures ``tsens_calcell_a.area_um2`` and
       ``tsens_calcell_b.area_um2``.
   * - The corner curvature case (1.76 and 1.64 C after trim against a 0.7 C line) is
       replaced by the plan's single 2.5 C line for the error after trim.
     - ``unbuilt:case:corner_curvature`` is closed on the chain's 1.92 and 1.64 C.
     - ``doc/chain.rst`` (error after trim).

Found while building the op-amp
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - The kit's res_xhigh_po is a behavioural resistor whose value follows the voltage
       across it. ngspice's dynamic gmin stepping drives it out of range (``Error: ... out
       of range for ^``) on the node between the Miller capacitor and RZ, which only RZ
       holds in DC. DC sweeps through the buffer's load of kit resistors stepped onto false
       points with the output at -0.91 and 2.12 V.
     - The op-amp benches set ``.option gminsteps=10``, give every node a first guess by
       ``.nodeset``, and sweep DC against an ideal load of the card's nominal value. Any
       ngspice error still fails a run.
     - ``benches/opamp.py``; every op-amp row. The top-level benches will meet the same
       resistor and must take the same care.
   * - The buffer's loop gain read from its closed response, ``H / (1 - H)``, gave 48
       degrees at ff and 125 C where the loop opened at the minus input gives 75: the
       pair's common-mode gain enters ``1 - H``.
     - The buffer's loop is opened in a copy of its netlist, with the gates of M2 moved
       to a port of their own, and read as the op-amp's is.
     - ``buffer_phase_margin``, ``buffer_loop_gain``.
   * - The op-amp with M1 and M2 at W 12 um a finger could not be drawn, because the MOS
       generator keeps fingers within 10 um of their tap.
     - M1 and M2 are W 10 L 6 um, the same gate area.
     - ``tests/test_opamp_layout.py`` draws both cells.

Review of the op-amp
--------------------

The op-amp as designed (circuit, sizes, rows and their schematic figures), with the issue
and the plan's block, windows and budgets, was given to a reviewer, who ran ngspice probes
on the schematic netlists. The findings are below. The probes ran before the buffer's
Miller capacitor grew from four 25 x 25 um to four 24.5 x 30 um units.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - Failing case
     - Covered by
   * - O1
     - The buffer's phase margin falls as it sources more current into its load: at ff
       and 125 C with the output at 1.00 V, 66.1, 54.7 and 36.3 degrees with the load's
       far end at 0.80, 0.75 and 0.70 V (probe).
     - The chain's largest VbB minus VbA at one corner and temperature is 0.144 V (from
       ``design/chain.toml``, buffer inputs by corner), 0.61 uA through Ra and Rb. The
       buffer rows put 0.20 V across the load (1.00 against 0.80 V), 0.84 uA. The top
       level's op bench must hold VbB minus VbA within that 0.20 V:
       ``unbuilt:case:buffer_load_current``.
   * - O2
     - With IB 10 % low the buffer keeps 58.7 degrees at ff, 125 C and 1.00 V (probe).
     - After the larger Miller capacitor, 62.2 degrees there with IB at 0.45 uA (a copy
       of ``benches/opamp.py`` with IB taken from the environment, on the buffer's
       schematic netlist with the committed capacitors, about 15:38 UTC). The loop
       rows run at the design IB; ``unbuilt:case:bias_tolerance`` keeps them to be run at
       the extremes of IB that ``tsens_bias`` gives.
   * - O3
     - Over 60 mismatch samples at ff the op-amp draws 7.77 uA mean and 0.198 uA sigma, and
       11 samples exceed the plan's 8 uA line (probe).
     - The 8 uA line is the plan's budget for one op-amp, held at the corners by
       ``opamp_supply_current`` and ``buffer_supply_current``. The specification's limit is
       60 uA for the sensor, which the op bench holds (``tsens:spec:supply_current``,
       pending). Not covered over mismatch for one op-amp.
   * - O4
     - Over 30 samples at ff, 125 C and 1.00 V the buffer's margin has 2.3 degrees of sigma,
       58.5 degrees at 3 sigma low (probe, before the larger capacitor).
     - Not covered: signoff draws mismatch samples at tt only. Listed as
       ``unbuilt:case:margin_mismatch``.
   * - O5
     - At fs, -40 C and 1.14 V with VbREF at 0.969 V the native gate sits at 1.002 V, above
       the 1.00 V window, and the operating point failed gmin stepping (probe).
     - The crossings run (``doc/opamp.rst``) and the driver's native-gate row, which is
       ``tsens_refdriver``'s (``unbuilt:cell:tsens_refdriver``).
   * - O6
     - The DC gain row loads the op-amp with 0.2 pF only (97 to 99 dB); with the buffer's
       load its loop gain is 65.8 dB at ff and 125 C and 58.0 dB there at 1.14 V (probe).
     - ``buffer_loop_gain`` and ``canceler_loop_gain``, at least 60 dB with each load; the
       1.14 V case in the crossings run.
   * - O7
     - Gate area alone is 2683 um2 for the op-amp and 1777 um2 for the buffer, so four
       drawn op-amps take about 18000 to 22000 um2 against the plan's 11200 (reasoned).
     - The drawn cells: ``tsens_opamp.area_um2`` and ``tsens_buffer.area_um2``
       (``doc/opamp.rst``, area), and ``tsens:spec:core_area``.
   * - O8
     - 40 samples cannot show the buffer's target with confidence: at 0.62 mV the 95 %
       upper bound on sigma is 0.764 mV against 0.758 mV (probe of 200 samples gave
       0.614 mV).
     - ``buffer_offset_sigma`` judges the 40 samples' sigma as the specification's rows
       do; ``doc/opamp.rst`` gives the bound beside it.
   * - O9
     - The buffer's loop rows run at inputs of 0.62, 0.80 and 1.00 V and the driver's at
       VbREF of 0.944, 0.959 and 0.969 V, not at outputs of 0.20, 0.60 and 1.00 V.
     - A follower's output is its input, so each runs over its own window
       (``doc/opamp.rst``); the canceler's rows run at VOUT of 0.20, 0.60 and 1.00 V.

Found while building the trim reference
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - SPICE ignores case in net names, so taps named t0 to t4 were the code bits T0 to T4:
       the first schematic shorted five taps to the bits.
     - The taps are named tap0 to tap31.
     - ``tests/test_trimref.py`` refuses a net that differs from a port by case alone.
   * - With switches of L 0.35 um, the off switches' leakage at 125 C moved the mux's output
       by up to 0.33 mV at fs on the schematic, four tenths of a step.
     - The switches are L 1.0 um: 7 uV there.
     - ``trimref_mux_leakage`` at 125 C and every corner.
   * - A sink of 3 uA under the follower put the driver at 11.08 uA against the plan's 11 uA
       for an op-amp and the follower.
     - The sink is 2 uA, enough for the follower's source pole (R3 below).
     - ``refdriver_supply_current``, ``refdriver_pole_ratio``.

Review of the trim reference and the bias
-----------------------------------------

The trim reference, the VbREF driver and the bias as first drawn up (circuits, sizes, rows
and their schematic figures), with the issue and the plan's block, were given to a reviewer,
who ran ngspice probes on the schematic netlists. The findings and what changed:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - Failing case
     - Covered by
   * - R1
     - The bias oscillated at fs and -40 C, 3 MHz, IB 0.53 to 0.63 uA peak to peak; the
       bench read one instant (probe).
     - The start-up was the cause (R2). ``bias_ripple`` reads the outputs' peak to peak
       over the last 20 % of the run at 2 ns steps, at -40, 27 and 125 C; 0.18 fA at fs
       and -40 C on the schematic after the change.
   * - R2
     - The start-up never let go: MSN (W 10, L 0.5 um) at MN1's gate voltage could not
       pull ``su`` below 0.39 V, so MSK added up to 37 % to IB (probe).
     - MSN is two fingers of MN1's size, so it sinks twice MN1's current against MSP's
       0.3 uA. ``bias_startup_released`` holds ``su`` below 0.1 V at -40, 27 and 125 C
       (0.011 V at fs and -40 C on the schematic).
   * - R3
     - The minus input's gates put 2.16 pF on VbREF, so the follower's source pole was only
       2.0 to 2.7 times the crossover with a 1 uA sink (probe).
     - The sink is 2 uA, and ``refdriver_pole_ratio`` holds the ratio above 3 with the
       gates' capacitance read at the operating point (3.46 at least on the schematic,
       ss, -40 C, tap 0).
   * - R4
     - The bench opened the loop by moving the minus input's gates onto the injection
       node, which took their capacitance off VbREF (probe).
     - The bench puts the gates' capacitance (``cgg`` at the operating point) back on
       VbREF before the AC run.
   * - R5
     - The summing node was held at 0.85 V at every temperature; VP sits near 0.95 V at
       -40 C and 0.75 V at 125 C, which changes Rg's current and the follower's pole.
     - The bench moves the summing node from 0.95 V at -40 C to 0.75 V at 125 C. The
       canceler's own loop behind the node is not attached; it is a voltage source here.
   * - R6
     - Some nodesets led ngspice to false operating points (VbREF at -4.51 V, 23.7 V), which
       the benches did not check (probe).
     - Both benches refuse an operating point where VbREF sits more than 2 mV from its
       input or the gate lies outside the supply, and both draw Rg as one ideal resistor of
       the card's nominal value; the driver's deck has no nodeset. With Rg as kit units the
       check caught VbREF at -4.1 V (driver, sf, 125 C, in a sign-off run) and 4.3 V off
       (codes, ss, -40 C, in the crossings run).
   * - R7
     - The rows use the chain study's 2.39 and 3.42 V/V where the issue gives the plan's
       2.59 and 3.52 V/V; at 2.59 V/V the 0.5 C step is 0.781 mV and the steps of 0.80 mV
       would miss it.
     - The canceler's k is 12 / 5 = 2.4 (``design/chain.toml``), and the chain's sweeps
       read 2.39 and 3.42 V/V (``doc/chain.rst``). The rows keep the chain's figures; the
       top level's trim bench judges the step in C on the whole chain.
   * - R8
     - Over 600 samples the string's sigma at VOUT is 1.861 mV, at its 1.84 mV line; 40
       samples read from 1.56 to 2.23 mV (probe).
     - ``trimref_string_sigma`` judges signoff's 40 samples; where it misses, the row is
       listed with its figure. The tap ratio's and VCM's sigmas are given beside their hand
       values in ``doc/trimref.rst``.
   * - R9
     - The trim step falls from 0.801 mV at 27 C to 0.778 mV at 125 C, because the trim
       units' heads are 16 % of their resistance and drift apart from the bodies.
     - Not covered by a row of the cell; the trim bench's error over temperature carries it
       (``tsens:spec:trim_error``, pending).
   * - R10
     - ``tsens_trimref`` holds the driver's devices flat, so its own copy's wiring from
       ``sel`` is never run through the loop rows.
     - The copy is the placed ``tsens_refdriver`` cell; LVS compares the flat devices.
       ``trimref_codes`` runs the whole extracted cell at every code. The loop rows run on
       the driver alone.

Fourth review round
-------------------

The offset and area plan (an offset target for each op-amp by its gain to VOUT, cell B's
MN3 grown, a design LSB of 0.49 C and the top level planned as slots) was read by one
reviewer with the project's figures, who ran ngspice probes. The findings and what covers
them:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - Failing case
     - Covered by
   * - A1
     - MN3 grown at the same W / L but wider (0.84 / 16, four times the area) moved the
       cells' shifts at 27 C from +6.2 / -9.6 and +1.1 / -4.4 mV (ss / ff) to +16.6 / -18.4
       and +12.4 / -14.1 mV, because the kit scales each instance's corner shift with its
       W; the ss-ff spread at VOUT grew to 95 mV, beyond the trim range (probe).
     - ``python -m javrin.sizing resize`` grows a device only by instances of its own W
       and L and refuses any other resize (``tests/test_sizing.py``, growth cases). B's
       MN3 is 0.42 / 8 x 12 in two series levels, with shifts of +1.50 / -4.50 mV
       (``design/sizing.toml``). The factor was chosen on the chain by the rule at ss and
       ff (``design/chain.toml``, ``cell_b_candidate``), and the chain's reach run at ss and
       ff (attempts 4 and 5) includes the new shifts.
   * - A2
     - The plan carried cell B at 0.89 mV, one 40-sample draw, while its hand value is
       1.23 mV, which left 0.22 code of margin against the 0.5 planned.
     - The allocation carries both cells at their hand values (1.61 and 1.37 mV; the
       project's hand value for the series stack is higher than the review's 1.23). The
       design LSB is 0.49 C (steps of 0.485 to 0.488 C at five corners on the chain).
       Attempt 4, allocated for 0.5 code, left 0.44 code at ss on the chain's own samples;
       attempt 5, allocated for 0.65 code, leaves 0.64 (``doc/chain.rst``, rule). The
       trim bench's steps at five corners are not built yet (``tsens:spec:trim_step``).
   * - A3
     - The cells' slots sat under the drawn cells, so MN5 and MN4 would have had to halve,
       moving the shifts by 1.4 codes a side and the margin to about -0.9 codes.
     - MN5 and MN4 stay as drawn, cell A keeps its 3859 um2 slot, and B's slot (5300 um2)
       holds B drawn at 83.65 x 62.37 um. ``tests/test_floorplan.py`` fails on any drawn
       block that overflows its slot and is not listed under ``unbuilt:slot:``.

The review's lesser points: the canceler's loop gain at its slot (60.4 dB at ff, 125 C and
VOUT 1.00 V on the schematic) is held by its loop-gain row, which the op-amps' redraw must
keep. The rough transistor-level chain's code_ideal and current, and the top level's
operating point (1123 iterations from scratch, 7 with a nodeset), belong to the top-level
benches, which are not built yet. The string's line of 1.86 mV above its 1.84 mV row stands
as ``trimref_string_sigma`` (1.715 mV on signoff's seeds in the run of 2026-12-24
21:01 UTC). A smaller first-stage current changes the constant behind ``M = 390 /
sigma^2``; the allocation takes each op-amp's constant from ``python -m javrin.opamp
hand`` (380 and 408 mV2 um2 today), and a redrawn op-amp must give its own. Cells with a
wider MN3 drew 2.0 uA against 1.7; the series stack draws 1.65 uA (``design/sizing.toml``).

Found while repairing the offset and area plan
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - The hand value of the series stack (1.37 mV) is 18 % above 200 schematic samples
       (1.16 mV); the hand formula applies the top level's gm / I to both levels' area.
     - The allocation carries B 0.6 mV high at VOUT, which costs op-amp area, not
       margin.
     - ``doc/sizing.rst`` (cell B's MN3 in series); not changed.
   * - calcell_a_sigma is met on signoff's seeds (1.249 mV) and misses at seed 4242
       (1.576 mV) against 1.317 mV; cell B reads 1.228 and 1.219 mV against 0.965 mV.
     - Cell A's row stands on one draw; B's is unmet on both.
     - ``unbuilt:case:calcell_a_sigma_seed`` and ``tsens:spec:calcell_b_sigma``.
   * - The chain's op-amp part read 6 % above its hand lines over 40 draws in attempt 4,
       which left 0.44 code at ss.
     - Attempt 5 allocates for 0.65 code; the four op-amps' matched area rose from 2900 to
       3222 um2 and their slots by 2.7 times that growth.
     - ``design/chain.toml`` (attempts), ``doc/floorplan.rst``.
   * - With the grown slots the box is 29764 um2 and its channels 1247 um2, short of the
       plan's 1300 um2 for routing before any packing loss.
     - The top level's routing must fit over the blocks in met3 and met4 or a slot must
       shrink.
     - Not covered yet; the top-level layout decides (``tsens:spec:core_area``).
   * - One trim unit at 3 sigma of its 2.04 % body mismatch makes a 0.518 C step at ff.
     - No row judges a step's spread.
     - ``unbuilt:case:unit_step_mismatch``.
   * - Cell B's slope at the new sizes is -1.162 mV/C, and at sf it reads -1.198 mV/C,
       outside the row's old window about -1.127 mV/C.
     - ``calcell_b_slope`` is centred on the design's slope again, within 5 % of
       -1.1623 mV/C, so its upper bound is tighter and its lower one wider than before.
     - ``signoff/tsens.toml`` (calcell_b_slope).
   * - The driver's rows ran at the old taps (VbREF 0.944 to 0.969 V, tap ratios 0.7868 to
       0.8075); the new string puts them at 0.939 to 0.965 V (0.7822 to 0.8038).
     - The driver and canceler rows run at the new levels, and the op-amp bench's VbREF is
       0.954 V.
     - ``signoff/tsens.toml`` (driver and refdriver rows).
   * - ``trimref_step_max`` keeps its 0.8466 mV, 0.5 C at the old slope of 4.05 mV/C; at
       4.14 mV/C 0.5 C is 0.866 mV.
     - The row is tighter than the 0.5 C it names; the step reads 0.843 mV at ff.
     - ``signoff/tsens.toml`` (trimref_step_max), not changed.
   * - ``javrin.floorplan`` measures whole cells, so the trim reference is measured with
       its driver and both driver slots with the whole ``tsens_refdriver``; a generator's
       crash other than ValueError, OSError or NetlistError gives a traceback rather than a
       failed block.
     - The listed misses double-count until the driver is drawn apart; a crash still
       fails the test.
     - ``unbuilt:slot:trimref``, ``unbuilt:slot:driver_follower``; named here.

Found while starting the top level
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Found
     - Consequence
     - Covered by
   * - On ``netlists/tsens.spice`` at tt, ngspice's Newton iterations settle on points with the
       canceler's minus input at hundreds of volts (fb at -647 V at code 25 and 27 C, straight
       from the nodeset with no stepping), or with its inputs 20 to 24 mV apart. The kit's
       res_xhigh_po body is ``rbody (1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2))``, which
       falls with the voltage across it and turns negative above about 100 V on a 15 um unit,
       so an overshooting iteration finds a second solution. A nodeset of every node inside
       the resistors, gmin stepping of either kind, dc sweeps of the code and of temperature
       and ngspice's transient operating point (``optran``) each still ended on such points
       at some codes or temperatures (probes of 2026-12-24, 21:45 to 22:25 UTC).
     - ``javrin.top.check_signals`` refuses any point with a node outside its window or an
       op-amp's inputs more than 5 mV apart, so a false point fails a run and never gives a
       figure. The testbench now bounds VOUT, the canceler's network and the op-amps'
       outputs between -1 and 2.2 V with diodes of 1e-30 A, which carry only ngspice's gmin
       (38 pA in all) at the sensor's point. With them, fresh operating points at codes 7,
       25 and 27 at 27 C, 19 at 20 C, 31 at 125 C and 18 at -25 C all converged to the
       sensor's point, and at codes 25 and 27, where the unclamped deck also converged, VOUT
       agreed to 10 uV (0.64957 and 0.64555 V). One operating point at each of 32 codes and 34
       temperatures converged at tt, ff, sf and fs; at ss the point at -40 C was refused.
       Each point costs about 3 s with five runs sharing the cores, so a trim run takes about
       3.5 minutes and the 40 mismatch samples exceed the CI budget on 2 cores; dc sweeps with
       the clamps took 63 to 275 s a corner and gave 4 refused points at ss (probes of
       22:36 to 22:48 UTC). No top-level bench is in ``signoff/tsens.toml`` yet.
     - ``unbuilt:cell:tsens``; ``tests/test_top.py`` (refusals, clamps).
   * - ngspice writes its notes to stderr unbuffered and the deck's own lines to stdout
       buffered, so in one log a note could split a printed ``name = value`` line.
     - ``javrin.spice.simulate`` keeps stderr in ``deck.err`` and scans it for errors.
     - ``tests/test_spice.py``.
   * - With the clamps, 0.1 pS on every node (``rshunt``) and a second solve of refused
       points, the op and supply benches ran at every corner, and the trim bench at tt, ss,
       ff and sf; at fs its code sweep refused code 24, and 18 of 40 mismatch samples at tt
       ended on refused points (run of 23:42 UTC, before the second solve). The second
       solve of sample 10's point at -15 C, run by hand, ended on the same false point.
     - The trim bench stays outside ``signoff/tsens.toml``; its 40 samples also take about
       80 CPU-minutes, beyond the CI budget on two cores.
     - ``doc/top.rst``; the trim rows on ``signoff/pending``.
   * - The op bench, with the bias attached, holds VbB minus VbA at 0.136 V at most and
       every op-amp output at 1.14 V at 0.952 V at most, over five corners and -40 to 125 C.
     - ``unbuilt:case:buffer_load_current`` (0.20 V in the buffer's loop rows) and
       ``unbuilt:case:crossing_high_output`` (no output reaches 1.00 V) are closed.
     - ``op_buffers_apart`` and ``op_output_high_supply`` on the schematic.
