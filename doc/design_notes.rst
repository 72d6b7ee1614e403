Design notes
============

Each entry is a failure met while the first cut was designed, with its
cause and the fix that is now in the design. The figures come from the
block benches named in each entry (``level_shifter``, ``reference_loop``,
``buffer_step``, ``linearity``, ``settling``, ``startup``), run with
``signoff sim`` at the corner given, on the design of that moment.

Level shifter too slow at the slow corners
------------------------------------------

The first level shifter (latch pull-ups 0.5 um / 1 um, pull-downs 5 um and
two output stages starting at 1.5 um / 3 um) reached the rails 1.82 ns after
its input at ``slow_cold`` and about 2.0 ns at ``slow_hot``. The weak pMOS
was charging a heavily loaded latch node. The pull-ups are now
0.8 um / 0.6 um, the pull-downs were widened to 12 um to keep twice the
needed strength at ss, -40 C, VDD 3.6 V, VDDL 1.08 V, and the output has a
three-stage taper with a small first stage. ``slow_hot`` now reaches the
rail in 1.63 ns.

Parameters inside a control block
---------------------------------

``{param}`` braces are not expanded inside ``.control``, so every measure
that used them failed. Decks read supply values from nodes, or compare
against fixed thresholds that hold over the whole supply range (the code
pins are read at 0.45 V, below the lowest VDDL/2).

No two-argument min or max in the control language
--------------------------------------------------

ngspice's ``max()`` in ``let`` returns the largest element of one vector.
The worst of two figures is taken with ``if`` or with ``vecmax`` over a
vector.

Bit order of d_cosim with Icarus
--------------------------------

With Icarus, d_cosim maps the first node in the brackets to the most
significant bit of the module's vector, not to bit 0. The first transient
run loaded the wrong reset code. ``benches/logic_front.inc`` now lists both
vectors most significant bit first, and the order was checked by a reset
and two codes in a short probe run.

One d_cosim instance per run
----------------------------

A second Icarus instance of d_cosim in the same ngspice run gets no ports
(only a warning about mismatched input counts). ``supply_span`` therefore
drives its two DAC copies (2.7 V and 3.6 V) from one register, and
``startup`` runs one supply sequence in CI (VDDL lagging VDD by 1 us). The
sequence with both supplies together runs with ``make startup-together``.

Code decoding by B-sources in a transient
-----------------------------------------

The first transient decks decoded one PWL code voltage into the ten code
pins with ``floor()`` in B-sources. Each code change is then a discontinuity
without a breakpoint, and the run stopped with "timestep too small" at the
first large code change. The code sequences are now XSPICE ``d_source``
vector files (``benches/*.vec``, written by ``benches/vectors.tcl``) that
drive the pins through a ``dac_bridge`` with 0.5 ns edges and 100 ohm.

Time step of the transient benches
----------------------------------

ngspice caps the internal step at the print step when no maximum is given.
A print step of 0.1 ns held every transient at 0.1 ns, and 2.2 us of the
whole circuit took 7.5 minutes. The benches now use a 2 ns print step and a
5 ns maximum step, and the truncation-error control shortens the step
around every edge. 4.7 us of the settling bench now takes about 2 minutes.

Start-up deck stopped at the VDDL ramp
--------------------------------------

With both supplies ramping, the start-up run stopped with "timestep too
small" at node ``vdd`` about 0.57 us into the VDDL ramp, with gear and with
trapezoidal integration alike. The same deck runs through with the KLU
solver, so every transient bench now sets ``klu``. A clock made by a
B-source square wave had the same effect and was replaced by a pulse source.

Nulling resistor too large in the reference buffers
---------------------------------------------------

With Rz of about 1 kohm and Cc of 8 pF (high buffer) and 4.8 pF (low
buffer), the zero sat below p2 at heavy load and the loop gain flattened. At
``slow_cold`` and code 512 the unity-gain frequency reached 50 MHz to 61 MHz
and the phase margin fell to 56 and 58 degrees, so code 512 became the
binding case. Rz is now about 0.8 kohm with Cc of 10.1 pF and 7.5 pF, which
gives at least 72 degrees there.

Low buffer mirror at L = 5 um
-----------------------------

About 1.4 pF per mirror device put the mirror pole near 23 MHz, and the
phase margin fell to 43 degrees at tt. The mirror is now L = 3 um.

High buffer input pair at 500 um / 5 um
---------------------------------------

The pair is driven from one side, so its gate-source capacitance couples into
the tail node (about 15 pF). The margin at ``fast_hot`` and code 0 fell from
66.7 to 59.2 degrees. The pair is back at 400 um / 4 um.

Systematic offset of the reference buffers
------------------------------------------

Unequal drain voltages in the input pair and mirror gave +0.9 mV to +2.0 mV
in the high buffer and -0.8 mV to -1.7 mV in the low buffer, which fails the
0.7 mV ready window of the start-up row at every corner. The mirror is now
biased at a source-gate voltage close to the output device's, and the output
side mirror device is 0.2 % (high buffer) and 0.3 % (low buffer) wider. The
rails sit within 0.39 mV of their inputs at codes 0 and 512 at every corner
in ``reference_loop``.

Operating point of the whole DAC at slow_cold
---------------------------------------------

Gmin and source stepping failed on the resistor array's nodes at
``slow_cold``, and ngspice fell back to a transient operating point that ran
for more than 15 minutes. Every bench that needs an operating point of the
DAC now sets ``.nodeset`` on both rails and ``rshunt=1e10``.

Middlebrook injection on the sense wire
---------------------------------------

Voltage injection read the phase margin 4 degrees high (70.4 against 66.1
degrees), because the input pair's gate load of about 4 pF sits on the sense
wire. ``reference_loop`` uses Tian's method, which gave the same unity-gain
frequency to five digits with the break on either side of the 10 ohm wire.

Top segment never switched on in the linearity sweep
----------------------------------------------------

The first linearity run read 64 LSB of INL and one missing code at 960,
because ngspice's B-source ``>= 15`` read false at exactly 15. The decode now
compares against j - 0.5.

Newton fallbacks in the linearity sweep
---------------------------------------

With ideal reference buffers the warm-started sweep converged in about 19
Newton iterations a code (87 s a run at tt). With the real buffers every
code change fell back to a cold operating point with dynamic gmin stepping,
300 to 800 iterations at about 4 ms each, so one run took 30 to 45 minutes.
The failing step is in the reference loops. When a switch flips, the first
Newton iterate pushes tens of mA into a rail, the high-impedance first-stage
output swings by volts, and the one-way output device (source-only in the
high buffer, sink-only in the low one) is cut off in the next iterate, so the
rail has no DC conductance and Newton cycles. The PSP models have no voltage
limiting to stop it. ngspice options (itl2 up to 1000, gminfactor, gminsteps,
source stepping, rshunt from 1 Mohm to 10 Gohm) and finer input steps did
not help.

The sweep now runs in half codes. At the point half a code below code k the
inputs already decode as k, and each rail is held to its reference through
10 S while the switches flip. The point at k is then solved with the hold
exactly zero, in current and in its Jacobian, starting from the held
solution, and only the whole-code points are written. On codes 0 to 63 at tt
the result matches the plain sweep within 2.4e-7 V (8e-5 LSB). A run at tt
takes about 94 s with no fallback. ``slow_cold`` still falls back at about
half the codes (32 of 64 on codes 0 to 63), so a run there takes about
17 minutes, and the 30 s target of a linearity run is not met at any corner.

Shifter holds in the linearity sweep
------------------------------------

With the rail holds alone, Newton still could not flip the level-shifter
latches within itl2 (50) iterations at most code changes at ``slow_cold``,
and each such code fell back to gmin stepping. The sweep now also holds each
shifter's latch nodes (x, xb) and outputs (g, gb) at the level that the
decode asks for, through 10 S, at the half-code points only. Each hold is a
B-source multiplied by ``abs(v(code) - floor(v(code) + 0.5)) > 0.25``, whose
value and derivative are exactly zero at every whole code, and by the node
``holds``, which the bench sets to zero after the sweep. The 84 shifter holds
are in ``benches/latch_holds.inc``, which ``scripts/latch_holds.tcl`` writes
from the level shifter, the top level and the decode of the bench. Run it
again when any of those changes. The sweep starts at -0.5, so that its
operating point is a held one and code 0 is reached like every other code.

After the sweep, every hold is switched off and codes 0, 63, 64, 511, 512,
959, 960 and 1023 are solved again by cold operating points into
``holds.dat``. The post script prints ``hold_error_lsb``, the worst
difference from the sweep, and fails the run above 0.001 LSB or when the file
is missing, short or garbled. The written points of the new bench at ``tt``
(no mismatch) agree with those of the rail-hold-only bench of commit 63b18f2
within 0.0001 LSB.

The following was tried on codes -0.5 to 63 (128 points) at ``tt``, counting
Newton iterations with ``rusage``.

.. list-table::
   :header-rows: 1

   * - Holds and options
     - Iterations
   * - Rails, all 9 shifter nodes, targets from the code pins, factor from a
       shared half-code node
     - 1232
   * - As above, factor and targets written out from ``v(code)`` in each hold
     - 1128
   * - As above, shifter holds 10 S instead of 1 S
     - 1080
   * - x, xb, g and gb only (the bench now)
     - 1094
   * - x and xb only
     - 1517
   * - x, xb and the second inverter stage
     - 1391
   * - Targets and factor from shared nodes, decode from a copy of the code
     - 1221
   * - Rail holds 1 S, 1000 S (shifter holds as the bench)
     - 1109, 1089
   * - Rail holds 0.1 S
     - 1941
   * - No rail holds
     - falls back to gmin stepping
   * - Only b0 flipping at every code
     - 1112
   * - No bit flipping, holds toggling
     - 671
   * - No bit flipping, no holds
     - 418

A B-source that reads a node set by another B-source sees that node one
Newton iteration late, so a shared half-code node or targets read from the
code pins cost about one iteration a point. Holding the leg nodes as well, or
changing rshunt (1e8), abstol (1e-9), reltol (1e-3) or vntol (1e-4), changed
the count by about 1 % or less, and KLU took 18.7 s against 22.6 s for Sparse
on 257 points. A half-code point where bits flip takes about 13 iterations
whatever their number, and a whole-code point about 4. The load time of one
iteration was 4.9 ms with 84 holds, 5.7 ms with 168 and 7.2 ms with 189 in
runs a few minutes apart, so fewer holds are cheaper, although the machine's
load moves the figure by as much. The eight cold operating points
start straight with gmin stepping (``option noopiter``), which saves the 100
direct iterations that fail first at each (1765 against 1361 iterations on
four codes).

A linearity run on one core now takes 118 s to 168 s, against 2 to 30
minutes before, and the 90 s and 30 s targets are not met. On this machine a
Newton iteration of the whole DAC costs 4.9 ms to 7.4 ms, depending on the
load from other runs, and a sweep takes about 8.5 (``tt``) to 10.6
(``slow_cold``) iterations a point over 2048 points. At ``slow_cold`` the sweep took
121.9 s (21661 iterations) and the eight operating points 19.0 s (3566
iterations). The runs below were made with ``signoff sim`` and
``--samples 0`` on commit dbac4b8, with up to six other simulations on the
machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time
     - hold_error_lsb
     - INL, no mismatch
   * - tt
     - 119 s
     - 0.000102
     - 0.125 LSB
   * - slow_cold
     - 168 s
     - 0.000061
     - 0.118 LSB
   * - slow_hot
     - 162 s
     - 0.000056
     - 0.234 LSB
   * - fast_hot
     - 118 s
     - 0.000064
     - 0.183 LSB

With ``--samples 2`` at ``slow_cold`` the two runs side by side took 220 s
(INL 0.136 LSB and 0.179 LSB, ``hold_error_lsb`` at most 0.000083). The
``gradient`` bench, which runs the same body four times, two at a time, took
262 s at ``tt`` (``inl_lsb`` 0.1255, ``hold_error_lsb`` 0.000102 in every
case). Holding the rails only at segment carries made the fine codes fall
back to gmin stepping again (7909 iterations on codes -0.5 to 63), so every
half code keeps its rail holds.

Holds on every shifter node and on the legs, with stiff rails
-------------------------------------------------------------

Each hold above was tried one at a time, and none gained more than a few
per cent. Together they do. A single code change still cost about 16 Newton
iterations with every shifter node, the switch gates and the rails held,
and a change of only the load's common mode (10 mV steps, nothing
switching) cost about 7 iterations a point, against 2 with the rails held
at 100 kS, so the reference loops converge slowly whenever their load moves.
On codes -0.5 to 127 at ``slow_cold`` (256 points, ``rusage totiter``):

.. list-table::
   :header-rows: 1

   * - Holds at the half codes
     - Iterations
   * - Rails 10 S; x, xb, g and gb (the bench before)
     - 2747
   * - As above with the rails at 100 kS
     - 2606
   * - Rails 100 kS; x, xb, g, gb and the leg nodes
     - 2230
   * - Rails 10 S; all nine shifter nodes and the leg nodes
     - 1996
   * - Rails 100 kS; all nine shifter nodes and the leg nodes
     - 1214
   * - As above with the rails at 100 S
     - 1281
   * - As above without the leg nodes
     - 2636
   * - As above without the input inverter node (inb)
     - 1976
   * - As above with the switch gate nodes held as well
     - 1214

The bench now holds all nine driven nodes of every shifter and each switched
leg node at the rail that its switch selects, again only at the half codes
and switched off by ``holds`` for the check. The generator writes the 231
holds from the cells and the decode. The rails stay at 10 S. With 1 kS the
nominal sweep at ``slow_cold`` took 66 s and its INL and DNL matched the
bench before to 0.0001 LSB, but in the CI run of commit 2810716 two mismatch
samples (``tt`` sample 8 and ``slow_cold`` sample 1) fell back to gmin
stepping at hundreds of codes and ran for over 40 minutes: a buffer with a
millivolt of random offset, held 1 mV away from where it regulates by 1 kS,
is driven far out of its range at every half code. With the rails at 10 S
both samples swept all 1024 codes without a fallback, in 19379 and 18695
Newton iterations with the eight cold operating points of the check, against
about 25000 with the holds of the bench before.

Sweep length after the start at -0.5
------------------------------------

The first run that started at -0.5 stopped with "bad repeat argument
1023.5", because the count of whole codes had been taken as (points - 1) / 2
from the old sweep, which began at code 0. From -0.5 to 1023 in half codes the
sweep has 2048 points, code k sits at point 2k + 1, and the count is
points / 2.

Rail and ground lines along the switch row
------------------------------------------

Each rail and the ground are drawn in ``possum_ladder.sp`` as a line of four
pieces of TopMetal1, 20 um wide, along an estimated 528 um row (44 switches at
12 um). The order along the row, from the left end, is segments 15, 13, 11,
9, 7, 5, 3, 1, the fine bits 5 to 0 and the termination, then segments 2 to
14, with the P and N leg of each bit side by side. Each switch connects to
the tap at the middle of its group of 11, and each tap carries one rail
capacitor and a quarter of the wiring capacitance. The buffers drive the row
middle, where the sense wires leave. The sheet resistance is the kit's
high-end 21 mohm/sq, raised by an assumed 3.5e-3/K, because the kit's files
give no temperature coefficient. The pieces are 0.139 ohm (132 um) and
0.069 ohm (66 um) at 27 C.

At ``slow_hot`` without mismatch the worst INL is 0.198 LSB without the
lines and 0.234 LSB with them, and the INL moves by at most 0.040 LSB (code
298), under the 0.1 LSB budget. ``reference_loop`` at code 0 gives a phase
margin of 70.8 deg (high buffer) and 78.8 deg (low buffer) at ``tt``, and
73.7 deg and 77.5 deg at ``slow_hot``. With the lines and the
3.5 um x 67.27 um units, ``settling`` at ``slow_hot`` gives 52.7 ns to
1 LSB, a rail dip of 184.6 mV at the row middle and a rail error of 0.108 mV
100 ns after the step. ``whole`` at ``tt`` gives 0.102 LSB at the end of a
period and a complement error of 0.019 LSB, against 0.0003 LSB with lumped
rails, because the rail drop now differs between the P and N ladders (the
legs of segments 4 and 5 sit on different taps). ``startup`` at ``slow_hot``
is ready at 1.70 us. The runs with the lines are on commit dbac4b8 (``whole``
and ``startup`` on cf72040, with the same netlist), and the run without them
used the top level of commit 63b18f2.

A planted fault that left the start-up row unmeasured
-----------------------------------------------------

With the bias tree's output to the VREFH buffer left open, the start-up
script stopped with "not ready when reset is released" and printed no ready
time. signoff counts a run without a value as an error, not as a failed row,
so the fault was not caught. A DAC that is not ready at the release (10.5 us)
now reads the release time as its ready time, which is a lower bound that
lies above the 10 us limit, and the log says so. The same holds when codes
1023 and 0 do not land after the release.

Start-up run stopped after the mirror widths moved to the grid
---------------------------------------------------------------

The offset-cancelling mirror devices (xm4) now have their fingers on the
5 nm grid: 240.48 um over 16 fingers (15.03 um) in the high buffer and
120.36 um over 12 fingers (10.03 um) in the low buffer, still 0.2 % and
0.3 % wider than xm3. With the new high-buffer width the ``startup`` run at
tt stopped at 1.57 us, with VDDL half way up, on "Timestep too small" at
node vdd, while the same deck with the old widths ran through. The deck
now limits the time step to 2 ns instead of 5 ns. The run then completes
at all four corners with ready times of 1.47 us (``fast_hot``) to 1.79 us
(``slow_cold``), and it takes about 3.2 to 3.5 minutes instead of 2.3
minutes at tt. At tt and code 0, ``reference_loop`` gives 70.8 degrees of
phase margin for the VREFH buffer and 78.8 degrees for the VREFL buffer,
with the rails at 2.10015 V and 0.59977 V.

Every output bit unknown in the first reset test
------------------------------------------------

The first reset test counted 15 unknown bits at each of its checks although
therm printed as known 0s and 1s. With Icarus 13, ``$isunknown(therm[i])``
returns 1 for every bit of a vector declared ``[15:1]`` when ``i`` is a
variable, while the same call on a vector indexed from 0 is correct. The test
now gathers all 42 output bits (both instances) into one vector indexed from
0 and compares each bit with 0 and with 1. Without a reset branch in the RTL
it then counts 42 unknown bits at the first check, and 36 when fine is reset
to x.

Power grid that did not fit the first core
------------------------------------------

The first floorplan of dac_logic had a core of 55.20 um x 52.92 um, and the
flow stopped in its power grid step with PDN-0185 ("Insufficient width
(52.92 um) to add straps on layer TopMetal2"). The stock grid places a
TopMetal stripe pair 13.6 um from the core edge with the second stripe half
its 75.6 um pitch further on, which needs 53.6 um of core. The core is now
57.60 um x 56.70 um (15 rows), and the die grew to 102.72 um x 102.06 um to
keep more than 22.5 um between core and die edge.

Indexed vectors in an echo line
-------------------------------

The first ``noise`` run printed empty densities. In ngspice 45,
``$&density[0]`` in an ``echo`` line expands to nothing, and a vector name
built from a loop variable (``let density_{$name}_nv``) made no vector. The
bench now fills one vector inside a ``repeat`` loop and copies it into a list
with ``set densities = ( $&density )``, whose elements ``echo`` prints.

Scratch files of a tcltest file
-------------------------------

tcltest's temporary directory defaults to the folder that the test runs in,
so the first spectrum test wrote its 8192-sample record and a spectrum file
into the project root. ``tests/spectrum.test`` now sets ``-tmpdir`` to a
folder of its own under ``$TMPDIR`` (or ``/tmp``) and removes it at the end.

gnuplot text and impulses in the datasheet plots
------------------------------------------------

A corner name such as ``slow_hot`` in a title came out with a subscript,
because pngcairo reads text as enhanced text, and a spectrum drawn with
``impulses`` filled the plot from 0 dBFS down. ``scripts/plots.tcl`` escapes
underscores in run names and draws the spectrum with lines.

Fine ladder folded into rail-referred weights
---------------------------------------------

The first model treated each fine ladder as one branch with six bit weights
and a termination weight referred to the rails, with the fine switches
folded in, and fitted the weights to the summing-node voltage at the 22
extraction codes. The fit is exact at those codes by construction, but it
predicted the summing node at the other codes of the same ``tt`` sweep only
to 0.12 mV (0.08 LSB), and the N ladder's conductances came out 5 % low. The
fine legs draw from the rails through switches whose resistance differs on
the two sides (about 61 ohm for the pMOS and 42 ohm for the nMOS at
``tt``), and that cannot be folded into fixed weights. The model now holds
each fine ladder as its own R-2R network, with a switch in every leg. The
extraction probes the six fine nodes of each ladder (``fp0`` to ``fp5``,
``fn0`` to ``fn5``, labelled in the drawn array) and fits every conductance
of the array to Kirchhoff's current law at those nodes and at the summing
node. On the ``tt`` sweep without mismatch the fit holds every node current
to 4.3 nA, and the model meets the transistors within 0.013 LSB at the
extraction codes and 0.025 LSB of INL over all codes.

N legs in the extraction
------------------------

The first extraction took the state of each N leg from the thermometer code
of 1023 - CODE, and several N switch resistances came out negative. The N
switch of segment k takes the complement of the P switch's own bit, so it is
on VREFH exactly when CODE is below 64 k, which is segment 16 - k of the
complemented code. ``ladder::on_high`` now takes the complement of the P
leg's state, as the model does.

Termination read against the summing node
-----------------------------------------

The first extraction tested a leg name's first letter to tell segments from
the rest, so the termination (``term``) was read as a segment, against the
summing node, and its switch came out at 0.73 ohm. The segments are now
looked up by name, and the termination is read against ``fp0`` (41.8 ohm at
``tt``).

Switch resistance from the taps or from the rail middle
-------------------------------------------------------

The model has one node for each rail, while each leg switch sits on one of
four taps of the rail line. Measured from its own tap, each switch is the
bare device (61.2 ohm for the pMOS and 41.6 ohm for the nMOS of the P fine
legs at ``tt``), and the model then misses the line drop: 0.026 LSB at the
extraction codes and 0.032 LSB of INL on the ``tt`` sweep. Measured from the
rail middle, where the buffer senses, each figure carries the line drop of
its extraction code, and the errors fall to 0.013 LSB and 0.025 LSB. The
extraction measures from the middle. The runs were made on commit a9b6d0e's
scripts, outside signoff, on one ``tt`` sweep without mismatch.

Where a Newton iteration of the linearity sweep goes
----------------------------------------------------

ngspice's ``rusage all`` after a sweep of codes -0.5 to 127 at tt (256
points, a copy of commit 9b06142 run with ``signoff sim`` and no mismatch)
gave 2041 Newton iterations, 8.0 a point, in 17.9 s of analysis. Of that,
14.9 s was the matrix load (7.3 ms an iteration), 2.0 s the factorisation
and 0.4 s the solution, for 4764 equations. The same sweep of codes -0.5 to
15 without the 231 shifter and leg holds took 6.4 ms of load an iteration,
so the holds cost about 0.9 ms an iteration and the kit's PSP devices the
rest. A whole sweep of 2048 points at 8 iterations a point then needs about
120 s of load alone, and the 90 s target would need fewer than about 6
iterations a point with the check included. No option tried so far brought
the count that low (see the tables above).

On the otherwise idle machine the same 256 points took 9.0 s of load
(4.4 ms an iteration) and 10.8 s of analysis, so the cost of an iteration
rises by about two thirds when other simulations share the machine.
``.option bypass=1`` left the load time unchanged (8.9 s), because the
kit's PSP devices do not bypass. Whole linearity runs alone on the idle
machine (``signoff sim --samples 0`` on commit 52a86ae) took 119 s at tt,
119 s at slow_cold and 111 s at slow_hot, from the run folder's creation to
its post script's log.

Planted narrow unit and the model
---------------------------------

The planted fault ``unit_narrow`` enters one unit of P segment leg t9 2 um
wide instead of 3.5 um. The layout script takes its sizes from the
netlist, so the drawn array follows, and DRC and LVS of the patched array
pass (``signoff run signoff/rdac_array.toml --only drc,lvs`` on a patched
copy of commit 4bd42d5). ``whole`` at tt on the patched copy reads 4.44 LSB
against 1 LSB (``function_typical``) and a complement error of 8.82 LSB, and
``gradient`` at tt reads 4.92 LSB against 1 LSB (``inl_gradient``) in
166 s, against 6.5 minutes for ``whole``. The fault is aimed at
``inl_gradient``, because the fault phase of CI waits for its longest run.
The model's extraction in the ``spectrum`` bench at tt (a patched copy of
commit bb4c72c) moves the leg's array resistance ``rleg_p_t9`` from
9990 ohm to 13714 ohm (+37.3 %), while every other parameter moves by under
1 %, and the model's INL grows from 0.109 LSB to 4.92 LSB and its SFDR falls
from 77.1 dB to 49.0 dB.

CI time with the model, spectrum, logic and flow benches
--------------------------------------------------------

The first clean-clone CI run with every part built (commit 3c7cb0c) passed,
but took 36 min 36 s and 238 CPU-minutes on 8 cores. Its spec phase took
1715 s with all eight cores busy, and the fault phase 401 s, which waited
for one ``whole`` run of about 6.5 minutes. By run folder, linearity took
7436 s over 40 runs (186 s a run on average with eight side by side),
supply_span 1479 s, whole 1449 s, startup 780 s, settling 687 s, model
580 s, reference_loop 315 s, spectrum 163 s and the flow about 100 s on two
cores. The following was tried, each at tt with ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - ``trtol=25`` in the four transient decks
     - no change: the same time points and figures, and the same CPU time
       (settling 172 s, supply_span 365 s, whole 386 s)
   * - ``itl4=40`` in the four transient decks
     - no change (settling 170 s, supply_span 365 s), so the step is set by
       the breakpoints and switching edges of each clock period, not by the
       truncation error or the iteration count
   * - Settling steps 400 ns apart instead of 600 ns, 3.1 us in all
     - 143 s against 170 s, settle_ns 43.566 against 43.373 ns
   * - supply_span read 600 ns after each edge instead of 900 ns, 2.15 us
     - 297 s against 365 s, the same fs_shift_lsb (0.0355669)
   * - ``gminfactor=100`` for the eight cold operating points of the
       linearity check (slow_cold)
     - 2805 against 3210 iterations, 18.8 s against 19.5 s
   * - ``gminsteps=20`` for the same points
     - no result after 90 s, where the run was ended, far slower
   * - planted fault ``unit_narrow`` aimed at ``inl_gradient`` instead of
       ``function_typical``
     - the fault's run takes 166 s (306 CPU-seconds) against 6.5 minutes

The shorter settling and supply_span records, the fault aimed at
``inl_gradient``, and running ``signoff/rdac_array.toml`` beside the main
configuration in ``make signoff`` are kept. The CI run of commit 7501bd5,
with these changes, took 28 min 10 s and 185 CPU-minutes on the same
machine, with a spec phase of 1332 s and a fault phase of 335 s. Every
figure but settling was the same to the last printed digit as in the run of
3c7cb0c, and settling moved by at most 0.2 ns. The changes saved about
15 CPU-minutes (settling 244 s, supply_span 519 s, the fault's run about
130 s), while the benches that did not change took about 36 CPU-minutes less
than before (linearity alone 5904 s against 7436 s), so most of the
difference between the two runs is the machine's own spread, and a CI run
may still come near or over 30 minutes.

Planted faults two corners at a time
------------------------------------

The CI run of commit 5b84491, with the same decks as 7501bd5, took 33 min 2 s
and 217 CPU-minutes (spec phase 1567 s, fault phase 396 s). In its fault
phase the four start-up corners of ``bias_hi_open`` ran two at a time, tt
and slow_cold first and the other two about 200 s later, because signoff
divides its cores between the three faults (8 cores give 2 each). With
``signoff run -j 12`` all four started at once, in a run of the faults alone
on a clean build. ``make signoff`` now gives signoff half as many jobs again
as the machine has cores. The CI run of commit 2e1d61c, with 12 jobs, took 28 min 2 s and
204 CPU-minutes, with a spec phase of 1472 s and a fault phase of 181 s.

Gradient row blind to the segment order
---------------------------------------

Every N unit sits at the point mirror of its P unit and takes the
complemented code, so a linear gradient moves OUTP and OUTN by the same
first-order error, and the differential INL under a 1 % gradient (0.125 LSB)
equals the INL without any gradient (0.1246 LSB) whatever the order of the
segments. The ``gradient`` bench now also sweeps the netlist with no
gradient, and judges each output alone on the code-by-code change that the
gradient makes in it, against its own endpoint line and in its own LSB of
1.465 mV (row ``inl_gradient_single``). Plain single-ended INL would include
each output's own bow from the unequal pMOS and nMOS switch resistances.

``GRADIENT_SEQUENTIAL=1 signoff sim signoff/possum_ladder.toml gradient
--corner tt`` on the scripts of commit 9229697 gave 0.447 LSB (x) and
0.278 LSB (y) for the walk, and ``make gradient-order`` on commit 32a9a4a,
with the drawn leaves, the same figures. A first cut of the instance-order case took the
P segment legs in plain x order (t1 to t8 in the left columns), which gave
1.632 LSB along x. A device generator fills the sites row by row, so the
instance-order case now takes the leg sites in that order, with every N leg
at the mirror of its P leg, and gives 0.865 LSB (x) and 1.059 LSB (y).

Device voltages from the SOA check
----------------------------------

With ``SWSOA=1`` the kit's PSP model prints a line for every device over a
card limit at every evaluation, 13 million lines in the settling sequence.
The first ``soa`` run filtered them in Tcl, and the filter, not the
simulator, set the pace (ngspice ran at a few percent of a core), so awk now
keeps the worst of each device and limit. The next run listed voltages of up
to 2e9 V: the operating point's search
evaluates the devices at iterates far from any solution, so only the reports
after the initial transient solution count, and the datasheet gives the
figures as upper bounds. The second run's logic never loaded, because the
logic front end names its Icarus image under ``$ROOT``, which only signoff's
own decks expand. Its output stayed at code 512 and a record-length check
passed it. The bench now copies the bench's includes with their paths made
absolute, fails on d_cosim's load warnings, and judges the record with the
settling script, which fails an output that does not follow the codes.

Rail holds that fought the buffer offset
----------------------------------------

The linearity sweep held each rail at its reference source at the half
codes. A buffer regulates its rail an offset away from its input, so 10 S
drove the buffer out of its range at every half code (the high buffer's
first stage went to 2.43 V at slow_hot, against 1.97 V at the whole codes).
Newton recovered at the next whole code while the offset stayed small. With
3 mV forced onto a buffer's input at slow_hot (sample 10001 of seed 1), the
sweep fell back to gmin stepping 23 times in its first 6 minutes, with about
64,000 r3_cmc "vmax" warnings and singular-matrix warnings at an array unit's
inner node and inside the b4 leg switches, the same signature as a draw that
once ran into the 45-minute time-out. The deck now finds where each buffer
holds its rail unloaded, by easing the rail holds off in 21 steps from the
held point at code -0.5, and holds the rails there. Each leg is held at the
rail tap that its own switch selects, so no switch carries current at a half
code. Every hold is still exactly zero at every whole code. The same stressed
sweep of codes -0.5 to 7 now takes 232 Newton iterations and no fallback,
against 7840 iterations and a fallback at every code, with the whole-code
outputs equal to 1e-7 V.

The post script now counts the points at which ngspice fell back to gmin
stepping in the run's log and fails a run with more than the eight codes
that the hold check re-solves, or with a log that is missing, truncated or
shows an error. The cold operating point at code -0.5 needed about 190
Newton iterations in sample 2 of the model bench at tt and fell back at the
default limit of 100, so operating points get ``itl1=300``. Sweep points keep
their limit, so a sweep that leaves the solution still fails the count.

``make robustness`` runs linearity at slow_hot and slow_cold with 20 samples
of seeds 7 and 42 each, and ``scripts/robustness.tcl`` tabulates every run.
On commit cdb6b9e every one of the 80 runs fell back exactly eight times:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Time, four side by side
     - INL
     - DNL
     - Complement error
     - Hold error
   * - slow_hot
     - 40
     - 126 s to 211 s
     - 0.201 to 0.373 LSB
     - 0.046 to 0.184 LSB
     - 0.051 to 0.367 LSB
     - at most 0.000147 LSB
   * - slow_cold
     - 40
     - 113 s to 197 s
     - 0.100 to 0.266 LSB
     - 0.036 to 0.134 LSB
     - 0.047 to 0.357 LSB
     - at most 0.000049 LSB

The failing draw itself was not found again: ten samples of seed 1 at
slow_hot on the old deck each fell back eight times, and the buffers of the
80 draws above sat within 1.3 mV of their references.

Drawn leaves
------------

The first drawing of the level shifter reached the rails 2.39 ns after its
input at slow_hot, against 1.63 ns on the schematic. With an even finger
count the generator puts drains on both end stripes, which doubled the drain
junction of the latch pull-downs, and the latch nodes carried 13 fF to 15 fF
of wiring. The drain net now takes the inner stripes, the device tops are
level, and the tracks are 0.25 um wide, which gives 1.94 ns.

At the guard-ring corners the Metal1 patch must run from the side strip
down to the bottom edge of the bottom strip, or DRC fails M1.a and M1.b.
Magic's ``FIXED_BBOX`` property is already in micrometres, and scaling it put
the vss label on a drain, which shorted leg to vss in LVS. A single-finger
device's lone gate pad is under the Metal1 minimum area, so its straps are at
least 0.6 um long and reach the via column. A generated cell saved to a
scratch folder could not be read back by a later ``getcell``, so the scripts
read each generator cell in place.

Magic extracts every finger as its own device, and every DAC bench took 1.6
to 2.4 times as long. The DAC now simulates the extracted netlists with the
parallel fingers merged (see the layout document), which run as fast as the
schematics.

Model prediction from block runs
--------------------------------

The model's prediction reads about 0.03 LSB less peak INL than the
transistors, and the fit from the sweep 0.01 to 0.02 LSB less. On the
nominal run at tt, taking the rails from the sweep instead of the
``reference_loop`` run takes the agreement from 0.0363 to 0.0309 LSB, taking
the switches from the sweep as well gives 0.0296 LSB, and the whole fit
0.0245 LSB. About half of the difference is R_cl and about half the rails'
shared metal line, which the fit folds into its switches and which the
model has no parameter for.

Cold operating points of the linearity sweep
--------------------------------------------

The first CI run with the fallback count (commit f8fa3fb) failed sample 6 of
the default seed at tt: 10 fallbacks. The cold operating point at code -0.5
that starts the rail search, and the one that starts the sweep itself, each
fell back to gmin stepping after 300 Newton iterations and took about 500
iterations in all. The buffers' inner nodes and the bias tree started at
0 V. ``benches/linearity.sp`` now seeds them with ``.nodeset`` (the nodes that
hang from VDD relative to it), and the same deck then needs 73 iterations for
the rail search and no fallback. Four draws at the four corners went from 97
to 114 iterations down to 74 to 76 for the rail search. A nodeset only seeds
the first iterations of an operating point, and the run's eight re-solved
codes and its figures are the same as before (INL 0.2353 LSB, hold error
0.000060 LSB).

The eight re-solved codes take about 6,900 Newton iterations at tt, a third
of a run, because each goes through dynamic gmin stepping from cold with the
holds off. ``gminfactor=100`` gave 6,784 and ``gminfactor=1000`` 7,841, and
source stepping failed at five of the eight codes, so the check is left as it
is.

Solver of the array and reference-loop benches
----------------------------------------------

The array bench ran with ngspice's default sparse solver and took 45 s a run
at tt (3,232 Newton iterations), 40 runs a CI run. With KLU the same deck
takes 3 s with the same iterations and the same written outputs. The
``reference_loop`` bench took 57 s at tt and takes 32 s with KLU, with every
figure the same to 0.02 %, and it still converges at slow_cold and fast_hot.

Re-solved codes started from their logic levels
-----------------------------------------------

Each code that the linearity bench re-solves with the holds off started from
0 V and went through dynamic gmin stepping, about 860 Newton iterations a
code and a third of a run. The same operating point started from nodesets at
the logic levels that the code asks for (every held node, written by
``scripts/latch_holds.tcl`` from the same targets as the holds, with the code
in the parameter ``check_code``) converges in 14 iterations to the same
output within 1e-9 V. The check now sets ``check_code``, reads the nodesets
again with ``reset`` and solves each code from them with every hold off. The
nodesets come from the decode and never from the sweep, so a hold that is not
zero at a written code still moves the sweep away from the re-solved point
and fails the run, and a latch that the sweep left in the wrong state is
found as well. ``signoff sim signoff/possum_ladder.toml linearity --corner tt
--samples 0`` takes 139 s in place of about 200 s, with the same INL, DNL
and complement error, no fallback to gmin stepping, and a hold error of
0.000001 LSB. The spectrum bench re-solves its checked codes the same way.

CI time with the drawn leaves and the new benches
-------------------------------------------------

The first CI run of this work, on commit f8fa3fb, took 45 min 44 s and
19170 s user + 126 s sys (322 CPU-minutes) on 8 cores, with a spec phase of
2461 s. It also failed: the array bench's own sweep has 1024 points and no
holds, which the new fallback count refused (the post script now takes
``-points 1024 -fallbacks 0`` there), and sample 6 of the default seed at tt
fell back at its cold operating points (see above). KLU in the array bench
(45 s to 3 s a run, 40 runs) and in ``reference_loop``, the nodesets of the
cold operating points and the re-solved codes started from their logic
levels took the CI run of commit 9a1cb8e to 31 min 58 s and 13841 s user +
108 s sys (232 CPU-minutes), with a spec phase of 1654 s and a fault phase
of 231 s. That is still over the 30-minute aim and the 210 CPU-minute
ceiling. The linearity bench of commit 987ed82, the head before this work,
took 196 s user at tt on the same machine and day, beside 202 s for this
work's deck before the check change, against 111 s to 119 s recorded alone
for that bench in earlier runs, so part of the growth is the machine. In the
run of 9a1cb8e the four whole-circuit transients started about 20 minutes
into the spec phase and set its end, so the order in which the benches start
is the next place to look for wall time.

Robustness of the final deck
----------------------------

``make robustness ROBUST_JOBS=8`` on commit 67a94c3, whose linearity deck is
that of the CI run of 9a1cb8e (nodesets of the cold operating points, and
re-solved codes started from their logic levels), ran the same 80 draws as
above with eight runs side by side. No run fell back to gmin stepping at any
point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Time, eight side by side
     - INL
     - DNL
     - Complement error
     - Hold error
   * - slow_hot
     - 40
     - 129 s to 170 s
     - 0.196 to 0.375 LSB
     - 0.047 to 0.181 LSB
     - 0.041 to 0.392 LSB
     - at most 0.000203 LSB
   * - slow_cold
     - 40
     - 155 s to 185 s
     - 0.098 to 0.265 LSB
     - 0.037 to 0.135 LSB
     - 0.054 to 0.367 LSB
     - at most 0.000032 LSB

Stiffer rail holds and a check that reads the circuit once
----------------------------------------------------------

On this machine a linearity run alone at tt (``signoff sim --samples 0`` on
commit db66990) took 127 s of CPU, of which the sweep was about 100 s and
the eight re-solved codes 12 s. Each re-solved code read the whole circuit
again with ``reset`` (about 1.5 s) to take the nodesets of its own code, and
then needed only 15 Newton iterations.

The rail holds were 10 S, a value set when they pulled each rail to its
reference source and a stiffer hold drove a buffer with some offset out of its
range. Since the holds pull each rail to where its own buffer holds it
unloaded, that reason is gone. A sweep of codes -0.5 to 47 at tt (with the
rail search) took 805 Newton iterations with 10 S, 1083 with 1 S, 564 with
100 S, 559 with 1 kS and 513 with 10 kS, and one of codes -0.5 to 127 took
2078 with 10 S, 1371 with 1 kS and 1316 with 100 kS, while the latch holds
moved it by at most 4 % between 0.1 S and 100 S. With 1 kS the whole sweep at tt took 10,719 iterations in place of
16,643, and every written output and both rails agreed with the 10 S sweep
to 1e-9 V.

``valgrind --tool=callgrind`` on copies of the tt deck that swept codes -0.5
to 15 and -0.5 to 47 (commit db66990) counted 17.6 million instructions for
each Newton iteration that the longer sweep added. The kit's OSDI models (PSP
and r3_cmc) with their calls into libm took about three quarters of them,
and ngspice's own code the rest, of which the hold B-sources' expression
trees took about 7 % of the whole.
Rewriting every hold to read its target from 21 shared level nodes cut
the instructions by 1 %, so the hold expressions were left as they are.

Each checked code is now re-solved in a two-by-two sweep of its own, ``dc
vcode K-0.5 K 0.5 vholds 1 0 -1``. It starts cold at the half code below K,
where the holds set every shifter node, leg and rail to the levels that K
asks for, and its last point is K with every hold off. A first version kept
the nodesets of code 0 from ``benches/latch_holds.inc`` in the deck, and the
cold start of every other code then fell back to gmin stepping (seven
fallbacks in one run). The starting levels now sit in their own file,
``benches/latch_levels.inc``, which the linearity deck does not include, and
the eight codes take about 25 iterations each with no fallback. The
re-solved outputs agree with the sweep within 0.00015 LSB at every corner,
against 0.000001 LSB with nodesets and ``reset``, because each path stops
within its own Newton tolerance of the same point. The 0.001 LSB bar of the
check is unchanged.

``signoff sim signoff/possum_ladder.toml linearity --samples 10`` at the four
corners (commit c353039, three runs side by side on a loaded machine) gave no
fallback in any of the 40 draws, the same worst figures as the CI run of
9a1cb8e (INL 0.3541 LSB at slow_hot, DNL 0.1908 LSB at fast_hot), and hold
errors of at most 0.000144 LSB. A run alone at tt then took 73 s of CPU. The
model, gradient and spectrum benches take the same deck and now allow no
fallback either. At tt and slow_hot they gave the same figures as before
(``inl_gradient`` 0.1249 LSB, ``inl_gradient_single`` 0.447 LSB, SFDR
73.05 dB) with no fallback.

The comment in the linearity deck that sweep points keep their ``itl2``
limit was wrong. A sweep point that fails ``itl2`` iterations is retried from
cold with ``itl1`` iterations, and ngspice writes a note only when that fails
too, so the count of fallbacks sees a lost point only at that stage.

Level shifter latch nodes past the rails
----------------------------------------

The input edge drove the shifter's latch nodes (x, xb) past both rails: from
-0.41 V to 3.75 V at fast_hot in the cell alone, -0.46 V at tt. Each 12 um
thick-oxide pull-down dumped its channel charge and its gate-drain charge on
its drain as its gate fell, and at that instant nothing drove the node, since
its pMOS stays off until the other side has flipped. The overshoot came the
same way from the rising gate, onto a node held only by the weak pMOS.

Each pull-down is now a thin-oxide input device (sg13_lv_nmos, 10 um / 0.13
um) under a thick-oxide cascode (sg13_hv_nmos, 22 um / 0.45 um) whose gate
sits at VDDL. The cascode node never rises above VDDL less a threshold
(0.7 V to 1.0 V), so the input device stays within its cards' limits, and
its small gate area injects little charge, onto the cascode node. When the
input rises under a high latch node the cascode is off, so the latch node
does not see the edge at all. The stacks keep 2.6 times the current of the fully-on latch
pMOS at ss, -40 C, VDD 3.6 V and VDDL 1.08 V with the node at VDD/2 (2.2
times with the sf models), against 2.4 and 2.2 times before.

The cascode's drain and gate overlap load the slow edge, the latch node that
rises through its pMOS. To win the time back, the latch pMOS is 0.8 um /
0.4 um (1.5 times the current of 0.8 um / 0.6 um at slow_hot, for 1.3 times
at -40 C, where the contention is set), and the output chains are skewed for
the rising latch node: a strong first nMOS that trips early, a strong second
pMOS and a larger third stage (16 um nMOS, 20 um pMOS) for the switch gate.
The ``level_shifter`` bench now prints the latch nodes' lowest and highest
voltage over its run as ``latch_min_v`` and ``latch_max_v``. On the
schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reach before
     - Reach now
     - Latch nodes before
     - Latch nodes now
   * - tt
     - 0.967 ns
     - 0.806 ns
     - -0.465 V to 3.452 V
     - -0.065 V to 3.329 V
   * - slow_cold
     - 1.258 ns
     - 1.037 ns
     - -0.440 V to 2.858 V
     - -0.064 V to 2.717 V
   * - slow_hot
     - 1.630 ns
     - 1.342 ns
     - -0.394 V to 2.850 V
     - -0.056 V to 2.720 V
   * - fast_hot
     - 0.946 ns
     - 0.796 ns
     - -0.405 V to 3.747 V
     - -0.059 V to 3.645 V
   * - ss, 3.6 V, -40 C, VDDL 1.08 V
     - 1.150 ns
     - 0.935 ns
     - -0.452 V to 3.743 V
     - -0.065 V to 3.618 V

The figures come from ``signoff sim signoff/level_shifter.toml level_shifter
--corner tt,slow_cold,slow_hot,fast_hot --schematic`` and, for the crossing,
``--corner slow_cold --at vdd=3.6 --at vdd_logic=1.08``, on commit 9fde2b1
(now) and on commit db66990 with the same bench (before). The drawn shifter
of db66990 read 1.939 ns at slow_hot and -0.33 V to 3.74 V at fast_hot, so
drawing added 0.31 ns, most of it from the latch nodes' wiring (about 10 fF
each). With 10 fF on each latch node and 3 fF to 5 fF on every other node,
the new schematic reads 1.63 ns at slow_hot. The same estimate on the
schematic of db66990 gives 2.14 ns against the 1.94 ns drawn, so it errs on
the slow side.

The cascode nodes (x_cas, xb_cas) are two more nodes a shifter, so
``scripts/latch_holds.tcl`` now takes an nMOS whose gate sits on a supply as
a cascode. The node above it is held by the input of the device below, and
the cascode node is held at 0 V when its input device is on and at VDDL less
0.4 V when it is off, where it settles (0.36 V to 0.41 V under VDDL at the
four corners and the crossing). ``benches/latch_holds.inc`` has 273 holds and
as many nodesets. ``signoff sim signoff/possum_ladder.toml linearity --corner
tt --samples 0 --schematic`` gives the same INL, DNL and complement error as
before (0.1246, 0.0491 and 0.019 LSB), no fallback to gmin stepping and a
hold error of 0.000001 LSB. Its sweep takes the same number of Newton
iterations (16,649 against 16,664), and each iteration evaluates 42 more
devices. Two runs of commit a09b40e and of db66990, each pair side by side on
two cores of the shared machine, took:

.. list-table::
   :header-rows: 1

   * - Pair
     - User time before
     - User time now
     - Change
   * - 1
     - 108.5 s
     - 115.0 s
     - +6.0 %
   * - 2
     - 117.9 s
     - 125.8 s
     - +6.7 %

``rusage all`` after the sweep, in copies of both decks run side by side,
gave 86.5 s and 86.7 s of analysis in one pair and 81.4 s and 90.1 s in
another, so the cascodes cost about 6 % to 11 % of a linearity run.

``signoff sim signoff/possum_ladder.toml settling --corner fast_hot,slow_hot
--schematic`` settles in 30.4 ns at fast_hot and 52.5 ns at slow_hot (30.9 ns
and 52.6 ns before), with rail dips of 218 mV and 157 mV (277 mV and 186 mV
before), on the same two commits. ``signoff sim signoff/possum_ladder.toml
supply_span --corner slow_cold --schematic`` on commit 18f90f7 flips every
shifter at ss, 3.6 V, VDDL 1.08 V and -40 C from code 0 to 1023, and the
full-scale shift between 2.7 V and 3.6 V is 0.034 LSB at -40 C and 0.031 LSB
at 125 C.

Each shifter leaks more in its idle state, since the off input device holds
its cascode node 0.7 V to 0.9 V above ground. An operating point of the cell
alone gives 0.34 nA from VDD at tt (0.008 nA before) and 90 nA at fast_hot
(7.5 nA before), 1.9 uA for the 21 shifters at fast_hot.

Cascodes gated at VDD
---------------------

The first trial of this work put a 12 um cascode gated at VDD on each 12 um thick-oxide
pull-down. The latch nodes then swung from -0.18 V to 3.62 V at fast_hot,
and the reach grew from 0.95 ns to 1.68 ns at fast_hot and from 1.63 ns to
2.88 ns at slow_hot. A cascode gated at VDD is fully on while its latch node
is low, so it passes most of the kick of the falling input. When the latch
node rises, its weak pMOS has to empty the cascode's channel and charge the
cascode node to VDD less a threshold as well, which took 1.5 ns at slow_hot.
A cascode gated at VDDL needs only a few tenths of a volt on its node, and
the thin-oxide input device below it can then be short.

Two output stages
-----------------

Two output stages in place of three would have taken the shifter to 16
devices, two fewer than before the cascodes. The slow edge then ends with the
output pMOS pulling the switch gate to 90 % of VDD, which needs a 32 um to
36 um pMOS and a larger first stage on the latch node. The best two-stage sizing
read 1.47 ns at slow_hot on the schematic (1.34 ns with three stages), and
1.72 ns against 1.63 ns with the wiring estimate above, so the three stages
stayed.

Idle current in the level-shifter bench
---------------------------------------

The bench's ``idd_static_na`` averages the VDD current 13 ns and 20 ns after
each edge, and with the cascodes it reads 39 nA at tt and 56 nA at slow_hot,
against an operating point of 0.34 nA at tt. The off input device's cascode
node is still creeping up to its level through the cascode in weak inversion
at that time. The figure has no row, and the idle leakage above comes from
operating points.

Start-up at slow_cold with the cascoded shifters
------------------------------------------------

``signoff sim signoff/possum_ladder.toml startup --corner slow_cold
--schematic`` stopped with "Timestep too small" at node vdd at 1.66 us on
commit 9cfe886, with VDDL about 0.7 V, where the shifters flip. The same deck
runs at tt, slow_hot and fast_hot (ready at 1.62 us, 1.65 us and 1.50 us),
and the shifters of db66990 run at slow_cold (1.79 us). The cell alone with
both supplies ramped as in the deck flips cleanly with the same 2 ns step, so
the deck's step is marginal where the 21 shifters flip, as at ff, 2.7 V,
-40 C before. With the step limited to 1 ns in a copy of the deck, slow_cold
runs and is ready at 1.73 us. The deck's step is left to the start-up work
on the crossing corners.

Operating points of the DAC benches started from 0 V
----------------------------------------------------

Only the linearity bench counted the points at which ngspice left Newton
for gmin stepping. Counted in the other benches' logs, most operating points
fell back to dynamic gmin stepping. The table gives the fallbacks of one run
on commit db66990, with each register bench cut to its operating point
(``signoff sim`` at the four CI corners), and after the fix, on commit
c52721b with the same cut (``level_shifter`` on 33b05e7). ``startup`` solves
no operating point (``uic``), and the array bench sweeps without one and did
not change.
``reference_loop`` solves its operating point five times a run (once more
for each ac sweep) and ``noise`` four times, and ``supply_span`` and
``reference_loop`` give one count for each temperature or code.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - After the fix
   * - ``settling``, ``whole``, ``power``
     - 1
     - 1
     - 1
     - 0
     - 0
   * - ``supply_span``, -40 C and 125 C
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 0
   * - ``reference_loop``, codes 0 and 512
     - 5, 5
     - 5, 5
     - 5, 5
     - 5, 5
     - 0
   * - ``noise``
     - 4
     - 4
     - 4
     - 4
     - 0
   * - ``buffer_step``, ``level_shifter``
     - 1
     - 1
     - 0
     - 0
     - 0
   * - ``leg_switch``, ``array``, ``startup``
     - 0
     - 0
     - 0
     - 0
     - 0

The search printed up to 20,215 resistor ``vmax`` warnings a run in
``reference_loop`` (tt, code 512) and 57,896 in ``noise`` (``slow_cold``),
and singular-matrix warnings at ``slow_hot``. Gmin stepping found a solution
every time, so no figure was wrong, but nothing would have shown a run in
which it found the wrong one.

Each of these decks started from 0 V with only its two rails set by
``.nodeset``. Newton cannot bring 21 cross-coupled latches and two
buffers to their levels within ``itl1`` (100) iterations: the operating
point of ``settling`` at tt took 718 iterations through gmin stepping, 149
with ``itl1=300`` and no fallback, and 16 when every shifter node, every
switched leg and the buffer and bias-tree nodes start at their levels.
``scripts/latch_holds.tcl -start`` now writes those starting levels for a
bench from the cells, the bench's own DUT lines and the decode of the
linearity bench, at the code in the bench's ``start_code``
(``benches/start_ladder.inc``, ``start_core.inc``, ``start_span.inc`` and
``start_shifter.inc``, written by ``make holds``). The register benches start
from code 0, because d_cosim holds every register output low while the
operating point is solved and the reset value arrives 20 ps into the
transient. The buffers and the bias tree start where the linearity bench
starts them, on the bench's own supply.

Every bench with an operating point now prints ``gmin_fallbacks`` from its
own ``run.log`` (``scripts/fallbacks.tcl``) and fails above 0, or when the log
is missing, holds an ngspice error or stops short of the deck's analyses.
With the starting levels no run at the four CI corners or at the crossings
fell back (``doc/crossings.rst``), and no run printed a resistor warning.
Run side by side on two cores at tt (``signoff sim signoff/possum_ladder.toml
BENCH --corner tt``, on ``db66990`` and on ``19f4a92``), ``reference_loop`` at
code 0 went from 21.4 s to 12.8 s of CPU time and ``settling`` from 95.4 s
to 85.6 s, with the same figures.

Start-up step at ff, 2.7 V, -40 C
---------------------------------

With its 2 ns limit on the time step, ``startup`` stopped with "Timestep too
small" at node vdd at ff, 2.7 V, -40 C, VDDL 1.08 V, at 1.62 us, where VDDL
passes about 0.67 V and all 21 shifters flip together (``signoff sim
build/crossings/dac.toml startup --corner ff_2v7_m40c_1v08`` on commit
6f81b62). Run to 2.6 us at that crossing, the deck ran through with 1 ns and
1.5 ns, and with 2 ns without KLU. It stopped at the same point with 3 ns
and 5 ns without KLU, and with 2 ns and ``trtol=1``. The default ``trap``
integration ran through with 2 ns, but gear was chosen for this deck after
the same failure at tt, so it was kept. The deck now limits the step to
1.5 ns, which ran at all four CI corners (ready at 1.498 us at ``fast_hot`` to
1.811 us at ``slow_cold``, on 19f4a92) and all four DAC crossings. Run side
by side at tt, a whole run took 144.6 s of CPU time with 1.5 ns against
123.1 s with 2 ns, and was ready at 1.659 us against 1.661 us. Whole runs at
tt with 1 ns (about 220 s) and with 2 ns without KLU (about 195 s), timed
beside other work, cost more. The margin is small: 2 ns failed where 1.5 ns
ran, so the deck must be rerun at ``ff_2v7_m40c_1v08`` whenever the shifter
changes.

Leaf wiring and wells
---------------------

The plated leg switch first kept the four-finger nMOS and read 2.54 ohm of
wiring in the rc extraction, against 1.14 ohm for the pMOS. Magic puts about
3 ohm between each stripe's finger terminal and the metal above it, whatever
is drawn there (tall risers with twice the Via2 cuts took it only from 2.67
to 2.54 ohm), and the nMOS had two drain stripes and three source stripes. It
is now drawn with eight fingers of 5 um, which gives 1.75 ohm at slow_hot.

Two DRC failures came from the plates. Where a stripe's Via2 column met the
Via2 array of its riser 0.15 um away, Magic cut each region on its own grid
and left cuts 0.2 um apart (V2.b). The riser's cuts now start 0.25 um past the
column. The 0.62 um risers of the end stripes reached past plates that were
drawn 0.25 um beyond the stripes, which failed the Metal3 endcap rule at the
corners (M3.c1). The plates now cover the risers.

The merge first wrote its resistors with six significant digits, and its own
check, which compares each terminal's resistance with the extracted network's
to one part in a million, refused the netlist. The resistors are written with
nine.

A Magic batch script that stops on an error still exits with 0, so the first
well check left no GDS behind and ``make`` went on. The layout rule now fails
when the script wrote no GDS. Magic's ``select bbox`` on an empty selection
reports a box of one grid step at the origin, which read as an n-well on every
nMOS until the check ignored extents under 0.1 um.

With the level shifter's input inverter at the left end of the row, its in and
inb tracks ran about 30 um and 50 um, and the reach at slow_hot rose from
1.947 ns to 2.012 ns, over the 2 ns row. The inverter now sits in the middle
with an nMOS on each side of its VDDL well (1.941 ns).

The cascoded level shifter put x_cas and xb_cas on the drain of a pull-down
and the source of its cascode, and vddl on the cascode gates above the row
and the inverter's source below it, which ``mos_row.tcl`` refused, since it
takes drains and gates to tracks above the row and sources to tracks below.
Such a net now crosses the row on a Metal2 jog in a device gap.

Time points of the transient benches
------------------------------------

``rusage all`` after the settling transient at tt (a copy of the CI run's
deck of commit db66990, run with ngspice alone) gave 14,622 Newton iterations
over 4,988 time points, 926 of them rejected, and 7 ms of CPU an iteration.
Between clock edges the step sat at its 5 ns limit. Each clock edge cost about
25 points, and each edge that changed the code about 320 points in the first
5 ns, at an average step of 21 ps, while the shifters flipped. The first 20 ns
cost another 349 points, because the register drives every output low while
the operating point is solved and loads code 512 at the start. ``trtol=25``,
``abstol=1e-9`` and ``vntol=1e-5`` left the count within 5 %. The charge
tolerance did not:

.. list-table::
   :header-rows: 1

   * - ``chgtol``
     - Iterations
     - Worst settling (512 to 0)
     - 0 to 1023
     - 0 to 511
     - Rail dip
   * - 1e-15 C
     - 20,859
     - 43.267 ns
     - 37.929 ns
     - 12.838 ns
     - 215.48 mV
   * - 1e-14 C (ngspice's default)
     - 14,622
     - 43.350 ns
     - 38.066 ns
     - 12.637 ns
     - 215.47 mV
   * - 1e-13 C
     - 9,343
     - 43.276 ns
     - 38.460 ns
     - 12.599 ns
     - 215.42 mV
   * - 1e-12 C
     - 5,693
     - 43.829 ns
     - 39.709 ns
     - 12.130 ns
     - 215.01 mV

ngspice judges each capacitor's truncation error against its charge times
``reltol``, or against ``chgtol`` times ``reltol`` where the charge is
smaller. At 1e-13 C that floor loosens only the nodes that hold under
0.1 pC, which are the shifters' inner nodes, the switch gates and the logic.
The outputs (2 pF at about 1.5 V) and the rails (27 pF) keep their own
tolerance. The settling times then move by at most 0.5 ns (1.3 %), against
0.2 ns between the default and 1e-15 C, and a copy of the CI run's whole-circuit
deck of db66990 at tt gave
the same figures to the last printed digit (0.0992 LSB, complement 0.0190 LSB)
with 25,408 iterations in place of 41,397. The settling, whole-circuit,
supply-span and power decks now set ``chgtol=1e-13``. The start-up deck
keeps the default: with 1e-13 C it stopped with "Timestep too small" at the
VDDL ramp at ``ff_2v7_m40c_1v08`` and ``ss_3v6_m40c_1v08`` (1.61 us and
1.76 us), and with the default it runs there (ready at 1.671 us and
1.812 us).

The supply-span bench read each copy's full-scale outputs 600 ns after the
edge that took the code. Read 300 ns after the edge in the same runs, the
shift was 0.0298667 LSB against 0.0299008 LSB at slow_hot and 125 C, and the
same 0.0371371 LSB at fast_hot and -40 C. The register now takes code 0 at
the first edge after reset and code 1023 two periods later, and each output
is read 280 ns after its edge, so a run ends at 1.2 us in place of 2.15 us.
The deck also fails unless both copies reach each end of the scale within
1 % of the span, because two dead or stuck copies read no shift at all.
``signoff sim signoff/possum_ladder.toml supply_span`` at the four corners
(commit e3cc59a) gave 0.029901 to 0.037171 LSB, against 0.029901 to
0.037137 LSB in the CI run of db66990 with the old leaves, in 332 s of CPU
for the eight runs (three side by side), against 593 s with the shorter
record and the default charge tolerance.

CI on two cores
---------------

A clean clone of commit db66990 ran ``.ci/run`` under ``taskset -c 0,1``
(signoff then sees two cores and runs three simulations side by side) in
1 h 18 min 39 s, with 8390 s user and 71 s system time (141 CPU-minutes).
Its spec phase took 4258 s and its planted faults 436 s. A linearity run of
that deck alone at tt took 127 s of CPU before the run and 63 s and 81 s
at two times after it, so this machine's speed moves by a factor of two
within a day, and every comparison below was made between runs close
together in time. signoff's ``report.json`` gives each check's wall time
but no CPU time of a bench or fault, so the profile below comes from the
run folders. Before the changes, each bench's share is the time its runs
held one of the three run slots, from each run folder's first and last
file:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Run-slot time
   * - linearity
     - 40
     - 6752 s
   * - whole
     - 4
     - 1463 s
   * - supply_span
     - 8
     - 1344 s
   * - settling
     - 4
     - 956 s
   * - startup
     - 4
     - 737 s
   * - model
     - 3
     - 525 s
   * - gradient
     - 1
     - 348 s
   * - reference_loop
     - 8
     - 208 s
   * - spectrum
     - 4
     - 124 s
   * - flow
     - 1
     - 70 s
   * - power
     - 1
     - 40 s

More than half went to the 40 linearity runs and most of the rest to the
transients, and the fault ``bias_hi_open`` reruns start-up at four corners.
The cuts, none of which drops a row, a corner, a sample or a transistor:

- the linearity deck's rail holds at 1 kS and its checked codes re-solved in
  sweeps of their own (see above), which the gradient, model and spectrum
  benches share;
- ``chgtol=1e-13`` in the settling, whole-circuit, supply-span and power
  decks, and a supply-span record of 1.2 us (see above);
- operating points started from the levels of their code, which took the
  settling operating point from 718 to 16 Newton iterations (see
  "Operating points of the DAC benches started from 0 V").

The cascoded level shifters add 42 devices, about 6 % of a linearity run, and
the start-up deck's 1.5 ns step about 20 s a start-up run.

Clean clones of commit b0eafca then ran ``.ci/run`` with an empty HOME and
``CI=true``, first on all 8 cores and then under ``taskset -c 0,1``, with
the kernel's process accounting on (``accton``, from Debian's acct). Each
bench's CPU below is the sum over its runs of the process that each run's
``.cmd`` file names and of every process below it, matched by start and end
time. The DRC runs of the three cells (KLayout) were not matched, and took
18 s to 35 s of wall time each on two cores.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - CPU, 8 cores
     - CPU, 2 cores
   * - linearity
     - 40
     - 2382 s
     - 2256 s
   * - whole
     - 4
     - 439 s
     - 409 s
   * - startup
     - 4
     - 437 s
     - 382 s
   * - supply_span
     - 8
     - 372 s
     - 357 s
   * - settling
     - 4
     - 159 s
     - 161 s
   * - model
     - 3
     - 169 s
     - 140 s
   * - gradient
     - 1
     - 133 s
     - 139 s
   * - spectrum
     - 4
     - 58 s
     - 51 s
   * - reference_loop
     - 8
     - 47 s
     - 48 s
   * - flow
     - 1
     - 36 s
     - 37 s
   * - power
     - 1
     - 15 s
     - 16 s
   * - logic
     - 1
     - under 1 s
     - under 1 s
   * - fault ``bias_hi_open`` (startup at four corners)
     -
     - 391 s
     - 403 s
   * - fault ``unit_narrow`` (``make layout``, then gradient)
     -
     - 118 s
     - 139 s
   * - fault ``segment_late`` (``make rtl``, then logic)
     -
     - under 1 s
     - 1 s
   * - configurations ``rdac_array``, ``leg_switch`` and
       ``level_shifter``, DRC left out
     -
     - 128 s
     - 74 s

On 8 cores the CI job took 11 min 48 s, with 4954 s user and 50 s system
time (83 CPU-minutes). On 2 cores it took 42 min 56 s, with 4705 s user and
47 s system time (79 CPU-minutes), a spec phase of 2109 s and a fault phase
of 450 s, against 78 min 39 s and 141 CPU-minutes for db66990 on the same
machine earlier the same day. The linearity runs are still about half of
the CPU, and the transients with the start-up fault about a third.

The plan's 2-core target is 60 minutes on a machine where a linearity run of
db66990 alone at tt takes about 112 s, in proportion on another. Here that
run took 81 s just before the 2-core run and 62 s just after it (the deck of
b0eafca: 48 s and 47 s), which puts the proportional target at 33 to 43
minutes, so the 42 min 56 s run meets it only against the slower of the two
measurements. Counted in Newton iterations, which do not depend on the
machine, the linearity sweep now needs about 36 % fewer and each iteration
costs about 6 % more, the whole-circuit and settling transients about 36 %
to 39 % fewer, and the supply span, with its shorter record, about 60 %
fewer, while start-up costs about 20 % more. Applied to the run-slot times
above, these give about 54 minutes on the machine of the db66990 run, which
leaves little of the room that the second channel and power-down need.

Other seeds on the final leaves
-------------------------------

``signoff sim signoff/possum_ladder.toml linearity --corner
tt,slow_cold,slow_hot,fast_hot --samples 3 --seed S`` for seeds 7 and 42 in
the clean clone of commit b0eafca (24 draws that CI does not use, with the
cascoded shifters and the wired switches) fell back to gmin stepping at no
point. Over the 24 draws INL was 0.151 LSB to 0.333 LSB (slow_hot, seed 42),
DNL 0.046 LSB to 0.169 LSB, and the hold error at most 0.000127 LSB.

After the shifter's supply tracks were widened and its configuration took
wire resistance (commit 0f94e9e), clean clones ran ``.ci/run`` again in the
same way: 10 min 43 s with 4553 s user and 47 s system time (77 CPU-minutes)
on 8 cores, and 42 min 33 s with 4682 s user and 46 s system time
(79 CPU-minutes) on 2 cores, a spec phase of 2108 s and a fault phase of
429 s. The 2-core run's benches took about the same CPU as in the run of
b0eafca (linearity 2259 s, start-up 394 s, whole 391 s, supply span 336 s,
settling 150 s, model 150 s, gradient 134 s, the start-up fault 379 s and
``unit_narrow`` 145 s). The linearity run of db66990 alone at tt took 59 s
just before that run and 67 s just after it (the deck of 0f94e9e: 43 s), so
the proportional target is 32 to 36 minutes and the run misses it; the
``ci_budget`` row stays open.

Level shifter port on a guard ring
----------------------------------

A resistance extraction of the drawn shifter (``signoff sim`` of
``signoff/level_shifter.toml`` with ``parasitics = "rc"`` on the shifter, commit
b0eafca) read a reach of 2.29 ns at slow_hot, against 1.79 ns with the
capacitance-only extraction that the configuration judged, over the 2 ns row.
Cutting the resistors of the supply nets to a tenth brought it to 1.81 ns, and
nodal analysis of the vss network put every vss source about 175 ohm from the
vss port. ``mos_row.tcl`` labelled a bulk net on the guard ring of each device
whose source is another net, so vss was labelled on the rings of the cascodes
and the output stages' pull-downs as well as on its track. Magic took the port
on a ring, and a ring reaches the track only through the substrate. Widening the
supply tracks alone (2 um, 6 um) gave 2.17 ns and 2.08 ns, and Via2 columns at
the sources 2.08 ns. With vss labelled on its track only the reach is 1.84 ns
at slow_hot (1.86 ns with 6 um tracks), so the supplies keep 2 um tracks (1 um
for vddl) with the via columns. LVS and DRC pass, the leg switch's drawing
and merged netlist are the same as before, and the shifter's configuration now
extracts wire resistance. The DAC rows keep the shifter's capacitance-only
merge, because ``scripts/merge_fingers.tcl`` does not reduce its networks
within its own check; the settling bench at slow_hot with the unmerged rc
shifters read 52.953 ns against 52.851 ns.
