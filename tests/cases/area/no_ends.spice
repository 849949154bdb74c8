.subckt open a b vss
XM1 a b vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
