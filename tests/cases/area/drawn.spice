.subckt drawn a b vdd vss
XM1 a b vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 m=10
.ends
