Crossing corners
================

The four CI corners move process, supply and temperature together in the
direction that is worst for the whole DAC. Some blocks are worst where the
parameters pull apart instead: a level shifter whose latch is fought by
slow, cold pull-downs at a high VDD and a low VDDL, a buffer whose gain
comes from fast transistors at a low supply, or resistors and capacitors
that are off to the other side from the transistors. Each block's shortest
bench is therefore run once, outside CI, at five crossings:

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

Running the crossings
---------------------

``make crossings`` runs ``scripts/crossings.tcl``. It writes
``build/crossings/crossings.toml``, which holds the five corners and the
block benches (``level_shifter``, ``leg_switch``, ``buffer_step`` and
``reference_loop`` at codes 0 and 512, and ``array``, the resistor array's
own bench), and calls ``signoff sim`` on it for
each bench and crossing, two at a time. Every printed figure goes to
``build/crossings/figures.csv``, each run's output to
``build/crossings/logs/``, and the commit and start time to
``build/crossings/run.txt``. The configuration is kept out of ``signoff/``
because CI runs every configuration there. ``tclsh scripts/crossings.tcl
BENCH`` runs one bench at every crossing.

The figures below come from one run of ``make crossings`` on commit
``c5aabed``, started on 2026-12-21 at 00:26 UTC, on the schematic netlists
with estimated wire loads. The 25 runs took about 5 minutes. The array was
added later and run alone (``tclsh scripts/crossings.tcl array`` on commit
``2810716`` with the script change uncommitted, started on 2026-12-21 at
02:34 UTC).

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

Misses against the plan
-----------------------

The level shifter reaches 10 % or 90 % of VDD at the switch gates within
1.18 ns of its input at every crossing, against the 2 ns of the plan. Both
leg-switch devices stay at or below 73.6 ohm (the pMOS at ``ss_rc_bcs``).
The plan sets the 100 ohm limit at ss, 2.7 V, 125 C, which is the CI corner
``slow_hot`` and not a crossing. Both buffers keep at least 65.4 degrees of
phase margin, against 55 degrees.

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

Solver warnings
---------------

Some runs print warnings from the kit's resistor models (rppd terminal
voltage above ``vmax``, rsil current density above ``jmax``): about 7,000
in ``buffer_step`` and 20,000 to 34,000 in ``reference_loop`` at
``ff_rc_wcs``, and a few hundred to 1,600 in ``reference_loop`` at
``ff_3v6_m40c`` and at ``ss_3v6_m40c_1v08`` code 512. Every one of them is
printed while ngspice searches for the operating point, which it finds by
gmin stepping, and none after it. The solved rails and outputs agree with
those of the other crossings.
