Layout
======

Resistor array
--------------

.. image:: rdac_array.png
   :alt: The drawn resistor array

``make layout`` draws the array with Magic from ``layout/rdac_array.tcl`` and
writes ``build/layout/rdac_array.gds``. Magic leaves the EXTBlock layer (111/0)
out of the rppd cell, so ``scripts/extblock.py`` then adds it over each PolyRes
body and its poly heads, grown by 0.18 um. The script places every rppd unit
at its site in ``layout/placement.tcl`` and takes the sizes and nets of the
units and of the rsil trims from ``cells/rdac_array.sp``, so that the layout
cannot drift from the schematic that LVS compares it with. The picture above
is made by ``scripts/plot_layout.py`` from the built GDS.

The two units of a leg are stacked in one column and joined by Metal2. The
unit ends reach horizontal Metal3 tracks in the channels between the rows
through Metal2 stubs, and Metal4 risers join a net's tracks in different
channels. The risers of the summing nodes are Metal4 and Metal5 in parallel.
The rsil trims of the P rungs and link sit under the dummy ring, and those of
the N ladder sit above it at the mirrored positions. Every guard ring, and
both ends of every dummy, are tied to vss through Metal1 straps along the
rows and down both edges.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - lp_t1 to lp_t15, lp_b0 to lp_b5, lp_term, and the same for ln
     - Metal3
     - left or right edge, at the end of the leg's track
   * - sump, sumn
     - Metal4
     - riser in the middle channel
   * - vss
     - Metal1
     - left edge strap


The inner nets (mp_t1, fp0, rp1 and the like) are labelled as well, so the
extracted netlist keeps the schematic's names and a bench can probe them.

The width of each leg pin's track is chosen so that every leg's wiring, from
its pin to its summing node, has the same resistance. The script computes it
from the drawn lengths and widths with the typical sheet and via resistances
of the kit's Magic extraction rules and prints it for every leg. All 30
segment legs have 6.43 ohm to 6.48 ohm, against a limit of 10 ohm and a
spread of 2 ohm, and the fine legs are brought to the same figure. The design
stops with an error when a segment leg breaks either limit.

``signoff/rdac_array.toml`` signs the array off on its own: DRC, LVS,
extraction, and the ``array_inl`` row. The ``array`` bench drives the 44 leg pins
between 2.1 V and 0.6 V through 85 ohm each, as the decoded code sets them,
loads each output with 2 pF and 200 kohm to 1.35 V, and sweeps all 1024
codes. The planted fault ``unit_short`` draws one unit 1 um short and must fail
LVS. In ``signoff/possum_ladder.toml`` the array has its layout key, so every
row of the DAC simulates the extracted array.

In the CI run of commit 9a1cb8e DRC, LVS and the ``array_inl`` row pass, the
planted fault fails LVS, and ``signoff run signoff/rdac_array.toml`` ends in
SIGNOFF PASS. The array bench solves with KLU and allows no fallback to gmin
stepping (``scripts/linearity.tcl -points 1024 -fallbacks 0``). The drawn
array is 170 um by 659 um (112,354 um2), and extraction finds 6.79 pF of
wiring capacitance. Extraction is capacitance only, so the leg wiring's
resistance (6.4 ohm a leg by the script's figure) is not in the simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Result
   * - Array INL, 10 fixed-seed mismatch samples
     - ``array``, tt, CI run of commit 9a1cb8e
     - 0.193 LSB
   * - 
     - ``array``, slow_cold, the same run
     - 0.202 LSB
   * - 
     - ``array``, slow_hot and fast_hot, the same run
     - 0.176 LSB
   * - DAC INL, 1 % gradient at the drawn positions, OUTP - OUTN
     - ``gradient``, tt, ``make gradient-order`` on commit 32a9a4a
     - 0.125 LSB (0.124 LSB in instance order)
   * - INL of the change that the gradient makes in one output alone
     - the same run
     - 0.447 LSB along x and 0.278 LSB along y (0.867 LSB and 1.059 LSB in
       instance order)

Every N unit sits at the point mirror of its P unit about the array centre,
so a linear gradient moves OUTP and OUTN by the same first-order error and
cancels in OUTP - OUTN whatever the order of the segments. The differential
figure under the gradient is therefore the DAC's own INL (0.1246 LSB with no
gradient in the same run), and it does not depend on the order. The random
walk is judged on each output alone: the ``gradient`` bench sweeps the same
netlist once more with no gradient, and takes the INL of the code-by-code
change that the gradient makes in OUTP, and in OUTN, against its own endpoint
line, in an output's own LSB of 1.465 mV (row ``inl_gradient_single``, at
most 1.0 LSB). In the instance-order case of ``make gradient-order`` the P
segments fill their sites row by row, as a device generator would place them,
and every N unit moves with its P unit to the mirror site. The walk keeps each
output's change under half of what that order gives.


Leg switch
----------

.. image:: leg_switch.png
   :alt: The drawn leg switch

``layout/leg_switch.tcl`` draws the switch with Magic from the kit's MOS
generators and writes ``build/layout/leg_switch.gds``. It reads the devices,
sizes and nets from ``cells/leg_switch.sp`` and hands them to
``layout/mos_row.tcl``, which the level shifter uses as well. Magic's ``w`` is
one finger's width, so the pMOS (w=110u ng=10) is drawn as ``w 11 l 0.4 nf 10``
and the nMOS (w=40u ng=4) as ``w 10 l 0.45 nf 4``. The cell is 16.9 um by
19.8 um (335 um2). The picture above is made by ``scripts/plot_layout.py``
(``make picture``) from the built GDS, as is the level shifter's below.

Each device has its own guard ring from the generator. The pMOS sits in its
own n-well, whose ring is tied to vrefh with the sources, and the nMOS ring is
tied to vss. Both gate contacts of every finger are kept and joined by a Metal1
strap at each end. The top strap leaves over the ring's top strip, which
carries no metal, and reaches its Metal3 track through Via1 and a Metal2
riser. Drains run up on Metal2 over the top strap to the tracks above the
devices, and sources run down over the bottom strap to the tracks below. With
an even finger count the generator puts drains on both end stripes, so the
script gives the drain net the inner stripes instead, as the kit's model
assumes. The ring's bottom strip leaves a 0.155 um notch at each corner, which
is closed with Metal1 in the top cell. The leg track is 1 um wide.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - gate, leg
     - Metal3
     - tracks above the devices
   * - vrefh, vrefl
     - Metal3
     - track below the devices, under the pMOS and the nMOS
   * - vss
     - Metal1
     - left corner of the nMOS ring
   * - vdd
     - Metal3
     - short piece at the lower left, which reaches no device

``signoff/leg_switch.toml`` signs the switch off on its own with DRC, LVS,
extraction with wire resistance (``parasitics = "rc"``, about 100 resistors)
and two rows, ``switch_ron_p`` and ``switch_ron_n``. The ``leg_switch`` bench
feeds both rails through 1 ohm and loads each leg with 10 kohm (2R) to the
other rail, and it takes the on-resistance of the pMOS passing 2.1 V (gate at
0 V) and of the nMOS passing 0.6 V (gate at VDD) from the operating point.
Each must stay under 100 ohm at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - pMOS passing 2.1 V
     - nMOS passing 0.6 V
   * - tt
     - 67.07 ohm
     - 55.08 ohm
   * - slow_cold
     - 71.23 ohm
     - 57.50 ohm
   * - slow_hot
     - 91.76 ohm
     - 95.81 ohm
   * - fast_hot
     - 67.57 ohm
     - 62.89 ohm
   * - slow_hot, schematic
     - 86.06 ohm
     - 82.34 ohm

The rows come from ``signoff run signoff/leg_switch.toml`` on commit cfc9df2,
which passes, and the CI run of commit 9a1cb8e gives the same figures, and the schematic line from ``signoff sim
signoff/leg_switch.toml leg_switch --corner slow_hot --schematic``. With
capacitance only, the extracted switch gives the schematic's figures to
0.001 ohm, so the whole difference is wire resistance. In the rc netlist each
source or drain stripe has about 14 ohm between its track and its finger. The
nMOS has only two drain stripes and three source stripes, so it gains 13.5 ohm
at slow_hot against 5.7 ohm for the pMOS, and it leaves 4.2 ohm to the limit.

Level shifter
-------------

.. image:: level_shifter.png
   :alt: The drawn level shifter

``layout/level_shifter.tcl`` draws the 18 devices of
``cells/level_shifter.sp`` in one row through ``layout/mos_row.tcl``, in the
same way as the leg switch. The row runs from gb's output stage through the
latch to g's output stage (xgb3 to xgb1, xpd_xb, xpu_xb, the input inverter,
xpu_x, xpd_x, xg1 to xg3), so that each latch node stays short. The device
tops are level, so the drain and gate risers to the tracks above are short,
and the sources run down to the vdd, vddl and vss tracks below. Every pMOS has
its own n-well, tied to vdd, or to vddl for the input inverter. The tracks
are 0.25 um wide. The cell is 79.2 um by 12.9 um (1,021 um2).

Every port and every inner net (inb, x, xb, g_1, g_2, gb_1, gb_2) is labelled
on its Metal3 track in the top cell, so the extracted netlist keeps the
schematic's names. The linearity bench holds these nodes by name
(``xdut.xcore.xls_t1.g_1`` and so on, see ``benches/latch_holds.inc``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - in, g, gb
     - Metal3
     - tracks above the devices
   * - vdd, vddl, vss
     - Metal3
     - tracks below the devices

``signoff/level_shifter.toml`` signs the shifter off on its own with DRC, LVS,
extraction (capacitance only) and the ``shifter_reach`` row: the time from the
input edge until g and gb pass 10 % and 90 % of VDD must stay under 2 ns at
every corner. The ``level_shifter`` bench drives the input from a kit buffer
(``sg13g2_buf_1``) on VDDL, feeds both supplies through 0.5 ohm, and loads each
output with one leg switch through the 150 um gate wire of the top level
(15 ohm, 12 fF). The configuration lists ``leg_switch`` as a second cell with
its layout, so the load switches are extracted too, and their DRC and LVS run
again in this configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - shifter_reach
   * - tt
     - 1.122 ns
   * - slow_cold
     - 1.513 ns
   * - slow_hot
     - 1.939 ns
   * - fast_hot
     - 1.074 ns
   * - slow_hot, schematic
     - 1.630 ns

The rows come from ``signoff run signoff/level_shifter.toml`` on commit
cfc9df2, which passes, and the CI run of commit 9a1cb8e gives the same
figures, and the schematic line from ``signoff sim
signoff/level_shifter.toml level_shifter --corner slow_hot --schematic``. The
drawn shifter is 0.31 ns slower at slow_hot. The latch nodes x and xb carry
about 10 fF of wiring each, and their weak pull-ups set the slow edge, so
their wiring is kept short.

Drawn leaves in the DAC
-----------------------

In ``signoff/possum_ladder.toml`` the leg switch and the level shifter have
their layout keys beside the array's, so every row of the DAC simulates all
three as drawn. Magic extracts every finger as its own device, which gives
the 44 switches and 21 shifters 1,204 PSP devices in place of the
schematics' 466 and makes each transistor bench 1.6 to 2.4 times as long.
The DAC therefore simulates the netlists that ``make layout`` writes to
``build/merged/``: ``signoff extract`` (capacitance only) followed by
``scripts/merge_fingers.tcl``, which joins the parallel fingers of each
device into one device of the same total width and finger count, with the
drawn drain and source areas and perimeters summed, as LVS joins them. The
wiring capacitance is kept as extracted, and the configuration names these
files in its ``extracted`` keys. The extracted netlists keep every inner net
name that the linearity holds use.

The first table compares single runs at tt of the configuration of commit
dcecebf, with every finger its own device (``signoff sim
signoff/possum_ladder.toml BENCH --corner tt``, with ``--samples 0`` for
linearity), with the same command on the configuration of commit 8b8e15e,
in which the switches and shifters are still schematics. Both were run on the
same build, one run at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Schematic leaves
     - Drawn leaves, unmerged
   * - settling
     - settle_ns
     - 43.566 ns
     - 43.308 ns
   * - 
     - rail_dip_mv
     - 225.08 mV
     - 215.9 mV
   * - 
     - run time
     - 160 s
     - 258 s
   * - power
     - ivdd_ma
     - 3.7518 mA
     - 3.7524 mA
   * - 
     - run time
     - 71 s
     - 115 s
   * - whole
     - max_error_lsb
     - 0.0992 LSB
     - 0.0992 LSB
   * - 
     - complement_error_lsb
     - 0.019 LSB
     - 0.019 LSB
   * - 
     - run time
     - 376 s
     - 899 s
   * - linearity
     - inl_lsb, dnl_lsb
     - 0.1246 LSB, 0.0491 LSB
     - 0.1246 LSB, 0.0491 LSB
   * - 
     - complement_error_lsb, hold_error_lsb
     - 0.019 LSB, 8e-06 LSB
     - 0.019 LSB, 8e-06 LSB
   * - 
     - run time
     - 162 s
     - 317 s

With the fingers merged, ``signoff sim signoff/possum_ladder.toml linearity
--corner tt --samples 0`` on commit 32a9a4a gives the same INL (0.1246 LSB),
DNL (0.0491 LSB) and complement error (0.019 LSB) in 178 s, against 177 s for
the same command with ``--schematic`` run beside it, and the settling bench
gives 43.35 ns at tt on commit bf48989. Every linearity run falls back to
gmin stepping exactly eight times, once for each code that the hold check
re-solves with the holds off.
