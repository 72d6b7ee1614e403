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
and the nMOS (w=40u ng=8) as ``w 5 l 0.45 nf 8``. The cell is 20.2 um by
19.8 um (400 um2). The picture above is made by ``scripts/plot_layout.py``
(``make picture``) from the built GDS, as is the level shifter's below. It
shows NWell, Activ, GatPoly, Metal1 to Metal3 and the Via2 cuts.

Each device has its own guard ring from the generator. The pMOS sits in its
own n-well, whose ring is tied to vrefh with the sources, and the nMOS ring is
tied to vss. Both gate contacts of every finger are kept and joined by a Metal1
strap at each end. The top strap leaves over the ring's top strip, which
carries no metal, and reaches the gate track through Via1 and a Metal2 riser.
With an even finger count the generator puts drains on both end stripes, so the
script gives the drain net the inner stripes instead, as the kit's model
assumes. The ring's bottom strip leaves a 0.155 um notch at each corner, which
is closed with Metal1 in the top cell.

The switch is drawn in the ``plates`` style of ``mos_row.tcl``, because the leg
current must pass its wiring with little loss:

* A Metal3 plate covers the upper half of each device on its drain net, and
  another covers the lower half on its source net, 0.3 um apart.
* Each drain stripe reaches the drain plate through a Via2 column along its
  upper half, and each source stripe reaches the source plate along its lower
  half.
* Past its end each stripe carries on as a 0.62 um Metal2 riser with two Via2
  columns, up for drains and down for sources, under its plate to the track.
* The plates run on to the tracks next to the row: leg above, vrefh and vrefl
  below. The two drain plates are joined across the gap between the devices,
  where the leg pin sits. The gate track lies beyond the leg track.
* The pMOS ring's bottom Metal2 strip joins the source plate through Via2, which
  ties the n-well to vrefh.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - leg
     - Metal3
     - between the devices, on the joined drain plates
   * - gate
     - Metal3
     - second track above the devices
   * - vrefh, vrefl
     - Metal3
     - middle of the source track under the pMOS and under the nMOS
   * - vss
     - Metal1
     - left corner of the nMOS ring
   * - vdd
     - Metal3
     - short piece at the lower left, which reaches no device

``signoff/leg_switch.toml`` signs the switch off on its own with DRC, LVS,
extraction with wire resistance (``parasitics = "rc"``) and two rows,
``switch_ron_p`` and ``switch_ron_n``. The ``leg_switch`` bench feeds both
rails through 1 ohm and loads each leg with 10 kohm (2R) to the other rail,
and it takes the on-resistance of the pMOS passing 2.1 V (gate at 0 V) and of
the nMOS passing 0.6 V (gate at VDD) from the operating point. Each must stay
under 100 ohm at every corner. The wiring is the difference between the rc
extraction and a capacitance-only one of the same drawing, which gives the
schematic's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - pMOS, rc
     - pMOS, capacitance only
     - nMOS, rc
     - nMOS, capacitance only
     - Wiring, pMOS and nMOS
   * - tt
     - 62.547 ohm
     - 61.370 ohm
     - 43.747 ohm
     - 42.008 ohm
     - 1.18 ohm, 1.74 ohm
   * - slow_cold
     - 66.707 ohm
     - 65.530 ohm
     - 45.186 ohm
     - 43.445 ohm
     - 1.18 ohm, 1.74 ohm
   * - slow_hot
     - 87.240 ohm
     - 86.062 ohm
     - 84.825 ohm
     - 83.080 ohm
     - 1.18 ohm, 1.75 ohm
   * - fast_hot
     - 63.043 ohm
     - 61.866 ohm
     - 51.865 ohm
     - 50.126 ohm
     - 1.18 ohm, 1.74 ohm

The rc columns come from ``signoff run signoff/leg_switch.toml`` on commit
3c9acc1, which ends in SIGNOFF PASS. The capacitance-only columns come from
``signoff sim CONFIG leg_switch --corner tt,slow_cold,slow_hot,fast_hot`` on
the same commit, where CONFIG is a copy of ``signoff/leg_switch.toml`` outside
the repository with ``parasitics = "c"``, and ``--schematic`` gives the same
figures at every corner. The first drawing took each stripe to its track on a single
0.2 um Metal2 riser and one via, which cost 5.7 ohm (pMOS) and 13.5 ohm (nMOS)
at slow_hot.

In the rc extraction each stripe of the generator has about 3 ohm between its
finger and the metal above it, whatever is drawn there, and the plates and
risers add a few hundredths of an ohm to that. The four-finger nMOS of the
first drawing has only two drain stripes and three source stripes, which
leaves it 2.5 ohm of wiring with the plates. The nMOS is therefore drawn with
eight fingers of 5 um (``ng=8`` in ``cells/leg_switch.sp``), which moves its
schematic on-resistance at slow_hot from 82.34 ohm to 83.08 ohm.

Level shifter
-------------

.. image:: level_shifter.png
   :alt: The drawn level shifter

``layout/level_shifter.tcl`` draws the 20 devices of
``cells/level_shifter.sp`` in one row through ``layout/mos_row.tcl``, in the
``risers`` style: every drain, source and gate reaches its Metal3 track on
one 0.2 um Metal2 riser. The row runs from gb's output stage through the
latch to g's output stage (xgb3 to xgb1, xpu_xb, xcas_xb, xpd_xb, xinv_n,
xinv_p, xpd_x, xcas_x, xpu_x, xg1 to xg3), so that each latch node stays
short. The device tops are level, so the drain and gate risers to the tracks
above are short, and the sources run down to the vdd, vddl and vss tracks
below. Every pMOS has its own n-well, tied to vdd, or to vddl for the input
inverter. The signal tracks are 0.25 um wide. The vdd and vss tracks are
2 um wide and the vddl track 1 um, and each source riser meets its supply
track with a column of Via2 cuts down the track's width, because the supplies
carry the switching current of both output stages along the whole row. The
cell is 94.9 um by 18.0 um (1,713 um2).

Each supply port is labelled on its track only. In an earlier drawing vss was
also labelled on the guard rings of the nMOS whose source is not vss. The
extraction then took the port on one of those rings, which reaches the vss
track only through the substrate, and in the resistance extraction every vss
source sat about 175 ohm from the port. That slowed the reach at slow_hot
from 1.79 ns (capacitance only) to 2.29 ns, over the 2 ns row, while the
capacitance-only extraction that the configuration then judged did not show
it. ``mos_row.tcl`` now labels a bulk net on a ring only when the net has no
track of its own.

Three nets have terminals on both sides of the row: x_cas and xb_cas (the
drain of a pull-down and the source of its cascode) and vddl (the cascode
gates above, the inverter's source below). Each crosses the row on a Metal2
jog in the gap between two devices nearest the middle of its terminals, where
no stripe, riser or via runs, and joins its track above to its track below.
Each cascode sits beside its pull-down, so x_cas and xb_cas cross in the gap
between the two.

The VDDL well of the input inverter (xinv_p) has an nMOS on each side, xinv_n
and the pull-down xpd_x, whose guard rings tie the substrate to vss between it
and the VDD wells. The kit asks for 1.8 um of p-well between n-wells of
different nets (NW.b1), and the kit's DRC deck, as signoff runs it, does not
report this rule on the cell. ``mos_row.tcl`` therefore reads each device's
n-well and stops with an error, which fails ``make layout``, when two wells of
different nets are closer than 1.8 um. It prints the smallest such spacing.

.. list-table::
   :header-rows: 1

   * - Wells
     - Spacing
   * - xpu_xb (vdd) and xinv_p (vddl)
     - 14.67 um, across xcas_xb, xpd_xb and xinv_n
   * - xinv_p (vddl) and xpu_x (vdd)
     - 11.22 um, across xpd_x and xcas_x

Before the cascodes, with the inverter at one end of the row, its in and inb
tracks grew to about 30 um and 50 um, and the reach at slow_hot rose from
1.947 ns to 2.012 ns.

Every port and every inner net (inb, x, xb, x_cas, xb_cas, g_1, g_2, gb_1,
gb_2) is labelled on its Metal3 track in the top cell, so the extracted
netlist keeps the schematic's names. The linearity bench holds these nodes by
name (``xdut.xcore.xls_t1.g_1`` and so on, see ``benches/latch_holds.inc``).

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
extraction with wire resistance and the ``shifter_reach`` row: the time from the
input edge until g and gb pass 10 % and 90 % of VDD must stay under 2 ns at
every corner. The ``level_shifter`` bench drives the input from a kit buffer
(``sg13g2_buf_1``) on VDDL, feeds both supplies through 0.5 ohm, and loads each
output with one leg switch through the 150 um gate wire of the top level
(15 ohm, 12 fF). The configuration lists ``leg_switch`` as a second cell with
its layout, so the load switches are extracted too, and their DRC and LVS run
again in this configuration. The bench also prints the lowest and highest
voltage of the latch nodes x and xb over the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - shifter_reach
     - Latch nodes
   * - tt
     - 1.070 ns
     - -0.144 V to 3.307 V
   * - slow_cold
     - 1.406 ns
     - -0.129 V to 2.708 V
   * - slow_hot
     - 1.835 ns
     - -0.123 V to 2.706 V
   * - fast_hot
     - 1.031 ns
     - -0.149 V to 3.605 V
   * - slow_hot, capacitance only
     - 1.796 ns
     - -0.126 V to 2.706 V
   * - slow_hot, schematic
     - 1.341 ns
     - -0.056 V to 2.720 V

The rows come from the CI run of commit 0f94e9e, in which
``signoff/level_shifter.toml`` ends in SIGNOFF PASS. The capacitance-only line
comes from ``signoff sim`` of a copy of that configuration without its
``parasitics`` key, on the same commit, and the schematic line from ``signoff
sim signoff/level_shifter.toml level_shifter --corner slow_hot --schematic``
on commit 654ba8e (the schematic has not changed since). The drawn shifter is
0.49 ns slower at slow_hot than the schematic, 0.04 ns of it from wire
resistance.
The latch nodes x and xb carry about 10 fF of wiring each, and their weak
pull-ups set the slow edge, so their wiring is kept short.

Drawn leaves in the DAC
-----------------------

In ``signoff/possum_ladder.toml`` the leg switch and the level shifter have
their layout keys beside the array's, so every row of the DAC simulates all
three as drawn. Magic extracts every finger as its own device, which gives
the 44 switches and 21 shifters 1,204 PSP devices in place of the
schematics' 466 and makes each transistor bench 1.6 to 2.4 times as long.
The DAC therefore simulates the netlists that ``make layout`` writes to
``build/merged/`` with ``scripts/merge_fingers.tcl``, which joins the
parallel fingers of each device into one device of the same total width and
finger count, with the drawn drain and source areas and perimeters summed, as
LVS joins them. The configuration names these files in its ``extracted``
keys, and signoff checks them against the schematics. The extracted netlists
keep every inner net name that the linearity holds use.

The level shifter is merged from a capacitance-only extraction of a
configuration that the Makefile writes into ``build/merged/``, because the
merge cannot reduce the shifter's resistor networks within its check (see
``shifter_wire_resistance_dac`` in ``signoff/pending``). The leg switch is merged from the
extraction of its own configuration, with wire resistance, so that every row
of the DAC and the model bench's switch resistance carry the switch's wiring.
The merge ties the finger terminals of each device on a net into one node
and reduces the net's resistor network by nodal analysis to resistors
between the port and these nodes. The currents into the kept nodes are then
the same as in the extracted network for any voltages on them. The wiring
capacitance moves to the ports, summed for each pair of nets. Each switch
gains six nodes (the drain, source and gate of each device) and seven
resistors:

.. list-table::
   :header-rows: 1

   * - Terminal
     - Resistance from its port
   * - pMOS drain (leg)
     - 0.639 ohm
   * - pMOS source (vrefh)
     - 0.497 ohm
   * - nMOS source (leg)
     - 0.925 ohm
   * - nMOS drain (vrefl)
     - 0.748 ohm
   * - pMOS and nMOS gates (gate)
     - 22.44 ohm and 23.53 ohm

Before it writes the merged netlist, the script computes each terminal's
resistance from its port, with the other terminals of the net open, on the
extracted network and on the merged one, and it stops if they differ by more
than one part in a million. ``make layout`` prints the table above. Tying the
fingers leaves out the small spread of current between them, so the merged
switch reads a few hundredths of an ohm under the full rc extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - pMOS, DAC netlist
     - pMOS, full rc
     - nMOS, DAC netlist
     - nMOS, full rc
   * - tt
     - 62.509 ohm
     - 62.547 ohm
     - 43.683 ohm
     - 43.747 ohm
   * - slow_cold
     - 66.669 ohm
     - 66.707 ohm
     - 45.122 ohm
     - 45.186 ohm
   * - slow_hot
     - 87.202 ohm
     - 87.240 ohm
     - 84.760 ohm
     - 84.825 ohm
   * - fast_hot
     - 63.005 ohm
     - 63.043 ohm
     - 51.801 ohm
     - 51.865 ohm

The DAC columns come from ``signoff sim signoff/possum_ladder.toml
leg_switch --corner tt,slow_cold,slow_hot,fast_hot`` on commit 3c9acc1, and
the full rc columns from ``signoff run signoff/leg_switch.toml`` on the same
commit. The model bench runs its switch block on the same netlist: ``signoff
sim signoff/possum_ladder.toml model --corner tt --samples 2`` on that commit
reads 62.57 to 62.67 ohm (pMOS) and 43.71 to 44.10 ohm (nMOS) in its two
mismatch samples, and the model agrees with the transistors within 0.037 to
0.040 LSB.

With the switch's wiring in every row, ``signoff sim signoff/possum_ladder.toml
linearity --corner slow_hot --samples 0`` on commit 654ba8e gives a DNL of
0.0694 LSB and an INL of 0.2332 LSB. A scratch copy of the same commit, whose
``build/merged/leg_switch.spice`` was merged from a capacitance-only
extraction as before, gives 0.0632 LSB and 0.2299 LSB. The design review
(finding 35) read 0.062 LSB and 0.229 LSB with the capacitance-only merge of
the first drawing, and 0.104 LSB and 0.253 LSB with the wiring of its single
risers. At tt the same command gives an INL of 0.1251 LSB and a DNL of
0.0427 LSB (0.1246 LSB and 0.0484 LSB with the capacitance-only merge). No
run fell back to gmin stepping.

The six added nodes a switch cost no CPU time that could be measured. This
machine's run time moved by up to 30 % from run to run, so the linearity
bench at tt (``--samples 0``) was run on the two copies of commit 654ba8e side
by side, one core each, and then again with the cores swapped. The same was
done before the merge of the shifter's cascodes and the faster linearity deck,
with commit db66990 against commit 3c9acc1:

.. list-table::
   :header-rows: 1

   * - Pair
     - Capacitance-only merge, user time
     - Merge with wiring, user time
   * - 1, commit 654ba8e
     - 59.2 s
     - 55.2 s
   * - 2, commit 654ba8e
     - 44.6 s
     - 48.3 s
   * - 1, db66990 against 3c9acc1
     - 95.3 s
     - 91.6 s
   * - 2, db66990 against 3c9acc1
     - 113.1 s
     - 118.3 s

The slow_hot runs above took 48.2 s (capacitance only) and 50.1 s (with
wiring), side by side. On commit 3c9acc1, two smaller merges, run side by
side with each other, took 95.3 s with the gate resistors left out (four
nodes a switch) and 96.7 s with each device's source resistance added to its
drain resistor (two nodes a switch). Neither is faster than the noise, so the
gate and source nodes are kept.

The gate wiring (about 22 ohm a device) is in series with the 15 ohm gate
wire of the top level. ``signoff sim signoff/possum_ladder.toml settling
--corner slow_hot`` on commit 25a8d51 gives 53.04 ns, against 53.1 ns in the
CI run of commit 9a1cb8e.

Before the fingers were merged, single runs at tt of the configuration of
commit dcecebf, with every finger its own device (``signoff sim
signoff/possum_ladder.toml BENCH --corner tt``, with ``--samples 0`` for
linearity), with the same command on the configuration of commit 8b8e15e,
in which the switches and shifters are still schematics, gave the table
below. Both were run on the same build, one run at a time.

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
gives 43.35 ns at tt on commit bf48989.
