.subckt short a b vss
XM1 a b vss vss sg13_hv_nmos w=10u ng=2 m=1
.ends
