// possum-ladder behavioural model

`include "disciplines.vams"

// The ports are the 21 register outputs, not a code voltage. The DC sweep drives them from
// a decode of one swept source and the transient from one PWL source each, and a smooth
// threshold keeps every code change continuous, where a floor() of a code voltage would
// put a jump into the transient with no breakpoint.
module possum_ladder(refh, refl, outp, outn,
    t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15,
    b0, b1, b2, b3, b4, b5);
inout refh, refl, outp, outn;
input t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
input b0, b1, b2, b3, b4, b5;
electrical refh, refl, outp, outn;
electrical t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
electrical b0, b1, b2, b3, b4, b5;

// rails, summing nodes and fine ladder nodes
electrical vh, vl, sump, sumn;
electrical fp0, fp1, fp2, fp3, fp4, fp5, fn0, fn1, fn2, fn3, fn4, fn5;

// register output threshold and the width of its smooth step
parameter real vth = 0.6;
parameter real vwidth = 0.03 from (0:inf);

// reference buffers, closed loop
parameter real offset_h = 0.0;
parameter real rcl_h = 0.25 from (0:inf);
parameter real offset_l = 0.0;
parameter real rcl_l = 0.25 from (0:inf);

// P ladder legs: array resistance, then switch resistance on VREFH (pMOS) and VREFL (nMOS)
parameter real rleg_p_t1 = 10e3 from (0:inf);
parameter real rleg_p_t2 = 10e3 from (0:inf);
parameter real rleg_p_t3 = 10e3 from (0:inf);
parameter real rleg_p_t4 = 10e3 from (0:inf);
parameter real rleg_p_t5 = 10e3 from (0:inf);
parameter real rleg_p_t6 = 10e3 from (0:inf);
parameter real rleg_p_t7 = 10e3 from (0:inf);
parameter real rleg_p_t8 = 10e3 from (0:inf);
parameter real rleg_p_t9 = 10e3 from (0:inf);
parameter real rleg_p_t10 = 10e3 from (0:inf);
parameter real rleg_p_t11 = 10e3 from (0:inf);
parameter real rleg_p_t12 = 10e3 from (0:inf);
parameter real rleg_p_t13 = 10e3 from (0:inf);
parameter real rleg_p_t14 = 10e3 from (0:inf);
parameter real rleg_p_t15 = 10e3 from (0:inf);
parameter real rleg_p_b0 = 10e3 from (0:inf);
parameter real rleg_p_b1 = 10e3 from (0:inf);
parameter real rleg_p_b2 = 10e3 from (0:inf);
parameter real rleg_p_b3 = 10e3 from (0:inf);
parameter real rleg_p_b4 = 10e3 from (0:inf);
parameter real rleg_p_b5 = 10e3 from (0:inf);
parameter real rleg_p_term = 10e3 from (0:inf);
parameter real rhigh_p_t1 = 60.0 from [0:inf);
parameter real rhigh_p_t2 = 60.0 from [0:inf);
parameter real rhigh_p_t3 = 60.0 from [0:inf);
parameter real rhigh_p_t4 = 60.0 from [0:inf);
parameter real rhigh_p_t5 = 60.0 from [0:inf);
parameter real rhigh_p_t6 = 60.0 from [0:inf);
parameter real rhigh_p_t7 = 60.0 from [0:inf);
parameter real rhigh_p_t8 = 60.0 from [0:inf);
parameter real rhigh_p_t9 = 60.0 from [0:inf);
parameter real rhigh_p_t10 = 60.0 from [0:inf);
parameter real rhigh_p_t11 = 60.0 from [0:inf);
parameter real rhigh_p_t12 = 60.0 from [0:inf);
parameter real rhigh_p_t13 = 60.0 from [0:inf);
parameter real rhigh_p_t14 = 60.0 from [0:inf);
parameter real rhigh_p_t15 = 60.0 from [0:inf);
parameter real rhigh_p_b0 = 60.0 from [0:inf);
parameter real rhigh_p_b1 = 60.0 from [0:inf);
parameter real rhigh_p_b2 = 60.0 from [0:inf);
parameter real rhigh_p_b3 = 60.0 from [0:inf);
parameter real rhigh_p_b4 = 60.0 from [0:inf);
parameter real rhigh_p_b5 = 60.0 from [0:inf);
parameter real rlow_p_t1 = 60.0 from [0:inf);
parameter real rlow_p_t2 = 60.0 from [0:inf);
parameter real rlow_p_t3 = 60.0 from [0:inf);
parameter real rlow_p_t4 = 60.0 from [0:inf);
parameter real rlow_p_t5 = 60.0 from [0:inf);
parameter real rlow_p_t6 = 60.0 from [0:inf);
parameter real rlow_p_t7 = 60.0 from [0:inf);
parameter real rlow_p_t8 = 60.0 from [0:inf);
parameter real rlow_p_t9 = 60.0 from [0:inf);
parameter real rlow_p_t10 = 60.0 from [0:inf);
parameter real rlow_p_t11 = 60.0 from [0:inf);
parameter real rlow_p_t12 = 60.0 from [0:inf);
parameter real rlow_p_t13 = 60.0 from [0:inf);
parameter real rlow_p_t14 = 60.0 from [0:inf);
parameter real rlow_p_t15 = 60.0 from [0:inf);
parameter real rlow_p_b0 = 60.0 from [0:inf);
parameter real rlow_p_b1 = 60.0 from [0:inf);
parameter real rlow_p_b2 = 60.0 from [0:inf);
parameter real rlow_p_b3 = 60.0 from [0:inf);
parameter real rlow_p_b4 = 60.0 from [0:inf);
parameter real rlow_p_b5 = 60.0 from [0:inf);
parameter real rlow_p_term = 60.0 from [0:inf);

// P fine ladder rungs, the link to the summing node, and the output wire
parameter real rrung_p1 = 5030.0 from (0:inf);
parameter real rrung_p2 = 5030.0 from (0:inf);
parameter real rrung_p3 = 5030.0 from (0:inf);
parameter real rrung_p4 = 5030.0 from (0:inf);
parameter real rrung_p5 = 5030.0 from (0:inf);
parameter real rlink_p = 5030.0 from (0:inf);
parameter real rwire_p = 5.0 from (0:inf);

// N ladder legs: array resistance, then switch resistance on VREFH (pMOS) and VREFL (nMOS)
parameter real rleg_n_t1 = 10e3 from (0:inf);
parameter real rleg_n_t2 = 10e3 from (0:inf);
parameter real rleg_n_t3 = 10e3 from (0:inf);
parameter real rleg_n_t4 = 10e3 from (0:inf);
parameter real rleg_n_t5 = 10e3 from (0:inf);
parameter real rleg_n_t6 = 10e3 from (0:inf);
parameter real rleg_n_t7 = 10e3 from (0:inf);
parameter real rleg_n_t8 = 10e3 from (0:inf);
parameter real rleg_n_t9 = 10e3 from (0:inf);
parameter real rleg_n_t10 = 10e3 from (0:inf);
parameter real rleg_n_t11 = 10e3 from (0:inf);
parameter real rleg_n_t12 = 10e3 from (0:inf);
parameter real rleg_n_t13 = 10e3 from (0:inf);
parameter real rleg_n_t14 = 10e3 from (0:inf);
parameter real rleg_n_t15 = 10e3 from (0:inf);
parameter real rleg_n_b0 = 10e3 from (0:inf);
parameter real rleg_n_b1 = 10e3 from (0:inf);
parameter real rleg_n_b2 = 10e3 from (0:inf);
parameter real rleg_n_b3 = 10e3 from (0:inf);
parameter real rleg_n_b4 = 10e3 from (0:inf);
parameter real rleg_n_b5 = 10e3 from (0:inf);
parameter real rleg_n_term = 10e3 from (0:inf);
parameter real rhigh_n_t1 = 60.0 from [0:inf);
parameter real rhigh_n_t2 = 60.0 from [0:inf);
parameter real rhigh_n_t3 = 60.0 from [0:inf);
parameter real rhigh_n_t4 = 60.0 from [0:inf);
parameter real rhigh_n_t5 = 60.0 from [0:inf);
parameter real rhigh_n_t6 = 60.0 from [0:inf);
parameter real rhigh_n_t7 = 60.0 from [0:inf);
parameter real rhigh_n_t8 = 60.0 from [0:inf);
parameter real rhigh_n_t9 = 60.0 from [0:inf);
parameter real rhigh_n_t10 = 60.0 from [0:inf);
parameter real rhigh_n_t11 = 60.0 from [0:inf);
parameter real rhigh_n_t12 = 60.0 from [0:inf);
parameter real rhigh_n_t13 = 60.0 from [0:inf);
parameter real rhigh_n_t14 = 60.0 from [0:inf);
parameter real rhigh_n_t15 = 60.0 from [0:inf);
parameter real rhigh_n_b0 = 60.0 from [0:inf);
parameter real rhigh_n_b1 = 60.0 from [0:inf);
parameter real rhigh_n_b2 = 60.0 from [0:inf);
parameter real rhigh_n_b3 = 60.0 from [0:inf);
parameter real rhigh_n_b4 = 60.0 from [0:inf);
parameter real rhigh_n_b5 = 60.0 from [0:inf);
parameter real rlow_n_t1 = 60.0 from [0:inf);
parameter real rlow_n_t2 = 60.0 from [0:inf);
parameter real rlow_n_t3 = 60.0 from [0:inf);
parameter real rlow_n_t4 = 60.0 from [0:inf);
parameter real rlow_n_t5 = 60.0 from [0:inf);
parameter real rlow_n_t6 = 60.0 from [0:inf);
parameter real rlow_n_t7 = 60.0 from [0:inf);
parameter real rlow_n_t8 = 60.0 from [0:inf);
parameter real rlow_n_t9 = 60.0 from [0:inf);
parameter real rlow_n_t10 = 60.0 from [0:inf);
parameter real rlow_n_t11 = 60.0 from [0:inf);
parameter real rlow_n_t12 = 60.0 from [0:inf);
parameter real rlow_n_t13 = 60.0 from [0:inf);
parameter real rlow_n_t14 = 60.0 from [0:inf);
parameter real rlow_n_t15 = 60.0 from [0:inf);
parameter real rlow_n_b0 = 60.0 from [0:inf);
parameter real rlow_n_b1 = 60.0 from [0:inf);
parameter real rlow_n_b2 = 60.0 from [0:inf);
parameter real rlow_n_b3 = 60.0 from [0:inf);
parameter real rlow_n_b4 = 60.0 from [0:inf);
parameter real rlow_n_b5 = 60.0 from [0:inf);
parameter real rlow_n_term = 60.0 from [0:inf);

// N fine ladder rungs, the link to the summing node, and the output wire
parameter real rrung_n1 = 5030.0 from (0:inf);
parameter real rrung_n2 = 5030.0 from (0:inf);
parameter real rrung_n3 = 5030.0 from (0:inf);
parameter real rrung_n4 = 5030.0 from (0:inf);
parameter real rrung_n5 = 5030.0 from (0:inf);
parameter real rlink_n = 5030.0 from (0:inf);
parameter real rwire_n = 5.0 from (0:inf);

real s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12, s13, s14, s15;
real f0, f1, f2, f3, f4, f5;

// A leg conducts from the rail that its state selects, through that side's switch.
`define LEG(state, node, rleg, rhigh, rlow) \
    I(vh, node) <+ (state) / ((rleg) + (rhigh)) * V(vh, node); \
    I(vl, node) <+ (1.0 - (state)) / ((rleg) + (rlow)) * V(vl, node);

analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 + 0.5 * tanh((v - threshold) / width);
endfunction

analog begin
    // read the register
    s1 = level(V(t1), vth, vwidth);
    s2 = level(V(t2), vth, vwidth);
    s3 = level(V(t3), vth, vwidth);
    s4 = level(V(t4), vth, vwidth);
    s5 = level(V(t5), vth, vwidth);
    s6 = level(V(t6), vth, vwidth);
    s7 = level(V(t7), vth, vwidth);
    s8 = level(V(t8), vth, vwidth);
    s9 = level(V(t9), vth, vwidth);
    s10 = level(V(t10), vth, vwidth);
    s11 = level(V(t11), vth, vwidth);
    s12 = level(V(t12), vth, vwidth);
    s13 = level(V(t13), vth, vwidth);
    s14 = level(V(t14), vth, vwidth);
    s15 = level(V(t15), vth, vwidth);
    f0 = level(V(b0), vth, vwidth);
    f1 = level(V(b1), vth, vwidth);
    f2 = level(V(b2), vth, vwidth);
    f3 = level(V(b3), vth, vwidth);
    f4 = level(V(b4), vth, vwidth);
    f5 = level(V(b5), vth, vwidth);

    // buffers drive the rails through their closed-loop resistance
    I(vh) <+ (V(vh) - V(refh) - offset_h) / rcl_h;
    I(vl) <+ (V(vl) - V(refl) - offset_l) / rcl_l;

    // P segment legs into the summing node
    `LEG(s1, sump, rleg_p_t1, rhigh_p_t1, rlow_p_t1)
    `LEG(s2, sump, rleg_p_t2, rhigh_p_t2, rlow_p_t2)
    `LEG(s3, sump, rleg_p_t3, rhigh_p_t3, rlow_p_t3)
    `LEG(s4, sump, rleg_p_t4, rhigh_p_t4, rlow_p_t4)
    `LEG(s5, sump, rleg_p_t5, rhigh_p_t5, rlow_p_t5)
    `LEG(s6, sump, rleg_p_t6, rhigh_p_t6, rlow_p_t6)
    `LEG(s7, sump, rleg_p_t7, rhigh_p_t7, rlow_p_t7)
    `LEG(s8, sump, rleg_p_t8, rhigh_p_t8, rlow_p_t8)
    `LEG(s9, sump, rleg_p_t9, rhigh_p_t9, rlow_p_t9)
    `LEG(s10, sump, rleg_p_t10, rhigh_p_t10, rlow_p_t10)
    `LEG(s11, sump, rleg_p_t11, rhigh_p_t11, rlow_p_t11)
    `LEG(s12, sump, rleg_p_t12, rhigh_p_t12, rlow_p_t12)
    `LEG(s13, sump, rleg_p_t13, rhigh_p_t13, rlow_p_t13)
    `LEG(s14, sump, rleg_p_t14, rhigh_p_t14, rlow_p_t14)
    `LEG(s15, sump, rleg_p_t15, rhigh_p_t15, rlow_p_t15)

    // P fine ladder, its termination on VREFL, and its link into the summing node
    `LEG(f0, fp0, rleg_p_b0, rhigh_p_b0, rlow_p_b0)
    `LEG(f1, fp1, rleg_p_b1, rhigh_p_b1, rlow_p_b1)
    `LEG(f2, fp2, rleg_p_b2, rhigh_p_b2, rlow_p_b2)
    `LEG(f3, fp3, rleg_p_b3, rhigh_p_b3, rlow_p_b3)
    `LEG(f4, fp4, rleg_p_b4, rhigh_p_b4, rlow_p_b4)
    `LEG(f5, fp5, rleg_p_b5, rhigh_p_b5, rlow_p_b5)
    I(vl, fp0) <+ V(vl, fp0) / (rleg_p_term + rlow_p_term);
    I(fp0, fp1) <+ V(fp0, fp1) / rrung_p1;
    I(fp1, fp2) <+ V(fp1, fp2) / rrung_p2;
    I(fp2, fp3) <+ V(fp2, fp3) / rrung_p3;
    I(fp3, fp4) <+ V(fp3, fp4) / rrung_p4;
    I(fp4, fp5) <+ V(fp4, fp5) / rrung_p5;
    I(fp5, sump) <+ V(fp5, sump) / rlink_p;

    // drive the output through the wire
    I(sump, outp) <+ V(sump, outp) / rwire_p;

    // N segment legs into the summing node, complement of the code
    `LEG(1.0 - s1, sumn, rleg_n_t1, rhigh_n_t1, rlow_n_t1)
    `LEG(1.0 - s2, sumn, rleg_n_t2, rhigh_n_t2, rlow_n_t2)
    `LEG(1.0 - s3, sumn, rleg_n_t3, rhigh_n_t3, rlow_n_t3)
    `LEG(1.0 - s4, sumn, rleg_n_t4, rhigh_n_t4, rlow_n_t4)
    `LEG(1.0 - s5, sumn, rleg_n_t5, rhigh_n_t5, rlow_n_t5)
    `LEG(1.0 - s6, sumn, rleg_n_t6, rhigh_n_t6, rlow_n_t6)
    `LEG(1.0 - s7, sumn, rleg_n_t7, rhigh_n_t7, rlow_n_t7)
    `LEG(1.0 - s8, sumn, rleg_n_t8, rhigh_n_t8, rlow_n_t8)
    `LEG(1.0 - s9, sumn, rleg_n_t9, rhigh_n_t9, rlow_n_t9)
    `LEG(1.0 - s10, sumn, rleg_n_t10, rhigh_n_t10, rlow_n_t10)
    `LEG(1.0 - s11, sumn, rleg_n_t11, rhigh_n_t11, rlow_n_t11)
    `LEG(1.0 - s12, sumn, rleg_n_t12, rhigh_n_t12, rlow_n_t12)
    `LEG(1.0 - s13, sumn, rleg_n_t13, rhigh_n_t13, rlow_n_t13)
    `LEG(1.0 - s14, sumn, rleg_n_t14, rhigh_n_t14, rlow_n_t14)
    `LEG(1.0 - s15, sumn, rleg_n_t15, rhigh_n_t15, rlow_n_t15)

    // N fine ladder, its termination on VREFL, and its link into the summing node
    `LEG(1.0 - f0, fn0, rleg_n_b0, rhigh_n_b0, rlow_n_b0)
    `LEG(1.0 - f1, fn1, rleg_n_b1, rhigh_n_b1, rlow_n_b1)
    `LEG(1.0 - f2, fn2, rleg_n_b2, rhigh_n_b2, rlow_n_b2)
    `LEG(1.0 - f3, fn3, rleg_n_b3, rhigh_n_b3, rlow_n_b3)
    `LEG(1.0 - f4, fn4, rleg_n_b4, rhigh_n_b4, rlow_n_b4)
    `LEG(1.0 - f5, fn5, rleg_n_b5, rhigh_n_b5, rlow_n_b5)
    I(vl, fn0) <+ V(vl, fn0) / (rleg_n_term + rlow_n_term);
    I(fn0, fn1) <+ V(fn0, fn1) / rrung_n1;
    I(fn1, fn2) <+ V(fn1, fn2) / rrung_n2;
    I(fn2, fn3) <+ V(fn2, fn3) / rrung_n3;
    I(fn3, fn4) <+ V(fn3, fn4) / rrung_n4;
    I(fn4, fn5) <+ V(fn4, fn5) / rrung_n5;
    I(fn5, sumn) <+ V(fn5, sumn) / rlink_n;

    // drive the output through the wire
    I(sumn, outn) <+ V(sumn, outn) / rwire_n;
end

endmodule
