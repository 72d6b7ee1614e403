* code register and output buffers

* Feeds the level-shifter inputs t1..t15 and b0..b5 the way the chip does: the
* register runs in Icarus through d_cosim and each output bit passes a kit
* sg13g2_buf_1 at transistor level on VDDL.
.subckt logic_front clk rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5
+ vddl vss

* sample the pins at half rail
.model pin_in adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
+ rise_delay=10p fall_delay=10p)
ain [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 clk rst_n]
+ [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dclk drst_n] pin_in

* register and decoder in Icarus

* List the vectors most significant bit first: with Icarus, d_cosim maps the
* first node in the brackets to the top bit of the module's vector.
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_logic.vvp"]
+ delay=10p
areg [drst_n dclk dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] register

* register output stage ahead of the kit buffers
.model core_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=80p t_fall=80p input_load=1f)
aout [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20] core_out

* kit output buffers, X A VDD VSS
xbt1  t1  r0  vddl vss sg13g2_buf_1
xbt2  t2  r1  vddl vss sg13g2_buf_1
xbt3  t3  r2  vddl vss sg13g2_buf_1
xbt4  t4  r3  vddl vss sg13g2_buf_1
xbt5  t5  r4  vddl vss sg13g2_buf_1
xbt6  t6  r5  vddl vss sg13g2_buf_1
xbt7  t7  r6  vddl vss sg13g2_buf_1
xbt8  t8  r7  vddl vss sg13g2_buf_1
xbt9  t9  r8  vddl vss sg13g2_buf_1
xbt10 t10 r9  vddl vss sg13g2_buf_1
xbt11 t11 r10 vddl vss sg13g2_buf_1
xbt12 t12 r11 vddl vss sg13g2_buf_1
xbt13 t13 r12 vddl vss sg13g2_buf_1
xbt14 t14 r13 vddl vss sg13g2_buf_1
xbt15 t15 r14 vddl vss sg13g2_buf_1
xbb0  b0  r15 vddl vss sg13g2_buf_1
xbb1  b1  r16 vddl vss sg13g2_buf_1
xbb2  b2  r17 vddl vss sg13g2_buf_1
xbb3  b3  r18 vddl vss sg13g2_buf_1
xbb4  b4  r19 vddl vss sg13g2_buf_1
xbb5  b5  r20 vddl vss sg13g2_buf_1
.ends logic_front
