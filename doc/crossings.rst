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
``whole``. It then calls ``signoff sim`` for each bench and crossing, two at
a time. Every printed figure goes to ``build/crossings/figures.csv``, each
run's output to ``build/crossings/logs/``, and the commit and start time to
``build/crossings/run.txt``. The configurations are kept out of ``signoff/``
because CI runs every configuration there. ``tclsh scripts/crossings.tcl
BENCH`` runs one bench at each of its crossings, and ``tclsh
scripts/crossings.tcl BENCH CROSSING`` one run. Each run's post script
counts the operating points that fell back to gmin stepping, as in CI, and
fails the run above 0.

The block figures below come from one run of ``make crossings`` on commit
``c5aabed``, started on 2026-12-21 at 00:26 UTC, on the schematic netlists
with estimated wire loads. The 25 runs took about 5 minutes. The array was
added later and run alone (``tclsh scripts/crossings.tcl array`` on commit
``2810716`` with the script change uncommitted, started on 2026-12-21 at
02:34 UTC). The DAC figures and the fallback counts after the fix come from
``taskset -c 6,7 make crossings`` on commit ``19f4a92``, started on 2026-12-21 at
20:03 UTC, whose 42 runs all passed in 26 minutes beside other work on the
same two cores. Its block runs repeat the tables below where they were
compared (shifter reach, pMOS on-resistance, VREFH dip, VREFH phase margin
at code 0, VREFH unity-gain frequency at code 512 and array INL) within
0.5 mV, 0.2 MHz and 0.1 degree. The leaves were being redrawn on other
branches at the time, so the DAC figures belong to the leaves of ``19f4a92``
(those of ``db66990``) and must be rerun with the new ones.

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
     - 0.95
     - 0.55
     - 1.02
     - 0.96
     - 0.66
   * - Delay, input falling (ns)
     - 0.97
     - 0.57
     - 0.99
     - 0.96
     - 0.68
   * - Input to 10 % or 90 % of VDD at the switch gates (ns)
     - 1.18
     - 0.68
     - 1.15
     - 1.12
     - 0.82
   * - Output edge, 10 % to 90 % (ns)
     - 0.36
     - 0.20
     - 0.29
     - 0.34
     - 0.24
   * - VDD charge a transition (pC)
     - 1.09
     - 1.47
     - 1.38
     - 1.22
     - 1.33
   * - Static VDD current (pA)
     - 5682
     - 41
     - 0.044
     - 0.87
     - 89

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
     - 69.0
     - 28.2
     - 32.2
     - 44.6
     - 38.7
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
     - 0.52
     - 0.56
   * - VREFL charge, rising gate (pC)
     - -0.25
     - -0.36
     - -0.33
     - -0.30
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
     - 152.2
     - 135.8
     - 138.1
     - 148.8
     - 137.1
   * - VREFL rise (mV)
     - 145.3
     - 122.1
     - 123.0
     - 134.7
     - 129.0
   * - VREFH back within 0.7 mV (ns)
     - 47.2
     - 40.8
     - 34.2
     - 38.9
     - 38.0
   * - VREFL back within 0.7 mV (ns)
     - 41.4
     - 30.1
     - 25.7
     - 31.3
     - 29.4
   * - VREFH error 100 ns after the step (mV)
     - 0.003
     - 0.001
     - 0.001
     - 0.000
     - 0.004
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
     - 70.9
     - 65.4
     - 70.0
     - 68.0
     - 70.7
   * - VREFH unity-gain frequency (MHz)
     - 18.7
     - 32.3
     - 28.9
     - 23.4
     - 26.5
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
     - 2.10011
     - 2.10019
   * - VREFL phase margin (deg)
     - 76.1
     - 76.9
     - 79.1
     - 74.4
     - 82.1
   * - VREFL unity-gain frequency (MHz)
     - 17.1
     - 30.8
     - 28.2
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
     - 84.0
     - 67.7
     - 76.6
     - 81.2
     - 75.0
   * - VREFH unity-gain frequency (MHz)
     - 20.7
     - 43.5
     - 37.1
     - 26.6
     - 34.8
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
     - 86.0
     - 86.8
     - 89.2
     - 84.6
     - 91.8
   * - VREFL unity-gain frequency (MHz)
     - 17.4
     - 33.6
     - 30.1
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
     - 0.126
     - 0.052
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
``design_notes.rst``). With 1.5 ns it runs at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_2v7_m40c_1v08``
     - ``sf_2v7_125c_1v08``
     - ``fs_2v7_125c_1v08``
     - ``ss_3v6_m40c_1v08``
   * - Ready (us)
     - 1.673
     - 1.679
     - 1.614
     - 1.825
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
     - 0.0398
     - 0.0248
     - 0.0314
     - 0.0151
   * - Code 512 against the line (LSB)
     - 0.0223
     - 0.0260
     - 0.0220
     - 0.0090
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
     - 37.8
     - 50.1
     - 49.8
     - 40.3
   * - 0 to 1023 (ns)
     - 34.1
     - 41.0
     - 33.7
     - 35.0
   * - 1023 to 0 (ns)
     - 34.0
     - 40.6
     - 33.6
     - 35.0
   * - 0 to 511 (ns)
     - 12.4
     - 13.5
     - 13.6
     - 12.7
   * - 511 to 512 (ns)
     - 8.9
     - 9.9
     - 9.9
     - 9.3
   * - 512 to 511 (ns)
     - 8.7
     - 9.7
     - 9.6
     - 9.4
   * - Rail dip (mV)
     - 185.3
     - 184.3
     - 188.5
     - 222.8
   * - Rail error 100 ns after the step (mV)
     - 0.015
     - 0.054
     - 0.048
     - 0.017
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
     - 0.098
     - 0.150
     - 0.161
     - 0.089
   * - Complement error (LSB)
     - 0.015
     - 0.025
     - 0.025
     - 0.015
   * - Span error (%)
     - 0.0398
     - 0.0248
     - 0.0313
     - 0.0151
   * - Fallbacks
     - 0
     - 0
     - 0
     - 0

Misses against the plan
-----------------------

The level shifter reaches 10 % or 90 % of VDD at the switch gates within
1.18 ns of its input at every crossing, against the 2 ns of the plan. Both
leg-switch devices stay at or below 73.6 ohm (the pMOS at ``ss_rc_bcs``).
The plan sets the 100 ohm limit at ss, 2.7 V, 125 C, which is the CI corner
``slow_hot`` and not a crossing. Both buffers keep at least 65.4 degrees of
phase margin, against 55 degrees. At the DAC crossings the outputs settle
within 50.1 ns (``sf_2v7_125c_1v08``, against 120 ns), start-up is ready
within 1.83 us (``ss_3v6_m40c_1v08``, against 10 us), and the whole circuit
stays within 0.161 LSB at the end of a period (``fs_2v7_125c_1v08``,
against 1.5 LSB).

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
     - 32.3 MHz (high)
     - 43.5 MHz (high)
     - 30.8 MHz (high)
     - 33.6 MHz (high)
   * - ``ss_3v6_m40c_1v08``
     - 28.9 MHz
     - 37.1 MHz (high)
     - 28.2 MHz
     - 30.1 MHz (high)
   * - ``ss_rc_bcs``
     - 23.4 MHz
     - 26.6 MHz
     - 22.8 MHz
     - 23.3 MHz
   * - ``ff_rc_wcs``
     - 26.5 MHz
     - 34.8 MHz (high)
     - 23.2 MHz
     - 24.6 MHz

The frequency follows the cold corners up and the hot corners down, as at
the CI corners, where ``buffer_ugf`` in ``signoff/pending`` already lists
14.5 MHz to 40.5 MHz. The circuits were not changed for these misses.

Operating points
----------------

Before the DAC benches started their operating points from the levels that
their code asks for (``benches/start_*.inc``), many crossings fell back to
dynamic gmin stepping on the way, with up to 59,445 resistor ``vmax``
warnings a run (``reference_loop`` at ``ss_3v6_m40c_1v08``, code 512). The
counts below are fallbacks a run, before (commit ``db66990``, the register
benches cut to their operating point, counted from each run's log) and
after (the run of ``19f4a92``). ``reference_loop`` solves its operating
point five times a run, once for each ac sweep as well.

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
did not change, and it fell back nowhere in the run of ``19f4a92``.
``startup`` starts from 0 V with ``uic`` and solves no operating point, so
its count stays 0 by construction, and the log is still read for a run that
stops short. No run of ``19f4a92`` printed a resistor warning.
