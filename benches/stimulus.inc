* bench code pins

* Drives the ten CODE pins at VDDL from the digital code sequence k9..k0,
* with 0.5 ns edges, each through 100 ohm into 20 fF of pin and wire.
.subckt code_pins k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vss
.model pin_driver dac_bridge(out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=0.5n t_fall=0.5n input_load=1f)
adrive [k0 k1 k2 k3 k4 k5 k6 k7 k8 k9] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9] pin_driver
rc0 d0 c0 100
rc1 d1 c1 100
rc2 d2 c2 100
rc3 d3 c3 100
rc4 d4 c4 100
rc5 d5 c5 100
rc6 d6 c6 100
rc7 d7 c7 100
rc8 d8 c8 100
rc9 d9 c9 100
cc0 c0 vss 20f
cc1 c1 vss 20f
cc2 c2 vss 20f
cc3 c3 vss 20f
cc4 c4 vss 20f
cc5 c5 vss 20f
cc6 c6 vss 20f
cc7 c7 vss 20f
cc8 c8 vss 20f
cc9 c9 vss 20f
.ends code_pins

* Board side of the DAC: references through 100 ohm, the 10 uA bias, and
* 2 pF with 200 kohm to 1.35 V on each output.
.subckt dac_board vrefh_in vrefl_in ibias outp outn vbias vss
vrefh refh vss 2.1
vrefl refl vss 0.6
rrefh refh vrefh_in 100
rrefl refl vrefl_in 100
crefh vrefh_in vss 1p
crefl vrefl_in vss 1p
ibias vbias ibias 10u
vmid mid vss 1.35
rloadp outp mid 200k
rloadn outn mid 200k
cloadp outp vss 2p
cloadn outn vss 2p
.ends dac_board
