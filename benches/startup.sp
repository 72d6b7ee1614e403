possum-ladder start-up
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/possum_ladder.sp
.include benches/logic_front.inc
.include benches/stimulus.inc

* VDD ramps over 1 us, VDDL follows {vddl_lag} later, reset held low
.param vddl_lag=1u
vvdd vdd_source 0 pwl(0 0 1u {vdd})
rvdd vdd_source vdd 0.2
vvddl vddl_source 0 pwl(0 0 {vddl_lag} 0 {vddl_lag+1u} {vdd_logic})
rvddl vddl_source vddl 0.2

* references and bias come up with VDD
vrefh_ramp refh_source 0 pwl(0 0 1u 2.1)
vrefl_ramp refl_source 0 pwl(0 0 1u 0.6)
rrefh refh_source vrefh_in 100
rrefl refl_source vrefl_in 100
crefh vrefh_in 0 1p
crefl vrefl_in 0 1p
bbias vdd ibias i=10u*min(time/1u,1)
vmid mid 0 1.35
rloadp outp mid 200k
rloadn outn mid 200k
cloadp outp 0 2p
cloadn outn 0 2p

* 5 MHz clock from the logic rail, reset released at 10.5 us
bclk clk_source 0 v=v(vddl)*(sin(2*pi*5e6*(time-50n))>0)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 10.5u 0 10.5005u {vdd_logic})
rrst rst_source rst_n 50

* code 1023 clocked at 10.7 us and code 0 at 11.3 us
vcode code 0 pwl(0 512 10.6u 512 10.6005u 1023 11.2u 1023 11.2005u 0)
xpins code c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

xlogic clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 vddl 0 logic_front
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

.options method=gear
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(code) v(rst_n) v(xdut.vrefh) v(xdut.vrefl) v(vrefh_in) v(vrefl_in)
tran 0.2n 11.9u 0 2n uic
let vdiff = v(outp) - v(outn)
wrdata startup.dat vdiff v(clk) v(code) v(rst_n) v(outp) v(outn) v(xdut.vrefh) v(xdut.vrefl) v(vrefh_in) v(vrefl_in)
.endc
.end
