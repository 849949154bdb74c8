* fingers on two gate nets stay apart
.subckt cell a g1 g2 vdd
X0 a g1 vdd vdd sg13_hv_pmos ad=2p pd=10u as=2p ps=10u w=10u l=0.4u pre_layout=0
X1 a g2 vdd vdd sg13_hv_pmos ad=2p pd=10u as=2p ps=10u w=10u l=0.4u pre_layout=0
.ends cell
