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
make test       # the Tcl tests, then signoff run on signoff/possum_ladder.toml
make crossings  # the block benches at five crossing corners, outside CI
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
clone of commit 48e0d2f on 2026-12-20, simulated on the schematic netlists
with estimated wire loads. Nothing is extracted yet, and no figure comes from
the model, which is not built yet. The worst value over all corners, mismatch
samples, codes and temperatures is given, and `doc/results.rst` has every
corner.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| DNL, 10 fixed-seed mismatch samples a corner | 0.75 LSB | 0.225 LSB | slow_hot | schematic |
| Missing codes | 0 | 0 | every run | schematic |
| INL, 10 fixed-seed mismatch samples a corner | 1.5 LSB (1.0 stretch) | 0.431 LSB | slow_hot | schematic |
| INL, 1 % linear gradient, no mismatch | 1.0 LSB | 0.101 LSB (0.862 LSB in instance order) | tt | schematic |
| Full-scale step settling to 1 LSB | 120 ns | 52.5 ns | slow_hot | schematic |
| Phase margin, VREFH buffer, codes 0 and 512 | 55 deg | 65.8 deg | fast_hot, code 0 | schematic |
| Phase margin, VREFL buffer, codes 0 and 512 | 55 deg | 71.6 deg | fast_hot, code 0 | schematic |
| Full-scale shift, VDD 2.7 V to 3.6 V, -40 C and 125 C | 1 LSB | 0.037 LSB | fast_hot, -40 C | schematic |
| VDD current, mid-scale, 3.3 V | 5 mA | 3.75 mA | tt | schematic |
| Whole circuit at 5 MS/s, error at the end of a period, typical | 1 LSB | 0.083 LSB | tt | schematic |
| Whole circuit at 5 MS/s, error at the end of a period | 1.5 LSB | 0.166 LSB | slow_hot | schematic |
| Complemented code against negated output | 0.5 LSB | 0.0003 LSB | slow_hot | schematic |
| Start-up to ready (VDDL lagging VDD by 1 us) | 10 us | 1.80 us | slow_cold | schematic |
| Model against transistors, SFDR, logic bench and flow | | not built yet | | |

Other figures of the same run: the gain error is -0.29 % to -0.35 %, the
rail dip of a full-scale step is 180 mV to 278 mV with the rail back within
0.11 mV 100 ns after the edge, the buffers' unity-gain frequency is 14.5 MHz
to 40.5 MHz, their closed-loop output resistance at code 512 is 0.19 ohm to
0.30 ohm, and the planted fault `bias_hi_open` (bias tree output to the VREFH
buffer left open) makes the start-up row fail at all four corners, where the
DAC is still not ready when reset is released at 10.5 us. A linearity
sweep takes about 2 to 5 minutes at tt and up to 30 minutes at slow_cold, far
over its 30 s target, and the whole CI job took 44 minutes on 8 cores.
Everything that is not met or not built yet is listed in `signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus
Verilog 13, tclsh 8.6 with tcltest, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges every row of the specification.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

`.ci/run` installs what is missing from Debian's packages (tcl, tcllib, make,
patch), checks that the other tools are on the machine, and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `possum_ladder.sp`, the top level with the rail capacitors and estimated wire loads |
| `rtl/` | `dac_logic.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, the logic front end for d_cosim, and the code sequences |
| `scripts/` | Tcl measurements (linearity, settling, whole-circuit error, start-up) and the array generator |
| `layout/` | `placement.tcl`, the placement table of the resistor array |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits, and `pending` |
| `doc/` | the design review, the design notes, the results and the crossing runs |

## Running one bench

While you work on a block, run one bench at one corner:

```
signoff sim signoff/possum_ladder.toml settling --corner slow_hot
```

Every run leaves its deck, log and waveform data under `build/signoff/`.
