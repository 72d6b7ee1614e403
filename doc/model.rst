Behavioural model
=================

``model/possum_ladder.va`` is a continuous-time Verilog-A model of both
ladders and both reference rails, compiled by ``make model`` with OpenVAF
into ``build/possum_ladder.osdi``. It takes the 21 register outputs
(``t1`` to ``t15``, ``b0`` to ``b5``) at VDDL levels and the two reference
inputs, and drives OUTP and OUTN, which you load in the deck with the real
2 pF and 200 kohm to 1.35 V.

Each ladder is a summing node fed by 16 branches: the 15 segment legs and
the fine R-2R ladder (six bit legs, a termination on VREFL, five rungs and a
link to the summing node). The summing node settles at the
conductance-weighted average of the branch voltages and drives its output
through the output wire. Each leg conducts from the rail that its register
bit selects, through its own array resistance plus its switch resistance on
that side (pMOS on VREFH, nMOS on VREFL). The N ladder takes the complement
of the P ladder's bits. Each rail is an internal node held at its input plus
the buffer's offset, less R_cl times the rail's current into both ladders.
A bit is read through a smooth step (``vth``, ``vwidth``), so a code change
with real edges is continuous.

Parameters
----------

Every parameter that can differ between the two ladders is its own
parameter, so that a mismatch sample is described leg by leg. ``LADDER`` is
``p`` or ``n`` and ``LEG`` is ``t1`` to ``t15``, ``b0`` to ``b5`` or
``term``.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Source in the prediction
   * - ``rleg_LADDER_LEG``
     - array resistance of a leg, from its switch to the summing node
       (segments) or to its fine node (fine legs and termination), two units
       in series
     - transistor sweep, same run
   * - ``rhigh_LADDER_LEG``, ``rlow_LADDER_LEG``
     - switch resistance on VREFH and on VREFL, measured from the rail middle
     - ``leg_switch`` block run
   * - ``rrung_LADDER1`` to ``rrung_LADDER5``, ``rlink_LADDER``
     - fine ladder rungs (a unit and the rsil r/2) and the link to the
       summing node
     - transistor sweep, same run
   * - ``rwire_LADDER``
     - output wire from the summing node to the pin
     - transistor sweep, same run
   * - ``offset_h``, ``rcl_h``, ``offset_l``, ``rcl_l``
     - rail offset from its input and closed-loop output resistance of each
       buffer
     - ``reference_loop`` block run
   * - ``vth``, ``vwidth``
     - register bit threshold (VDDL / 2 in the benches) and the width of its
       smooth step
     - fixed

Model bench
-----------

The ``model`` bench builds two parameter sets at its corner and mismatch
sample, and sweeps the model with each over all 1024 codes. The prediction
takes the array from the transistor sweep that it is then compared with, and
the switches and rails from block runs at the same corner. It is the model
that the ``model_agreement`` row judges. The fit takes every parameter from
the sweep. Because the 22 extraction codes then fix all 1024 codes by
superposition, the fit can differ from the transistors only where the
circuit leaves the model's form, as the switches' nonlinearity does. It is
printed beside the prediction to show how much of the difference the block
runs add.

Block runs
~~~~~~~~~~

The bench first runs two block benches, each as its own ngspice run on the
bench's own ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. They see the same
corner, models and cells (with the extracted array) as the sweep.

- ``benches/leg_switch.sp`` runs unchanged. Its operating point passes
  2.1 V through the pMOS and 0.6 V through the nMOS, each into 10 kohm (2R)
  returned to the other rail, which is a leg's own condition at its largest
  current. Every ``rhigh`` takes ``ron_p_ohm`` and every ``rlow`` takes
  ``ron_n_ohm``. A leg in the DAC carries between zero and that 150 uA.
  With the bench's 10 kohm raised to 1 Mohm (1.5 uA) at tt, the pMOS reads
  0.4 % less and the nMOS 0.1 % less, a few thousandths of an LSB in a
  10 kohm leg, so no correction is applied.
- ``benches/reference_loop.sp`` runs at code 192, with its loop data
  written to the run folder and its inputs and buffer outputs printed beside
  the rails. ``rcl_h`` and ``rcl_l`` are its ``rcl_hi_ohm`` and
  ``rcl_lo_ohm``, the closed-loop output resistance at 1 Hz. R_cl falls as
  the ladders load the buffer harder (0.29 ohm and 0.36 ohm at tt at code 0,
  0.19 ohm and 0.21 ohm at code 512, from
  ``signoff sim signoff/possum_ladder.toml reference_loop --corner tt`` on
  commit 8b8e15e). At code 192 the ladders draw
  0.83 mA, about the middle of their range from 0.10 mA (codes 0 and 1023)
  to 1.56 mA (near code 490), and at tt the tangent there stays within
  35 uV of the rail's DC curve over that range. Each offset is the rail's DC
  value less its input at code 192, plus R_cl times the buffer current read
  across the 10.5 mohm wire to the rail middle, so that the model's rail
  passes through the block run's at that load.

Note that each block run draws its own mismatch sample, of its own devices.
The prediction therefore knows the sample's array exactly, but not the
particular mismatch of that sample's 88 leg switches or of its two buffers.
Every leg gets the block run's switch, and each rail the block run's buffer.
Only the array conductances are per sample. A buffer's offset moves the gain
alone, and switch mismatch of a fraction of an ohm in a 10 kohm leg is worth
a few thousandths of an LSB, so the prediction can still be held to the
sample.

The rails' TopMetal1 line from the middle to each tap (0.07 ohm or
0.21 ohm) is in neither block run. The 11 switches on a tap share it, so its
drop depends on the code and no single resistance per leg can carry it. The
fit folds it into each switch at that switch's largest current (61.3 ohm to
63.9 ohm against the block run's 61.4 ohm for the pMOS at tt, 41.7 ohm to
44.1 ohm against 41.7 ohm for the nMOS), and the prediction leaves it out.

Array extraction
~~~~~~~~~~~~~~~~

The bench then runs the linearity sweep of ``benches/linearity.sp``
itself, unchanged apart from its data file names, and also writes the pin of
every leg switch, the six fine nodes and summing node of each ladder, both
rail middles, both buffer outputs and both outputs. The array comes from the
same ngspice run as the transistor INL that the model is compared with, so a
mismatch sample is the same draw in both. The data at 22 codes are used:
code 0, each fine bit alone (1 to 32) and each segment boundary (64 to 960).
Between neighbouring codes of this list exactly one leg of each ladder
changes.

- Array. Kirchhoff's current law at the six fine nodes and the summing node
  of a ladder is linear in the array's 28 conductances (22 legs, 5 rungs
  and the link). The law at the 22 codes gives 154 equations, solved by
  least squares. The load current, read across the ideal 200 kohm load,
  sets their scale. The fit is exact for a linear array, and its worst
  node current is printed.
- Segment weights. A segment's weight is its conductance
  (1 / ``rleg_LADDER_tK``) over the sum of all conductances into the
  summing node, so a longer unit in segment K moves ``rleg_LADDER_tK``
  alone. The extraction gives each leg's array resistance directly, and the
  switch resistances are kept apart from it.
- Output wire. The drop from the summing node to the pin over the load
  current.
- Switches (fit only). A leg's current is its conductance times the voltage
  across it. Its switch resistance on each side is the drop from the rail
  middle to the leg's pin over that current, at the extraction code that
  puts the most current through the leg in that state.
- Rails (fit only). The buffer current is read across the 10.5 mohm wire
  from each buffer output to its rail middle, and the rail middle is fitted
  to its input plus offset less R_cl times that current over the 22 codes.

Checks and figures
~~~~~~~~~~~~~~~~~~

``model_params_prediction.txt`` and ``model_params_fit.txt`` in the run
folder list every parameter, one ``name value`` a line, in the model's own
names. The bench fails when:

- a block run fails, or its log lacks a figure, prints one twice or prints
  one that is not a number (the sweep's values never stand in),
- a switch resistance or R_cl is not positive, a buffer current flows the
  wrong way, or a rail lies more than 10 mV (ten times a buffer's random
  offset) from its input,
- the hold check of the transistor sweep exceeds 0.001 LSB,
- the fit misses the transistor output at an extraction code by more than
  0.05 LSB,
- the transistor, fit or prediction span is more than 1 % off the ideal span.

.. list-table:: Figures of the ``model`` bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inl_match_lsb``
     - worst code-by-code difference between the prediction's INL and the
       transistors' INL, both against their own endpoint lines (the
       ``model_agreement`` row)
   * - ``inl_lsb``, ``dnl_lsb``
     - the prediction's own INL and DNL
   * - ``sweep_inl_match_lsb``
     - as ``inl_match_lsb``, for the fit
   * - ``sweep_inl_lsb``, ``sweep_dnl_lsb``
     - the fit's own INL and DNL
   * - ``transistor_inl_lsb``
     - the transistor INL of the same sweep
   * - ``ron_p_ohm``, ``ron_n_ohm``
     - switch resistances from the ``leg_switch`` block run
   * - ``offset_h_mv``, ``rcl_h_ohm``, ``offset_l_mv``, ``rcl_l_ohm``
     - offsets and R_cl from the ``reference_loop`` block run
   * - ``extraction_error_lsb``
     - worst difference between the fit and the transistors at the 22
       extraction codes
   * - ``hold_error_lsb``
     - as in the linearity bench

Results
~~~~~~~

In the CI run of commit 9a1cb8e, with the leg switches and level shifters
extracted as well, the three samples give a prediction agreement
(``inl_match_lsb``, the row) of 0.0367, 0.0400 and 0.0387 LSB and a fit
agreement (``sweep_inl_match_lsb``) of 0.0243, 0.0245 and 0.0248 LSB, against
the 0.25 LSB limit. The tables below come from the earlier runs named
under them.

The figures below come from
``signoff sim signoff/possum_ladder.toml model --corner tt --samples 3 -j 3``
and, for the nominal line, the same command with ``--samples 0``, both with
the scripts of commit f359cf9. The array is the extracted layout, and the
other cells are schematics.

.. list-table:: Parameters from the block runs at tt
   :header-rows: 1

   * - Run
     - ``ron_p_ohm``
     - ``ron_n_ohm``
     - ``offset_h_mv``
     - ``rcl_h_ohm``
     - ``offset_l_mv``
     - ``rcl_l_ohm``
   * - nominal
     - 61.370
     - 41.675
     - 0.147
     - 0.2133
     - -0.217
     - 0.2436
   * - sample 1
     - 61.257
     - 41.895
     - 0.305
     - 0.2122
     - 0.564
     - 0.2427
   * - sample 2
     - 61.069
     - 41.419
     - -0.296
     - 0.2130
     - 0.121
     - 0.2432
   * - sample 3
     - 61.521
     - 41.710
     - -0.078
     - 0.2144
     - -0.312
     - 0.2449

.. list-table:: Agreement with the transistors at tt, in LSB
   :header-rows: 1

   * - Run
     - ``inl_match_lsb`` (prediction)
     - ``sweep_inl_match_lsb`` (fit)
     - prediction INL / DNL
     - fit INL / DNL
     - transistor INL
   * - nominal
     - 0.0363
     - 0.0245
     - 0.0903 / 0.0471
     - 0.1090 / 0.0455
     - 0.1246
   * - sample 1
     - 0.0371
     - 0.0243
     - 0.1264 / 0.0717
     - 0.1492 / 0.0686
     - 0.1623
   * - sample 2
     - 0.0383
     - 0.0245
     - 0.2697 / 0.1710
     - 0.2785 / 0.1645
     - 0.2958
   * - sample 3
     - 0.0415
     - 0.0248
     - 0.1914 / 0.0693
     - 0.2167 / 0.0621
     - 0.2291

The prediction meets the specification's 0.25 LSB on every sample, with
0.0415 LSB at worst. It reads about 0.03 LSB less INL than the transistors
at their worst code on every sample, where the fit reads 0.01 LSB to
0.02 LSB less. The extra difference comes from the rails' shared line, which
the fit folds into its switches, and from R_cl, which the fit takes as a
line through all 22 codes (0.224 ohm and 0.259 ohm in the nominal run,
against 0.213 ohm and 0.244 ohm at code 192).

Sine bench
----------

The ``spectrum`` bench takes the model's parameters at its corner from a
short transistor run of the same circuit: a swept index steps the code
through the 22 extraction codes in half codes, with the linearity bench's
holds, and codes 0, 512 and 960 are then solved again with every hold off
(``hold_error_lsb``, at most 0.001 LSB of the ideal LSB). The model then runs
a transient of 8192 periods of 200 ns. The code of period n is
round(511.5 + 511.5 sin(2 pi 491 n / 8192)), applied through 1 kohm with
2 ns edges at the start of the period. The differential output is read 1 ns
before each period ends and written to ``spectrum.dat`` as ``time vdiff``.
Each sample must lie within 0.02 LSB of the model's static output at its
code (``settled_error_lsb``). The amplitude passed to ``scripts/spectrum.tcl``
is the one that the codes ask for, half the ideal span of 2.9971 V, so a model
whose level is more than 5 % off fails. At tt the fundamental comes out
0.31 % low, the gain that the output resistance leaves under the loads
(``signoff sim signoff/possum_ladder.toml spectrum --corner tt`` on a
working copy of commit ff13b53 with this amplitude, SFDR 77.05 dB as in CI).
