Resistor array layout
=====================

.. image:: rdac_array.png
   :alt: The drawn resistor array

``make layout`` draws the array with Magic from ``layout/rdac_array.tcl`` and
writes ``build/layout/rdac_array.gds``. Magic leaves the EXTBlock layer (111/0)
out of the rppd cell, so ``scripts/extblock.py`` then adds it over each PolyRes
body and its poly heads, grown by 0.18 um. The script places every rppd unit
at its site in ``layout/placement.tcl`` and takes the sizes and nets of the
units and of the rsil trims from ``cells/rdac_array.sp``, so that the layout
cannot drift from the schematic that LVS compares it with. The picture above
is made by ``scripts/plot_array.py`` from the built GDS.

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

In the CI run of commit b74b8e0 DRC and LVS pass, and the planted fault
fails LVS. signoff refuses the ``array_inl`` row itself, as ``signoff/pending``
explains, so ``signoff run signoff/rdac_array.toml`` ends in SIGNOFF OPEN. The
drawn array is 170 um by 659 um (112,354 um2), and extraction finds 6.79 pF
of wiring capacitance. Extraction is capacitance only, so the leg wiring's
resistance (6.4 ohm a leg by the script's figure) is not in the simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Result
   * - Array INL, 10 fixed-seed mismatch samples
     - ``array``, tt
     - 0.193 LSB
   * - 
     - ``array``, slow_cold
     - 0.202 LSB
   * - 
     - ``array``, slow_hot and fast_hot
     - 0.176 LSB
   * - DAC INL, 1 % gradient at the drawn positions
     - ``gradient``, tt, ``make gradient-order`` on commit 5189dd5
     - 0.125 LSB (0.891 LSB in instance order)

