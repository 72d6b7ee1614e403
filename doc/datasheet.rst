possum-ladder datasheet
=======================

possum-ladder is a 10-bit differential voltage DAC for IHP SG13G2. It sets
the offset-cancel and excitation levels of a sensor channel at up to
5 MS/s, from an analog supply of 2.7 V to 3.6 V and a 1.2 V logic rail, over
-40 C to 125 C. Two 4/6 segmented R-2R ladders hang between two buffered
reference rails. The N ladder always holds the complement of the P ladder's
code, so the differential output is

.. code-block:: text

    OUTP - OUTN = G (VREFH - VREFL) (2 CODE - 1023) / 1024

with G the gain that the ladders' output resistance (about 630 ohm) leaves
under the 200 kohm loads. One LSB is 2.93 mV differential. Nothing is
trimmed. The fifteen unit segments of each ladder are placed in random-walk
order, with the P and N units interleaved, so that a linear resistor
gradient averages out instead of accumulating.

Block diagram
-------------

.. code-block:: text

    CODE[9:0] CLK RST_N (VDDL)
        |
    dac_logic            4-to-15 thermometer decoder, then one 21-bit register
        |  therm[15:1] fine[5:0]   (VDDL)
    level_shifter x21    VDDL to VDD, outputs g and gb
        |  gb to the P legs, g to the N legs
    leg_switch x44       pMOS from VREFH, nMOS from VREFL (42 legs, 2 terminations)
        |
    rdac_array           P and N ladders, 100 rppd units and dummies  --> OUTP, OUTN
        ^ VREFH rail (27 pF)          ^ VREFL rail (27 pF)
    vref_hi_buffer <- VREFH_IN    vref_lo_buffer <- VREFL_IN
        ^                             ^
        +--------- bias_tree <- IBIAS +

CODE is taken on the rising edge of CLK. The decoder sits ahead of the
register, so all 21 switch bits move on the same edge. RST_N is
asynchronous and loads code 512, at which the differential output is half
an LSB.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 2.7 V to 3.6 V
     - analog supply and ground
   * - VDDL
     - supply
     - 1.08 V to 1.32 V
     - logic rail, independent of VDD
   * - CLK
     - input
     - VDDL levels, up to 5 MHz
     - update clock
   * - RST_N
     - input
     - VDDL levels
     - asynchronous reset, low active, loads code 512
   * - CODE[9:0]
     - input
     - VDDL levels
     - offset-binary code
   * - IBIAS
     - input
     - about 0.8 V
     - 10 uA sunk into the pin
   * - VREFH_IN, VREFL_IN
     - input
     - 2.1 V and 0.6 V
     - reference inputs into MOS gates, no DC current, each driven from at
       most 100 ohm
   * - OUTP, OUTN
     - output
     - 0.6 V to 2.1 V
     - ladder outputs, each loaded by 2 pF and 200 kohm to 1.35 V

Operating conditions
--------------------

Every figure below holds for the conditions in this table, which are the
conditions the testbenches apply.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VDD
     - 2.7 V to 3.6 V (corners tt 3.3 V, slow 2.7 V, fast 3.6 V)
   * - VDDL
     - 1.08 V to 1.32 V (1.2 V at tt, 1.08 V at the slow corners, 1.32 V at
       fast_hot)
   * - Temperature
     - -40 C to 125 C
   * - References
     - 2.1 V and 0.6 V, each from a source of at most 100 ohm (transient
       and loop-gain benches), or 1 kohm in the DC sweeps
   * - Bias
     - 10 uA into IBIAS
   * - Loads
     - 2 pF and 200 kohm to 1.35 V on each output
   * - Code and clock
     - code through 100 ohm and clock through 50 ohm, with 0.5 ns edges,
       clock up to 5 MHz

The reference inputs draw no DC current, but the buffers' phase margin falls
as the source resistance rises, most in the VREFL buffer, so drive each input
from at most 100 ohm, the source of the loop-gain bench.

The four corners of sign-off are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V,
-40 C, resistors and capacitors worst), slow_hot (ss, 2.7 V, 125 C,
resistors best and capacitors worst) and fast_hot (ff, 3.6 V, 125 C).
Each block's shortest bench was also run once, outside CI, at five
crossings of these ranges, and start-up, settling and the whole circuit at
four more (``make crossings``, see ``crossings.rst``).

Device ratings
--------------

The analog blocks use the kit's sg13_hv MOS devices. The header of the
kit's hv model file gives a maximum drain-source voltage of 3.3 V, and the
model cards set the limits of the kit's safe-operating-area check lower:
3.0 V for VGS, VGD, VGB and VDS, and 1.6 V for VDB and VSB. The check
(``SWSOA``) is off in the kit's files, so no ordinary run reports anything.
The specification runs these devices from VDD of 2.7 V to 3.6 V, and a level
shifter or an nMOS leg switch holds the full VDD between gate and source,
gate and body, or drain and source. At 3.6 V that is 0.6 V above the cards'
limits, and at the typical 3.3 V it is 0.3 V above. The kit gives no
lifetime figure for that condition, and none was simulated. The logic, the
kit buffers and the level shifters' input inverters use sg13_lv devices on
VDDL (up to 1.32 V), which stay within their cards' 1.6 V limits. So do the
level shifters' input devices, which sit under thick-oxide cascodes gated at
VDDL, so their drains stay below 1.0 V.

A level shifter's latch nodes stay within about 0.16 V of the rails through
the input edge. In the ``level_shifter`` bench on the schematic they stay
between -0.065 V and VDD + 0.045 V at the four corners and at ss, 3.6 V,
-40 C with VDDL at 1.08 V (``doc/design_notes.rst``, "Level shifter latch
nodes past the rails"). The drawn shifter, extracted with its wire
resistance, stays between -0.150 V and VDD + 0.008 V at the four corners in
the CI run of commit 0f94e9e, and between -0.130 V and VDD + 0.008 V at ss,
3.6 V, -40 C with VDDL at 1.08 V, where it reaches in 1.20 ns (``signoff sim
signoff/level_shifter.toml level_shifter --corner slow_cold --at vdd=3.6 --at
vdd_logic=1.08`` on the same drawing before it was committed in bffa112).

``make soa`` runs the settling sequence (full-scale steps both ways and the
steps around mid-scale, with the logic) at fast_hot (ff, 3.6 V, 125 C) with
``SWSOA=1`` on the schematics, and lists every device that the check
reports. In the run of commit 9cfe886 the check reported 433 devices, all
sg13_hv:

.. list-table::
   :header-rows: 1

   * - Block
     - Devices reported
     - Worst reported voltage (card limit)
   * - level_shifter
     - all 16 hv devices of each of the 21 shifters
     - VGS, VGD, VGB and VDS 3.72 V (3.0 V), VDB 3.76 V (1.6 V)
   * - leg_switch
     - both devices of each of the 44 switches
     - nMOS VGB 3.66 V, VGS and VGD 3.08 V (3.0 V), nMOS VDB 2.48 V and
       pMOS VDB 1.68 V (1.6 V)
   * - vref_hi_buffer
     - 4 devices
     - VDB 3.07 V (1.6 V)
   * - vref_lo_buffer
     - 2 devices
     - VDS 3.08 V (3.0 V), VDB 3.08 V (1.6 V)
   * - bias_tree
     - 3 devices
     - VDB 2.72 V (1.6 V)

The check reports at every Newton iterate, so each figure above is an upper
bound on the voltage of the solution itself. The same run saves every node
of one level shifter (bit t1): its latch nodes swing from -0.06 V to 3.65 V
during a flip, its cascode nodes from -0.06 V to 0.99 V, and its outputs g
and gb from -0.02 V to 3.67 V, against a VDD of 3.6 V at the source.

Performance
-----------

The table gives the worst figure of each row over its corners, mismatch
samples, codes and temperatures, from the CI run named under `Sources of
the figures`_. Every row on transistors simulates the resistor array, the
leg switches and the level shifters as extracted from their drawn layouts
(the array and the shifters with capacitance only, the switches with their
wire resistance too, each device's parallel fingers merged) and the buffers
and bias tree as schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - DNL, 10 fixed-seed mismatch samples a corner
     - 0.75 LSB
     - 0.176 LSB
     - fast_hot
     - transistors
   * - Missing codes
     - 0
     - 0
     - every run
     - transistors
   * - INL, 10 fixed-seed mismatch samples a corner
     - 1.5 LSB (1.0 LSB stretch)
     - 0.325 LSB
     - slow_hot
     - transistors
   * - INL with a 1 % linear sheet gradient across the drawn array, no
       mismatch, OUTP - OUTN
     - 1.0 LSB
     - 0.125 LSB
     - tt
     - transistors
   * - INL of the change that the same gradient makes in OUTP alone or
       OUTN alone, in an output's own LSB of 1.465 mV
     - 1.0 LSB
     - 0.447 LSB
     - tt, gradient along x
     - transistors
   * - Complement error, all 512 code pairs, 10 mismatch samples a corner
     - 0.5 LSB
     - 0.309 LSB
     - slow_hot
     - transistors
   * - Step settled to 1 LSB (six steps, among them full scale both ways
       and one LSB each way across mid-scale)
     - 120 ns
     - 52.9 ns
     - slow_hot
     - transistors
   * - Phase margin of the VREFH buffer at codes 0 and 512
     - 55 deg
     - 66.1 deg
     - fast_hot, code 0
     - transistors
   * - Phase margin of the VREFL buffer at codes 0 and 512
     - 55 deg
     - 70.8 deg
     - fast_hot, code 0
     - transistors
   * - Full-scale shift as VDD spans 2.7 V to 3.6 V, at -40 C and 125 C
     - 1 LSB
     - 0.037 LSB
     - fast_hot, -40 C
     - transistors
   * - VDD current at mid-scale, 3.3 V
     - 5 mA
     - 3.75 mA
     - tt
     - transistors
   * - Whole circuit with its logic at 5 MS/s, error at the end of a period
     - 1.0 LSB at tt, 1.5 LSB
     - 0.101 LSB at tt, 0.193 LSB
     - slow_hot
     - transistors
   * - Complemented code gives the negated output, whole circuit
     - 0.5 LSB
     - 0.028 LSB
     - slow_hot
     - transistors
   * - Start-up to ready, VDDL 1 us behind VDD, reset held
     - 10 us
     - 1.79 us
     - slow_cold
     - transistors
   * - Model INL against transistor INL, code by code, 3 mismatch samples,
       switches and rails predicted from block runs
     - 0.25 LSB
     - 0.044 LSB
     - tt, sample 3
     - model and transistors
   * - SFDR, 300 kHz full-scale sine at 5 MS/s (stretch)
     - 60 dB
     - 73.0 dB
     - slow_hot
     - model
   * - Logic bench failures, and outputs unknown after reset
     - 0
     - 0
     - 
     - RTL in Icarus
   * - Router violations, and setup and hold slack at the slow and fast
       corners with a 5 % derate
     - 0, 0 ns
     - 0, 3.912 ns setup, 0.119 ns hold
     - hold at fast
     - routed netlist

The drawn cells are also signed off on their own in the same CI run. The
array alone, driven at its 44 leg pins through 85 ohm, gives at most
0.202 LSB of INL over 10 mismatch samples at each corner (slow_cold, limit
1.5 LSB). The extracted leg switch, with its wire resistance, passes 2.1 V
through its pMOS with at most 87.2 ohm and 0.6 V through its nMOS with at
most 84.8 ohm (slow_hot, limit 100 ohm), of which 1.2 ohm and 1.7 ohm are
wiring. The level shifter, extracted with its wire resistance and loaded by a
leg switch on each output through the gate wire, takes g and gb past 10 % and
90 % of VDD at most 1.84 ns after its input edge (slow_hot, limit 2 ns). The
DAC rows simulate the shifter from its capacitance-only extraction (see
``signoff/pending``).

Every row at every corner is in ``results.rst``, which ``make datasheet``
generates from the same CI run's ``values.csv``.

Gain and offset
---------------

The differential span from code 0 to code 1023 is 0.16 % to 0.39 % short
of the ideal 2 (VREFH - VREFL) 1023/1024 = 2.9971 V over all corners and
mismatch samples. About 0.31 % of it is the gain G = 200 kohm /
(200 kohm + 630 ohm) that the ladders' output resistance leaves under the
loads, and the rest is the rails' offset and droop and the switch
resistance. If your load differs, scale G with it. The differential offset,
the midpoint of the outputs at codes 0 and 1023, is within 0.0001 % of full
scale (3 uV), because the N ladder holds the complement of the P ladder's
code.

Over the three tt samples of the model bench, the fit to the transistor
sweep gives the buffers' offsets as -0.28 mV to +0.32 mV (VREFH) and
-0.33 mV to +0.54 mV (VREFL), and their closed-loop output resistance with
the ladders attached as 0.22 ohm and 0.26 ohm. The ``reference_loop`` block
run at code 192 gives 0.21 ohm and 0.24 ohm, and ``reference_loop`` gives
0.17 ohm to 0.56 ohm over the corners at codes 0 and 512.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Supply
     - Current
     - Source
   * - VDD, 3.3 V, code 512, tt
     - 3.75 mA
     - ``power`` bench, transient average
   * - VDDL, level shifters, static
     - 28 nA
     - ``power`` bench (the register runs in Icarus and draws nothing there)
   * - VDDL, register and decoder at 5 MHz
     - 6.0 uA (slow, 1.08 V) to 7.4 uA (fast, 1.32 V)
     - OpenROAD's power report of the routed logic, default switching activity

The ladders' share of the VDD current moves with the code. It is smallest
at codes 0 and 1023 and largest near codes 480 and 544.

Output noise
------------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the output noise is an estimate from ``.noise`` at a static
code. The ``noise`` bench (``benches/noise.sp``, no row) holds code 512 at tt
with both buffers, the extracted array and the board's loads. The register's
clock and the switching of the ladders are not in it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Differential density at 100 Hz, 1 kHz, 10 kHz
     - 15.8, 6.62, 4.82 nV/rtHz
   * - Differential density at 100 kHz, 1 MHz, 10 MHz
     - 4.60, 4.58, 4.55 nV/rtHz
   * - Differential noise, 1 kHz to 2.5 MHz (Nyquist band at 5 MS/s)
     - 6.86 uV rms, 0.0023 LSB
   * - OUTP alone, 1 kHz to 2.5 MHz
     - 9.53 uV rms
   * - Differential noise, 10 Hz to 1 GHz
     - 53.6 uV rms


The flat part is the thermal noise of the two ladders' 630 ohm output
resistance (4.57 nV/rtHz differential, sqrt(2 x 4kT x 630 ohm) at 300 K), so the rppd units do make
noise in ``.noise``. Their flicker noise passes their thermal noise below
about 1 kHz. The same netlist run with ngspice's device summary (outside
the bench) gives, at 10 kHz, 4.78 nV/rtHz from the array, 0.48 nV/rtHz from
the leg switches and under 0.03 nV/rtHz from each buffer. At mid-scale the
rails' noise reaches both outputs almost equally and cancels in the
difference, which is why OUTP alone is noisier. The figures come from
``signoff sim signoff/possum_ladder.toml noise --corner tt`` on commit
07033af (about one minute on one core).

Area
----

The drawn resistor array of both ladders, with its ring of dummies, is
170 um x 659 um (0.112 mm2), as its GDS measures. The other blocks are not
drawn yet, so the area of the whole IP is not known. The register and
decoder take 1918 um2 of standard cells in a 57.6 um x 56.7 um core after
the OpenROAD flow.

Plots
-----

Every plot is drawn by ``make plots`` (``scripts/plots.tcl`` with
gnuplot) from the run folders of the CI run named below.

.. image:: transfer.png
   :alt: Differential transfer over all 1024 codes

.. image:: inl_dnl.png
   :alt: INL and DNL over all codes at the worst mismatch sample

The transfer, INL and DNL are those of the linearity run with the largest
INL of the 40 runs (slow_hot, mismatch sample 2).

.. image:: settling.png
   :alt: Full-scale step with both rails

The full-scale step from code 0 to 1023 at slow_hot, with the dip of both
rails at the middle of the switch row.

.. image:: loop_gain.png
   :alt: Loop gain and phase of both reference buffers at codes 0 and 512

Loop gain and phase of both reference buffers at tt, broken at the follower
wire with the ladders attached, at the light (code 0) and heavy (code 512)
ends of the ladder load.

.. image:: spectrum.png
   :alt: Output spectrum of a 300 kHz full-scale sine on the model

The spectrum of 491 cycles in 8192 samples at 5 MS/s (299.7 kHz) on the
model with the slow_hot parameters, the corner with the lowest SFDR. The
largest spur is the third harmonic.

.. image:: rdac_array.png
   :alt: The drawn resistor array

The drawn resistor array (``make picture``).

Sources of the figures
----------------------

Every figure of the performance tables comes from the CI job, ``make test``
on a clean clone with an empty HOME, of commit 0f94e9e on 2026-12-21, and the
plots from ``make plots`` in that clone after the run.
signoff judged all four configurations (``signoff/possum_ladder.toml``,
``signoff/rdac_array.toml``, ``signoff/leg_switch.toml`` and
``signoff/level_shifter.toml``) as SIGNOFF PASS in that run. The model bench
runs the leg_switch and reference_loop block runs, the transistor sweep and
the model in the same job, and the spectrum bench takes the model's
parameters from a short transistor run at each corner. The noise figures
come from ``signoff sim signoff/possum_ladder.toml noise --corner tt`` on
commit 07033af, the device ratings from ``signoff sim
signoff/possum_ladder.toml soa --corner fast_hot --schematic`` (the command
of ``make soa``) on commit 9cfe886, and
the logic's power from the ``flow`` bench of the CI run. Rows that are not
met, and the plan's own figures that are not, are listed in
``signoff/pending``.
