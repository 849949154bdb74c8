* the same four fingers in the reverse order
.subckt cell a b g vdd vss
X3 a g vdd vdd sg13_hv_pmos ad=2p pd=10u as=6p ps=30u w=10u l=0.4u pre_layout=0
X2 vdd g a vdd sg13_hv_pmos ad=4p pd=20u as=2p ps=10u w=10u l=0.4u pre_layout=0
X1 a g vdd vdd sg13_hv_pmos ad=2p pd=10u as=4p ps=20u w=10u l=0.4u pre_layout=0
X0 vdd g a vdd sg13_hv_pmos ad=4p pd=20u as=2p ps=10u w=10u l=0.4u pre_layout=0
.ends cell
