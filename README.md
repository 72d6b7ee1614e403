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
3G", IEEE JSSC vol. 38 no. 5, 2003, Section III-A). Every N unit sits at the
point mirror of its P unit, so a linear gradient cancels in OUTP - OUTN
whatever the segment order. The random walk is what keeps each output's own
error small under a gradient, and the gradient bench judges each output alone
as well.

```
make            # the whole circuit with its logic at tt, printing its figures
make test       # the Tcl tests, then signoff run on both configurations in signoff/
```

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

## Results

Every figure below comes from one run of `make test` (the CI job) on a clean
clone of commit 0f94e9e on 2026-12-21, in which `signoff run` ended in
SIGNOFF PASS on all four configurations: `possum_ladder`, `rdac_array`,
`leg_switch` and `level_shifter`. Rows on transistors simulate the resistor
array, the leg switches and the level shifters as extracted from their drawn
layouts (the array and the shifters with capacitance only, the switches with
their wire resistance too, each device's parallel fingers merged; the
shifter's own configuration judges it with its wire resistance) and the
buffers and bias tree as schematics with estimated wire loads. The worst
value over all corners, mismatch samples, codes and temperatures is given.
`doc/datasheet.rst` has the conditions and plots, and `doc/results.rst`
every corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DNL, 10 fixed-seed mismatch samples a corner | 0.75 LSB | 0.176 LSB | fast_hot | transistors |
| Missing codes | 0 | 0 | every run | transistors |
| INL, 10 fixed-seed mismatch samples a corner | 1.5 LSB (1.0 stretch) | 0.325 LSB | slow_hot | transistors |
| INL, 1 % linear gradient at the drawn unit positions, no mismatch, OUTP - OUTN | 1.0 LSB | 0.125 LSB | tt | transistors |
| INL of the change that the gradient makes in one output alone (`inl_gradient_single`) | 1.0 LSB | 0.447 LSB | tt, along x | transistors |
| Complement error, all 512 pairs, 10 samples a corner (`complement_mismatch`) | 0.5 LSB | 0.309 LSB | slow_hot | transistors |
| Step settled to 1 LSB | 120 ns | 52.9 ns | slow_hot | transistors |
| Phase margin, VREFH buffer, codes 0 and 512 | 55 deg | 66.1 deg | fast_hot, code 0 | transistors |
| Phase margin, VREFL buffer, codes 0 and 512 | 55 deg | 70.8 deg | fast_hot, code 0 | transistors |
| Full-scale shift, VDD 2.7 V to 3.6 V, -40 C and 125 C | 1 LSB | 0.037 LSB | fast_hot, -40 C | transistors |
| VDD current, mid-scale, 3.3 V | 5 mA | 3.75 mA | tt | transistors |
| Whole circuit at 5 MS/s, error at the end of a period, typical | 1 LSB | 0.101 LSB | tt | transistors |
| Whole circuit at 5 MS/s, error at the end of a period | 1.5 LSB | 0.193 LSB | slow_hot | transistors |
| Complemented code against negated output, whole circuit | 0.5 LSB | 0.028 LSB | slow_hot | transistors |
| Start-up to ready (VDDL lagging VDD by 1 us) | 10 us | 1.79 us | slow_cold | transistors |
| Model INL against transistor INL, code by code, 3 samples, switches and rails predicted from block runs | 0.25 LSB | 0.044 LSB | tt | model and transistors |
| SFDR, 300 kHz full-scale sine at 5 MS/s (stretch) | 60 dB | 73.0 dB | slow_hot | model |
| Logic bench failures, unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| Router violations | 0 | 0 | | OpenROAD |
| Setup and hold slack, slow and fast, 5 % derate | 0 ns | 3.912 ns, 0.119 ns | hold at fast | OpenROAD |
| Array INL alone (`rdac_array`, `array_inl`), 10 samples a corner | 1.5 LSB | 0.202 LSB | slow_cold | extracted array |
| Leg switch on-resistance, pMOS passing 2.1 V and nMOS passing 0.6 V (`leg_switch`) | 100 ohm | 87.2 ohm, 84.8 ohm | slow_hot | extracted switch, wire resistance too |
| Level shifter, input edge to g and gb past 10 % and 90 % of VDD (`level_shifter`) | 2 ns | 1.84 ns | slow_hot | extracted shifter with wire resistance, and its load switches |

![INL and DNL at the worst of the 40 linearity runs](doc/inl_dnl.png)

The model bench predicts the switches and rails from its own `leg_switch`
and `reference_loop` runs and takes only the array from the transistor sweep
(0.036 to 0.044 LSB); with every parameter fitted to the sweep it agrees to
0.024 to 0.025 LSB. With the P segments in instance order and every N unit at
its mirror site, `make gradient-order` gives 1.059 LSB for one output alone
against the walk's 0.447 LSB, and the same 0.124 LSB for OUTP - OUTN, in a
run outside CI on commit 32a9a4a (`doc/layout.rst`). DRC, LVS and the layout
fault `unit_short` pass in the same CI run. Each planted fault is caught:
`bias_hi_open` (bias tree output to the VREFH buffer left open) fails
`startup` at all four corners (10.5 us), `unit_narrow` (one unit of P segment
t9 entered 2 um wide) fails `inl_gradient` (4.92 LSB, and, in a `spectrum`
run on a patched copy outside CI, moves the model's `rleg_p_t9` from 9990 ohm
to 13714 ohm), and `segment_late` (segment 8 decoded one coarse code late)
fails `logic_bench` (753 failures). No bench of that CI run fell back to gmin
stepping at any operating point or sweep point.

The CI job of commit 0f94e9e took 10 min 43 s and 77 CPU-minutes on 8
cores, and 42 min 33 s and 79 CPU-minutes on 2 cores (`taskset -c 0,1`),
against 78 min 39 s and 141 CPU-minutes for commit db66990 on 2 cores of the
same machine. A linearity run alone at tt took 43 s of CPU, beside 59 s to
67 s for the deck of db66990 on the same machine around the 2-core run; the
2-core target in proportion to that and the 30 s aim are not met (see
`signoff/pending`).
Everything that is not met is listed in `signoff/pending`.

## Other targets

`make logic` runs the logic bench and reset test in Icarus, and `make flow`
takes dac_logic through the stock OpenROAD flow into `build/flow`.
`doc/datasheet.rst` is the user's datasheet: pins, operating conditions,
every figure with its source, gain, offset, currents, noise and plots.

Outside CI, `make layout` draws the array, the leg switch and the level
shifter, `make crossings` runs the block benches at five crossing corners
and start-up, settling and the whole circuit at four others
(`doc/crossings.rst`, `CROSSING_JOBS` runs side by side, 2 by default), `make gradient-order` adds the gradient with the P
segments in instance order and every N unit at its mirror site, `make soa`
lists every device over the model cards' voltage limits at fast_hot,
`make robustness` runs linearity at both slow corners with 20 samples of
two other seeds, `make holds` rewrites the linearity sweep's continuation
holds and the starting levels of the other benches' operating points
(`benches/start_*.inc`), and `make plots` draws the datasheet's plots into
`doc/` with gnuplot from the run folders of the last `signoff run`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 V to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 V to 1.32 V | logic rail |
| CLK | input | VDDL | update clock up to 5 MHz, CODE is taken on the rising edge |
| RST_N | input | VDDL | asynchronous reset, low active, loads code 512 |
| CODE[9:0] | input | VDDL | offset-binary code |
| IBIAS | input | about 0.8 V | 10 uA sunk into the pin |
| VREFH_IN, VREFL_IN | input | 2.1 V, 0.6 V | reference inputs into MOS gates, each driven from at most 100 ohm |
| OUTP, OUTN | output | 0.6 V to 2.1 V | each loaded by 2 pF and 200 kohm to 1.35 V |

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng),
Icarus Verilog 13, OpenVAF for the Verilog-A model, tclsh 8.6 with tcltest
and tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, the OpenROAD flow scripts
under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Magic 8.3, the klayout
Python module of `$PYTHON_EXE`, and `signoff`, the sign-off command that
judges every row of the specification. `make plots`, outside CI, also needs
gnuplot (Debian's gnuplot-nox).
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

`.ci/run` installs what is missing from Debian's packages (tcl, tcllib, make,
patch), checks that the other tools are on the machine, and calls `make test`.

## Register, decoder and their flow

`rtl/dac_logic.sv` takes CODE into one 21-bit register on the rising edge of
CLK, with the 4-to-15 thermometer decoder ahead of it, and RST_N loads code
512. `doc/logic.rst` describes the logic, its self-checking bench and reset
test in Icarus (`make logic`), and its OpenROAD flow (`make flow`), with
their figures.

## Layout

![The drawn resistor array](doc/rdac_array.png)

`make layout` draws both ladders' rppd units with their dummies in Magic
from `layout/rdac_array.tcl`, at the sites of the placement table
`layout/placement.tcl`, and the leg switch and the level shifter from the
kit's MOS generators (`layout/leg_switch.tcl`, `layout/level_shifter.tcl`),
and writes their GDS to `build/layout/`. It then extracts both leaves and
merges each device's parallel fingers into one device
(`scripts/merge_fingers.tcl`, `build/merged/`), which is what every row of
the DAC simulates. The switch is extracted with its wire resistance, which
the merge keeps as a few resistors between its ports and the merged
devices. `doc/layout.rst` describes the drawings, the pins, the leg wiring,
the merged netlists and each cell's own sign-off configuration.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `possum_ladder.sp`, the top level with the rail capacitors and estimated wire loads |
| `rtl/` | `dac_logic.sv` and its d_cosim wrapper |
| `model/` | `possum_ladder.va`, the Verilog-A model of both ladders and rails (`doc/model.rst`) |
| `benches/` | ngspice decks, the logic front end for d_cosim, the code sequences, and the Icarus testbenches in `benches/logic/` |
| `scripts/` | Tcl measurements (linearity, settling, whole-circuit error, start-up, spectrum, gradient, device voltages), the model's extraction, block runs and benches, the logic and flow benches, the array generator, the finger merge, the robustness table, the datasheet plots, and the Python helpers that add EXTBlock, read the unit positions and draw the cells' pictures |
| `layout/` | `placement.tcl`, the placement table of the resistor array, `rdac_array.tcl`, the Magic script that draws it, `leg_switch.tcl`, `level_shifter.tcl` and their shared `mos_row.tcl`, and `flow/`, the OpenROAD flow configuration of dac_logic |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations of the DAC and of each drawn cell, the locked limits, and `pending` |
| `doc/` | the design review, the design notes, the results and the crossing runs |

## Running one bench

While you work on a block, run one bench at one corner:

```
signoff sim signoff/possum_ladder.toml settling --corner slow_hot
```

Every run leaves its deck, log and waveform data under `build/signoff/`.
