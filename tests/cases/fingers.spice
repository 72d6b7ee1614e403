* three pMOS fingers, one the other way round, an nMOS on another gate and one of another length
.subckt cell a b g h vdd vss
X0 a g b vdd sg13_hv_pmos ad=2p pd=10u as=3p ps=12u w=10u l=0.4u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=5p pd=20u as=1p ps=6u w=10u l=0.4u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=2p pd=10u as=3p ps=12u w=10u l=0.4u pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.45u pre_layout=0
X4 a g b vdd sg13_hv_pmos ad=2p pd=10u as=3p ps=12u w=10u l=0.5u pre_layout=0
Cw0 a b 1e-15
.ends cell
