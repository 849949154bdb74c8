* four fingers of one device, two of another, a resistor and wiring
.subckt cell a b g vdd vss
X0 vdd g a vdd sg13_hv_pmos ad=4p pd=20u as=2p ps=10u w=10u l=0.4u pre_layout=0
X1 a g vdd vdd sg13_hv_pmos ad=2p pd=10u as=4p ps=20u w=10u l=0.4u pre_layout=0
X2 vdd g a vdd sg13_hv_pmos ad=4p pd=20u as=2p ps=10u w=10u l=0.4u pre_layout=0
X3 a g vdd vdd sg13_hv_pmos ad=2p pd=10u as=6p ps=30u w=10u l=0.4u pre_layout=0
X4 b g vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X5 b g vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u
+ l=1u pre_layout=0
X6 b g vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0
X7 a b vss rppd l=10u w=1u
Cw0 a b 1.5e-15
.ends cell
