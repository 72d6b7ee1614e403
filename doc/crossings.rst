Crossing corners
================

The four CI corners move process, supply and temperature together in the
direction that is worst for the whole DAC. Some blocks are worst where the
parameters pull apart instead: a level shifter whose latch is fought by
slow, cold pull-downs at a high VDD and a low VDDL, a buffer whose gain
comes from fast transistors at a low supply, or resistors and capacitors
that are off to the other side from the transistors. Each block's shortest
bench is therefore run once, outside CI, at five crossings, and start-up,
settling and the whole circuit at four, where the supply and the level
shifters' two rails pull apart:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
     - VDDL
   * - ``ff_2v7_125c``
     - ff
     - 2.7 V
     - 125 C
     - typical
     - 1.32 V
   * - ``ff_3v6_m40c``
     - ff
     - 3.6 V
     - -40 C
     - typical
     - 1.32 V
   * - ``ss_3v6_m40c_1v08``
     - ss
     - 3.6 V
     - -40 C
     - typical
     - 1.08 V
   * - ``ss_rc_bcs``
     - ss
     - 3.3 V
     - 27 C
     - bcs
     - 1.2 V
   * - ``ff_rc_wcs``
     - ff
     - 3.3 V
     - 27 C
     - wcs
     - 1.32 V
   * - ``ff_2v7_m40c_1v08``
     - ff
     - 2.7 V
     - -40 C
     - typical
     - 1.08 V
   * - ``sf_2v7_125c_1v08``
     - sf
     - 2.7 V
     - 125 C
     - typical
     - 1.08 V
   * - ``fs_2v7_125c_1v08``
     - fs
     - 2.7 V
     - 125 C
     - typical
     - 1.08 V

The block benches run at the first five crossings, and the DAC benches at
the last three and at ``ss_3v6_m40c_1v08``.

Running the crossings
---------------------

``make crossings`` runs ``scripts/crossings.tcl``. It writes two
configurations into ``build/crossings/``: ``crossings.toml``, with the
schematic leaves, for the block benches (``level_shifter``, ``leg_switch``,
``buffer_step`` and ``reference_loop`` at codes 0 and 512, and ``array``, the
resistor array's own bench), and ``dac.toml``, with the drawn array,
switches and shifters extracted as in CI, for ``startup``, ``settling`` and
``whole``. It then calls ``signoff sim`` for each bench and crossing,
``CROSSING_JOBS`` at a time (2 by default). The figures of each run's
summary line go to ``build/crossings/figures.csv``, each run's output to
``build/crossings/logs/``, and the commit and start time to
``build/crossings/run.txt``. Each call rewrites ``figures.csv`` and
``run.txt``. The configurations are kept out of ``signoff/`` because CI runs
every configuration there. ``tclsh scripts/crossings.tcl BENCH`` runs one
bench at each of its crossings, and ``tclsh scripts/crossings.tcl BENCH
CROSSING`` one run. ``-j N`` in front of them runs N at a time. Each run's
post script counts the operating points that fell back to gmin stepping, as
in CI, and fails the run above 0.

The block, settling and whole-circuit figures below come from one run of
``make crossings CROSSING_JOBS=6`` on commit ``e3cc59a``, started on
2026-12-21 at 21:07 UTC. The working tree held the change to
``scripts/crossings.tcl`` that lets it take ``-j``, which ``b0eafca``
committed. Its 42 runs took about 4 minutes on six slots. The start-up
figures come from ``tclsh scripts/crossings.tcl -j 1 startup CROSSING``,
one crossing at a time, on commit ``b0eafca`` between 21:11 and 21:19 UTC,
because the first run's start-up deck stopped at two crossings (see
`Start-up`_). These runs contain the level shifter with a cascode on each
pull-down (a thin-oxide input device under a thick-oxide cascode gated at
VDDL) and the leg switch with an eight-finger nMOS. The block benches run on
the schematic netlists with estimated wire loads. The DAC benches simulate
the drawn switch with its extracted wiring (1.2 ohm for the pMOS and
1.75 ohm for the nMOS at ``slow_hot``), and the settling and whole-circuit
decks judge each time step's charge error against at least 0.1 pC
(``chgtol=1e-13``). The shifter's drawing was changed after these runs
(commit bffa112: 2 um supply tracks, and its vss port labelled on the track
alone), which moved the DAC's settling at slow_hot in CI from 52.961 ns to
52.851 ns and start-up at slow_cold from 1.787 us to 1.785 us; the DAC
crossings were not run again on that drawing.

Level shifter
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - Delay, input rising (ns)
     - 0.93
     - 0.49
     - 0.75
     - 0.80
     - 0.60
   * - Delay, input falling (ns)
     - 0.96
     - 0.51
     - 0.77
     - 0.83
     - 0.63
   * - Input to 10 % or 90 % of VDD at the switch gates (ns)
     - 1.09
     - 0.58
     - 0.93
     - 0.95
     - 0.71
   * - Output edge, 10 % to 90 % (ns)
     - 0.32
     - 0.18
     - 0.25
     - 0.29
     - 0.22
   * - VDD charge a transition (pC)
     - 1.34
     - 1.80
     - 1.62
     - 1.46
     - 1.63
   * - VDD current after an edge (nA)
     - 106.1
     - 30.0
     - 32.9
     - 40.4
     - 38.8

The VDD charge is the larger of the rising and the falling transition, which
differ by at most 0.002 pC. The current after an edge is the larger of two
averages, 13 ns to 15 ns after the input rises and 20 ns to 25 ns after it
falls. It reads well above the leakage of a settled cell, because the off
input device's cascode node is still creeping up to its level then (see
``design_notes.rst``).

Leg switch
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - pMOS on-resistance (ohm)
     - 61.9
     - 45.6
     - 65.5
     - 73.6
     - 52.0
   * - nMOS on-resistance (ohm)
     - 69.7
     - 28.3
     - 32.3
     - 45.0
     - 39.0
   * - Gate charge, rising edge (pC)
     - 0.73
     - 0.96
     - 0.88
     - 0.80
     - 0.88
   * - VREFH charge, falling gate (pC)
     - 0.50
     - 0.61
     - 0.56
     - 0.51
     - 0.56
   * - VREFL charge, rising gate (pC)
     - -0.25
     - -0.36
     - -0.33
     - -0.29
     - -0.32

Reference rails under an 8 pC step
----------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - VREFH dip (mV)
     - 152.7
     - 136.1
     - 138.5
     - 149.5
     - 137.5
   * - VREFL rise (mV)
     - 145.8
     - 122.3
     - 123.2
     - 135.0
     - 129.4
   * - VREFH back within 0.7 mV (ns)
     - 47.1
     - 40.8
     - 38.6
     - 38.8
     - 37.9
   * - VREFL back within 0.7 mV (ns)
     - 41.3
     - 30.0
     - 25.5
     - 31.2
     - 29.2
   * - VREFH error 100 ns after the step (mV)
     - 0.003
     - 0.000
     - 0.001
     - 0.000
     - 0.003
   * - VREFL error 100 ns after the step (mV)
     - 0.002
     - 0.000
     - 0.000
     - 0.000
     - 0.002

Reference buffer loops at code 0
--------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - VREFH phase margin (deg)
     - 71.0
     - 65.5
     - 70.0
     - 68.1
     - 70.8
   * - VREFH unity-gain frequency (MHz)
     - 18.7
     - 32.4
     - 29.0
     - 23.5
     - 26.6
   * - VREFH DC loop gain (dB)
     - 83.1
     - 89.6
     - 89.6
     - 87.7
     - 88.5
   * - VREFH closed-loop output resistance (ohm)
     - 0.47
     - 0.23
     - 0.24
     - 0.30
     - 0.29
   * - VREFH (V)
     - 2.10031
     - 2.10015
     - 2.10009
     - 2.10012
     - 2.10019
   * - VREFL phase margin (deg)
     - 76.2
     - 77.1
     - 79.3
     - 74.6
     - 82.3
   * - VREFL unity-gain frequency (MHz)
     - 17.1
     - 30.9
     - 28.3
     - 22.8
     - 23.2
   * - VREFL DC loop gain (dB)
     - 74.5
     - 77.7
     - 78.5
     - 77.4
     - 76.8
   * - VREFL closed-loop output resistance (ohm)
     - 0.57
     - 0.30
     - 0.28
     - 0.34
     - 0.38
   * - VREFL (V)
     - 0.59957
     - 0.59968
     - 0.59987
     - 0.59988
     - 0.59966

Reference buffer loops at code 512
----------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - VREFH phase margin (deg)
     - 84.1
     - 67.6
     - 76.6
     - 81.4
     - 74.9
   * - VREFH unity-gain frequency (MHz)
     - 20.7
     - 43.7
     - 37.3
     - 26.6
     - 35.0
   * - VREFH DC loop gain (dB)
     - 70.5
     - 76.7
     - 76.5
     - 74.3
     - 75.6
   * - VREFH closed-loop output resistance (ohm)
     - 0.30
     - 0.15
     - 0.16
     - 0.18
     - 0.19
   * - VREFH (V)
     - 2.09989
     - 2.09993
     - 2.09986
     - 2.09982
     - 2.09994
   * - VREFL phase margin (deg)
     - 86.1
     - 87.0
     - 89.3
     - 84.8
     - 92.0
   * - VREFL unity-gain frequency (MHz)
     - 17.4
     - 33.7
     - 30.2
     - 23.3
     - 24.6
   * - VREFL DC loop gain (dB)
     - 67.8
     - 71.7
     - 72.3
     - 70.5
     - 70.6
   * - VREFL closed-loop output resistance (ohm)
     - 0.31
     - 0.17
     - 0.16
     - 0.19
     - 0.22
   * - VREFL (V)
     - 0.60004
     - 0.59994
     - 0.60012
     - 0.60021
     - 0.59997

Resistor array
--------------

The ``array`` bench drives the 44 leg pins of the schematic array through
85 ohm each, the switch resistance at ``slow_hot``, and sweeps all 1024
codes without mismatch. The crossing configuration gives the array no
layout, so these runs are on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - INL (LSB)
     - 0.0129
     - 0.1351
     - 0.1351
     - 0.1260
     - 0.0520
   * - DNL (LSB)
     - 0.0138
     - 0.1442
     - 0.1442
     - 0.1344
     - 0.0554

The cold and the low-sheet crossings read about ten times the hot one
because the rsil r/2 trims in the rungs follow the switch resistance over
temperature, while this bench keeps 85 ohm at every crossing. Every figure
is far inside the 1.5 LSB of ``array_inl``.

Start-up
--------

``startup`` ramps VDD over 1 us with VDDL 1 us behind it and reset held,
and reports when both rails and both outputs hold their code-512 values.
With its former 2 ns step it stopped at ``ff_2v7_m40c_1v08`` (see
``design_notes.rst``), so the step is limited to 1.5 ns. Unlike the
settling, whole-circuit, supply-span and power decks, the start-up deck
keeps ngspice's default charge tolerance (0.01 pC). With 0.1 pC, in the run
on ``e3cc59a``, it stopped with "Timestep too small" at the VDDL ramp at
``ff_2v7_m40c_1v08`` (1.614 us) and ``ss_3v6_m40c_1v08`` (1.757 us). With
the default it runs at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_m40c_1v08``
     - ``sf_2v7_125c_1v08``
     - ``fs_2v7_125c_1v08``
     - ``ss_3v6_m40c_1v08``
   * - Ready (us)
     - 1.671
     - 1.679
     - 1.622
     - 1.812
   * - VREFH held (V)
     - 2.1000
     - 2.0999
     - 2.0998
     - 2.0999
   * - VREFL held (V)
     - 0.6000
     - 0.6002
     - 0.6001
     - 0.6001
   * - Codes 0 and 1023, span against ideal (%)
     - 0.0397
     - 0.0248
     - 0.0313
     - 0.0151
   * - Code 512 against the line (LSB)
     - 0.0197
     - 0.0224
     - 0.0184
     - 0.0059
   * - Fallbacks
     - 0
     - 0
     - 0
     - 0

Settling
--------

The settling sequence of the CI bench, on the drawn leaves. As at the CI
corners, the slowest step is the load release from 512 to 0, and the hot
crossings with one slow device type are the slowest:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_m40c_1v08``
     - ``sf_2v7_125c_1v08``
     - ``fs_2v7_125c_1v08``
     - ``ss_3v6_m40c_1v08``
   * - 512 to 0 (ns)
     - 37.6
     - 49.9
     - 49.7
     - 39.7
   * - 0 to 1023 (ns)
     - 34.2
     - 40.8
     - 32.9
     - 35.1
   * - 1023 to 0 (ns)
     - 34.3
     - 33.5
     - 32.8
     - 35.2
   * - 0 to 511 (ns)
     - 12.2
     - 13.3
     - 13.3
     - 12.4
   * - 511 to 512 (ns)
     - 8.9
     - 9.7
     - 9.8
     - 9.3
   * - 512 to 511 (ns)
     - 8.7
     - 9.5
     - 9.5
     - 8.9
   * - Rail dip (mV)
     - 188.5
     - 182.8
     - 192.8
     - 206.3
   * - Rail error 100 ns after the step (mV)
     - 0.010
     - 0.050
     - 0.044
     - 0.012
   * - Fallbacks
     - 0
     - 0
     - 0
     - 0

Whole circuit
-------------

The whole circuit with its logic at 5 MS/s, error at the end of each period
against the line of the run's own settled codes:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_m40c_1v08``
     - ``sf_2v7_125c_1v08``
     - ``fs_2v7_125c_1v08``
     - ``ss_3v6_m40c_1v08``
   * - Error at the end of a period (LSB)
     - 0.099
     - 0.152
     - 0.163
     - 0.091
   * - Complement error (LSB)
     - 0.015
     - 0.025
     - 0.025
     - 0.015
   * - Span error (%)
     - 0.0397
     - 0.0247
     - 0.0313
     - 0.0150
   * - Fallbacks
     - 0
     - 0
     - 0
     - 0

Misses against the plan
-----------------------

The level shifter reaches 10 % or 90 % of VDD at the switch gates within
1.09 ns of its input at every crossing, against the 2 ns of the plan. The
highest leg-switch on-resistance is 73.6 ohm (the pMOS at ``ss_rc_bcs``).
The plan sets the 100 ohm limit at ss, 2.7 V, 125 C, which is the CI corner
``slow_hot`` and not a crossing. The lowest phase margin is 65.5 degrees
(VREFH at ``ff_3v6_m40c``, code 0), against 55 degrees. At the DAC
crossings the slowest step settles in 49.9 ns (``sf_2v7_125c_1v08``,
against 120 ns), start-up is ready by 1.812 us (``ss_3v6_m40c_1v08``,
against 10 us), and the whole circuit stays within 0.163 LSB at the end of a
period (``fs_2v7_125c_1v08``, against 1.5 LSB).

The buffers' unity-gain frequency misses the plan's 20 MHz to 30 MHz at four
of the five crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREFH, code 0
     - VREFH, code 512
     - VREFL, code 0
     - VREFL, code 512
   * - ``ff_2v7_125c``
     - 18.7 MHz (low)
     - 20.7 MHz
     - 17.1 MHz (low)
     - 17.4 MHz (low)
   * - ``ff_3v6_m40c``
     - 32.4 MHz (high)
     - 43.7 MHz (high)
     - 30.9 MHz (high)
     - 33.7 MHz (high)
   * - ``ss_3v6_m40c_1v08``
     - 29.0 MHz
     - 37.3 MHz (high)
     - 28.3 MHz
     - 30.2 MHz (high)
   * - ``ss_rc_bcs``
     - 23.5 MHz
     - 26.6 MHz
     - 22.8 MHz
     - 23.3 MHz
   * - ``ff_rc_wcs``
     - 26.6 MHz
     - 35.0 MHz (high)
     - 23.2 MHz
     - 24.6 MHz

The frequency follows the cold corners up and the hot corners down, as at
the CI corners, where ``buffer_ugf`` in ``signoff/pending`` already lists
14.4 MHz to 40.5 MHz. The circuits were not changed for these misses.

Operating points
----------------

Before the benches started their operating points from the levels that
their code asks for (``benches/start_*.inc``), many crossings fell back to
dynamic gmin stepping on the way, with up to 59,445 resistor ``vmax``
warnings a run (``reference_loop`` at ``ss_3v6_m40c_1v08``, code 512). The
counts below are fallbacks a run, before (commit ``db66990``, the register
benches cut to their operating point, counted from each run's log) and now
(the runs above). ``reference_loop`` solves its operating point five times
a run, once for each ac sweep as well. The level shifter's summary line is
cut short before its count, so its count is read from each run's
``post.log``.

.. list-table::
   :header-rows: 1

   * - Bench
     - ``ff_2v7_125c``
     - ``ff_3v6_m40c``
     - ``ss_3v6_m40c_1v08``
     - ``ss_rc_bcs``
     - ``ff_rc_wcs``
   * - ``level_shifter``
     - 0, 0
     - 0, 0
     - 1, 0
     - 0, 0
     - 0, 0
   * - ``leg_switch``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``buffer_step``
     - 0, 0
     - 1, 0
     - 0, 0
     - 0, 0
     - 1, 0
   * - ``reference_loop``, code 0
     - 0, 0
     - 5, 0
     - 0, 0
     - 0, 0
     - 5, 0
   * - ``reference_loop``, code 512
     - 0, 0
     - 0, 0
     - 5, 0
     - 5, 0
     - 5, 0

.. list-table::
   :header-rows: 1

   * - Bench
     - ``ff_2v7_m40c_1v08``
     - ``sf_2v7_125c_1v08``
     - ``fs_2v7_125c_1v08``
     - ``ss_3v6_m40c_1v08``
   * - ``settling``
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - ``whole``
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - ``startup``
     - stopped, 0
     - 0, 0
     - 0, 0
     - 0, 0

The array bench sweeps its codes without an operating point of its own and
fell back nowhere. ``startup`` starts from 0 V with ``uic`` and solves no
operating point, so its count stays 0 by construction, and the log is still
read for a run that stops short. No run printed a resistor warning.
