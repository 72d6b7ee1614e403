Code register and decoder
=========================

``rtl/dac_logic.sv`` takes CODE into one 21-bit register on the rising edge of
CLK. The top four bits are decoded to the fifteen thermometer bits of the
unit segments and the low six bits go straight to the fine ladder. RST_N low
loads code 512 asynchronously (therm = 15'h00ff, fine = 0).

.. list-table::
   :header-rows: 1

   * - Output
     - Width
     - Value after an edge
   * - therm[15:1]
     - 15
     - therm[j] is 1 when CODE[9:6] is j or more
   * - fine[5:0]
     - 6
     - CODE[5:0]


In the transient benches the same RTL runs in Icarus through d_cosim, and
``rtl/dac_logic_cosim.sv`` packs the ports into one input vector
{RST_N, CLK, CODE} and one output vector {fine, therm}.

Logic bench and reset test
--------------------------

``benches/logic/dac_logic_tb.sv`` checks both dac_logic and its d_cosim
wrapper against a reference model written from the meaning of the code (the
lowest CODE/64 segments on, fine = CODE mod 64). It applies every code
upward and then downward, asserts reset in the middle of sequences (held over
a rising edge and released between edges), and runs 4000 fixed-seed random
codes with a reset in about one cycle of 64. The outputs are compared just
before each rising edge, half a period after the code changed, and just after
it, so that a register that passes its input through fails as well.

``benches/logic/dac_logic_reset_tb.sv`` starts with every input unknown,
asserts reset while the clock and the code are still unknown, runs the clock
under reset, releases reset between edges and clocks in two codes. Each of
its five checks counts the output bits that are x or z and compares the
values with the reset code or the code loaded.

``make logic`` (the ``logic`` bench of ``signoff/possum_ladder.toml``) runs
``scripts/logic.tcl``, which compiles and runs both with ``iverilog -g2012`` and
prints ``failures`` (mismatches of the bench plus wrong values of the reset
test) and ``unknown_outputs``. It stops with an error and no figure on any
compiler message, a failed run, or a log line that it does not expect.

Physical flow
-------------

``make flow`` (the ``flow`` bench) runs ``scripts/flow.tcl``, which takes dac_logic
through the kit's stock OpenROAD flow with ``layout/flow/config.mk`` as
``make -f $FLOW_HOME/Makefile``, on two cores, in the run folder (or
``build/flow``). The flow's own ``make lvs`` is not used. The settings are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Die
     - 102.72 um x 102.06 um
   * - Core
     - 57.60 um x 56.70 um, 22.56 um and 22.68 um from the die edges
   * - Clock
     - CLK, 200 ns (5 MHz), 0.1 ns uncertainty
   * - Inputs
     - CODE and RST_N at most 100 ns and at least 0 ns after the edge, driven by sg13g2_buf_1
   * - Outputs
     - valid 5 ns after the edge (output delay 195 ns), 30 fF each
   * - Derate
     - 0.95 early, 1.05 late, on every delay
   * - Timing corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the flow's platform, hold margin 0.1 ns
   * - Clock tree
     - clusters of 8 sinks, buffers every 100 um
   * - Routing
     - tracks of 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, layer adjustment 0.3
   * - Fillers
     - sg13g2_fill_1 and sg13g2_fill_2 (no decaps)


The output budget is tight on purpose because the settling time of the DAC
is counted from the clock edge. The final stage writes the worst setup and
hold slack at each corner (``layout/flow/corner_slack.tcl``). The script reads
them, the router's violations left after its last iteration, and the derate
in the final constraints, and prints ``route_violations`` and the worse corner's
``setup_slack_ns`` and ``hold_slack_ns``.

The figures below come from ``signoff sim signoff/possum_ladder.toml logic``
and ``signoff sim signoff/possum_ladder.toml flow`` on commit 4bf180d. Nothing
else of ``signoff run`` was run for them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Logic bench failures (12,371 checks)
     - 0
     - 0
   * - Unknown output bits after reset (5 checks of 42 bits)
     - 0
     - 0
   * - Router violations
     - 0
     - 0
   * - Setup slack, slow / fast
     - 0 ns or more
     - 3.912 ns / 4.498 ns
   * - Hold slack, slow / fast
     - 0 ns or more
     - 0.418 ns / 0.119 ns


The worst setup path is a register output against its 5 ns budget. The
final netlist has 21 registers, 18 logic gates and 10 inverters, 57 buffers
that the flow added on the ports and for fanout and hold (21 of them for
hold), and a clock tree of 5 buffers and 3 inverters, 1918 um2 of cells or
59 % of the core. The flow took 97 s wall and 113 s CPU, of which the
OpenROAD and Yosys steps are about 40 s. Most of the rest is the flow's
makefile, which sets itself up again for each step (about 1 s each time).

The planted fault ``segment_late`` (``tests/faults/segment_late.patch``) writes
the decoder out one segment a line and compares segment 8 with > instead of
>=, so codes 512 to 575 lose one segment. Applied to a copy of the same
commit, the logic bench gives 753 failures against 0 without it.
