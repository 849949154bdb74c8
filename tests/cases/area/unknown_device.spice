.subckt odd a b vss
XR1 a b vss rsil w=1u l=10u m=1 b=0
.ends
