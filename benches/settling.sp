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

* steps clocked at 1.1, 1.7, 2.3, 2.9, 3.5 and 4.1 us; codes change at falling edges
vcode code 0 pwl(0 512 1.0u 512 1.0005u 0 1.6u 0 1.6005u 1023 2.2u 1023 2.2005u 0
+ 2.8u 0 2.8005u 511 3.4u 511 3.4005u 512 4.0u 512 4.0005u 511)
xpins code c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

* register and DAC
xlogic clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 vddl 0 logic_front
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

.options method=gear
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(code) v(xdut.vrefh) v(xdut.vrefl)
tran 0.1n 4.7u 0 0.5n
let vdiff = v(outp) - v(outn)
wrdata settling.dat vdiff v(clk) v(code) v(xdut.vrefh) v(xdut.vrefl)
.endc
.end
