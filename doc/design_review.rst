Design review findings
======================

The first table holds the findings of the design review record of the converter architecture, each with its
failing case, its severity, the fix taken into the plan and the test or run that covers it. The second table
holds the cases of a second review of the plan, read from the plan and the specification without simulation.
The third holds the findings of the review of the changed plan, the fourth those found while building
``tsense_ptat``, the fifth the finding measured after it landed, the sixth those found while building
``tsense_vtoi`` and ``tsense_cap``, the seventh those found while building the comparators ``tsense_cmp_hi``
and ``tsense_cmp_lo``, the eighth those found while building the latch ``tsense_latch``, the ninth those
found while building the references ``tsense_ref`` with the review of that design's departures from the plan, and
the tenth those of the review of the assembly plan with those found while drawing the floorplan. Run 1 is ``.ci/run`` on a clean clone of commit 5747560, whose figures are listed in
``doc/tsense_ptat.md``. Run 2 is ``.ci/run`` on a clean clone of commit 06802c7, whose figures are listed in
``doc/tsense_vtoi.md``. Run 5 is ``.ci/run`` on a clean clone of commit 8925af5, whose figures are listed in
``doc/tsense_cmp.md``. Run 8 is ``.ci/run`` on a clean clone of commit 87446ad, whose figures are listed in
``doc/tsense_latch.md``. Run 10 is ``.ci/run`` on a clean clone of commit e9ac9dd, whose figures are listed in
``doc/tsense_ref.md``.

Architecture findings
---------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Zero-TC bias of the scaling stack
     - Biased at the zero-temperature-coefficient point of its resistance (0.60 V at tt), the nfet_01v8_lvt
       stack is flat over 0 to 50 °C but sits 0.44 % low at 25 °C. With an ideal VPTAT the current alone misses
       the two-point line by 1.24 °C at tt, 1.08 °C at ss and 1.32 °C at ff, and by 1.35 to 1.40 °C with a real
       self-cascode core.
     - Blocks residual and residual_mismatch.
     - A diode-connected replica of the stack drives the gate, fed with a PTAT current from the PTAT generator.
       With a real core this held the residual to 0.01 to 0.03 °C at all five corners. A constant replica
       current gave 2.2 to 2.9 °C, so the replica current must be PTAT.
     - Fixed in ``tsense_vtoi``, whose replica is fed with a copy of tsense_ptat's own IB rather than an ideal
       PTAT current. Covered by the row ``vtoi_residual`` on the extracted tsense_ptat, tsense_vtoi and
       tsense_cap, run 2: 0.031 °C at tt, 0.101 °C at ss and 0.216 °C at ff against 0.3 °C. The linearity
       bench of the assembled converter waits for its cells.
   * - R2. Inverted-ratio fault keeps the slope
     - VPTAT of the self-cascode core stays positive and PTAT for either ratio. Going from 10:1 to 1:10 takes
       it from 78 mV to 3 mV while the sensitivity stays at 0.15 to 0.29 %/°C, above the row's minimum. The
       frequency drops to about 2 kHz, where a bench sized for 40 kHz fails a measure instead of catching the
       fault on a row.
     - Breaks the faults check.
     - The fault is aimed at the PTAT cell row on VPTAT at 27 °C and at freq_typical. The oscillator bench
       prints freq from the edges counted in a fixed window.
     - Covered for the PTAT cell row by the ``ratio_inverted`` fault, ``tests/faults/ratio_inverted.patch``,
       which swaps the unit ratio in the sizing code. In run 1 the extracted cell reads 2.77 to 2.81 mV at the
       five corners and the fault is caught by ``ptat_vptat``. freq_typical waits for the assembled converter.
   * - R3. Amplifier headroom at the fast-pfet corners
     - At fs the kit moves the pfet_01v8_lvt threshold 155 mV toward zero. In a five-transistor amplifier the
       output-side input device then has −78 mV across it at ff and −192 mV at fs, both at 50 °C, and the loop
       forces 58 mV and 35 mV where VPTAT is 87 mV. At ff the sensitivity turns to −0.12 %/°C.
     - Blocks sensitivity and residual.
     - Headroom is checked at all five corners at 0 and 50 °C. The first stage is folded so that the input
       drains sit on nfet sinks.
     - Fixed in ``tsense_vtoi``: the pfet input pair's drains fold onto nfet sinks held about 0.12 V above
       ground. Covered by the rows ``vtoi_force_error`` and ``vtoi_headroom`` at all five corners at 0 and
       50 °C, run 2: the forced voltage is within −1.19 to +0.14 mV of VPTAT, and the least drain-source
       voltage of any input or current-source device is 116.3 mV, a sink at ff, 0 °C.
   * - R4. Comparator delay budget
     - At the planned 60 nA a comparator takes 448 ns at tt, 350 ns at sf and 559 ns at fs. Its delay falls only
       4 % from 0 to 50 °C while the half period falls 15 %. Reaching 120 ns would need about 0.85 µA for the
       two comparators, which breaks the supply row. With about 25 mV of hysteresis the output bends by about
       0.35 °C.
     - Breaks a cell row and takes residual margin.
     - The budget becomes 0.6 µs and about 25 mV, and 0.35 °C of the 1.0 °C residual is assigned to the
       comparators.
     - Covered for the cells by the comparator bench on the extracted tsense_ptat, tsense_cmp_hi and
       tsense_cmp_lo, which prints the delay at 25 mV/µs and both trip points from a 1 mV/µs triangle at the five
       corners at 0 and 50 °C. Run 5: delays −0.058 to 0.459 µs (tsense_cmp_hi) and 0.088 to 0.505 µs
       (tsense_cmp_lo) against 0.6 µs, hysteresis 17.6 to 21.5 and 28.9 to 33.1 mV. Each comparator's share of the
       residual, from its lag at the converter's slope over 0 to 50 °C, is 0.067 to 0.102 °C and 0.052 to
       0.089 °C at tt, ss and ff, 0.191 °C for both at tt against their 0.35 °C. The delays stay under 0.6 µs
       because the active trip lies 12 to 17 mV ahead of each reference by design (finding K1).
   * - R5. Native-biased references
     - nfet_03v3_nvt is modelled only for L from 0.5 to 0.908 µm, and L = 2 µm stops ngspice. A 0.42/0.9 µm
       native device at zero gate-source voltage passes 1.3 nA at fs, 0 °C and 586 nA at sf, 50 °C, a spread of
       440 to 1. References sized for 5 nA at tt then draw about 300 nA at sf, 50 °C, and at fs, 0 °C a 0.14 pF
       node needs 0.8 to 2.0 ms to settle.
     - Voids runs and takes supply and start-up margin.
     - The device limits include the native range. The references are biased from the PTAT generator and sized
       at fs, 0 °C and sf, 50 °C, and no other gate hangs on a reference output.
     - Fixed in ``tsense_ref``: each level's bias is a string of three tsense_ptat mirror fingers from PBIAS,
       IB / 6, and the native devices are followers of 0.42/0.9 µm fingers in series, inside the model's range.
       Covered by the rows ``ref_settling`` at all five corners at 0 °C into the comparators' inputs, run 10
       (0.021 ms at fs, at most 0.053 ms at sf, against 0.5 ms), and ``ref_idd_corners`` at all five corners at
       50 °C, run 10 (9.74 nA at sf, at most 11.21 nA at ff, against 30 nA). The startup bench at fs, 0 °C waits
       for the assembled converter.
   * - R6. Fragments with nf above 1
     - Written as w=4 l=4 nf=4, the pair of the command-line example stops ngspice at every corner with
       "Vsat at current temperature ... is not positive". Other such lines simulate 0.26 to 2.6 times the
       current of the same fingers drawn singly.
     - Breaks a check.
     - Each finger gets its own line with nf=1, as Magic extracts it. ``wnflag=1`` is set in ``[spice]`` and
       in fiemo's runner.
     - Covered now by ``tests/test_fragment.py::test_four_fingers_match_single_fingers``. It simulates a
       four-finger Pair fragment with one nf=1 line per finger at tt in ngspice, with ``wnflag=1`` set in
       fiemo's runner, and holds its drain current within 1 % of four times that of one single finger.
       The command-line example runs end to end in ``tests/test_pair.py::test_command_writes_the_four_files``,
       and the same pair is signed off as pair_nfet by ``signoff run signoff/primitives.toml``.
   * - R7. Leakage worst case at the skew corners
     - An off pfet_01v8_lvt of 0.42/0.35 µm leaks 87 nA at ff, 50 °C and 213 nA at fs, 50 °C. Three such
       devices in the latch and buffers are enough to go past the 1 µA row.
     - Takes supply margin, and blocks supply_corners with short lvt pfets.
     - The corner budget is worked at sf and fs, 50 °C. Every device that is off in a static state is a
       regular-threshold device or a low-threshold device with L of at least 1 µm.
     - For the comparators, every device that is off in a static state is regular-threshold or a low-threshold
       device of at least 1 µm, held by
       ``tests/test_comparator.py::test_devices_off_in_a_static_state_follow_the_leakage_rule``, and each cell's
       supply current over the converter's ramp holds its row at all five corners at 50 °C (run 5: at most
       96.8 nA for tsense_cmp_hi and 87.2 nA for tsense_cmp_lo, against 120 nA). For the latch, every device is
       a regular nfet_01v8 or pfet_01v8, held by
       ``tests/test_latch.py::test_every_device_is_regular_and_short``, and its static current in each state
       holds 1 nA at tt, 27 °C (run 8: 0.030 nA set, 0.074 nA reset) and 20 nA at all five corners at 50 °C (run
       8: at most 3.52 nA, at fs). The oscillator bench at sf and fs, 50 °C and the DC leakage run of each cell
       wait for the assembled converter.
   * - R8. Committed sizing table
     - With the generated table committed, a change of K in the sizing code leaves the built netlist and GDS
       on the old sizes. A fault patch in the sizing code then changes nothing that is built.
     - Breaks build from source, rebuilt and faults.
     - Sizes are computed into ``build/`` on every build, and ``fiemo build`` writes only there. ``make views``
       copies the LEF and the symbol into ``lef/`` and ``sym/``, and ``[[rebuilt]]`` holds those copies.
     - The ``fiemo build`` issue will cover it with the ``vtoi_wide`` fault, whose patch edits the sizing
       source and must be caught by freq_typical. Not run yet.
   * - R9. Counter code follows the period
     - The count is N f_ref / f, so even with f exactly linear in temperature the 25 °C code lies 1.8 to
       2.1 °C off the line through 0 and 50 °C.
     - Degrades the product reading.
     - The reading is N f_ref / count, and the trim is applied to the reading.
     - The ``period_counter`` issue will cover it with the co-simulation at 0, 25 and 50 °C and a two-point
       trim, holding the 25 °C reading within 1.0 °C. Not run yet.
   * - R10. Coarse time step
     - A maximum step of 100 ns moved the period by 0.9 %, about 3 °C of reading.
     - Breaks the figures.
     - Every bench that measures the period uses a step at which halving it moves the period by under
       0.02 %. The CI budget assumes a 20 ns step.
     - The assembled converter's issue will cover it with one recorded run of the oscillator bench at tt at
       two step sizes. Not run yet.
   * - R11. Optimistic area and slope
     - The capacitor array with its dummy units and shield needs about 1,600 µm² rather than 900, which brings
       the planned total to about 17,000 µm². A core giving 78 mV has a slope near +0.17 mV/K rather than
       +0.27 mV/K.
     - Degrades margin.
     - The plan carries both corrected numbers, and the slope is taken from the sizing code.
     - The slope is covered by the row ``ptat_slope``, at least the sizing code's 0.182 mV/K less 15 %. Run 1
       gives 0.174 to 0.176 mV/K at the five corners after extraction, and
       ``tests/test_ptat.py::test_sizing_agrees_with_the_schematic_operating_point`` holds the schematic to the
       prediction within 15 %. The area waits for the area row of the assembled converter.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 32 32 24

   * - Case
     - Failing case
     - Rule
     - Status
   * - 1\. Start-up into a slow false state
     - The startup bench stops at the third rising edge, and the oscillator bench starts near the intended
       steady state. Neither would reject a converter that powers up with the PTAT core at about 1/20 of its
       current. Its period is then about 0.48 ms and its third edge comes near 1.5 ms, which still meets the
       2 ms row.
     - The startup bench runs past the third edge until the references settle. It reports t_osc as failed
       unless the period then agrees within 1 % with the oscillator bench at the same corner and temperature.
     - Not built yet. Held on the pending row ``tsense:spec:startup``.
   * - 2\. Nothing sets the PTAT current
     - No element named in ``tsense_ptat`` sets the core current or makes it PTAT. A self-cascode loop in weak
       inversion balances at any current, so leakage could set it, and it would then grow several times from
       0 to 50 °C. The replica would no longer hold the overdrive, and the ``tsense_vtoi`` row with an ideal
       PTAT bias would not see it.
     - ``tsense_ptat`` names the element that sets the current, such as a poly resistor across VPTAT, and
       budgets its area. A cell row checks the bias current over temperature, and the ``tsense_vtoi`` bench is
       driven with that current.
     - Fixed. RB, 70 segments of res_high_po, carries a copy of VPTAT and sets IB. Covered by the rows
       ``ptat_ib_typical``, ``ptat_ib_corners`` and ``ptat_ib_ratio`` (run 1: 26.35 nA at tt, 27 °C, at most
       31.97 nA at 50 °C, and IB rising 1.58 to 1.93 % more from 0 to 50 °C than VPTAT over RB's declared
       coefficients predicts). The ``tsense_vtoi`` bench is driven by the extracted cell's own VPTAT and IB
       through PBIAS, and its row ``vtoi_residual`` holds in run 2.
   * - 3\. Layout audit not run on the design
     - CI never ran the layout audit on the real design. A layout that already lacks a ring would pass while
       the ring fault still counts as caught.
     - ``.ci/run`` calls ``make check``, which runs ``fiemo check`` on the primitives and on tsense. Each audits
       the unmodified GDS of every cell against its ring list and then runs signoff, and each audit fault names
       the ring or gate that its patch removed.
     - Fixed for the primitives and for ``tsense_ptat``, covered by run 1. The audit of the assembled tsense GDS
       is held on the pending row ``fiemo:command:check``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1. ngspice drops res_xhigh_po's temperature coefficients
     - The body of res_xhigh_po is a voltage-dependent expression, and ngspice 45 ignores its tc1 and tc2 without
       a warning. A 0.35/20 µm device simulates 147.307 to 147.302 kΩ from 0 to 50 °C, while its model declares
       about −12 %.
     - Voids the linearity figures.
     - RB is res_high_po, a plain model resistor whose coefficients ngspice applies.
     - ``fiemo.tempco`` compares the simulated change from 0 to 50 °C with the declared one within 5 % of the
       latter. ``tests/test_ptat.py::test_rb_as_drawn_holds_its_declared_coefficients`` passes for RB as drawn
       (+25,001 ppm declared and simulated). The res_xhigh_po case in ``tests/test_tempco.py`` stays in as a
       listed miss (strict xfail, −115,997 ppm declared against −33 ppm simulated).
   * - C2. Part of res_xhigh_po's TC1 left out of the plan
     - The combined library declares TC1 = −1.47e-3 − 5e-7 x rsheet, −2.47e-3 /K at nominal. VPTAT / RB then bends
       by 1.25 °C, and the charge current by 0.76 to 0.85 °C at tt, ss and ff.
     - Blocks residual.
     - As C1. With res_high_po VPTAT / RB bends by about 0.32 °C the other way, and the V-to-I study sets the
       stack's inversion level.
     - The study in ``doc/tsense_vtoi.md`` over five fingers from weak to strong inversion, and the row
       ``vtoi_residual`` (run 2). Worked by hand from the declared coefficients, an exactly PTAT VPTAT over RB
       bends by +0.58 °C at 25 °C, not 0.32 °C, and this is what cancels the core's own −0.58 °C in IB.
   * - C3. RB sized from sheet resistance alone
     - The model's effective width of a 0.35 µm res_xhigh_po is 0.271 µm, so 1,350 drawn squares give 3.48 MΩ and
       IB falls to 22.8 nA.
     - Takes comparator delay margin.
     - RB is sized from the model's own width and head terms, read from the kit's files by ``fiemo.tempco``.
     - ``tests/test_ptat.py::test_rb_is_within_half_a_segment_of_vptat_over_ib``, and the rows on IB at both
       resistor corners. Run 1 gives 22.05 nA at ss with high resistors, 0 °C, the lowest IB of the run, which
       the comparator issue must work with.
   * - C4. CI skipped sign-off after a failed audit
     - A landing whose audit failed got no sign-off report.
     - Degrades the record.
     - ``fiemo check`` runs the audit and signoff both and fails when either fails, and ``make check`` checks
       both designs whatever the first gives.
     - ``tests/test_pair.py::test_check_runs_signoff_after_a_failed_audit_and_fails``, and run 1.

Findings of the tsense_ptat work
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1. The cell draws two branches of IB
     - The core and the branch through RB each carry IB, so the cell takes 52.5 nA at tt, 27 °C besides the copy
       that it hands out, against the 30 nA of the plan's cell table.
     - Takes supply margin.
     - The plan's supply total rises by about 23 nA, to about 290 nA against the 500 nA row.
     - The supply rows of the assembled converter. Not run yet.
   * - P2. LVS matches RB by its total length
     - signoff's LVS merges series resistors before netgen compares them, so a change in the count of RB's
       segments at the same total length passes it.
     - Degrades the record.
     - ``fiemo.resistor.chain`` reads a string segment by segment, and the extracted RB is compared with the
       schematic in its place. The pending row ``fiemo:tool:rb_segments`` says so.
     - ``tests/test_ptat.py::test_extracted_rb_has_the_schematic_segments_one_for_one``.
   * - P3. A size inside the model bins that stops ngspice
     - The kit's pfet_01v8 bin for 0.42/20 µm has a negative Pclm at ss, which stops ngspice, although
       ``kit.Device.check`` accepts the size.
     - Voids runs at one corner.
     - The start-up pull-up is 0.42/10 µm, which simulates at all five corners.
     - ``tests/test_kit.py::test_kit_bin_of_the_hole_stops_ngspice_at_ss`` shows the hole. The check that
       would refuse such a size stays in as a listed miss (strict xfail).
   * - P4. The copy of VPTAT across RB grows with temperature
     - M1 and the pfet diode sit at higher drain voltages than M2 and the core side of the mirror, so the voltage
       across RB is 1.0 mV above VPTAT at 0 °C and 2.1 mV above at 50 °C at tt.
     - Takes residual margin.
     - The bias mirror's L is 8 µm to keep the copy close. IB rises 1.6 to 1.9 % more than VPTAT over RB
       predicts, and the row ``ptat_ib_ratio`` holds that within ±2.5 %.
     - Run 1. The ``tsense_vtoi`` study works with this IB.

Measured after the PTAT generator landed
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1. The PTAT core's own bend is the larger one
     - On the extracted tsense_ptat at tt VPTAT bends by −0.58 °C and IB by only 0.03 °C, because RB bends the
       other way. First-order models on those curves give 0.11 °C for a weak-inversion stack and 1.7 °C for a
       strong one. IB's bend moves with the corner, −0.17 °C at ff.
     - Changes the stack's operating region.
     - The stack sits near weak or moderate inversion, set by the V-to-I study on the drawn cells.
     - The study in ``doc/tsense_vtoi.md``: the 2/2 um finger at an inversion coefficient of 0.42 gives the
       least worst residual, 0.215 °C at ff, and above moderate inversion no corner meets 0.3 °C. ff is the
       worst corner at every level. The row ``vtoi_residual``, run 2.

Findings of the tsense_vtoi and tsense_cap work
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1. A single long device cannot hold the charge current over the VCT range
     - In an ngspice run of a two-device mirror at 20 nA, tt, 27 °C, a pfet_01v8_lvt output of 2/16 um changes
       its current by 1.9 % as its drain moves from 0.25 to 0.7 V, and one of 2/8 um by 2.2 %, so length does
       not help. An nfet_01v8_lvt of 1/16 um changes by 7.6 %.
     - Breaks the row ``vtoi_vct_change``.
     - Charge source and discharge sink are self-cascodes, a long device under a short wide cascode on the same
       gate, which need no bias and leave the long device at least 130 mV.
     - The row ``vtoi_vct_change``, run 2: −0.13 to −0.50 % at all five corners at 0 and 50 °C.
   * - V2. Regular-threshold switches drop the charge source's headroom
     - On a first schematic of the cell driven by the extracted tsense_ptat, with CT held at 0.45 V, a pfet_01v8
       switch of 0.42/0.5 um with its gate at ground dropped 0.41 V at 20 nA at tt, and a pfet_01v8_lvt of
       0.42/4 um still dropped 0.18 V at tt and 0.30 V at sf.
     - Takes headroom and residual margin.
     - The switches are pfet_01v8_lvt and nfet_01v8_lvt of 1/1 um, which the leakage rule allows.
     - The row ``vtoi_headroom``, which includes both devices of the charge source, run 2.
   * - V3. CT's wiring adds 9 %
     - The array's met4 straps run over its met3 tracks. With 800 fF of units, ``fiemo check tsense`` on the
       working tree just before commit f81304e read 873.7 fF at the charge path's node on the extracted cells,
       within 0.8 % of the row's 880 fF.
     - Takes margin on the row ``cap_ct``.
     - The sizing code sizes the units for the target less 9.3 %.
     - The row ``cap_ct``, run 2: 804.6 fF.
   * - V4. The cell draws more than the plan
     - The V-to-I cell draws 198.6 nA at tt, 27 °C, against the plan's 75 nA, because the amplifier's tail,
       sink bias and replica each carry a whole IB, and the steered source and sink run in every state.
     - Takes supply margin.
     - None yet. Halving the tail and the sink bias saves 37.5 nA. Run through ``signoff sim`` on the schematic
       of tsense_vtoi with the extracted tsense_ptat, that cost 0.014 °C of residual at ff.
     - The supply rows of the assembled converter. Not run yet.
   * - V5. One-finger mirrors cannot be common-centroid
     - The load, the charge source and the discharge sink have one finger a device, and a one-row centroid
       needs an even count for all devices but one, so these rows are interdigitated.
     - Degrades matching of charge and discharge.
     - None; the systematic mismatch is under 0.12 %.
     - The row ``vtoi_mismatch`` (run 2), without mismatch samples, which wait for ``fiemo mc``.
   * - V6. The V-to-I cell is larger than planned
     - The cell's bounding box is 5,662 um² against the plan's 2,000 um² of drawn cells, and with tsense_ptat
       and tsense_cap the three cells take 13,632 um² of the 20,000 um² row.
     - Takes area margin.
     - None yet. The long devices and their dummies set the width of four cells.
     - The area row of the assembled converter. Not run yet.

Found while building the comparators
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1. The comparators' schematic speed does not survive extraction
     - The first drawn tsense_cmp_hi, with a 12.5 nA tail, a 25 nA decision stage and a 6:5 pair of 1/2 µm
       fingers, took 0.20 µs on its schematic at tt, 27 °C and 1.49 µs once extracted, and the first
       tsense_cmp_lo did not trip within 2 µs. The extracted wiring put 16 to 21 fF on the preamplifier's outputs
       and 11 fF on the decision nodes, several times the devices' own. These figures come from ``signoff sim`` of
       the comparator bench on the working tree before commit 8925af5.
     - Breaks the delay rows.
     - Layouts drawn for the signal nets, which now carry 3.7 to 8.3 fF. Decision current raised (twice the tail
       in tsense_cmp_hi, the whole 62.8 nA tail in tsense_cmp_lo), a buffer mirror of 1:4, and the active trip
       set ahead of the reference by one extra input finger on the ramp's side.
     - Rows ``cmp_hi_delay`` and ``cmp_lo_delay``, run 5. The lower limit of −0.6 µs is added, since at fast
       corners the lead can outrun the propagation delay (−0.058 µs at ff, 50 °C).
   * - K2. A pfet decision stage is either slow or leaky
     - With the pair's currents copied into a pfet decision stage, as tsense_cmp_lo was first built, regular
       pfet_01v8 devices swing the decision nodes by about 0.8 V. On the schematic with lumped capacitors standing
       in for the first layout's wiring, its delay at ss, 0 °C stayed near 0.74 µs. pfet_01v8_lvt devices of
       1 µm moved the active trip to 20 mV at ff, 50 °C and 31 mV at fs, 50 °C, where their leakage holds up the
       off side, and the hysteresis fell to 4.6 mV at fs, 50 °C.
     - Breaks the delay or trip rows.
     - Both decision stages are nfets. tsense_cmp_lo's pfet pair is loaded directly by its nfet_01v8_lvt
       decision stage.
     - Rows ``cmp_lo_delay``, ``cmp_lo_trip`` and ``cmp_lo_hysteresis`` at all five corners, run 5.
   * - K3. tsense_cmp_lo's pair runs out of drain voltage at fs, 50 °C
     - With 1/1 µm pfet fingers the tail sat at 0.49 V and the decision stage's diodes at 0.44 V at fs, 50 °C, so
       the pair ran in triode and the hysteresis fell to 1.4 mV on the schematic.
     - Breaks the hysteresis and trip rows at fs.
     - The pair's fingers are 0.5/2 µm, whose larger source-gate voltage lifts the tail.
     - Row ``cmp_lo_hysteresis`` at fs, 50 °C, run 5: 28.9 mV.
   * - K4. The share needs the lag to the nanosecond
     - 1 ns of lag is 0.004 % of the period, about 0.013 °C of reading. On the schematic, lag ramps at a 10 ns
       step gave shares of 0.080 and 0.101 °C from step noise, where 1 and 2 ns steps agreed within 0.001 °C.
     - Voids the share rows.
     - The lag ramps run at a 2 ns step from 70 mV short of the reference, and the temperature sweep runs only
       where a share row asks for it with ``share_sweep = 1``, which keeps CI's time.
     - ``study/cmp_crossings.txt``: halving the step on the extracted cells moved the tt shares by 0.0009 and
       0.0007 °C.
   * - K5. The comparators are larger than planned
     - The two cells take 3,761.8 µm² against the plan's 2,400 µm², and with tsense_ptat, tsense_vtoi and
       tsense_cap the five cells take 17,393.6 µm² of the 20,000 µm² row.
     - Takes area margin.
     - None yet. The 8 µm bias fingers and sinks with their dummies set both cells' width; drawing them in two
       rows would narrow them.
     - The area row of the assembled converter, on the pending list.
   * - K6. Pair's bus arrangement loads the preamplifier's outputs
     - fiemo's Pair runs the DA and DB buses side by side with the source bus along the whole row. In the first
       comparator layouts, 11- and 15-finger pairs made 38.7 and 50 µm buses, and P1 and P2 carried 16 to 21 fF,
       about half of it coupling to each other and to TAIL (the same ``signoff sim`` runs as K1).
     - Breaks the delay rows through K1.
     - The comparators' input pairs are drawn by ``designs/tsense/packing.py``'s Strand in Pair's common-centroid
       order, with the drain buses a track apart below the row and the tail's bus above it. The fix at the
       primitive's depth, a Pair option with the drains on opposite sides, is not made.
     - The wiring table of run 5 in ``doc/tsense_cmp.md``: P1 and P2 at 4.6 to 8.3 fF.

Found while building the latch
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. The latch has no preferred state of its own
     - On a schematic prototype of the latch with its switch loads as lumped devices, not committed, a 10 µs
       supply ramp with both inputs released left it set, the discharge state, at 8 of the 10 points of five
       corners at 0 and 50 °C. Widening the pull-ups of Y's gate two to four times and the pull-downs of X's two
       to three times did not make the charge state dependable, and at sf, 0 °C the skewed latch came up set
       where the plain one had not.
     - Would block start-up if nothing asserted RESETB during the ramp.
     - The latch is not skewed. The charge state at power-up comes from tsense_cmp_lo, which asserts RESETB
       while VCT lies below RefLow.
     - Row ``latch_start`` at all five corners at 0 and 50 °C, run 8 (at most 16.7 µV from the charge-state
       levels), and the power-up case of the model comparison. The comparators' outputs during the ramp wait for
       the startup bench of the assembled converter.
   * - L2. The kit's narrow devices carry much less current for each micrometre
     - Sized from the sweep of a 1 µm device, Q's pfet of 0.42 µm was predicted to rise in 6.66 ns at sf, 0 °C,
       and stepped alone into that load it took 12.6 ns (working tree). At sf, 0 °C a pfet_01v8 of 0.42 µm gives
       2.5 µA/µm at full drive against 5.0 µA/µm at 1 µm, and at fs, 0 °C an nfet_01v8 gives 18 against
       33 µA/µm.
     - Degrades the sizing: edges up to twice the prediction.
     - The sizing sweeps each width of a fixed list on its own at every corner and temperature and picks the
       narrowest that meets the edge target.
     - ``tests/test_latch.py::test_a_stepped_inverter_agrees_with_the_prediction_at_the_slowest_corner``, within
       15 % (0.6 to 1.9 % on the working tree), and
       ``test_a_narrow_device_weaker_for_its_width_is_passed_over``.
   * - L3. An ngspice warning can land inside a printed figure
     - A sizing deck that ran more than one dc analysis printed the BSIM parameter warnings of a later one on
       stderr in the middle of the figures already printed, splitting ``drive_p_1500_0_15`` across them, and
       fiemo's runner, which reads stdout and stderr together, found the figure missing.
     - Breaks the build.
     - Each drive deck runs one dc analysis, sweeping the nfets and pfets together, and prints its figures after
       it. The fix at the runner's depth, reading stderr apart, is not made.
     - Every build, which fails when a figure is missing.
   * - L4. X and Y carry twice the wiring first allowed
     - The sizing first allowed 3 fF of wiring on each node. The drawn latch put 5.4 and 5.9 fF on X and Y, whose
       risers run beside the inputs' between the two banks, and the layout drawn since puts 5.7 and 5.9 fF.
     - Degrades the edge prediction.
     - The allowance is 6 fF on every node.
     - The extracted wiring table in ``doc/tsense_latch.md``, which holds the layout of run 8's commit.
       At width sets that break the banks into four or five rows, the layout's X and Y reach 6.7 fF; no test
       holds the extracted wiring to the allowance.
   * - L5. The comparators' releasing edges are slower than their asserting ones
     - The first latch bench drove both input edges in 25 ns. The comparators' OUTB rises in up to 72.8 ns from
       10 to 90 % as it releases, against at most 15.9 ns as it asserts (tsense_cmp_hi at ss, 0 °C).
     - Degrades the model comparison: a model made from falling edges read the release-first cases 15 to 17 ns
       early (16.6 ns against the 20 ns row, working tree).
     - Inputs fall in 25 ns and rise in 100 ns in both latch benches, and each input bridge of the model takes
       its rising delay from the latch's release-first delays.
     - Rows ``latch_model_states`` and ``latch_model_edges``, run 8 (0 states and 0.37 ns); the edges of
       ``benches/tsense/comparator.sp`` with ``edges = 1`` in ``doc/tsense_latch.md``.

Found while building the references
-----------------------------------

Findings Q1 to Q5 came up while designing and building ``tsense_ref``. Findings G1 to G7 come from a review of the
cell's departures from the plan by one reviewer who had no part in the design and was given the architecture, the
earlier review rounds, the specification, the cell's sources and the figures of its extracted bench at the five
corners. The reviewer's numbers come from ngspice 45 decks of the reviewer's own on the extracted cells of the
working tree before commit e9ac9dd, run outside the project and not committed.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1. A native follower near zero gate-source voltage bends the swing
     - In a search outside the project, not committed, a native finger's gate-source voltage at a fixed current
       bent by 2 to 4 mV over 0 to 50 °C where it lay near zero and by under 0.4 mV above about 0.12 V. Pairs of
       references with short follower stacks gave a worst swing share of 0.29 to 0.75 °C, at ss.
     - Blocks the references' 0.10 °C share of the residual.
     - The follower stacks are 14 to 28 and 48 to 96 fingers long, and the sizing picks the pair whose swing has
       the least worst share at tt, ss and ff from ngspice runs on every build.
     - Row ``ref_share``, run 10: 0.017 °C at tt, 0.080 °C at ss and 0.012 °C at ff against 0.10 °C.
   * - Q2. No flat RefHigh leaves its bias string 100 mV
     - A follower at 0.6 V needs a gate-source voltage under about 0.15 V with its source 0.6 V above the
       substrate, which leaves the native device only, over a thick-oxide lower device. In the search outside
       the project the flattest such RefHigh that kept 100 mV across its bias string at every corner at 0 and
       50 °C fell by 279 µV/K. A thin-oxide self-cascode is flat only near 0.2 V.
     - Degrades the stretch rows ``ref_high_drift`` and ``ref_low_drift`` (at most 50 ppm/°C).
     - Both levels fall by about 0.4 mV/K and the sizing keeps their difference straight, since the reading
       follows the swing. signoff prints both stretch rows as unmet with their figures.
     - The stretch rows, run 10: 678 to 839 and 1,399 to 1,725 ppm/°C, printed and unmet.
   * - Q3. IOUT would use up the references' current
     - The architecture's net table routes IOUT, a full copy of IB of about 26 nA, to the references, which alone
       exceeds the 15 nA row for both levels.
     - Blocks ``ref_idd_typical``.
     - Each level's bias string takes PBIAS and carries IB / 6. IOUT stays tsense_ptat's probe output, to be
       left open or tied in the assembly, which at tt, ss and ff moves neither level nor VPTAT by more than
       0.01 mV (G7). The architecture's net table, in the shared plan, still names IOUT.
     - Rows ``ref_idd_typical`` and ``ref_idd_corners``, run 10: 9.40 nA at tt, 27 °C and at most 11.21 nA at
       50 °C.
   * - Q4. The bias string's rounding picked the farther current
     - ``reference.bias`` rounded the finger current over the target, which turns between two string lengths at
       4.8 nA rather than 5 nA, so a 4.95 nA target took 6 nA where 4 nA was nearer.
     - Degrades the sizing; no change with the committed targets.
     - The string whose current comes nearest the target is taken.
     - ``tests/test_reference.py::test_the_string_whose_current_comes_nearest_the_target_is_taken`` either side
       of 5 nA.
   * - Q5. The swing bends most at sf, which the share row does not name
     - The crossing study gives a share of 0.101 °C at sf at 1.0 V and 0.107 °C at sf, 50 °C, 0.9 V, against
       0.10 °C at tt, ss and ff.
     - Takes residual margin at a corner that the specification's residual rows do not state.
     - None; the sizing picks at tt, ss and ff, the corners of the residual rows.
     - ``study/ref_crossings.txt``.
   * - G1. tsense_cmp_lo trips past its row at the real RefLow at fs, 50 °C
     - At fs, 50 °C RefLow is 223.9 mV, and tsense_cmp_lo's input pair keeps 67 mV across its conducting device at
       rest. Its active trip reads +26.0 mV against ±20 mV, with a hysteresis of 15.0 mV and a delay of
       -0.298 µs, where the bench's 0.30 V source gives +16.6 mV, 28.9 mV and 0.093 µs. In the joined converter
       at fs VCT turns 7.1 mV below RefLow at 0 °C and 4.3 mV above it at 50 °C.
     - Blocks ``cmp_lo_trip`` once the comparators are run at the references' own levels, and the headroom rule.
     - Keep the pair 100 mV out of triode at the lowest real RefLow, by the pair's source-gate voltage or the
       decision diodes, or raise RefLow by about 40 mV with the swing kept, which costs share (Q1). Not made.
     - ``study/ref_crossings.txt`` (+26.0 mV). The locked pending list takes no new row. The assembled converter's rows
       judge it next.
   * - G2. RefHigh's bias string leaves saturation at 0.9 V
     - At fs, 27 °C and 0.9 V the string keeps 80.4 mV and the swing falls by 0.395 % against 1.0 V, and by 0.15
       to 0.21 % at the other corners, which at 0.3 %/°C is about 1.3 °C of reading at fs against the 2.0 °C
       supply_shift stretch row.
     - Adds to the supply_shift stretch row, which fails at tt mainly through IB, and breaks the headroom rule
       below 1.0 V.
     - Lower GH with a wider or shorter thick-oxide lower device and re-centre the stack. Not made.
     - Open. The line bench of the assembled converter.
   * - G3. tsense_ref is larger than its floorplan box
     - The drawn cell is 85.24 by 26.21 µm, 2,234 µm², against the 1,400 µm² box. Its four transistor cells alone
       take 1,624 µm², and the drawn cells of the converter now sum to 19,855 µm² against the 20,000 µm² area row
       before any wiring.
     - Takes area margin.
     - Fold the 15 µm lower device into a series stack and pack the strings and stacks to the box, in the
       floorplan issue. Not made.
     - ``tsense:spec:area`` on ``signoff/pending``, and the floorplan test that holds the boxes to the drawn GDS.
   * - G4. The references' output impedance slows both comparators
     - Driven by tsense_ref instead of ideal sources at the same levels, tsense_cmp_hi's delay goes from 0.287 to
       0.339 µs at tt, 0 °C and from 0.462 to 0.519 µs at ss, 0 °C, and tsense_cmp_lo's from 0.496 to 0.525 µs
       at ss, 0 °C, since the levels move by up to 1.17 mV on the bench's triangle and about 3 mV in the joined
       converter.
     - Takes delay margin (cmp_lo_delay at ss, 0 °C from 0.095 to 0.075 µs).
     - A small capacitor on REFH and REFL held to the settling row, or a lower output impedance. Not made.
     - Open. The comparator bench driven by tsense_ref, with its lag sweep.
   * - G5. The sizing's ngspice runs differ from signoff's
     - fiemo's runner writes no ``ngbehavior=hsa``, which signoff sets. On the extracted cells RefLow reads
       236.216 mV without it and 234.927 mV with it at ss, and 296.944 against 299.159 mV at ff. The sizing
       predicted a worst share of 0.049 °C, and signoff gives 0.080 °C at ss. How much of that is the mode and
       how much the ideal bias of the sizing was not separated.
     - Degrades the sizing's prediction at ss and ff.
     - Give fiemo's runner signoff's compatibility setting. Not made here, since every cell's sizing runs through
       it and each would have to be signed off again.
     - Open. A test that holds one sizing figure to a signoff run at ss.
   * - G6. The references stand inverted during power-up
     - In the joined converter on a 10 µs ramp RefLow stands above RefHigh by up to 319 mV until 12.6 µs at
       fs, 0 °C, then undershoots to 0.169 V and recovers over about 25 µs. The converter still starts, its third
       rising edge at 73.9 µs, with a short first period.
     - No row fails; recorded as a limit.
     - None.
     - The startup bench of the assembled converter, which runs past the third edge (second review, case 1).
   * - G7. The departures were not yet in the record
     - At the review the unmet stretch drifts were not recorded, and the architecture's net table
       still routes IOUT to tsense_ref. Tying IOUT to VDD instead of holding it at 0.4 V leaves both levels and
       VPTAT within 0.01 mV at tt, ss and ff and lowers tsense_ptat's supply from 78.9 to 52.5 nA at tt.
     - Degrades the record.
     - This table and ``doc/tsense_ref.md`` give both stretch misses with their figures and the bias from PBIAS.
       The shared plan is not edited here.
     - This table, Q2 and Q3.

What held in this review: tsense_cmp_hi at the real RefHigh at all five corners at 0 and 50 °C (trip -12.0 to
-15.8 mV, hysteresis 17.6 to 21.7 mV, delay -0.01 to 0.519 µs); tsense_cmp_lo at the real RefLow everywhere but
fs, 50 °C; the joined converter with the real references at fs, 34.2 kHz and 376.9 nA at 0 °C and 40.2 kHz and
443.8 nA at 50 °C; and 18 mismatch samples at tt, in which the swing spread with a sigma of 10.4 mV (312.7 to
348.9 mV), mostly a gain error that the trim removes, and the share stayed within 0.013 to 0.077 °C. Not checked
in the review: the converter's residual with the real references, the comparators' shares with moving references,
start-up at ss, 0 °C, fs, 0 °C at 0.9 V, mismatch at ss and ff, and the full 40 samples.

Review of the assembly plan and the floorplan
---------------------------------------------

Findings F1 to F4 come from the review of the assembly plan in the shared design review record. Findings A1 and A2
came up while drawing the floorplan. Run 12 is ``fiemo check tsense`` on the working tree of commit 7a737fb, and
run 13 is ``.ci/run`` on a clean clone of commit 6f7c1ec under ``taskset -c 0,1``, which ended with exit 0 after
1,441 tests passed, SIGNOFF PASS for the primitives and SIGNOFF OPEN for tsense with only pending rows open and
faults 5 of 5.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1. A shared ring hides the ring_deleted fault
     - The audit accepted any closed, tapped loop whose hole holds a cell's diffusion. On a copy of tsense_ptat
       with the core's tap cleared and one p-tap loop drawn round the core and the copy, it passed
       tsense_ptat_core.
     - Breaks the faults check.
     - A ``[[ring]]`` entry takes ``own = true``, and the audit then fails the ring under the rule ``own`` when its
       loop also holds diffusion of another listed cell. tsense_ptat's list marks the core, which keeps its own
       ring below the shared ones.
     - ``tests/test_audit.py``, the own-ring tests, among them that case on the built tsense_ptat. The
       ring_deleted and dummy_floating faults in run 12, caught with their earlier words.
   * - F2. CI overruns 60 minutes on 2 cores
     - Counted at a 5 ns step, the converter's benches and checks would take about 85 CPU-minutes against the 62
       that CI had left, about 72 minutes in all.
     - Breaks the CI rule.
     - The linearity bench may run at 10 ns once a recorded pair of runs shows the step's effect under 0.05 °C,
       and ``.ci/run`` is timed under ``taskset -c 0,1`` at every converter issue.
     - Open. Run 13 took 47 min 36 s on 2 cores, which leaves about 12 minutes against the about 25 minutes (49
       CPU-minutes) that the budget counts for the converter at 10 ns, so CI must shed time before the
       converter's benches land. The tsense sign-off's benches took 1,908 s of it and its faults 322 s.
   * - F3. The cells already use met3 and met4
     - tsense_vtoi has 1,055 µm² of met4 and tsense_ref 124 µm², in the jumpers of ``fiemo.placement`` between
       their columns, so a converter net on met4 across them would short. In ``build/tsense/blockages.toml``
       tsense_vtoi leaves 25 of 56 horizontal and none of 276 vertical met4 tracks free, and tsense_ref 33 of 43
       and 41 of 141.
     - Breaks the assembled layout's DRC and LVS as planned.
     - Each cell's free met4 and met5 tracks are written on every build, and the placement table puts the nets
       over tsense_ptat, which uses nothing above met3, and on met5 over the supplies. The jumpers of tsense_vtoi
       and tsense_ref are not moved down yet. Moved to met2 on a prototype, they found no free height inside
       tsense_vtoi and ran beside its cells, which grew it from 34.06 to 42.5 µm in height.
     - Open. ``designs/tsense/floorplan.py``'s fit check and ``tests/test_floorplan.py``, then the assembled
       layout's DRC and LVS.
   * - F4. The comparators' boxes were smaller than their drawn size
     - At 1,700 µm² each the boxes were 362 µm² under the drawn cells.
     - Takes area margin.
     - Every box in ``designs/tsense/floorplan.toml`` is its cell's drawn size with about 0.5 µm on each side.
     - ``tests/test_floorplan.py``, which holds every box to the drawn GDS within 1 µm on every side.
   * - A1. tsense_ptat cannot reach its box with the pair in one row
     - RB is 51.32 by 46.90 µm and the pair's row with its ring 60.50 µm wide, so the cell is at least 111.8 by
       46.9 µm, 5,245 µm², against a box of about 4,600 µm². Redrawn with shared rings and the tracks over the
       column it is 115.0 by 46.9 µm, 5,394 µm², against 6,235 µm² before. Folded into three rows the pair is 31.6
       by 21.7 µm, but with the shared p-tap ring (55.7 by 12.9 µm) and n-tap ring (48.0 by 19.1 µm) above it the
       column is still 55.7 µm wide and about 55 µm tall, taller than RB, because each cell stands alone in its
       row of the column. The cell would be larger.
     - Takes area margin; the converter's box is not reached.
     - ``Pair(rows=3)`` draws the two-dimensional common centroid, signed off as cell pair_nfet_rows of the
       primitives, with its bottom row where a one-row pair has it, so the dummy_floating fault keeps its words.
       The fold waits for a placement that sets cells side by side under one set of tracks.
     - Open. ``tsense:spec:area`` on ``signoff/pending``.
   * - A2. The drawn cells do not fit the converter's box
     - The placement table holds the drawn cells in a box of 184.4 by 126.6 µm, 23,345 µm², against the 18,000 µm²
       that the floorplan asks for and the 20,000 µm² area row. The cells sum to 19,014 µm². tsense_vtoi (5,662
       µm²) and tsense_ref (2,234 µm²) are as drawn before. Stacked in shared rings in three columns, a prototype
       of tsense_vtoi came out at 7,485 µm², because with the rows of one type in one ring its columns leave no
       free height for the met2 jumpers between them, and the jumpers ran beside the cells.
     - Blocks the area row.
     - A placement in ``fiemo.placement`` that sets narrow cells side by side in one shared ring under one set of
       tracks, then tsense_vtoi and tsense_ref redrawn with it and the pair folded. Not made.
     - Open. ``tsense:spec:area`` on ``signoff/pending``, with the table's figure in its reason.

