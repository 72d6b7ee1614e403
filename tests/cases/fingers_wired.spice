* two pMOS fingers and an nMOS finger on net a, with its wiring: a to n0 1 ohm, n0 to each
* pMOS finger 2 ohm, n0 to the nMOS finger 4 ohm and a to the nMOS finger 4 ohm
.subckt cell a b g vdd vss
X0 a__t0 g b vdd sg13_hv_pmos ad=2p pd=10u as=3p ps=12u w=10u l=0.4u pre_layout=0
X1 b g a__t1 vdd sg13_hv_pmos ad=3p pd=12u as=2p ps=10u w=10u l=0.4u pre_layout=0
X2 a__t2 g vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.45u pre_layout=0
Rw0 a a__n0 1
Rw1 a__n0 a__t0 2
Rw2 a__n0 a__t1 2
Rw3 a__n0 a__t2 4
Rw4 a a__t2 4
Cw0 a__n0 b 1e-15
Cw1 a__t2 b 2e-15
Cw2 a g 1e-15
.ends cell
