* a leaf cell with one device of each kind
.subckt known a b vdd vss
*.PININFO a:I b:O vdd:B vss:B
XM1 a b vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3
XC1 a b cap_cmim w=10e-6 l=20e-6 m=2
XR1 a b vss rppd w=1u l=10u m=1 b=0
XR2 a b vss rhigh w=0.5u
+ l=20u m=1 b=1
XC2 a vss cparasitic C=50f
.ends
