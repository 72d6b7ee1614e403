possum-ladder settling
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/possum_ladder.sp
.include benches/logic_front.inc
.include benches/stimulus.inc

* supplies, 0.2 ohm source each
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vvddl vddl_source 0 {vdd_logic}
rvddl vddl_source vddl 0.2

* references, bias and output loads
xboard vrefh_in vrefl_in ibias outp outn vdd 0 dac_board

* 5 MHz clock through 50 ohm, rising at 100 ns + k 200 ns
vclk clk_source 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 99.5n 200n)
rclk clk_source clk 50
cclk clk 0 20f

* reset released between edges
vrst rst_source 0 pwl(0 0 400n 0 400.5n {vdd_logic})
rrst rst_source rst_n 50

* code sequence from benches/settling.vec
.model code_sequence d_source(input_file="$ROOT/benches/settling.vec")
acode [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] code_sequence
xpins k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

* register and DAC
xlogic clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 vddl 0 logic_front
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

* Help the operating point at slow_cold: nodeset the rails and shunt every
* node with 10 Gohm, which leaves the outputs unchanged to far below 1 uV.
.nodeset v(xdut.vrefh)=2.1 v(xdut.vrefl)=0.6
* Start the operating point from the levels of code 0, which the register drives until
* the simulation starts. Without them it falls back to gmin stepping at most corners.
.param start_code=0
.include benches/start_ladder.inc
* Judge each time step's charge error against at least 0.1 pC (0.01 pC by default). That
* loosens the small nodes of the shifters, gates and logic, not the outputs or the rails.
.options method=gear klu rshunt=1e10 chgtol=1e-13
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(xdut.vrefh) v(xdut.vrefl)
tran 2n 3.1u 0 5n
let vdiff = v(outp) - v(outn)
* read the code pins at 0.45 V, below the lowest VDDL/2
let codev = (v(c0) gt 0.45) + 2*(v(c1) gt 0.45) + 4*(v(c2) gt 0.45) + 8*(v(c3) gt 0.45) + 16*(v(c4) gt 0.45)
let codev = codev + 32*(v(c5) gt 0.45) + 64*(v(c6) gt 0.45) + 128*(v(c7) gt 0.45) + 256*(v(c8) gt 0.45) + 512*(v(c9) gt 0.45)
wrdata settling.dat vdiff v(clk) codev v(xdut.vrefh) v(xdut.vrefl)
.endc
.end
