possum-ladder whole circuit at 5 MS/s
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

* one code a period from the edge at 1.1 us, changing at falling edges
* complement pairs: 0/1023, 511/512, 63/960, 64/959, 300/723, 100/923
vcode code 0 pwl(0 512 1.0u 512
+ 1.0005u 0    1.2u 0    1.2005u 1023 1.4u 1023 1.4005u 511  1.6u 511
+ 1.6005u 512  1.8u 512  1.8005u 63   2.0u 63   2.0005u 960  2.2u 960
+ 2.2005u 64   2.4u 64   2.4005u 959  2.6u 959  2.6005u 1023 2.8u 1023
+ 2.8005u 0    3.0u 0    3.0005u 300  3.2u 300  3.2005u 723  3.4u 723
+ 3.4005u 100  3.6u 100  3.6005u 923  3.8u 923  3.8005u 512  4.0u 512
+ 4.0005u 511  4.2u 511  4.2005u 960  4.4u 960  4.4005u 63   4.6u 63
+ 4.6005u 959  4.8u 959  4.8005u 64)
xpins code c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

* register and DAC
xlogic clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 vddl 0 logic_front
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

.options method=gear
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(code)
tran 0.1n 5.1u 0 0.5n
let vdiff = v(outp) - v(outn)
wrdata whole.dat vdiff v(clk) v(code)
.endc
.end
