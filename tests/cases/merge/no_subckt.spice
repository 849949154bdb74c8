* a netlist cut off before its subcircuit
X0 vdd g a vdd sg13_hv_pmos ad=4p pd=20u as=2p ps=10u w=10u l=0.4u pre_layout=0
