possum-ladder supply current at mid-scale
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/possum_ladder.sp
.include benches/logic_front.inc
.include benches/stimulus.inc

* supplies, 0.2 ohm source each
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vvddl vddl_source 0 {vdd_logic}
rvddl vddl_source vddl 0.2

* references and loads; the bias current comes from its own bench supply
vbias_supply bias_supply 0 3.3
xboard vrefh_in vrefl_in ibias outp outn bias_supply 0 dac_board

* 5 MHz clock through 50 ohm
vclk clk_source 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 99.5n 200n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 400n 0 400.5n {vdd_logic})
rrst rst_source rst_n 50

* code sequence from benches/power.vec
.model code_sequence d_source(input_file="$ROOT/benches/power.vec")
acode [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] code_sequence
xpins k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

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
save i(vvdd) i(vvddl) v(outp)
tran 2n 3.1u 0 5n
* average over ten clock periods after two microseconds of settling
meas tran ivdd_avg avg i(vvdd) from=1.1u to=3.1u
meas tran ivddl_avg avg i(vvddl) from=1.1u to=3.1u
let ivdd_ma = -1e3 * ivdd_avg
let ivddl_ma = -1e3 * ivddl_avg
echo "ivdd_ma = $&ivdd_ma"
echo "ivddl_ma = $&ivddl_ma"
.endc
.end
