Design review
=============

The plan was reviewed before any circuit was designed, from the
specification and the plan alone. Each finding rests on a concrete case
computed at the worst corner: headroom, range, stability and start-up with
real loads, the logic's sequences, and the CPU time of the longest run. Every finding
below was fixed in the plan, and no limit was eased. The last column names
the bench or run that covers the finding in this project, or the part that
will cover it once it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up row could not fail. At the reset code 512 the
       differential output is one LSB for any rail state, so a DAC with dead
       bias, or with VDDL lagging VDD (every leg on VREFH), read ready at
       0 us.
     - blocks a row
     - Ready means both rails within 0.7 mV of their inputs and each output
       within 1.46 mV of its code-512 value, and codes 1023 and 0 must then
       land within 1 LSB. No ready time is a failure.
     - ``startup`` bench (VDDL lags VDD by 1 us) and the planted fault
       ``bias_hi_open``, which must fail the ``startup`` row
   * - 2
     - A full-scale step moves about 8 pC through each rail. Channel and
       overlap charge and the leg capacitance do not cancel between the P and
       N legs. With 10 pF on each rail the rails dipped by 0.77 V and crossed.
     - costs margin
     - C_R of 27 pF (cap_cmim, 4 x 67 um x 67 um) on each rail
     - ``settling`` bench prints ``rail_dip_mv`` and ``rail_error_100ns_mv``
   * - 3
     - The INL budget had no term for rail droop. The rail current rises
       from 0.1 mA to 1.3 mA toward mid-scale, and R_cl times that current is
       odd about mid-scale, at 0.31 LSB per ohm.
     - costs margin
     - R_cl of 0.3 ohm or less at code 512 with the ladders attached
     - ``reference_loop`` prints the DC loop gain at codes 0 and 512, and
       ``linearity`` prints the rail voltages at codes 0 and 512
   * - 4
     - Switch resistance in the fine ladder's legs and none in its rungs put
       its binary ratio off by r/3 a stage, -0.2 LSB of DNL at each fine code
       31 to 32 with r = 100 ohm.
     - costs margin
     - Each rung and the top link is R plus a linear r/2, and the switches
       are sized at ss, 2.7 V, 125 C
     - ``linearity`` DNL at ``slow_hot``
   * - 5
     - The top dummy switch sat on the output node, whose voltage follows
       the code, and its resistance swung from 41 ohm to 278 ohm.
     - blocks a row
     - The dummy is removed. No MOS device sits in a path whose voltage
       follows the code.
     - ``linearity`` at every corner
   * - 6
     - Kind models never runs DRC, LVS or extraction, so the drawn array and
       its leg wiring (20 ohm to 60 ohm after a random walk) would never be
       checked.
     - blocks a row
     - A second configuration of kind analog once the array is drawn, leg
       wiring under 10 ohm and matched within 2 ohm
     - ``signoff/rdac_array.toml`` (DRC, LVS, extraction, planted fault
       ``unit_short``); every row of ``signoff/possum_ladder.toml`` runs on
       the extracted array; ``layout/rdac_array.tcl`` prints each leg's
       wiring (6.43 ohm to 6.48 ohm) and stops above 10 ohm or 2 ohm apart
   * - 7
     - The level shifter's worst case (ss, -40 C, VDD 3.6 V, VDDL 1.08 V)
       was reached by no transient bench, because a DC operating point flips
       a latch however weak its pull-down.
     - blocks a row
     - Pull-downs sized there with twice the needed strength, and
       supply_span became a transient with the logic
     - ``supply_span`` at ``slow_cold`` (its 3.6 V copy runs at VDDL
       1.08 V), ``level_shifter`` block bench at the crossing
   * - 8
     - The stability rule used p2 = gm2/C_R and left out the first-stage
       node C1, so the margin fell to about 53 degrees.
     - blocks a row
     - p2 = gm2 Cc / (C1 C_R + Cc (C1 + C_R)) with Cc at least 5 C1, checked
       at light load, hot and worst-case C_R
     - ``phase_margin_vref_hi`` and ``phase_margin_vref_lo`` at code 0 on
       every corner
   * - 9
     - Switches and output devices were sized at -40 C, but r roughly doubles
       by 125 C.
     - costs margin
     - Sizing at ss, 2.7 V, 125 C, which is the CI corner ``slow_hot``
     - every row at ``slow_hot``
   * - 10
     - The model-agreement row could not hold with weights from separate
       block decks, which draw another mismatch sample.
     - blocks a row
     - The model bench measures its weights in the same ngspice run and
       netlist as the transistor sweep
     - the ``model`` bench, one transistor sweep and its extraction per
       mismatch sample, three samples at tt (``model_agreement``)
   * - 11
     - CI did not fit 30 minutes with a cold operating point per code.
     - costs margin
     - Linearity is one warm-started .dc sweep, and the planted circuit
       faults aim at the ``startup`` row, which runs once per corner, and at
       ``function_typical``, which runs once
     - ``linearity`` run time and the CI wall time, recorded for each run
   * - 12
     - The load figures were low: 0.1 mA at the light end, 1.3 mA at the
       heavy end at typical and 1.4 mA at fast_hot.
     - cosmetic
     - Figures corrected, output devices sized for 2.4 mA within 0.6 V
     - ``power`` and ``reference_loop`` benches
   * - 13
     - The gradient bench took unit positions from the placement table, so a
       drawn array that departs from the table would still pass.
     - costs margin
     - Once the array is drawn, the gradient bench reads positions from the
       layout
     - ``gradient`` reads each unit's position from the built GDS and fails
       when a unit of the table is missing from it or an extra one is drawn
   * - 14
     - The heaviest load is near codes 480 and 544, not at 512.
     - cosmetic
     - None. Phase margin rises with load current in this topology, so
       code 0 is the binding case.
     - ``reference_loop`` at codes 0 and 512
   * - 15
     - Widening only the fine switches, the plan's first fallback for poor
       r/2 tracking, makes the fine ladder heavier than a segment leg. At
       ``slow_hot`` with 100 ohm segment switches and 20 ohm fine switches
       its output resistance is 2R + r/3 against 2R + r, 0.93 % apart, and
       every segment carry steps short by about 0.6 LSB in both ladders
       alike.
     - blocks a row
     - Segment and fine legs use one ``leg_switch`` cell, and any widening
       is applied to every leg together, with the rung and link resistors
       at half the new r
     - ``linearity`` DNL at ``slow_hot``. A what-if run of that bench at
       ``slow_hot`` without mismatch, with the fine legs' switches alone
       made 5 times wider and the rsil pieces shorted, stepped -0.544 LSB at
       every segment carry, against -0.063 LSB for the design (commit
       63b18f2, ``signoff sim`` on a patched copy)
   * - 16
     - The settling script took each step's final value from the output
       itself, so a flat 0 V output read 0 ns and passed.
     - blocks a row
     - The run's own gain must lie within 2 % of the load gain, each
       full-scale step must land within 2 % of its ideal step, and the
       1 LSB steps must move by one LSB within 0.5 LSB
     - tcltest cases of a flat output and of a step to the wrong level
   * - 17
     - The complement row ran without mismatch, where the P and N ladders
       are one netlist, so it read 0.0003 LSB by construction. With
       mismatch the sum of the outputs for a code and its complement is
       twice the difference between the two ladders' mid-scale voltages
       (sigma about 0.24 LSB with 2 um x 38 um units).
     - blocks a row
     - The linearity script prints the worst complement error over all
       512 code pairs of every mismatch sample, judged by the project's own
       row ``complement_mismatch``, and the units are 3.5 um x 67.27 um
       (0.11 % each, 3 sigma of 0.41 LSB)
     - ``complement_mismatch`` at every corner with 10 samples; tcltest
       cases of a known answer and of unequal errors in both orders
   * - 18
     - Readiness was taken against the reference inputs with a 0.7 mV
       window, though a buffer's random offset is about 1 mV, and the check
       after reset accepted 60 mV, so a stuck fine bit passed. Two mirror
       finger widths of the buffers were off the 5 nm grid.
     - blocks a row
     - Ready is taken about each rail's and output's own settled value,
       which must itself be plausible; after the release the settled codes
       0, 512 and 1023 must lie on one line within 1 LSB and span the ideal
       span within 1 %. Every finger is on the grid.
     - tcltest cases of a stuck bit b5 and of a rail 1 mV off its input;
       the planted fault ``bias_hi_open``
   * - 19
     - The linearity sweep fell back to gmin stepping at almost every code
       at ``slow_cold``, 10 to 30 minutes a run and 334 CPU-minutes a CI
       run, and its rail hold was shown neutral only on codes 0 to 63 at
       typical.
     - costs margin
     - Holds on the latch nodes as well as the rails, exactly zero at every
       written code, and every run re-solves eight codes with the holds off
       and fails unless they agree within 0.001 LSB
     - ``hold_error_lsb`` in every ``linearity`` run, the run time of each
       corner in the closing record of each CI run
   * - 20
     - The rails and ground were lumped as 0.2 ohm, so the code-dependent
       drop along the row of 44 switches was never simulated.
     - costs margin
     - Each rail and the ground are lines of at least four pieces along the
       switch row, sensed at the middle, with metal, width and length
       stated
     - ``linearity`` at ``slow_hot`` with and without the lines
   * - 21
     - The whole-circuit script measures against the line through codes 0
       and 1023 of the same record, so a record at half the level read the
       same error and passed.
     - blocks a row
     - The full-scale span must also lie within 1 % of the ideal span times
       the load gain, or the error is taken against the expected line
     - tcltest case of a half-level record

   * - 22
     - The gradient row could not see the segment order. Every N unit sits
       at the point mirror of its P unit and takes the complemented code, so
       a linear gradient moves OUTP and OUTN by the same first-order error,
       which cancels in OUTP - OUTN whatever the order of the 15 segments.
       The instance-order comparison also dropped the mirror, so it credited
       the random walk with what the mirror does.
     - hides a failure
     - Each output is judged alone as well, on the change that the gradient
       makes in it (finding 26). The instance-order case reorders the P
       segments only and keeps every N unit at its mirror site.
     - ``gradient`` bench, own row ``inl_gradient_single``, and
       ``make gradient-order``
   * - 23
     - Every model parameter was measured in the same sweep that the model
       was then judged against, so the 22 extraction codes fixed all 1024 by
       superposition, and the agreement row could fail only on the
       switches' nonlinearity.
     - weakens a claim
     - The array's conductances stay per sample from the same run. The
       switch resistance comes from the ``leg_switch`` bench and each
       buffer's offset and R_cl from ``reference_loop``, both run by the
       model bench at its corner. The bench prints both agreements.
     - ``model`` bench, ``inl_match_lsb`` (prediction, the row) beside
       ``sweep_inl_match_lsb`` (fit)
   * - 24
     - At VDD = 3.6 V the level shifter's devices see 3.6 V gate-source and
       drain-source, and the leg switch's nMOS 3.6 V gate to body. The kit's
       hv model cards set VGS, VGD, VGB and VDS maxima of 3.0 V and leave
       the SOA check off, so no run warned.
     - weakens a claim
     - One fast_hot transient with the kit's SOA check on lists every device
       over the model cards' limits. The datasheet gives those limits, the
       worst voltages and the range in which the specification uses the
       devices.
     - ``make soa`` (``soa`` bench), recorded in the datasheet's device
       ratings
   * - 25
     - A crosstalk row in which channel B toggles between codes 0 and 1023
       cannot see static coupling, because B draws 0.1 mA at both codes. B's
       current peaks near code 490, and R_cl is highest at light load.
     - hides a failure
     - B steps between 0 and its peak-current code, A's error is taken
       against its value with B held at 0, and each rail may move by at most
       0.45 mV between those states.
     - second channel, not built yet (``signoff/pending``)
   * - 26
     - A single-ended gradient figure taken as plain INL includes the
       output's own bow from the pMOS and nMOS switch resistances (61 and
       42 ohm at tt, about 0.5 LSB of its own), and with the bench's
       gradient sign instance order read better than the walk.
     - hides a failure
     - The bench also sweeps with no gradient, and the single-ended figure
       is the INL of the code-by-code difference, in the output's own LSB
       of 1.465 mV.
     - ``gradient`` bench (``inl_single_lsb``), tcltest cases in
       ``tests/gradient.test``
   * - 27
     - The dual rows at four corners add about 70 CPU-minutes, 37 minutes on
       8 cores and past the 120-minute stop on 2.
     - costs margin
     - One dual deck at slow_hot and fast_hot, phase margin at four corners,
       supply current at tt, and CI as a whole does not grow.
     - second channel, not built yet (``signoff/pending``)
   * - 28
     - The dual load was taken at code 512. The peak is near codes 490 and
       533, 3.35 mA hot for two channels, so the output devices need about
       4.3 mA within 0.6 V.
     - costs margin
     - Figures corrected, and phase margin and supply current are taken at
       the peak-current code too.
     - second channel, not built yet (``signoff/pending``)
   * - 29
     - A rail_cap row of 25 to 30 pF at every corner cannot pass: the kit's
       capacitor corners scale the area term by 0.9 and 1.1, so fast_hot
       needs 27.8 pF nominal and the slow corners at most 27.3 pF. The
       present C_R reads 24.3 pF at fast_hot.
     - blocks a row
     - The row is judged at tt, within 5 % of 27 pF, and the rows that use
       C_R carry its spread.
     - the drawn reference, not built yet
   * - 30
     - A bias_tree row within 5 % of 20 uA at every corner fails on the
       present cell: +5.3 % at fast_hot and +6.3 % at ff, 3.6 V, -40 C,
       from channel-length modulation.
     - blocks a row
     - Within 10 % at every corner, where a missing finger moves it 50 %.
     - the drawn reference, not built yet
   * - 31
     - A pd_current deck that hangs the 10 uA IBIAS source on VDD counts the
       host's current: 10.0 uA at tt against 1 uA, or a datasheet figure
       that hides it.
     - blocks a row
     - pd_current is the product's own VDD and VDDL pins with IBIAS on its
       own supply, with the IBIAS pin's current printed beside it.
     - power-down, not built yet
   * - 32
     - Leaving power-down, each buffer's current source turns on before its
       output device conducts, the rails cross, and OUTP - OUTN at code 0
       reached +0.47 V (ss, -40 C) for about 200 ns.
     - hides a failure
     - The current sources stay off until the output devices conduct, or
       the rails are otherwise kept apart, with an own row wake_reversal.
     - power-down, not built yet
   * - 33
     - Magic's cap_cmim generator defaults to 30 um and cuts a 58 um unit
       with only a message on stderr (1.36 pF in place of 5.06 pF).
     - cosmetic
     - Units that DRC and LVS accept, each under 8 pF, with the
       generator's wmax and lmax given.
     - the drawn reference, not built yet
   * - 34
     - The drawn leg switch contacted each stripe at one end through a
       single 0.2 um riser with no metal along the stripes: 5.7 ohm of
       wiring on the pMOS and 13.5 ohm on the nMOS at slow_hot.
     - costs margin
     - Stripes strapped along their length, wide risers with via arrays
       and sources contacted at both ends, for at most about 2 ohm a device.
     - ``leg_switch`` configuration with wire resistance
       (``switch_ron_p``, ``switch_ron_n``), ``doc/layout.rst``
   * - 35
     - Every DAC row simulated the switch merged from a capacitance-only
       extraction, so its wiring was in no DAC row nor in the model's switch
       r.
     - weakens a claim
     - Every DAC row simulates the switch with its extracted wire
       resistance.
     - ``build/merged/leg_switch.spice`` in every row of
       ``signoff/possum_ladder.toml``, checked by its ``extracted`` key;
       ``tests/merge_fingers.test``
   * - 36
     - The level shifter's VDD and VDDL wells were 1.0 um apart against the
       1.8 um of rule NW.b1, and signoff's DRC reported nothing.
     - blocks a row
     - Wells at least 1.8 um apart with a substrate tie between them, a
       spacing assertion in the layout script, and a 'tool:' row.
     - the well-spacing assertion of ``layout/mos_row.tcl`` (wells 14.67 um
       and 11.22 um apart), ``nwell_spacing_rule`` in ``signoff/pending``
   * - 37
     - The input edge kicked the shifter's undriven latch nodes from
       -0.41 V to 3.75 V at fast_hot through the pull-downs' charge.
     - weakens a claim
     - A cascode on each pull-down or a shaped edge, with the reach still
       under 2 ns.
     - ``level_shifter`` bench (``latch_min_v``, ``latch_max_v``,
       ``shifter_reach``), datasheet ratings
   * - 38
     - Only the linearity bench counted fallbacks. The operating points of
       settling, startup and reference_loop fell back to gmin stepping at
       the crossings, and the linearity allowance of 8 matched nothing.
     - hides a failure
     - Nodesets from the code in every bench with an operating point, and a
       printed count with its bar in each.
     - ``gmin_fallbacks`` in every deck and command bench, with tcltest
       cases
   * - 39
     - The start-up deck stopped with "Timestep too small" at ff, 2.7 V,
       -40 C.
     - blocks a row
     - The deck runs at every corner and crossing.
     - ``startup`` at the four corners and in ``make crossings``
   * - 40
     - The post scripts read linearity.dat, holds.dat and run.log from the
       project root before the run folder, and a stray file was read in
       place of the run's own.
     - hides a failure
     - Post scripts read the run's own files only.
     - ``stray-files`` in ``tests/linearity.test``
   * - 41
     - About 0.2 LSB of the INL is the same in every mismatch draw, and at
       fast_hot every segment carry steps up by 0.066 LSB on average.
     - costs margin
     - Split the systematic part by runs that make one cause ideal at a
       time, then cut the largest.
     - later work, not built yet
   * - 42
     - The slowest settling is the load release from 512 to 0, and at the
       cold crossings VREFH rings after a full-scale step though its
       small-signal margin is 66 to 76 degrees.
     - costs margin
     - The buffers' large-signal recovery at light load, toward 40 ns.
     - later work, not built yet
   * - 43
     - A proposed linearity sweep drove the switch gates from ideal sources
       with the level shifters out of the netlist, which the specification
       forbids, and its eight checked codes could not see swapped shifter
       inputs.
     - blocks a row
     - Not adopted. Every swept netlist that gives a row keeps the shifters
       on transistors.
     - ``linearity`` bench as it stands
   * - 44
     - The documents called the reference inputs high impedance, yet a
       source of a few kohm costs the VREFL buffer its phase margin.
     - costs margin
     - README and datasheet bound each source to 100 ohm.
     - ``reference_loop`` bench, 100 ohm sources

Findings 15 to 21 came from a second reading of the plan and from a review of
the first circuit, in which its netlists, benches and measurement scripts were
read and the settling and linearity benches were run with and without
mismatch. The plan carries their fixes too.

Findings 22 to 24 came from a review of the landed design with the array
drawn, in which the netlists, benches, scripts, model and datasheet were
read and the settling bench was run at slow_hot. Findings 25 to 28 came from
a review of the plan's additions for drawn blocks and a second channel.
Findings 29 to 33 came from a review of the plan's power-down and drawn
reference, in which the landed cells were read and reduced decks were run.
Findings 34 to 42 came from a review of the landed design with the leg switch
and level shifter drawn, in which their layouts, merged netlists and benches
were read and the DAC was run at the CI corners, at four crossings and with
mismatch seeds that CI does not use. Finding 43 came from a review of a
proposed change to the linearity bench, which was not adopted.
