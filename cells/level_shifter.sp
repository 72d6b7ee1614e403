* switch gate level shifter
.subckt level_shifter in g gb vdd vddl vss

* input inverter on the logic rail
xinv_n inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum-length inverter, loads the kit buffer lightly
xinv_p inb in vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ; fast rise of inb, which starts the falling-input flip

* cascoded pull-downs
* Each input device is thin-oxide under a thick-oxide cascode whose gate sits at VDDL, so its drain
* stays below VDDL less a threshold (0.7 V to 1.0 V). The input edge then injects little channel
* charge, and only onto the cascode node, while the latch node stays within a tenth of a volt of its
* rail. At ss, -40 C, VDD 3.6 V and VDDL 1.08 V each stack sinks 2.6 times what the fully-on latch
* pMOS sources with the node at VDD/2 (2.2 times at sf).
xpd_x x_cas in vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; far stronger than the cascode at 1.08 V, so the cascode sets the current
xpd_xb xb_cas inb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; as xpd_x
xcas_x x vddl x_cas vss sg13_hv_nmos w=22u l=0.45u ng=4 ; 2.6x the latch pMOS at the contention corner, four fingers for a small drain
xcas_xb xb vddl xb_cas vss sg13_hv_nmos w=22u l=0.45u ng=4 ; as xcas_x

* cross-coupled latch pull-ups
xpu_x x xb vdd vdd sg13_hv_pmos w=0.8u l=0.4u ng=1 ; 1.5x the current of 0.6u length at slow_hot for 1.3x at -40 C
xpu_xb xb x vdd vdd sg13_hv_pmos w=0.8u l=0.4u ng=1 ; as xpu_x

* output buffers, g from x and gb from xb
* A latch node rises slowly through its weak pMOS and falls fast through its stack, so each chain is
* skewed for the rising latch node: a strong nMOS in the first stage, a strong pMOS in the second
* and a strong nMOS in the third.
xg1_n g_1 x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; trips early on the slow rise of x
xg1_p g_1 x vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; small, to keep the latch node light
xg2_n g_2 g_1 vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 ; fast path, with slack to spare
xg2_p g_2 g_1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 ; slow path, drives the 36u output stage
xg3_n g g_2 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; slow path, one switch gate of about 0.3 pF to 10 % of VDD
xg3_p g g_2 vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4 ; the same gate to 90 % of VDD in about the same time
xgb1_n gb_1 xb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xg1_n
xgb1_p gb_1 xb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; as xg1_p
xgb2_n gb_2 gb_1 vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 ; as xg2_n
xgb2_p gb_2 gb_1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 ; as xg2_p
xgb3_n gb gb_2 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; as xg3_n
xgb3_p gb gb_2 vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4 ; as xg3_p
.ends level_shifter
