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
ibias vdd ibias pwl(0 0 1u 10u)
vmid mid 0 1.35
rloadp outp mid 200k
rloadn outn mid 200k
cloadp outp 0 2p
cloadn outn 0 2p

* 5 MHz clock from 9.9 us, reset released at 10.5 us
* The register sits in reset until the release, so the clock starts three
* periods ahead of it; edges during the ramps would only cost time steps.
vclk clk_source 0 pulse(0 {vdd_logic} 9.9u 0.5n 0.5n 99.5n 200n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 10.5u 0 10.5005u {vdd_logic})
rrst rst_source rst_n 50

* code sequence from benches/startup.vec
.model code_sequence d_source(input_file="$ROOT/benches/startup.vec")
acode [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] code_sequence
xpins k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

xlogic clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 vddl 0 logic_front
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

.options method=gear klu rshunt=1e10
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(rst_n) v(xdut.vrefh) v(xdut.vrefl) v(vrefh_in) v(vrefl_in)
* Limit the step to 1.5 ns. The 21 shifters flip together when VDDL passes about
* 0.67 V, and Newton loses them there with "Timestep too small" at node vdd: with 5 ns
* at tt (1.57 us), with 2 ns at ff, 2.7 V, -40 C, VDDL 1.08 V (1.62 us). 1.5 ns costs
* about a third less than 1 ns.
tran 1.5n 11.9u 0 1.5n uic
let vdiff = v(outp) - v(outn)
* read the code pins at 0.45 V, below the lowest VDDL/2
let codev = (v(c0) gt 0.45) + 2*(v(c1) gt 0.45) + 4*(v(c2) gt 0.45) + 8*(v(c3) gt 0.45) + 16*(v(c4) gt 0.45)
let codev = codev + 32*(v(c5) gt 0.45) + 64*(v(c6) gt 0.45) + 128*(v(c7) gt 0.45) + 256*(v(c8) gt 0.45) + 512*(v(c9) gt 0.45)
wrdata startup.dat vdiff v(clk) codev v(rst_n) v(outp) v(outn) v(xdut.vrefh) v(xdut.vrefl) v(vrefh_in) v(vrefl_in)
.endc
.end
