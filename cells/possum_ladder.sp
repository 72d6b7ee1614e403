* possum-ladder top level

* core with the follower wires open
.subckt possum_core vdd vss vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5
+ fbh fbl vrefh vrefl

* bias and reference buffers
xbias ibias bias_hi bias_lo vdd vss bias_tree
xbufh vrefh_in fbh bufh_out bias_hi vdd vss vref_hi_buffer
xbufl vrefl_in fbl bufl_out bias_lo vdd vss vref_lo_buffer

* rails and ground along the switch row
* The row holds the 44 leg switches at an estimated 12 um pitch (528 um), in this order from the
* left end: segments 15 13 11 9 7 5 3 1, fine bits 5 to 0 and the termination, segments 2 4 6
* 8 10 12 14, with the P and N leg of each bit side by side. Each rail and the ground are drawn
* in four pieces, one tap at the middle of each group of 11 switches. The buffer drives the row
* middle, where its sense wire leaves. Sheet resistance is the kit's high-end value (Magic
* extraction file: TopMetal1 21 mohm/sq), and tc1 is an assumed 3.5e-3/K for AlCu, for which
* the kit files give no value.
.subckt rail_line tap1 tap2 middle tap3 tap4 width=20
rl12 tap1 tap2 {0.021 * 132 / width} tc1=3.5e-3 ; 132 um of TopMetal1, taps 11 switches apart
rl2m tap2 middle {0.021 * 66 / width} tc1=3.5e-3 ; 66 um of TopMetal1, half a group to the middle
rlm3 middle tap3 {0.021 * 66 / width} tc1=3.5e-3 ; as rl2m
rl34 tap3 tap4 {0.021 * 132 / width} tc1=3.5e-3 ; as rl12
.ends rail_line

* rails 20 um wide for under 0.1 LSB of INL at slow_hot, ground 20 um to match them in the row
xlineh rh1 rh2 vrefh rh3 rh4 rail_line width=20
xlinel rl1 rl2 vrefl rl3 rl4 rail_line width=20
xlineg g1 g2 vss g3 g4 rail_line width=20

* buffer outputs to the row middle, 10 um of TopMetal1 at 20 um wide
rwbufh bufh_out vrefh 0.0105
rwbufl bufl_out vrefl 0.0105

* rail capacitors, 67 um x 67 um each (27 pF typical a rail), one at each tap
xcrh1 rh1 g1 cap_cmim w=67u l=67u
xcrh2 rh2 g2 cap_cmim w=67u l=67u
xcrh3 rh3 g3 cap_cmim w=67u l=67u
xcrh4 rh4 g4 cap_cmim w=67u l=67u
xcrl1 rl1 g1 cap_cmim w=67u l=67u
xcrl2 rl2 g2 cap_cmim w=67u l=67u
xcrl3 rl3 g3 cap_cmim w=67u l=67u
xcrl4 rl4 g4 cap_cmim w=67u l=67u

* rail wiring capacitance, 0.4 pF a rail spread over its taps
cwrh1 rh1 g1 0.1p
cwrh2 rh2 g2 0.1p
cwrh3 rh3 g3 0.1p
cwrh4 rh4 g4 0.1p
cwrl1 rl1 g1 0.1p
cwrl2 rl2 g2 0.1p
cwrl3 rl3 g3 0.1p
cwrl4 rl4 g4 0.1p

* level shifters, one per register bit
xls_t1  t1  g_t1  gb_t1  vdd vddl vss level_shifter
xls_t2  t2  g_t2  gb_t2  vdd vddl vss level_shifter
xls_t3  t3  g_t3  gb_t3  vdd vddl vss level_shifter
xls_t4  t4  g_t4  gb_t4  vdd vddl vss level_shifter
xls_t5  t5  g_t5  gb_t5  vdd vddl vss level_shifter
xls_t6  t6  g_t6  gb_t6  vdd vddl vss level_shifter
xls_t7  t7  g_t7  gb_t7  vdd vddl vss level_shifter
xls_t8  t8  g_t8  gb_t8  vdd vddl vss level_shifter
xls_t9  t9  g_t9  gb_t9  vdd vddl vss level_shifter
xls_t10 t10 g_t10 gb_t10 vdd vddl vss level_shifter
xls_t11 t11 g_t11 gb_t11 vdd vddl vss level_shifter
xls_t12 t12 g_t12 gb_t12 vdd vddl vss level_shifter
xls_t13 t13 g_t13 gb_t13 vdd vddl vss level_shifter
xls_t14 t14 g_t14 gb_t14 vdd vddl vss level_shifter
xls_t15 t15 g_t15 gb_t15 vdd vddl vss level_shifter
xls_b0  b0  g_b0  gb_b0  vdd vddl vss level_shifter
xls_b1  b1  g_b1  gb_b1  vdd vddl vss level_shifter
xls_b2  b2  g_b2  gb_b2  vdd vddl vss level_shifter
xls_b3  b3  g_b3  gb_b3  vdd vddl vss level_shifter
xls_b4  b4  g_b4  gb_b4  vdd vddl vss level_shifter
xls_b5  b5  g_b5  gb_b5  vdd vddl vss level_shifter

* gate wiring, about 150 um of Metal2 from shifter row to switch row
.subckt gate_wire a y
rw a y 15
cw y 0 12f
.ends gate_wire

xwgp_t1  gb_t1  gp_t1  gate_wire
xwgp_t2  gb_t2  gp_t2  gate_wire
xwgp_t3  gb_t3  gp_t3  gate_wire
xwgp_t4  gb_t4  gp_t4  gate_wire
xwgp_t5  gb_t5  gp_t5  gate_wire
xwgp_t6  gb_t6  gp_t6  gate_wire
xwgp_t7  gb_t7  gp_t7  gate_wire
xwgp_t8  gb_t8  gp_t8  gate_wire
xwgp_t9  gb_t9  gp_t9  gate_wire
xwgp_t10 gb_t10 gp_t10 gate_wire
xwgp_t11 gb_t11 gp_t11 gate_wire
xwgp_t12 gb_t12 gp_t12 gate_wire
xwgp_t13 gb_t13 gp_t13 gate_wire
xwgp_t14 gb_t14 gp_t14 gate_wire
xwgp_t15 gb_t15 gp_t15 gate_wire
xwgp_b0  gb_b0  gp_b0  gate_wire
xwgp_b1  gb_b1  gp_b1  gate_wire
xwgp_b2  gb_b2  gp_b2  gate_wire
xwgp_b3  gb_b3  gp_b3  gate_wire
xwgp_b4  gb_b4  gp_b4  gate_wire
xwgp_b5  gb_b5  gp_b5  gate_wire
xwgn_t1  g_t1  gn_t1  gate_wire
xwgn_t2  g_t2  gn_t2  gate_wire
xwgn_t3  g_t3  gn_t3  gate_wire
xwgn_t4  g_t4  gn_t4  gate_wire
xwgn_t5  g_t5  gn_t5  gate_wire
xwgn_t6  g_t6  gn_t6  gate_wire
xwgn_t7  g_t7  gn_t7  gate_wire
xwgn_t8  g_t8  gn_t8  gate_wire
xwgn_t9  g_t9  gn_t9  gate_wire
xwgn_t10 g_t10 gn_t10 gate_wire
xwgn_t11 g_t11 gn_t11 gate_wire
xwgn_t12 g_t12 gn_t12 gate_wire
xwgn_t13 g_t13 gn_t13 gate_wire
xwgn_t14 g_t14 gn_t14 gate_wire
xwgn_t15 g_t15 gn_t15 gate_wire
xwgn_b0  g_b0  gn_b0  gate_wire
xwgn_b1  g_b1  gn_b1  gate_wire
xwgn_b2  g_b2  gn_b2  gate_wire
xwgn_b3  g_b3  gn_b3  gate_wire
xwgn_b4  g_b4  gn_b4  gate_wire
xwgn_b5  g_b5  gn_b5  gate_wire

* P ladder switches, gb so that a set bit selects VREFH
xswp_t1  rh2 rl2 gp_t1  sp_t1  vdd g2 leg_switch
xswp_t2  rh3 rl3 gp_t2  sp_t2  vdd g3 leg_switch
xswp_t3  rh2 rl2 gp_t3  sp_t3  vdd g2 leg_switch
xswp_t4  rh3 rl3 gp_t4  sp_t4  vdd g3 leg_switch
xswp_t5  rh1 rl1 gp_t5  sp_t5  vdd g1 leg_switch
xswp_t6  rh4 rl4 gp_t6  sp_t6  vdd g4 leg_switch
xswp_t7  rh1 rl1 gp_t7  sp_t7  vdd g1 leg_switch
xswp_t8  rh4 rl4 gp_t8  sp_t8  vdd g4 leg_switch
xswp_t9  rh1 rl1 gp_t9  sp_t9  vdd g1 leg_switch
xswp_t10 rh4 rl4 gp_t10 sp_t10 vdd g4 leg_switch
xswp_t11 rh1 rl1 gp_t11 sp_t11 vdd g1 leg_switch
xswp_t12 rh4 rl4 gp_t12 sp_t12 vdd g4 leg_switch
xswp_t13 rh1 rl1 gp_t13 sp_t13 vdd g1 leg_switch
xswp_t14 rh4 rl4 gp_t14 sp_t14 vdd g4 leg_switch
xswp_t15 rh1 rl1 gp_t15 sp_t15 vdd g1 leg_switch
xswp_b0  rh3 rl3 gp_b0  sp_b0  vdd g3 leg_switch
xswp_b1  rh3 rl3 gp_b1  sp_b1  vdd g3 leg_switch
xswp_b2  rh3 rl3 gp_b2  sp_b2  vdd g3 leg_switch
xswp_b3  rh2 rl2 gp_b3  sp_b3  vdd g2 leg_switch
xswp_b4  rh2 rl2 gp_b4  sp_b4  vdd g2 leg_switch
xswp_b5  rh2 rl2 gp_b5  sp_b5  vdd g2 leg_switch
xswp_term rh3 rl3 vdd   sp_term vdd g3 leg_switch

* N ladder switches, g so that they hold the complement
xswn_t1  rh2 rl2 gn_t1  sn_t1  vdd g2 leg_switch
xswn_t2  rh3 rl3 gn_t2  sn_t2  vdd g3 leg_switch
xswn_t3  rh2 rl2 gn_t3  sn_t3  vdd g2 leg_switch
xswn_t4  rh4 rl4 gn_t4  sn_t4  vdd g4 leg_switch
xswn_t5  rh2 rl2 gn_t5  sn_t5  vdd g2 leg_switch
xswn_t6  rh4 rl4 gn_t6  sn_t6  vdd g4 leg_switch
xswn_t7  rh1 rl1 gn_t7  sn_t7  vdd g1 leg_switch
xswn_t8  rh4 rl4 gn_t8  sn_t8  vdd g4 leg_switch
xswn_t9  rh1 rl1 gn_t9  sn_t9  vdd g1 leg_switch
xswn_t10 rh4 rl4 gn_t10 sn_t10 vdd g4 leg_switch
xswn_t11 rh1 rl1 gn_t11 sn_t11 vdd g1 leg_switch
xswn_t12 rh4 rl4 gn_t12 sn_t12 vdd g4 leg_switch
xswn_t13 rh1 rl1 gn_t13 sn_t13 vdd g1 leg_switch
xswn_t14 rh4 rl4 gn_t14 sn_t14 vdd g4 leg_switch
xswn_t15 rh1 rl1 gn_t15 sn_t15 vdd g1 leg_switch
xswn_b0  rh3 rl3 gn_b0  sn_b0  vdd g3 leg_switch
xswn_b1  rh3 rl3 gn_b1  sn_b1  vdd g3 leg_switch
xswn_b2  rh3 rl3 gn_b2  sn_b2  vdd g3 leg_switch
xswn_b3  rh2 rl2 gn_b3  sn_b3  vdd g2 leg_switch
xswn_b4  rh2 rl2 gn_b4  sn_b4  vdd g2 leg_switch
xswn_b5  rh2 rl2 gn_b5  sn_b5  vdd g2 leg_switch
xswn_term rh3 rl3 vdd   sn_term vdd g3 leg_switch

* resistor array, both ladders; the leg wiring from the switches is drawn inside it
xarray
+ sp_t1 sp_t2 sp_t3 sp_t4 sp_t5 sp_t6 sp_t7 sp_t8 sp_t9 sp_t10 sp_t11 sp_t12 sp_t13 sp_t14 sp_t15
+ sp_b0 sp_b1 sp_b2 sp_b3 sp_b4 sp_b5 sp_term
+ sn_t1 sn_t2 sn_t3 sn_t4 sn_t5 sn_t6 sn_t7 sn_t8 sn_t9 sn_t10 sn_t11 sn_t12 sn_t13 sn_t14 sn_t15
+ sn_b0 sn_b1 sn_b2 sn_b3 sn_b4 sn_b5 sn_term
+ sump sumn vss rdac_array

* output wiring from the array to the pins, an estimate outside the drawn array
rwoutp sump outp 5
rwoutn sumn outn 5
cwoutp outp vss 60f
cwoutn outn vss 60f
.ends possum_core

* DAC with both buffers closed as followers
.subckt possum_ladder vdd vss vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5
xcore vdd vss vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5
+ fbh fbl vrefh vrefl possum_core

* sense wires from the rail to each buffer's inverting input
rwfbh vrefh fbh 10
rwfbl vrefl fbl 10
cwfbh fbh vss 20f
cwfbl fbl vss 20f
.ends possum_ladder
