possum-ladder full scale against VDD
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/possum_ladder.sp
.include benches/logic_front.inc
.include benches/stimulus.inc

* Two copies of the DAC share one register: one on 2.7 V, one on 3.6 V,
* so both see exactly the same code sequence in one run.
vvdd_low vdd_low_source 0 2.7
rvdd_low vdd_low_source vdd_low 0.2
vvdd_high vdd_high_source 0 3.6
rvdd_high vdd_high_source vdd_high 0.2
vvddl vddl_source 0 {vdd_logic}
rvddl vddl_source vddl 0.2

* references, bias and output loads for each copy
xboard_low vrefh_low vrefl_low ibias_low outp_low outn_low vdd_low 0 dac_board
xboard_high vrefh_high vrefl_high ibias_high outp_high outn_high vdd_high 0 dac_board

* 5 MHz clock through 50 ohm, reset released between edges
vclk clk_source 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 99.5n 200n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 400n 0 400.5n {vdd_logic})
rrst rst_source rst_n 50

* code sequence from benches/supply_span.vec
.model code_sequence d_source(input_file="$ROOT/benches/supply_span.vec")
acode [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] code_sequence
xpins k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 0 code_pins

xlogic clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 vddl 0 logic_front
xdut_low vdd_low 0 vddl ibias_low vrefh_low vrefl_low outp_low outn_low
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder
xdut_high vdd_high 0 vddl ibias_high vrefh_high vrefl_high outp_high outn_high
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

* Help the operating point at slow_cold: nodeset the rails and shunt every
* node with 10 Gohm, which leaves the outputs unchanged to far below 1 uV.
.nodeset v(xdut_low.vrefh)=2.1 v(xdut_low.vrefl)=0.6 v(xdut_high.vrefh)=2.1 v(xdut_high.vrefl)=0.6
* Start the operating point from the levels of code 0, which the register drives until
* the simulation starts. Without them it falls back to gmin stepping at most corners.
.param start_code=0
.include benches/start_span.inc
* Judge each time step's charge error against at least 0.1 pC (0.01 pC by default). That
* loosens the small nodes of the shifters, gates and logic, not the outputs or the rails.
.options method=gear klu rshunt=1e10 chgtol=1e-13
.control
set num_threads=1
save v(outp_low) v(outn_low) v(outp_high) v(outn_high)
tran 2n 1.2u 0 5n

* Read each full-scale output 280 ns after the edge that takes its code, just before
* the next code reaches the pins. Read 600 ns after the edge, the shift was the same
* to 0.00005 LSB at slow_hot and fast_hot.
meas tran zp_low find v(outp_low) at=0.78u
meas tran zn_low find v(outn_low) at=0.78u
meas tran zp_high find v(outp_high) at=0.78u
meas tran zn_high find v(outn_high) at=0.78u
meas tran fp_low find v(outp_low) at=1.18u
meas tran fn_low find v(outn_low) at=1.18u
meas tran fp_high find v(outp_high) at=1.18u
meas tran fn_high find v(outn_high) at=1.18u
let zero_low = zp_low - zn_low
let zero_high = zp_high - zn_high
let full_low = fp_low - fn_low
let full_high = fp_high - fn_high
let lsb = 3.0 / 1024

* Fail unless each copy reaches both ends of the scale that the codes ask for, within 1 %
* of the ideal span times the ladders' gain under the loads, so that two dead or stuck
* copies cannot read as no shift
let span = 1023 * lsb * 0.997
let ends = vector(4)
let ends[0] = abs(zero_low + span / 2) / span
let ends[1] = abs(zero_high + span / 2) / span
let ends[2] = abs(full_low - span / 2) / span
let ends[3] = abs(full_high - span / 2) / span
if vecmax(ends) > 0.01
  echo "error: a full-scale output is off its code's level by more than 1 % of the span"
  quit 1
end
let shift_zero = abs(zero_high - zero_low) / lsb
let shift_full = abs(full_high - full_low) / lsb
let fs_shift_lsb = shift_zero
if shift_full > shift_zero
  let fs_shift_lsb = shift_full
end
echo "zero_scale_v = $&zero_low"
echo "full_scale_v = $&full_low"
echo "shift_zero_lsb = $&shift_zero"
echo "shift_full_lsb = $&shift_full"
echo "fs_shift_lsb = $&fs_shift_lsb"
.endc
.end
