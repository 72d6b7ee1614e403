# possum-ladder

possum-ladder is a 10-bit differential voltage DAC on IHP SG13G2 for an
industrial sensor-interface chip. It sets a sensor channel's offset-cancel and
excitation levels at up to 5 MS/s, from a 2.7 V to 3.6 V analog supply and a
1.2 V logic rail, over -40 C to 125 C. Two 4/6 segmented R-2R ladders (P and
N) hang between two buffered reference rails, VREFH at 2.1 V and VREFL at
0.6 V. The N ladder always holds the complement of the P ladder's code, so

    OUTP - OUTN = G (VREFH - VREFL) (2 CODE - 1023) / 1024

where G (about 0.997) is the gain that the ladders' 630 ohm output resistance
leaves under the 200 kohm loads. One LSB is 2.93 mV differential. The fifteen
unit segments of each ladder are placed in random-walk order, with the P and
N units interleaved, so that resistor gradients average out instead of
accumulating (W. Khalil et al., "A Highly Integrated Analog Front-End for
3G", IEEE JSSC vol. 38 no. 5, 2003, Section III-A).

```
make            # the whole circuit with its logic at tt, printing its figures
make logic      # the logic bench and reset test in Icarus
make flow       # dac_logic through the stock OpenROAD flow, in build/flow
make test       # the Tcl tests, then signoff run on both configurations in signoff/
```

Outside CI, `make layout` draws the array, `make crossings` runs the block
benches at five crossing corners (`doc/crossings.rst`), `make
gradient-order` adds the gradient with the units in instance order,
`make holds` rewrites the linearity sweep's continuation holds, and `make
plots` draws the datasheet's plots into `doc/` with gnuplot from the run
folders of the last `signoff run`.

## Block diagram

```
    CODE[9:0] CLK RST_N (VDDL)
        |
    dac_logic            4-to-15 thermometer decoder, then one 21-bit register
        |  therm[15:1] fine[5:0]   (VDDL, through kit sg13g2_buf_1 cells)
    level_shifter x21    VDDL to VDD, outputs g and gb
        |  gb to the P legs, g to the N legs
    leg_switch x44       pMOS from VREFH, nMOS from VREFL (42 legs, 2 terminations)
        |
    rdac_array           P and N ladders, 100 rppd units and dummies  --> OUTP, OUTN
        ^ VREFH rail (27 pF)          ^ VREFL rail (27 pF)
    vref_hi_buffer <- VREFH_IN    vref_lo_buffer <- VREFL_IN
        ^                             ^
        +--------- bias_tree <- IBIAS +
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 V to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 V to 1.32 V | logic rail |
| CLK | input | VDDL | update clock up to 5 MHz, CODE is taken on the rising edge |
| RST_N | input | VDDL | asynchronous reset, low active, loads code 512 |
| CODE[9:0] | input | VDDL | offset-binary code |
| IBIAS | input | about 0.8 V | 10 uA sunk into the pin |
| VREFH_IN, VREFL_IN | input | 2.1 V, 0.6 V | reference inputs, high impedance |
| OUTP, OUTN | output | 0.6 V to 2.1 V | each loaded by 2 pF and 200 kohm to 1.35 V |

## Results

Every figure below comes from one run of `make test` (the CI job) on a clean
clone of commit b74b8e0 on 2026-12-21. In every row the resistor array is
simulated as extracted from its drawn layout (capacitance only), and the
other blocks from their schematics with estimated wire loads. No figure
comes from the model, which is not built yet. The worst value over all
corners, mismatch samples, codes and temperatures is given, and
`doc/results.rst` has every corner.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| DNL, 10 fixed-seed mismatch samples a corner | 0.75 LSB | 0.194 LSB | fast_hot | extracted array |
| Missing codes | 0 | 0 | every run | extracted array |
| INL, 10 fixed-seed mismatch samples a corner | 1.5 LSB (1.0 stretch) | 0.352 LSB | slow_hot | extracted array |
| INL, 1 % linear gradient at the drawn unit positions, no mismatch | 1.0 LSB | 0.125 LSB | tt | extracted array |
| Full-scale step settling to 1 LSB | 120 ns | 52.6 ns | slow_hot | extracted array |
| Phase margin, VREFH buffer, codes 0 and 512 | 55 deg | 65.3 deg | fast_hot, code 0 | buffers schematic, array extracted |
| Phase margin, VREFL buffer, codes 0 and 512 | 55 deg | 71.1 deg | fast_hot, code 0 | buffers schematic, array extracted |
| Full-scale shift, VDD 2.7 V to 3.6 V, -40 C and 125 C | 1 LSB | 0.037 LSB | fast_hot, -40 C | extracted array |
| VDD current, mid-scale, 3.3 V | 5 mA | 3.75 mA | tt | extracted array |
| Whole circuit at 5 MS/s, error at the end of a period, typical | 1 LSB | 0.099 LSB | tt | extracted array |
| Whole circuit at 5 MS/s, error at the end of a period | 1.5 LSB | 0.191 LSB | slow_hot | extracted array |
| Complemented code against negated output, whole circuit | 0.5 LSB | 0.028 LSB | slow_hot | extracted array |
| Complemented code, all 512 pairs, 10 mismatch samples a corner (`complement_mismatch`) | 0.5 LSB | 0.303 LSB | slow_cold | extracted array |
| Start-up to ready (VDDL lagging VDD by 1 us) | 10 us | 1.79 us | slow_cold | extracted array |
| Array INL alone (`rdac_array`, `array_inl`) | 1.5 LSB | 0.202 LSB, not from this run | slow_cold | extracted array |
| Model against transistors, SFDR | | not built yet | | |

signoff refuses the `array_inl` row (see `signoff/pending`), so its figure
comes from `signoff sim signoff/rdac_array.toml array --samples 10` at each
corner on commit ff30eb5. DRC, LVS (174 devices and 47 ports) and the
planted fault `unit_short` pass in the same CI run.

Other figures of the same run: the gain error is -0.39 % to -0.16 %, the
rail dip of a full-scale step is 180 mV to 275 mV with the rail back within
0.10 mV 100 ns after the edge, the gain that the settling run measures is
0.9968 to 0.9975, the buffers' unity-gain frequency is 14.4 MHz to 39.7 MHz,
their closed-loop output resistance at code 512 is 0.17 ohm to 0.30 ohm,
and every linearity run re-solves eight codes with its holds off within
0.00021 LSB of its sweep. The planted fault `bias_hi_open` (bias tree
output to the VREFH buffer left open) makes the start-up row fail at all
four corners. A linearity run took 137 s to 205 s with eight runs side by
side (means 183 s at tt, 168 s at slow_cold, 164 s at slow_hot and 161 s at
fast_hot), over the 90 s target, and the whole CI job took 28 minutes and
195 CPU-minutes on 8 cores, over its 150 CPU-minute budget.
Everything that is not met or not built yet is listed in `signoff/pending`.

### Output noise

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the output noise is an estimate from `.noise` at a static
code. The `noise` bench (`benches/noise.sp`, no row) holds code 512 at tt
with both buffers, the extracted array and the board's loads. The register's
clock and the switching of the ladders are not in it.

| Figure | Value |
|---|---|
| Differential density at 100 Hz, 1 kHz, 10 kHz | 15.8, 6.62, 4.82 nV/rtHz |
| Differential density at 100 kHz, 1 MHz, 10 MHz | 4.60, 4.58, 4.55 nV/rtHz |
| Differential noise, 1 kHz to 2.5 MHz (Nyquist band at 5 MS/s) | 6.86 uV rms, 0.0023 LSB |
| OUTP alone, 1 kHz to 2.5 MHz | 9.53 uV rms |
| Differential noise, 10 Hz to 1 GHz | 53.6 uV rms |

The flat part is the thermal noise of the two ladders' 630 ohm output
resistance (4.57 nV/rtHz differential by hand), so the rppd units do make
noise in `.noise`. Their flicker noise passes their thermal noise below
about 1 kHz. The same netlist run with ngspice's device summary (outside
the bench) gives, at 10 kHz, 4.78 nV/rtHz from the array, 0.48 nV/rtHz from
the leg switches and under 0.03 nV/rtHz from each buffer. At mid-scale the
rails' noise reaches both outputs almost equally and cancels in the
difference, which is why OUTP alone is noisier. The figures come from
`signoff sim signoff/possum_ladder.toml noise --corner tt` on commit
07033af (about one minute on one core).

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus
Verilog 13, OpenVAF for the Verilog-A model, tclsh 8.6 with tcltest and tcllib, the IHP SG13G2 kit under `$PDK_ROOT`,
the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout,
Magic 8.3, the klayout Python module of `$PYTHON_EXE`, and `signoff`, the
sign-off command that judges every row of the specification.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

`.ci/run` installs what is missing from Debian's packages (tcl, tcllib, make,
patch), checks that the other tools are on the machine, and calls `make test`.

## Code register and decoder

`rtl/dac_logic.sv` takes CODE into one 21-bit register on the rising edge of
CLK. The top four bits are decoded to the fifteen thermometer bits of the
unit segments and the low six bits go straight to the fine ladder. RST_N low
loads code 512 asynchronously (therm = 15'h00ff, fine = 0).

| Output | Width | Value after an edge |
|---|---|---|
| therm[15:1] | 15 | therm[j] is 1 when CODE[9:6] is j or more |
| fine[5:0] | 6 | CODE[5:0] |

In the transient benches the same RTL runs in Icarus through d_cosim, and
`rtl/dac_logic_cosim.sv` packs the ports into one input vector
{RST_N, CLK, CODE} and one output vector {fine, therm}.

### Logic bench and reset test

`benches/logic/dac_logic_tb.sv` checks both dac_logic and its d_cosim
wrapper against a reference model written from the meaning of the code (the
lowest CODE/64 segments on, fine = CODE mod 64). It applies every code
upward and then downward, asserts reset in the middle of sequences (held over
a rising edge and released between edges), and runs 4000 fixed-seed random
codes with a reset in about one cycle of 64. The outputs are compared just
before each rising edge, half a period after the code changed, and just after
it, so that a register that passes its input through fails as well.

`benches/logic/dac_logic_reset_tb.sv` starts with every input unknown,
asserts reset while the clock and the code are still unknown, runs the clock
under reset, releases reset between edges and clocks in two codes. Each of
its five checks counts the output bits that are x or z and compares the
values with the reset code or the code loaded.

`make logic` (the `logic` bench of `signoff/possum_ladder.toml`) runs
`scripts/logic.tcl`, which compiles and runs both with `iverilog -g2012` and
prints `failures` (mismatches of the bench plus wrong values of the reset
test) and `unknown_outputs`. It stops with an error and no figure on any
compiler message, a failed run, or a log line that it does not expect.

### Physical flow

`make flow` (the `flow` bench) runs `scripts/flow.tcl`, which takes dac_logic
through the kit's stock OpenROAD flow with `layout/flow/config.mk` as
`make -f $FLOW_HOME/Makefile`, on two cores, in the run folder (or
`build/flow`). The flow's own `make lvs` is not used. The settings are these.

| Setting | Value |
|---|---|
| Die | 102.72 um x 102.06 um |
| Core | 57.60 um x 56.70 um, 22.56 um and 22.68 um from the die edges |
| Clock | CLK, 200 ns (5 MHz), 0.1 ns uncertainty |
| Inputs | CODE and RST_N at most 100 ns and at least 0 ns after the edge, driven by sg13g2_buf_1 |
| Outputs | valid 5 ns after the edge (output delay 195 ns), 30 fF each |
| Derate | 0.95 early, 1.05 late, on every delay |
| Timing corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the flow's platform, hold margin 0.1 ns |
| Clock tree | clusters of 8 sinks, buffers every 100 um |
| Routing | tracks of 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, layer adjustment 0.3 |
| Fillers | sg13g2_fill_1 and sg13g2_fill_2 (no decaps) |

The output budget is tight on purpose because the settling time of the DAC
is counted from the clock edge. The final stage writes the worst setup and
hold slack at each corner (`layout/flow/corner_slack.tcl`). The script reads
them, the router's violations left after its last iteration, and the derate
in the final constraints, and prints `route_violations` and the worse corner's
`setup_slack_ns` and `hold_slack_ns`.

The figures below come from `signoff sim signoff/possum_ladder.toml logic`
and `signoff sim signoff/possum_ladder.toml flow` on commit 4bf180d. Nothing
else of `signoff run` was run for them.

| Figure | Limit | Result |
|---|---|---|
| Logic bench failures (12,371 checks) | 0 | 0 |
| Unknown output bits after reset (5 checks of 42 bits) | 0 | 0 |
| Router violations | 0 | 0 |
| Setup slack, slow / fast | 0 ns or more | 3.912 ns / 4.498 ns |
| Hold slack, slow / fast | 0 ns or more | 0.418 ns / 0.119 ns |

The worst setup path is a register output against its 5 ns budget. The
final netlist has 21 registers, 18 logic gates and 10 inverters, 57 buffers
that the flow added on the ports and for fanout and hold (21 of them for
hold), and a clock tree of 5 buffers and 3 inverters, 1918 um2 of cells or
59 % of the core. The flow took 97 s wall and 113 s CPU, of which the
OpenROAD and Yosys steps are about 40 s. Most of the rest is the flow's
makefile, which sets itself up again for each step (about 1 s each time).

The planted fault `segment_late` (`tests/faults/segment_late.patch`) writes
the decoder out one segment a line and compares segment 8 with > instead of
>=, so codes 512 to 575 lose one segment. Applied to a copy of the same
commit, the logic bench gives 753 failures against 0 without it.

## Resistor array layout

![The drawn resistor array](doc/rdac_array.png)

`make layout` draws the array with Magic from `layout/rdac_array.tcl` and
writes `build/layout/rdac_array.gds`. Magic leaves the EXTBlock layer (111/0)
out of the rppd cell, so `scripts/extblock.py` then adds it over each PolyRes
body and its poly heads, grown by 0.18 um. The script places every rppd unit
at its site in `layout/placement.tcl` and takes the sizes and nets of the
units and of the rsil trims from `cells/rdac_array.sp`, so that the layout
cannot drift from the schematic that LVS compares it with. The picture above
is made by `scripts/plot_array.py` from the built GDS.

The two units of a leg are stacked in one column and joined by Metal2. The
unit ends reach horizontal Metal3 tracks in the channels between the rows
through Metal2 stubs, and Metal4 risers join a net's tracks in different
channels. The risers of the summing nodes are Metal4 and Metal5 in parallel.
The rsil trims of the P rungs and link sit under the dummy ring, and those of
the N ladder sit above it at the mirrored positions. Every guard ring, and
both ends of every dummy, are tied to vss through Metal1 straps along the
rows and down both edges.

| Pin | Layer | Place |
|---|---|---|
| lp_t1 to lp_t15, lp_b0 to lp_b5, lp_term, and the same for ln | Metal3 | left or right edge, at the end of the leg's track |
| sump, sumn | Metal4 | riser in the middle channel |
| vss | Metal1 | left edge strap |

The inner nets (mp_t1, fp0, rp1 and the like) are labelled as well, so the
extracted netlist keeps the schematic's names and a bench can probe them.

The width of each leg pin's track is chosen so that every leg's wiring, from
its pin to its summing node, has the same resistance. The script computes it
from the drawn lengths and widths with the typical sheet and via resistances
of the kit's Magic extraction rules and prints it for every leg. All 30
segment legs have 6.43 ohm to 6.48 ohm, against a limit of 10 ohm and a
spread of 2 ohm, and the fine legs are brought to the same figure. The design
stops with an error when a segment leg breaks either limit.

`signoff/rdac_array.toml` signs the array off on its own: DRC, LVS,
extraction, and the `array_inl` row. The `array` bench drives the 44 leg pins
between 2.1 V and 0.6 V through 85 ohm each, as the decoded code sets them,
loads each output with 2 pF and 200 kohm to 1.35 V, and sweeps all 1024
codes. The planted fault `unit_short` draws one unit 1 um short and must fail
LVS. In `signoff/possum_ladder.toml` the array has its layout key, so every
row of the DAC simulates the extracted array.

In the CI run of commit b74b8e0 DRC and LVS pass, and the planted fault
fails LVS. signoff refuses the `array_inl` row itself, as `signoff/pending`
explains, so `signoff run signoff/rdac_array.toml` ends in SIGNOFF OPEN. The
drawn array is 170 um by 659 um (112,354 um2), and extraction finds 6.79 pF
of wiring capacitance. Extraction is capacitance only, so the leg wiring's
resistance (6.4 ohm a leg by the script's figure) is not in the simulations.

| Figure | Run | Result |
|---|---|---|
| Array INL, 10 fixed-seed mismatch samples | `array`, tt | 0.193 LSB |
| | `array`, slow_cold | 0.202 LSB |
| | `array`, slow_hot and fast_hot | 0.176 LSB |
| DAC INL, 1 % gradient at the drawn positions | `gradient`, tt, `make gradient-order` on commit 5189dd5 | 0.125 LSB (0.891 LSB in instance order) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `possum_ladder.sp`, the top level with the rail capacitors and estimated wire loads |
| `rtl/` | `dac_logic.sv` and its d_cosim wrapper |
| `model/` | `possum_ladder.va`, the Verilog-A model of both ladders and rails (`doc/model.rst`) |
| `benches/` | ngspice decks, the logic front end for d_cosim, the code sequences, and the Icarus testbenches in `benches/logic/` |
| `scripts/` | Tcl measurements (linearity, settling, whole-circuit error, start-up, spectrum), the model's extraction and benches, the logic and flow benches, the array generator, the datasheet plots, and the Python helpers that add EXTBlock, read the unit positions and draw the array's picture |
| `layout/` | `placement.tcl`, the placement table of the resistor array, `rdac_array.tcl`, the Magic script that draws it, and `flow/`, the OpenROAD flow configuration of dac_logic |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits, and `pending` |
| `doc/` | the design review, the design notes, the results and the crossing runs |

## Running one bench

While you work on a block, run one bench at one corner:

```
signoff sim signoff/possum_ladder.toml settling --corner slow_hot
```

Every run leaves its deck, log and waveform data under `build/signoff/`.
