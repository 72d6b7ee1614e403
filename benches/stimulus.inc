* bench code pins

* Turns the bench's code source (a voltage equal to the code) into the ten
* CODE pins at VDDL, each through 100 ohm into 20 fF of pin and wire.
.subckt code_pins code c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vss
bd0 d0 vss v={vdd_logic}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bd1 d1 vss v={vdd_logic}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bd2 d2 vss v={vdd_logic}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bd3 d3 vss v={vdd_logic}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bd4 d4 vss v={vdd_logic}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bd5 d5 vss v={vdd_logic}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bd6 d6 vss v={vdd_logic}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bd7 d7 vss v={vdd_logic}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
bd8 d8 vss v={vdd_logic}*(floor((v(code)+0.5)/256)-2*floor((v(code)+0.5)/512))
bd9 d9 vss v={vdd_logic}*(floor((v(code)+0.5)/512)-2*floor((v(code)+0.5)/1024))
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
