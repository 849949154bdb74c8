.subckt garbled a b vss
XM1 a b vss vss sg13_hv_nmos w=1x0u l=1u ng=1 m=1
.ends
