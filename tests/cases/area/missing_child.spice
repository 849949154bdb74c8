.subckt parent a b vdd vss
x1 a b vdd vss nosuchcell
.ends
