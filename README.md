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
make          # the whole circuit with its logic at tt, printing its figures
make test     # the Tcl tests, then signoff run on signoff/possum_ladder.toml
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

RESULTS_TABLE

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
| `doc/` | the design review and the design notes |

## Running one bench

While you work on a block, run one bench at one corner:

```
signoff sim signoff/possum_ladder.toml settling --corner slow_hot
```

Every run leaves its deck, log and waveform data under `build/signoff/`.
