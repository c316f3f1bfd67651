* merge_toy.spice  a small flat netlist in Magic's form
.subckt toy a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.45u pre_layout=0
X2 a vss b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a b cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends
