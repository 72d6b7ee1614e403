* switch gate level shifter
.subckt level_shifter in g gb vdd vddl vss

* input inverter on the logic rail
xinv_n inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum-length inverter, loads the kit buffer lightly
xinv_p inb in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the 12u pull-down at 1.08 V

* cross-coupled latch
* The pull-downs see only VDDL on their gates. At ss, -40 C, VDD 3.6 V and VDDL 1.08 V each
* sinks 2.2 times what the fully-on latch pMOS sources with the node at VDD/2 (2.1 times at sf).
xpd_x x in vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ; 2x the latch pMOS at ss -40 C, 3.6 V, VDDL 1.08 V
xpd_xb xb inb vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ; as xpd_x
xpu_x x xb vdd vdd sg13_hv_pmos w=0.8u l=0.6u ng=1 ; weak enough to lose, strong enough for a 0.5 ns rise
xpu_xb xb x vdd vdd sg13_hv_pmos w=0.8u l=0.6u ng=1 ; as xpu_x

* output buffers, g from x and gb from xb
xg1_n g_1 x vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 ; small, to keep the latch node light
xg1_p g_1 x vdd vdd sg13_hv_pmos w=1.4u l=0.4u ng=1 ; 2x the nMOS for equal edges
xg2_n g_2 g_1 vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 ; taper about 3.5x a stage
xg2_p g_2 g_1 vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1 ; 2x the nMOS
xg3_n g g_2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; one switch gate and its wire, about 0.3 pF
xg3_p g g_2 vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4 ; 2x the nMOS, rail in under 2 ns at slow_hot
xgb1_n gb_1 xb vss vss sg13_hv_nmos w=0.7u l=0.45u ng=1 ; as xg1_n
xgb1_p gb_1 xb vdd vdd sg13_hv_pmos w=1.4u l=0.4u ng=1 ; as xg1_p
xgb2_n gb_2 gb_1 vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 ; as xg2_n
xgb2_p gb_2 gb_1 vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1 ; as xg2_p
xgb3_n gb gb_2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; as xg3_n
xgb3_p gb gb_2 vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4 ; as xg3_p
.ends level_shifter
