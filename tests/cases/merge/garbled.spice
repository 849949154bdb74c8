* a finger without an equals sign in its width
.subckt cell a g vdd
X0 vdd g a vdd sg13_hv_pmos ad=4p pd=20u as=2p ps=10u w10u l=0.4u pre_layout=0
.ends cell
