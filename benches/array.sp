* rdac_array static linearity, legs driven from the decoded code

* reference levels and output common mode
vrefh refh 0 2.1
vrefl refl 0 0.6
vcm cm 0 1.35

* code source, swept by the .dc below
vcode code 0 0

* leg drive: a set bit puts the P leg on VREFH and the N leg on VREFL, through the switch resistance
.param rswitch=85 ; leg_switch at ss, 2.7 V, 125 C: 86 ohm pMOS passing 2.1 V, 82 ohm nMOS passing 0.6 V

bp_t1 sp_t1 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 0.5)
rp_t1 sp_t1 lp_t1 {rswitch}
bp_t2 sp_t2 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 1.5)
rp_t2 sp_t2 lp_t2 {rswitch}
bp_t3 sp_t3 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 2.5)
rp_t3 sp_t3 lp_t3 {rswitch}
bp_t4 sp_t4 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 3.5)
rp_t4 sp_t4 lp_t4 {rswitch}
bp_t5 sp_t5 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 4.5)
rp_t5 sp_t5 lp_t5 {rswitch}
bp_t6 sp_t6 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 5.5)
rp_t6 sp_t6 lp_t6 {rswitch}
bp_t7 sp_t7 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 6.5)
rp_t7 sp_t7 lp_t7 {rswitch}
bp_t8 sp_t8 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 7.5)
rp_t8 sp_t8 lp_t8 {rswitch}
bp_t9 sp_t9 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 8.5)
rp_t9 sp_t9 lp_t9 {rswitch}
bp_t10 sp_t10 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 9.5)
rp_t10 sp_t10 lp_t10 {rswitch}
bp_t11 sp_t11 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 10.5)
rp_t11 sp_t11 lp_t11 {rswitch}
bp_t12 sp_t12 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 11.5)
rp_t12 sp_t12 lp_t12 {rswitch}
bp_t13 sp_t13 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 12.5)
rp_t13 sp_t13 lp_t13 {rswitch}
bp_t14 sp_t14 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 13.5)
rp_t14 sp_t14 lp_t14 {rswitch}
bp_t15 sp_t15 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 64) > 14.5)
rp_t15 sp_t15 lp_t15 {rswitch}
bp_b0 sp_b0 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
rp_b0 sp_b0 lp_b0 {rswitch}
bp_b1 sp_b1 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
rp_b1 sp_b1 lp_b1 {rswitch}
bp_b2 sp_b2 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
rp_b2 sp_b2 lp_b2 {rswitch}
bp_b3 sp_b3 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rp_b3 sp_b3 lp_b3 {rswitch}
bp_b4 sp_b4 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rp_b4 sp_b4 lp_b4 {rswitch}
bp_b5 sp_b5 0 v = v(refl) + (v(refh) - v(refl)) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rp_b5 sp_b5 lp_b5 {rswitch}
rp_term refl lp_term {rswitch}

bn_t1 sn_t1 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 0.5))
rn_t1 sn_t1 ln_t1 {rswitch}
bn_t2 sn_t2 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 1.5))
rn_t2 sn_t2 ln_t2 {rswitch}
bn_t3 sn_t3 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 2.5))
rn_t3 sn_t3 ln_t3 {rswitch}
bn_t4 sn_t4 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 3.5))
rn_t4 sn_t4 ln_t4 {rswitch}
bn_t5 sn_t5 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 4.5))
rn_t5 sn_t5 ln_t5 {rswitch}
bn_t6 sn_t6 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 5.5))
rn_t6 sn_t6 ln_t6 {rswitch}
bn_t7 sn_t7 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 6.5))
rn_t7 sn_t7 ln_t7 {rswitch}
bn_t8 sn_t8 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 7.5))
rn_t8 sn_t8 ln_t8 {rswitch}
bn_t9 sn_t9 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 8.5))
rn_t9 sn_t9 ln_t9 {rswitch}
bn_t10 sn_t10 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 9.5))
rn_t10 sn_t10 ln_t10 {rswitch}
bn_t11 sn_t11 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 10.5))
rn_t11 sn_t11 ln_t11 {rswitch}
bn_t12 sn_t12 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 11.5))
rn_t12 sn_t12 ln_t12 {rswitch}
bn_t13 sn_t13 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 12.5))
rn_t13 sn_t13 ln_t13 {rswitch}
bn_t14 sn_t14 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 13.5))
rn_t14 sn_t14 ln_t14 {rswitch}
bn_t15 sn_t15 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 64) > 14.5))
rn_t15 sn_t15 ln_t15 {rswitch}
bn_b0 sn_b0 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)))
rn_b0 sn_b0 ln_b0 {rswitch}
bn_b1 sn_b1 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
rn_b1 sn_b1 ln_b1 {rswitch}
bn_b2 sn_b2 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
rn_b2 sn_b2 ln_b2 {rswitch}
bn_b3 sn_b3 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)))
rn_b3 sn_b3 ln_b3 {rswitch}
bn_b4 sn_b4 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)))
rn_b4 sn_b4 ln_b4 {rswitch}
bn_b5 sn_b5 0 v = v(refl) + (v(refh) - v(refl)) * (1 - (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64)))
rn_b5 sn_b5 ln_b5 {rswitch}
rn_term refl ln_term {rswitch}

xdut
+ lp_t1 lp_t2 lp_t3 lp_t4 lp_t5 lp_t6 lp_t7 lp_t8 lp_t9 lp_t10 lp_t11 lp_t12 lp_t13 lp_t14 lp_t15
+ lp_b0 lp_b1 lp_b2 lp_b3 lp_b4 lp_b5 lp_term
+ ln_t1 ln_t2 ln_t3 ln_t4 ln_t5 ln_t6 ln_t7 ln_t8 ln_t9 ln_t10 ln_t11 ln_t12 ln_t13 ln_t14 ln_t15
+ ln_b0 ln_b1 ln_b2 ln_b3 ln_b4 ln_b5 ln_term
+ outp outn 0 rdac_array

* output loads
rloadp outp cm 200k
cloadp outp 0 2p
rloadn outn cm 200k
cloadn outn 0 2p

* KLU solves the 1024 points about fifteen times as fast as the default solver, with the
* same iterations and the same outputs to the last written digit
.option klu

.control
set num_threads=1
save outp outn refh refl
dc vcode 0 1023 1

* write code, differential output and the fixed rails for the post script
let diff = v(outp) - v(outn)
let vrefh = v(refh)
let vrefl = v(refl)
set wr_singlescale
set wr_precision=10
wrdata array.dat diff vrefh vrefl
.endc
.end
