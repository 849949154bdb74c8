.subckt bare a b vss
R1 a b 1k
.ends
