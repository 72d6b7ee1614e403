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
   * - ``rleg_LADDER_LEG``
     - array resistance of a leg, from its switch to the summing node
       (segments) or to its fine node (fine legs and termination), two units
       in series
   * - ``rhigh_LADDER_LEG``, ``rlow_LADDER_LEG``
     - switch resistance on VREFH and on VREFL, measured from the rail middle
   * - ``rrung_LADDER1`` to ``rrung_LADDER5``, ``rlink_LADDER``
     - fine ladder rungs (a unit and the rsil r/2) and the link to the
       summing node
   * - ``rwire_LADDER``
     - output wire from the summing node to the pin
   * - ``offset_h``, ``rcl_h``, ``offset_l``, ``rcl_l``
     - rail offset from its input and closed-loop output resistance of each
       buffer
   * - ``vth``, ``vwidth``
     - register bit threshold (VDDL / 2 in the benches) and the width of its
       smooth step

Extraction
----------

The ``model`` bench runs the linearity sweep of ``benches/linearity.sp``
itself, unchanged apart from its data file names, and also writes the pin of
every leg switch, the six fine nodes and summing node of each ladder, both
rail middles, both buffer outputs and both outputs. Its figures come from
the same ngspice run as the transistor INL that the model is compared with,
so a mismatch sample is the same draw in both. The data at 22 codes are
used: code 0, each fine bit alone (1 to 32) and each segment boundary (64 to
960). Between neighbouring codes of this list exactly one leg of each
ladder changes.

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
- Switches. A leg's current is its conductance times the voltage across it.
  Its switch resistance on each side is the drop from the rail middle to the
  leg's pin over that current, at the extraction code that puts the most
  current through the leg in that state.
- Output wire. The drop from the summing node to the pin over the load
  current.
- Rails. The buffer current is read across the 10.5 mohm wire from each
  buffer output to its rail middle, and the rail middle is fitted to its
  input plus offset less R_cl times that current over the 22 codes.

``model_params.txt`` in the run folder lists every parameter, one
``name value`` a line, in the model's own names. The bench then sweeps the
model over all 1024 codes in a second, model-only ngspice run, and fails
when the model misses the transistor output at any extraction code by more
than 0.05 LSB, when either span is more than 1 % off the ideal span, or when
the hold check of the transistor sweep exceeds 0.001 LSB.

.. list-table:: Figures of the ``model`` bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inl_match_lsb``
     - worst code-by-code difference between the model's INL and the
       transistors' INL, both against their own endpoint lines
   * - ``inl_lsb``, ``dnl_lsb``
     - the model's own INL and DNL
   * - ``transistor_inl_lsb``
     - the transistor INL of the same sweep
   * - ``extraction_error_lsb``
     - worst difference between model and transistors at the 22 extraction
       codes
   * - ``hold_error_lsb``
     - as in the linearity bench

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
