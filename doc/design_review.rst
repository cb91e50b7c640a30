Design review findings
======================

The first table holds the findings of the design review record of the converter architecture, each with its
failing case, its severity, the fix taken into the plan and the test or run that covers it. The second table
holds the cases of a second review of the plan, read from the plan and the specification without simulation.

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
     - The ``tsense_vtoi`` issue will cover it with its bench on an ideal VPTAT and the cell residual row at
       tt, ss and ff, followed by the linearity bench. Not run yet.
   * - R2. Inverted-ratio fault keeps the slope
     - VPTAT of the self-cascode core stays positive and PTAT for either ratio. Going from 10:1 to 1:10 takes
       it from 78 mV to 3 mV while the sensitivity stays at 0.15 to 0.29 %/°C, above the row's minimum. The
       frequency drops to about 2 kHz, where a bench sized for 40 kHz fails a measure instead of catching the
       fault on a row.
     - Breaks the faults check.
     - The fault is aimed at the PTAT cell row on VPTAT at 27 °C and at freq_typical. The oscillator bench
       prints freq from the edges counted in a fixed window.
     - The ``tsense_ptat`` issue will cover it with the ``ratio_inverted`` fault run against the PTAT cell row
       on VPTAT at 27 °C, where the PTAT bench should read about 3 mV. Not run yet.
   * - R3. Amplifier headroom at the fast-pfet corners
     - At fs the kit moves the pfet_01v8_lvt threshold 155 mV toward zero. In a five-transistor amplifier the
       output-side input device then has −78 mV across it at ff and −192 mV at fs, both at 50 °C, and the loop
       forces 58 mV and 35 mV where VPTAT is 87 mV. At ff the sensitivity turns to −0.12 %/°C.
     - Blocks sensitivity and residual.
     - Headroom is checked at all five corners at 0 and 50 °C. The first stage is folded so that the input
       drains sit on nfet sinks.
     - The ``tsense_vtoi`` issue will cover it with an operating point at ff and fs at 50 °C and at sf at 0 °C,
       printing the forced-voltage error and the drain-source voltage of each input device. Not run yet.
   * - R4. Comparator delay budget
     - At the planned 60 nA a comparator takes 448 ns at tt, 350 ns at sf and 559 ns at fs. Its delay falls only
       4 % from 0 to 50 °C while the half period falls 15 %. Reaching 120 ns would need about 0.85 µA for the
       two comparators, which breaks the supply row. With about 25 mV of hysteresis the output bends by about
       0.35 °C.
     - Breaks a cell row and takes residual margin.
     - The budget becomes 0.6 µs and about 25 mV, and 0.35 °C of the 1.0 °C residual is assigned to the
       comparators.
     - The comparator issue will cover it with a ramp bench at the five corners at 0 and 50 °C that prints the
       delay and both trip points. Not run yet.
   * - R5. Native-biased references
     - nfet_03v3_nvt is modelled only for L from 0.5 to 0.908 µm, and L = 2 µm stops ngspice. A 0.42/0.9 µm
       native device at zero gate-source voltage passes 1.3 nA at fs, 0 °C and 586 nA at sf, 50 °C, a spread of
       440 to 1. References sized for 5 nA at tt then draw about 300 nA at sf, 50 °C, and at fs, 0 °C a 0.14 pF
       node needs 0.8 to 2.0 ms to settle.
     - Voids runs and takes supply and start-up margin.
     - The device limits include the native range. The references are biased from the PTAT generator and sized
       at fs, 0 °C and sf, 50 °C, and no other gate hangs on a reference output.
     - The ``tsense_ref`` issue will cover it with the reference bench, for settling into the drawn load at
       fs, 0 °C and for current at sf, 50 °C, and with the startup bench at fs, 0 °C. Not run yet.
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
     - The assembled converter's issue will cover it with the oscillator bench at sf and fs, 50 °C, together
       with a DC leakage run of each cell at fs, 50 °C. Not run yet.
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
     - The ``tsense_ptat`` issue will cover the slope by comparing the PTAT cell bench with the prediction of
       the sizing code. The area is held by the area row. Not run yet.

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
     - Not built yet. Held on the pending row ``fiemo:cell:ptat``.
   * - 3\. Layout audit not run on the design
     - CI never ran the layout audit on the real design. A layout that already lacks a ring would pass while
       the ring fault still counts as caught.
     - In this release ``.ci/run`` runs ``fiemo audit`` on each built primitive with its ring list before
       signoff and fails on any finding. For tsense, ``.ci/run`` calls ``fiemo check tsense``, and each audit
       fault must report the ring or gate it removed rather than a bare failure.
     - Fixed for the primitives, covered by ``.ci/run`` and ``make check``. For tsense, held on the pending row
       ``fiemo:command:check``.
